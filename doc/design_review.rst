Design review
=============

The plan was reviewed before design work by reading the specification and the plan. Nothing was
simulated in that review. Each finding below names its failing case, the fix that is in the design,
and the bench or run that covers it. The status says whether that bench has shown the fix at the
corners where it runs. A second reading of the plan added the cases C1 and C2, a review of the first landing added
R14 to R17, a review of the drawn column R18 to R22, and a reading of the results D1.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 26 20

   * - Finding
     - Severity
     - Failing case and fix
     - Covered by
     - Status
   * - R1
     - high
     - A write of 1 completes only in phase 2, so a verdict at the end of phase 1 or a T2 taken for
       granted hides failures. Verdicts are taken after WL falls, T1 and T2 are measured in the run,
       and the write is also run with T2 cut to 60%.
     - cell_write: write_fails, write_fails_short_t2 (rows write_margin, write_t2_short)
     - Met: write_fails and write_fails_short_t2 are 0 in 200 samples at each of tt, ss_cold, ff_hot, sf_cold and fs_hot (the clean-clone CI run of commit b6ff857), with no run stopped
   * - R2
     - high
     - A read right after a write of 0 found DL still low. The sense amplifier precharges and
       equalizes DL and DLB on PREB.
     - column_read after a write of opposite data (split_mv); macro errors
     - Met: column_read reads right after a write of 0 at all five corners (30 samples each), and the macro reads right after writes with errors 0 at all five corners and at 0.7 V (the clean-clone CI run of commit b6ff857)
   * - R3
     - medium
     - With the isolation open in a write, Q followed the data lines. The isolation is open only in
       a read until SAE, and the output latch takes data only while SAE is high.
     - macro: Q checked through every write and deselected cycle (errors)
     - Met: no Q change outside a read in the macro at all five corners and at 0.7 V (the clean-clone CI run of commit b6ff857)
   * - R4
     - medium
     - A short phase 1 also flips half-selected cells, because their bitlines have not sagged when
       WLRB rises. Half-selected cells are counted at 60% and 150% of T1, and read disturb is counted.
     - cell_write: halfselect_flips, halfselect_flips_short; column_read: disturb_flips
     - Met: halfselect_flips and halfselect_flips_short are 0 in 200 samples at each of the five corners, and disturb_flips is 0 in all 150 column_read runs (the clean-clone CI run of commit b6ff857)
   * - R5
     - medium
     - An access clock set by CLK and cleared by done fires again while CLK is still high. The
       access flop has D tied high, is clocked by the gated CLK and is reset by done or ISO, and the
       reset clears its master as well.
     - macro: word-line pulses counted per cycle (errors)
     - Met: exactly one word-line pulse in every access cycle and none in deselected cycles, macro at all five corners and at 0.7 V (the clean-clone CI run of commit b6ff857)
   * - R6
     - high
     - ISO rising at entry edge 1 cut the last write short. ISO rises at edge 2 and the switches open
       at edge 3, and ISO resets ctrl, wlgen and the sense latch with precharge held on. Every whole-macro
       bench starts with one cycle of ISO high.
     - powerdown: write at entry edge 1, end compare (errors); macro start in ISO
     - Met: the write at entry edge 1 is retained and read back in powerdown at five corners
   * - R7
     - high
     - Figures taken from Q were blind where Q did not move. Every read is strobed 25 ns after its
       edge and before the next, reads toggle every bit, words are preloaded with the complement of
       their first write, ISO resets the output latch, and the first read after wake returns 1111.
     - macro errors and access_ns; powerdown wake_ns
     - Met at all five corners and at 0.7 V (the clean-clone CI run of commit b6ff857). These checks caught a wrong first read after the write pass at sf_cold, whose cause (SAE before the word line was up after an address change) is fixed
   * - R8
     - high
     - The power-down itself was never simulated, and pins held high could back-power VDDP. The
       header discharges VDDP while both switches are off, every pin drives gates only, and the
       powerdown bench runs entry, collapse, a dwell with every input high and CLK running, and wake
       in one transient.
     - powerdown: pd_current_ua, errors, wl_peak_mv (row wl_peak)
     - Met: pd_current_ua at most 0.464 uA (ff_hot), powerdown errors 0 and wl_peak_mv at most 6.9 mV at five corners (the clean-clone CI run of commit b6ff857)
   * - R9
     - medium
     - The wake budget was miscounted. The wake takes three cycles, release is the fall of pd_req
       1 ns after an edge, and wake_ns runs to the first read of a user that registers ready.
     - powerdown: wake_ns; the sequencer in d_cosim once it exists
     - Met: wake_ns 252.2 to 265.1 ns at five corners (the clean-clone CI run of commit b6ff857); the sequencer is not built yet
   * - R10
     - medium
     - cell_write counts could pass on a stale measure or a flat margin. T1 and T2 crossings are
       mandatory, phase 1 is set through WP1 with T2 unchanged, and verdicts and margins come from
       the signed Q - Qb at fixed instants.
     - cell_write margins printed beside each count; planted circuit fault on the write path
     - Partly: crossings mandatory, phases set through WP1 and signed margins printed; the planted write-path fault is not written yet (pending)
   * - R11
     - high
     - CI time could not close. The CPU table of the architecture bounds every run, cell_write has
       real cells only in the selected row, and faults run on short benches.
     - doc/cpu.rst, measured from the logs
     - Open: see R16
   * - R12
     - high
     - Read energy under-budgeted the control. Flops are minimal custom ones, data flops are clocked
       only by writes, and the phase chains are gated off in a read.
     - macro: read_energy_fj (row read_energy)
     - Met: 397.5 fJ at tt (the clean-clone CI run of commit b6ff857); the blocks are still over their own budgets (pending, energy_budgets)
   * - R13
     - medium
     - The split budget contradicted the energy and SAE budgets. The SAE delay is set from
       column_read at the slow corners and the word line is ended directly by SAE.
     - column_read: split_mv (goal split_over_offset); macro read_energy_fj
     - Met: least read-pair split of 30 samples 106.2 mV (ss_cold) to 242.2 mV (ff_hot), at least 8.2 times the largest offset sigma (12.96 mV, ff_hot), and read energy 397.5 fJ at tt (the clean-clone CI run of commit b6ff857)
   * - R14
     - high
     - The shared data lines made every read swing the bitlines to ground, and read energy was
       763 fJ. Read and write pairs are separate, a PMOS read mux joins the bitlines to the read
       pair, the replica is a quarter of a column and a row and times SAE for about 200 mV on the
       read pair, and only the selected predecode line driver switches.
     - macro: read_energy_fj (row read_energy); column_read split figures; doc/energy.rst
     - Open: 397.5 fJ at tt on the schematic (the clean-clone CI run of commit b6ff857), but 554.87 fJ
       with the extracted column (the clean-clone CI run of commit a0bc54e), against 400 (pending,
       read_energy); the split rows are met at five corners with 30 samples in that run
   * - R15
     - high
     - The whole-macro runs converged only under forced short steps. The PSP devices have no Newton
       limiting, so a long step across a switching latch failed for good; the decks now run on the
       circuit's own step control with a 0.5 fC charge tolerance, node sets of the idle state, and
       keepers that never fight their latch's input.
     - macro and powerdown at five corners, with no step-mark source; counts in doc/cpu.rst
     - Open: on the schematic the macro at five corners and 0.7 V and powerdown at five corners ran
       through with errors 0 (the clean-clone CI run of commit b6ff857). With the extracted column
       (the clean-clone CI run of commit a0bc54e) all ran through except the macro at ss_cold, which
       stopped at 2,873.8 ns in a read; R20 has the step ceiling that now carries it through
   * - R16
     - high
     - CI took 115 of its 120 minutes. One transient per cell_write run, no process renicing, the
       whole-macro rows first in the locked file, and the CPU table of the architecture.
     - doc/cpu.rst and the wall time of the clean-clone .ci/run
     - Open: the whole-macro runs take 38 to 45 CPU-minutes each and a cell_write run about 12 s,
       against 20 minutes and 3 s, and the clean-clone .ci/run of commit a0bc54e took 4,438 s against
       60 minutes (pending, ci_cost)
   * - R17
     - high
     - cell_write judged the write with a driver that the design does not have. It instantiates the
       design's write driver, the legs' periphery and the row driver, with the other rows as loads.
     - cell_write's rows on the design's write path; the design note on the write margin before and
       after
     - Met: the four cell_write rows give 0 in 200 samples at each of the five corners on the design's
       write path (the clean-clone CI run of commit b6ff857)
   * - R18
     - high
     - The drawn column cannot be tiled: it is 59.6 um wide against the bit's four cell pitches
       (20.6 um), its bitlines turn into a Metal3 channel and carry 14.4 fF of wiring each, and the
       sense amplifier is one row of 61 slots. Fix: the column redrawn to the array's pitch, as the
       architecture's floorplan of the drawn column gives it.
     - the drawn width, the extracted line capacitances and read_energy_fj at tt
     - Open: the column is not redrawn yet (pending, read_energy)
   * - R19
     - high
     - The extracted sense amplifier has a built-in offset (set and reset couple unequally into the
       latch nodes), and the crossings were run on the schematic column. Fix: the amplifier drawn
       mirror-symmetric and the crossings rerun on the extracted column.
     - sense_offset's nominal offset on the extracted column; make crossings, named in
       doc/crossings.rst
     - Open: comes with the redrawn column
   * - R20
     - high
     - The whole-macro run at ss_cold stopped with a time step too small as the sense amplifiers
       fired in a read. The latch's tail is now held at VDDP between reads by a small PMOS, and the
       whole-macro decks hold the time step to 0.2 ns with a charge tolerance of 2 fC.
     - macro at five corners and at 0.7 V (tt and ss_cold), powerdown at five corners
     - Met with the step ceiling: the macro runs to its end with errors 0 at five corners and at tt
       at 0.7 V, and access_ns is 20.60 ns at ss_cold (the clean-clone CI run of commit 575186f). At
       ss_cold at 0.7 V, outside the specification, it runs to its end with every read late (design
       notes). Without the ceiling the latch still fires inside one step, so the circuit fix stays
       open for the redrawn amplifier
   * - R21
     - high
     - CI leaves no room: the clean-clone runs took up to 4,438 s against one hour, a whole-macro run
       38 to 45 CPU-minutes, cell_write 12.4 s a run and column_read 14.3 s. Fix: the benches cut to
       the architecture's CPU table.
     - doc/cpu.rst from the clean-clone run
     - Open (pending, ci_cost)
   * - R22
     - high
     - The write select came up at the end of phase 1, and at ss_cold a write through the drawn
       column left the cell unchanged. WEN and the selects are now decoded in ctrl's ``wrsel`` block
       with drivers sized for their loads, precharge waits for WEN to fall, and cell_write takes
       its precharge, WEN and WSEL from copies of ctrl's gates and ``wrsel``.
     - macro: wsel_lead_ns (row write_select_lead, at least 0.5 ns) and write0_flip_t1 at every
       corner; cell_write's rows on the design's select path
     - Met: the least lead is 0.56 ns at ff_hot and 1.20 to 2.74 ns at the other corners, the
       latest write of 0 flips at 0.15 to 0.37 T1 (nominal), and cell_write's four rows are 0 in
       200 samples at each of the five corners (the clean-clone CI run of commit 575186f)
   * - D1
     - medium
     - The access time named no load on Q, though the Q stage slows with its load. Fix: the
       README's results name the benches' Q load.
     - README, Results
     - Done in the documents; nothing was simulated for it
   * - C1
     - high
     - CS could only act by gating the access clock, and a plain CLK and CS gate starts an access
       mid-cycle when CS rises while CLK is high. CS and WE pass through latches that are transparent
       only while CLK is low before they gate the clocks. The hold time is 2 ns, and the whole-macro
       benches change every input 2 ns after the rising edge.
     - macro: word-line pulses per cycle and end compare with inputs changing at the hold time
     - Already handled by the first cut: a scratch ctrl run at tt with CS rising 2 ns after an edge started no access until the next edge, and the macro changes every input at the hold time
   * - C2
     - high
     - A pd_req of one cycle completes the whole entry, and a user that registers ready then reads
       415 ns after the release. The sequencer must cancel the entry when pd_req is low at entry
       edge 1 (ISO stays low, the switches stay on, ready rises again).
     - sequencer_bench with a one-cycle pd_req, once the sequencer exists
     - Not built yet: the rule is in the pending list under sequencer
