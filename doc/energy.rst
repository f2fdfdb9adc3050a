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
half-selected columns all swing, and the bitline energy is the cell's read current times the pulse
length. The pulse is ended by the replica column in wlgen: a quarter-length replica bitline with 9
read cells on a quarter-scale copy of the row's word-line path. When it has fallen by about 0.5 V,
wlen falls and the word line follows three stages later, and sae rises once the replica word line
has fallen, so the sense amplifier sees the whole split.

At 0.8 V that loop takes about 0.8 ns, while a fully driven cell moves a bitline by about 1 V/ns.
The row driver's pull-up is therefore narrow (1.2 um), so the word line rises slowly, peaks near
0.7 V and the cells draw little current before the pulse ends. Writes are not slowed by it: the
PMOS on WLRB takes the word line to VDDP once phase 1 opens.

The pulse cannot be made much shorter, because the split must stay above 90 mV in the least of 30
mismatch samples at every corner, and ss_cold sets the limit. The spread within a corner is wide:
at tt the least of 30 samples is about 0.6 of their mean, so the bitlines swing about twice what the
sense amplifier needs on average.

The energy bench
----------------

``benches/gen_energy.py`` writes ``benches/energy.sp``. It runs the whole macro at tt from
``spice/crossvt7_split.sp``, which ``spice/gen_netlists.py`` writes from the same blocks as the top
with one supply pair for each block group. A zero-volt source feeds each group, and the default
Sparse solver is used, because with KLU the extra sources made the run six times slower. Step
control, the charge tolerance and the node sets of the idle state are those of the whole-macro
decks, so the run needs no step marks. The stimulus comes from ``benches/gen_benches.py``: one
cycle with ISO high, a write, then reads of words 9, 0 and 63, a deselect and reads of words 22
and 9. The reads change row and select every time and return both values on every bit.

Each group's energy is VDD times the charge through its sources from a read's clock edge to the next
edge, averaged over the five reads. A group on VDDP is charged at VDD, since the header draws its
charge from VDD. The header's own share is its source less all VDDP groups. The bench also checks Q
at the strobe of each read (``read_errors``).

The bench is not a row of ``signoff/crossvt7.toml``. It is run with ``signoff sim CONFIG energy
--corner tt --samples 0``, where CONFIG includes ``signoff/crossvt7.toml`` and adds the bench
(``deck = "benches/energy.sp"``). Regenerate the deck with ``python3 benches/gen_energy.py`` after
any change of a block's nets, because a node set on a net that no longer exists stops the run.

Results
-------

The figures below come from the energy bench at tt on the blocks of commit d697aec, with the
transmission-gate write mux and the 6 um write driver in but before the latch keepers of ctrl's
flops were changed, run folder ``build/lead_energy`` (``signoff sim
signoff/crossvt7.toml energy --corner tt --samples 0``, 238.7 s of analysis, 10,161 Newton iterations,
no read error). Before the write path was changed the same bench gave 402.7 fJ (run folder
``build/energy/e_final``), so the write-path change adds about 1 fJ to a read.
The previous design is the same bench on the read path with a half-scale replica and pass-gate low
predecode (479.0 fJ, run folder ``build/energy/en_base``, with step marks); the first cut's column
is from the earlier table (767.8 fJ).

.. list-table::
   :header-rows: 1

   * - Block group
     - First cut, fJ
     - Previous, fJ
     - Budget, fJ
     - Now, fJ
   * - bitline precharge and mux, 16 columns (colleg VDDP)
     - 223
     - 113
     - 60
     - 98
   * - wlgen
     - 206
     - 116
     - 70
     - 87
   * - ctrl
     - 147
     - 131
     - 100
     - 115
   * - rowdec
     - 109
     - 63
     - 50
     - 56
   * - sense amplifiers and read pairs
     - 82
     - 55
     - 40
     - 48
   * - write drivers, cells, header, Q loads
     - 1
     - 1
     - 5
     - 1
   * - total (mean of five reads)
     - 768
     - 479
     - 325
     - 404

