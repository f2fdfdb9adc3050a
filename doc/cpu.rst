CPU cost
========

Every bench runs single-threaded (signoff sets ``num_threads=1``), and signoff spreads the runs of
a configuration over the machine's 8 hardware threads, 64 at a time. The table gives the cost of
one run and the total for CI against the CPU table of the architecture (240 CPU-minutes for all of
CI, no run over 15 minutes).

Where the figures come from:

- macro: the CPU time that ``ps`` showed for each whole-macro ngspice process at its end, sampled
  every 30 s during the clean-clone ``.ci/run`` of commit 37efe46 named below, while the five
  whole-macro runs shared the machine.
- powerdown: the "Total elapsed time" of the ``signoff sim`` runs at five corners on the same
  circuits (about twelve runs sharing the 8 threads), which is an upper bound on their CPU time.
- cell_write, column_read and sense_offset: ``/usr/bin/time`` (user plus system) of one tt run deck
  taken from that clean-clone run, run again by hand with ``num_threads=1`` while five whole-macro
  runs used the machine. The same cell_write deck alone took 11.8 s: the machine's threads share
  cores, so a CPU-second is worth about half as much when all 8 are busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU per run
     - CPU-minutes in CI
     - Budget, CPU-minutes
   * - macro
     - 6 (five corners and the 0.7 V stretch row); the ss_cold run stops early
     - 43 to 46 min at tt, sf_cold, ff_hot, fs_hot and 0.7 V (ss_cold stops after about 7 min)
     - about 235
     - 72
   * - powerdown
     - 5
     - at most 13.5 min (808 s elapsed at tt)
     - at most 68
     - 25
   * - cell_write
     - 1,000 (200 samples at five corners, shared by four rows)
     - 29 s (11.8 s alone)
     - about 480 (about 200 on an idle machine)
     - 33
   * - column_read
     - 150 (30 samples at five corners, shared by three rows)
     - 17 s
     - about 42
     - 13
   * - sense_offset
     - 250 (50 samples at five corners)
     - 2.2 s
     - about 9
     - 8
   * - all of CI
     -
     -
     - about 830 (8 threads busy)
     - 240

Every bench is over its budget, and CI as a whole is several times over. The whole-macro benches
simulate about 2,900 PSP devices, and the kit's models cost 7 to 10 us a device for each Newton
iteration. Their steps are kept short while the periphery switches, because longer steps stopped the
runs (see the design notes), and that sets their cost. What was tried on them: a global step cap of
0.1 ns and a reltol of 1e-4 (both robust over 20 cycles, both about an hour a run), a step cap of
0.25 ns and windows of short steps only after each edge (both stopped). cell_write was cut from 33
s to about 19 s a run (on a loaded machine) by measuring T1 and T2, a calibration write and six
judged writes in one transient with one operating point, and by simulating only the selected row's
predecoder and drivers. No whole-macro run fits in 15 minutes.

Wall time
---------

signoff starts runs in the order of the rows, and the row of the 0.7 V whole-macro run comes last,
so that run starts only when all but 63 of the short runs ahead of it have finished. CI therefore
ends about one whole-macro run after the short runs drain. At equal priority the five early
whole-macro runs and the five powerdown runs took a tenth of the machine while the short runs
drained, which gained them nothing, since the last run starts later anyway. ``make signoff`` now
sets the ngspice runs of the whole-macro decks to nice 19 while signoff runs, so the short runs
drain on all threads and the whole-macro runs then share the machine among themselves.

The clean-clone ``.ci/run`` of commit 37efe46, with an empty HOME, took 114 minutes (06:37:19 to
08:31:26 by the clock on this machine), against the 120-minute limit of a CI run. That commit did
not yet have the nice setting in its Makefile: it was applied by hand to the same processes 53
minutes into the run, after which the short runs drained in about 12 minutes more and the last
whole-macro run started 66 minutes into the run. With the setting in place from the start, the
estimate from these figures is about 105 minutes; a whole run with it has not been made.
