CPU cost
========

Every bench runs single-threaded, and signoff spreads the runs of a configuration over the machine.
The table gives the cost of one run and the total for CI against the CPU table of the architecture
(240 CPU-minutes for all of CI, no run over 15 minutes). The whole-macro figures are the "Total
elapsed time" that ngspice printed in the run logs of one ``make test`` on a clean clone of an
earlier commit with the same circuits and benches (the runs of the five corners, side by side with the other benches and with
three more whole-macro runs on the 8 cores), so they include the slowdown of a loaded machine.
That run was stopped before its 0.7 V whole-macro run and the last cell_write samples, to stay
within the session, so no wall time of a whole CI run has been measured yet. The cell_write figures are the
"Total elapsed time" of ``signoff sim`` runs at tt, ss_cold and in five tt samples made while the
bench was designed, and the column_read and sense_offset figures are ``time ngspice`` on the decks
of such runs (tt and ss_cold), all on the same loaded machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU per run
     - CPU-minutes in CI
     - Budget, CPU-minutes
   * - macro
     - 6 (five corners and the 0.7 V stretch row)
     - 53 to 58 min (3,180 to 3,480 s)
     - about 340
     - 72
   * - powerdown
     - 5
     - 8.1 to 9.0 min
     - 43
     - 25
   * - cell_write
     - 1,000 (200 samples at five corners, shared by four rows)
     - 18 to 26 s
     - about 350
     - 33
   * - column_read
     - 150 (30 samples at five corners, shared by three rows)
     - 11 to 12 s
     - 29
     - 13
   * - sense_offset
     - 250 (50 samples at five corners)
     - 2.1 s
     - 9
     - 8
   * - all of CI
     -
     -
     - about 770
     - 240

Every bench is over its budget, and CI as a whole is about three times over. The whole-macro
benches simulate about 2,900 PSP devices, and the kit's models cost 7 to 10 us a device for each
Newton iteration. Their steps are kept short while the periphery switches, because longer steps
stopped the runs (see the design notes), and that sets their cost. What was tried on them: a
global step cap of 0.1 ns and a reltol of 1e-4 (both robust over 20 cycles, both about an hour a
run), a step cap of 0.25 ns and windows of short steps only after each edge (both stopped). cell_write
was cut from 33 s to about 19 s a run by measuring T1 and T2, a calibration write and six judged
writes in one transient with one operating point, and by simulating only the selected row's
predecoder and drivers. No run of this kind fits in 15 minutes.

Because the 0.7 V whole-macro run comes last in the order of the rows, ``make test`` lets signoff
take 64 runs at a time, so that it starts while the short runs are still going. A schedule
estimate from the figures above (all runs sharing the 8 cores) gives about 100 minutes for the
whole of CI, close to the 120-minute limit of a CI run.