The single reads took 380 to 442 fJ; the highest is the read of word 63, which changes both high
address bits. The macro bench at tt with the new keepers gives read_energy_fj = 397.5 fJ over its 34 reads
(the clean-clone CI run of commit b6ff857, and the same figure in run folder ``build/lead_tt``;
errors 0, access_ns 6.85), 1.5% below the energy bench's mean.

A scratch run of the same deck with every commented section of ctrl, wlgen, senseamp and the
predecoder on its own source (before the last ctrl resizing, run folder ``build/energy/t_S2``, not
committed) splits the blocks further:

.. list-table::
   :header-rows: 1

   * - Block
     - Largest parts, fJ
   * - ctrl
     - precharge line 29, gated clocks 15, access flop 15, input inverters 11, Q stage 10,
       mux drivers 9, address and WE registers 9
   * - wlgen
     - wlen and its gate 27, trip and sae 19, replica word line 15, done chain 13, replica
       bitline restore 9
   * - senseamp
     - output latch 25, read-pair and latch-node restore 19, latch 5
   * - rowdec
     - word lines about 27, low predecode and line drivers 18, high predecode 8

The pulse still leaves the read rows met. column_read with 30 mismatch samples a corner (run
folders ``build/energy/cr_final_CORNER``) and sense_offset with 50 (``build/energy/so_final_CORNER``)
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bitline split, least of 30, mV
     - Read-pair split, least of 30, mV
     - Offset sigma, mV
   * - tt
     - 161.3
     - 159.2
     - 12.05
   * - ss_cold
     - 110.8
     - 108.3
     - 11.46
   * - ff_hot
     - 250.1
     - 247.1
     - 12.04
   * - sf_cold
     - 173.8
     - 170.8
     - 11.96
   * - fs_hot
     - 137.5
     - 135.1
     - 11.98

No selected cell flipped in any of the 150 reads, and the least read-pair split is 9.0 times the
largest offset sigma.

What changed
------------

- The replica is a quarter of a column and a quarter of a row instead of a half, which took the
  replica word line from 25 to 15 fJ and its bitline restore from 14 to 9 fJ.
- The low predecode drives its lines with NAND2 gates on wlen, of which only the selected one
  switches. Their pull-down stack is small, because the word line rises slowly anyway, and that
  allowed the wlen gate and inverter to be halved (wlen from 41 to 27 fJ).
- The word line now ends a little sooner after the replica trips, so the bitlines swing less
  (the read pair's mean split at tt fell from about 270 to 250 mV).
- The latch pair of the sense amplifier is 0.8 by 0.3 um instead of 1 by 0.4 um, which saves about
  4 fJ and raises the offset sigma from about 9 to 12 mV.
- In ctrl, the Q stage, the read enable, the access clock buffer, the precharge driver, the gated
  clock and the mux drivers were made smaller.

What is left
------------

The read is within the 400 fJ limit but 28 fJ above the 370 fJ that leaves room for the extracted
column, and the blocks are over their budgets by 37 (bitlines), 17 (wlgen), 15 (ctrl), 6 (rowdec)
and 8 fJ (sense path).

The bitlines are the largest share, and the split's spread within a corner is what holds them up.
Most of that spread came from the replica word line's pull-up: with four 1.2 um devices in series
in place of the 0.6 um pair (four times the area, about the same strength), the least of 30 samples
rose from 0.56 to 0.76 of their mean at tt and from 0.54 to 0.66 at ss_cold (column_read, run
folders ``build/energy/t_s4/build/energy/cr_tt30`` and ``cr_ss30``). The shorter pulse that this
should allow did not hold at ss_cold, though: with the same stack at 1.5 um, which ends the pulse
sooner, the least at ss_cold fell to 86.6 mV, because the cells then conduct mostly on the slow
early part of the word line's rise, where their current depends steeply on mismatch. A replica
pull-up of longer channel matched as well but did not track the row across corners (95 mV at
ss_cold without mismatch). The row driver's own narrow pull-up adds to the same spread.

In ctrl, wlgen and the sense path the rest is spread over many small nodes, each a few fJ.
