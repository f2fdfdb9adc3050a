CPU cost
========

Every bench runs single-threaded, and signoff spreads the runs of a configuration over the cores of
the machine. The table gives what one run of each bench costs at the typical corner, taken from the
"Total elapsed time" that ngspice prints in the run's log under ``build/signoff/``, against the CPU
table of the architecture (240 CPU-minutes for all of CI, no run over 15 minutes). The runs named
below were made with ``signoff sim signoff/crossvt7.toml BENCH --corner tt`` on an 8-core machine
that was running other simulations at the same time, so the figures can be up to 30% high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU per run, tt
     - CPU-minutes in CI
     - Budget, CPU-minutes
   * - macro
     - 6 (five corners and the 0.7 V stretch row)
     - MACRO_RUN
     - MACRO_TOTAL
     - 72
   * - powerdown
     - 5
     - POWERDOWN_RUN
     - POWERDOWN_TOTAL
     - 25
   * - cell_write
     - 1,000 (200 samples at five corners, shared by four rows)
     - 19 s
     - 317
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
   * - total
     -
     -
     - TOTAL
     - 240

Three benches are over their budget. cell_write simulates about 460 devices in one transient with
one operating point, and the bench was cut from 33 s to 19 s a run by measuring T1 and T2, a
calibration write and six judged writes in one transient and by keeping only the selected row's
predecoder and drivers. The whole-macro benches simulate about 2,900 PSP devices, and the kit's
models cost about 7 us a device for each Newton iteration. Their steps are capped at 0.25 ns,
which was needed to run through at all (see the design notes).

CI_WALL
