CPU cost
========

Every bench runs single-threaded (signoff sets ``num_threads=1``), and signoff spreads the runs of
a configuration over the machine's 8 hardware threads, with the whole-macro runs started first. The
figures below are ngspice's own counts ("Total analysis time", transient iterations and time points)
from the logs of the clean-clone ``.ci/run`` of commit b6ff857, tabled by ``python3 -m measure.cpu
build/signoff/crossvt7`` (the table is generated, the text around it is not). That run took
3,561 s of wall time, against the architecture's 60 minutes. All runs shared the machine, so a
CPU-second here is worth less than on an idle core: the whole-macro runs cost about 19 to 20 ms per
Newton iteration here against about 17 ms alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min in all
     - Longest run, s
     - Its iterations
     - Its time points (rejected)
   * - cell_write
     - 1000
     - 162.6
     - 16.1 (tt_vdd_0.75_sample_13)
     - 3080
     - 905 (189)
   * - column_read
     - 150
     - 26.9
     - 14.7 (sf_cold_sample_6)
     - 3278
     - 853 (236)
   * - macro
     - 6
     - 222.8
     - 2298.1 (ss_cold)
     - 115634
     - 28915 (8139)
   * - powerdown
     - 5
     - 17.4
     - 217.6 (ss_cold)
     - 10113
     - 2698 (592)
   * - sense_offset
     - 
     - 
     - no counts in ff_hot_sample_1/run.log (no 'Transient iterations' line)
     - 
     -

sense_offset prints no ngspice counts: its deck runs a search of short transients and no
``rusage`` line, so its cost is not in the table. At 250 runs of a few seconds it is the smallest
item.

Against the architecture's CPU table the counted benches take about 430 CPU-minutes, against 360
for all of CI, and no run may take over 20 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Per run, budget
     - Per run, measured
     - CPU-minutes, budget
     - CPU-minutes, measured
   * - macro (five corners and 0.7 V)
     - 20 min
     - 35.9 to 38.3 min
     - 120
     - 222.8
   * - powerdown
     - 6 min
     - at most 3.6 min
     - 30
     - 17.4
   * - cell_write
     - 3 s
     - about 10 s (16.1 s at most)
     - 50
     - 162.6
   * - column_read
     - 6 s
     - about 11 s (14.7 s at most)
     - 15
     - 26.9

The whole-macro runs are the floor of the wall time. At the 0.5 fC charge tolerance that every
corner needs (see the design notes), a run takes about 30 Newton iterations per simulated
nanosecond, mostly over the first 35 ns of each access cycle, where one gate transition follows
another. cell_write takes about 3,100 iterations over some 560 PSP devices, about 3 ms each. Both are
open in ``signoff/pending`` (``ci_cost``).
