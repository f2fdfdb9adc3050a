Read energy
===========

A read at tt (0.8 V, 27 C) spends its energy on a few large nodes: the bitlines of all 16 columns
of the selected row, the word line and its predecode line, the replica that times the pulse, the
precharge line, the sense path of the four bits and the clocked registers in ctrl. The macro bench's
``read_energy_fj`` (row read_energy, at most 400 fJ) is the figure of record. The energy bench
below splits a read into blocks, so that each block can be held to its budget.

How the bitlines are kept short
-------------------------------

Every cell of the selected row conducts while its word line is high, so the selected and the 12
half-selected columns all swing, and the bitline energy is set by how long the word line stays up.
The pulse is ended by the replica column in wlgen: a half-length replica bitline with 14 cells on a
half-scale copy of the row's word-line path. When it has fallen by about 0.5 V, wlen falls and the
word line follows three stages later, and sae rises once the replica word line has fallen, so the
sense amplifier sees the whole split.

At 0.8 V that loop takes about 0.8 ns, while a fully driven cell moves a bitline by about 1 V/ns.
The row driver's pull-up is therefore narrow (1.2 um), so the word line rises in about 1 ns and the
cells draw little current before the pulse ends. Writes are not slowed by it: the PMOS on WLRB
takes the word line to VDDP once phase 1 opens. The read pair cannot follow a bitline below about
0.5 V through the PMOS read mux, so a bitline swing beyond about 0.3 V buys no split.

The energy bench
----------------

``benches/gen_energy.py`` writes ``benches/energy.sp``. It runs the whole macro at tt from
``spice/crossvt7_split.sp``, which ``spice/gen_netlists.py`` writes from the same blocks as the top
with one supply pair for each block group. A zero-volt source feeds each group, and the default
Sparse solver is used, because with KLU the extra sources made the run six times slower. The
stimulus comes from ``benches/gen_benches.py``: one cycle with ISO high, a write, then reads of
words 9, 0 and 63, a deselect and reads of words 22 and 9. The reads change row and select every
time and return both values on every bit.

Each group's energy is VDD times the charge through its sources from a read's clock edge to the next
edge, averaged over the five reads. A group on VDDP is charged at VDD, since the header draws its
charge from VDD. The header's own share is its source less all VDDP groups. The bench also checks Q
at the strobe of each read (``read_errors``).

The bench is not a row of ``signoff/crossvt7.toml``. It was run with ``signoff sim CONFIG energy
--corner tt --samples 0``, where CONFIG includes ``signoff/crossvt7.toml`` and adds the bench
(``deck = "benches/energy.sp"``). Regenerate the deck with ``python3 benches/gen_energy.py`` after a
change of port lists.

Results
-------

The first-cut column is the same bench on commit e18b8ed, whose read and write data lines are
already separate but whose timing is still the first cut's (767.8 fJ, run folder
``build/read/energy_head``; the first cut's own macro run gave 763.0 fJ). The present figures come
from the energy bench at tt on this design, run folder ``build/read/energy_final`` (312 s, 9,431
iterations, no read error).

.. list-table::
   :header-rows: 1

   * - Block group
     - First cut, fJ
     - Budget, fJ
     - Now, fJ
     - What sets it now
   * - bitline precharge and mux, 16 columns (colleg VDDP)
     - 223
     - 60
     - 120
     - bitline swing, about 0.4 V on average at the end of the pulse (22 fF a bitline)
   * - wlgen
     - 206
     - 70
     - 114
     - wlen and its trip gate 39, sae and trip 20, half-scale replica word line 24, replica bitline 14, done chain 13
   * - ctrl
     - 147
     - 100
     - 132
     - precharge line 29, access flop 14, gated clocks 14, input stage 11, access clock 11, Q stage 13
   * - rowdec
     - 109
     - 50
     - 62
     - word line 27, predecode line 14, high predecode and address inverters on a row change 14
   * - sense amplifiers and read pairs
     - 82
     - 40
     - 55
     - read-pair and latch-node restore 23, output latch 25, latch 7
   * - write drivers, cells, header, Q loads
     - 1
     - 5
     - 1
     - leakage
   * - total (mean of five reads)
     - 768
     - 325
     - 484
     -

The macro bench at tt on the same design gives read_energy_fj = 482.6 fJ over its 34 reads (run
folder ``build/read/macro_tt``, errors 0, access_ns 6.86), 0.4% below the energy bench's mean. A
write in the energy bench took 809 fJ. The single reads took 458 to 529 fJ; the highest is the read of
word 63, which changes both high address bits.

The detail in the last column comes from a scratch run of the same deck with every commented section
of ctrl, wlgen, senseamp and rowdec on its own supply; that split is not committed.

What is left
------------

The read is 83 fJ over the limit. The bitlines are the largest share. Their swing is set by the
0.8 ns from the replica trip to the word-line fall, since the trip needs the replica bitline about
0.5 V down and four gates follow it. A slower word-line rise cut the swing further, but then the
split depended on the match between the replica's and the row's word-line drivers: with a 0.8 um
row pull-up the bitline split at SAE spread from 94 to 373 mV over 30 samples at tt, so the pull-up
stays at 1.2 um. The cell's read current is the other lever.

In ctrl, wlgen and the sense path the energy is spread over many small nodes, each a few fJ.
