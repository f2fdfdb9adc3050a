Crossings of the ranges
=======================

The five corners of the specification pair slow process with cold and a low supply, and fast
process with heat and a high supply. The supply and the temperature also cross the process the
other way, and a block can fail only there: a slow cell that is hot leaks more into its bitlines, and
a fast cold periphery can outrun the replica. We run the three block benches once without mismatch
at the four crossings below, with ``make crossings`` (``signoff sim ... --at vdd=V --at temp=T
--samples 0``). The figures come from that run on commit bb75db1, whose circuits are the ones of
this landing, with run folders ``build/crossings/BENCH-CORNER``.

Every crossing writes, reads and senses correctly. No failure was found.

cell_write
----------

Counts are failing cells of the 16 in the row, judged 0.5 ns before the next write. Margins are
the least signed Q - Qb toward the intended value at the end of the phase that does the work, in mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - T1, ns
     - T2, ns
     - write_fails (margin)
     - halfselect_flips (margin)
     - halfselect_flips_short
     - write_fails_short_t2 (margin)
   * - ss, 0.75 V, 70 C
     - 5.86
     - 3.62
     - 0 (733.4)
     - 0 (733.7)
     - 0
     - 0 (733.5)
   * - ff, 0.9 V, 0 C
     - 1.88
     - 1.39
     - 0 (884.0)
     - 0 (884.8)
     - 0
     - 0 (883.9)
   * - sf, 0.9 V, 70 C
     - 2.51
     - 1.94
     - 0 (884.0)
     - 0 (884.5)
     - 0
     - 0 (884.0)
   * - fs, 0.9 V, 0 C
     - 2.44
     - 1.71
     - 0 (879.2)
     - 0 (879.7)
     - 0
     - 0 (878.7)

column_read
-----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bitline split, mV
     - Read-pair split, mV
     - SAE after the edge, ns
     - Output after the edge, ns
     - Read errors
     - Disturb flips (margin, mV)
   * - ss, 0.75 V, 70 C
     - 205.1
     - 197.6
     - 8.60
     - 10.40
     - 0
     - 0 (722.5)
   * - ff, 0.9 V, 0 C
     - 359.6
     - 339.3
     - 2.31
     - 2.75
     - 0
     - 0 (848.4)
   * - sf, 0.9 V, 70 C
     - 288.2
     - 284.5
     - 2.96
     - 3.54
     - 0
     - 0 (853.0)
   * - fs, 0.9 V, 0 C
     - 291.6
     - 274.6
     - 3.26
     - 3.93
     - 0
     - 0 (865.0)

At the three 0.9 V crossings the read-pair split is 275 to 339 mV, well above the aim of about
200 mV, so reads there swing the bitlines further than needed. That costs energy but no margin, and
read energy is specified at tt and 0.8 V only.

sense_offset
------------

Without mismatch the offset search lands on its first step, 0.125 mV, at all four crossings, so the
sense amplifier has no systematic offset there that the search can resolve.
