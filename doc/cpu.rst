CPU cost
========

Every bench runs single-threaded (signoff sets ``num_threads=1``), and signoff spreads the runs of
a configuration over the machine's 8 hardware threads, with the whole-macro runs started first. The
figures below are ngspice's own counts ("Total analysis time", transient iterations and time points)
from the logs of the clean-clone ``.ci/run`` of commit 64b8b62, tabled by ``python3 -m measure.cpu
build/signoff/crossvt7`` (the table is generated, the text around it is not). That run took
4,040 s of wall time, against the architecture's 60 minutes, and a few scratch simulations of our
own (column_read, cell_write and sense_offset at tt, about five CPU-minutes) shared the machine with
it. A CPU-second here is therefore worth less than on an idle core: the whole-macro runs cost about
21 ms per Newton iteration here against about 17 ms alone. The drawn column's configuration
(signoff/column.toml: DRC, LVS, extraction, three short bench runs and three planted faults) took
about a minute of wall time before it and is not in the table.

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
     - 190.3
     - 21.5 (tt_vdd_0.75_sample_58)
     - 3064
     - 895 (187)
   * - column_read
     - 150
     - 31.3
     - 19.1 (sf_cold_sample_12)
     - 3180
     - 819 (218)
   * - macro
     - 6
     - 244.6
     - 2504.0 (sf_cold)
     - 116148
     - 29601 (8095)
   * - powerdown
     - 5
     - 18.8
     - 232.3 (sf_cold)
     - 10246
     - 2768 (616)
   * - sense_offset
     - 
     - 
     - no counts in ff_hot_sample_1/run.log (no 'Transient iterations' line)
     - 
     - 

sense_offset prints no ngspice counts: its deck runs a search of short transients and no
``rusage`` line, so its cost is not in the table. At 250 runs of a few seconds it is the smallest
item.

Against the architecture's CPU table the counted benches take about 485 CPU-minutes, against 360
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
     - 39.3 to 41.7 min
     - 120
     - 244.6
   * - powerdown
     - 6 min
     - at most 3.9 min
     - 30
     - 18.8
   * - cell_write
     - 3 s
     - 11.4 s on average (21.5 s at most)
     - 50
     - 190.3
   * - column_read
     - 6 s
     - 12.5 s on average (19.1 s at most)
     - 15
     - 31.3

The whole-macro runs are the floor of the wall time. At the 0.5 fC charge tolerance that every
corner needs (see the design notes), a run takes about 30 Newton iterations per simulated
nanosecond, mostly over the first 35 ns of each access cycle, where one gate transition follows
another. cell_write takes about 3,100 iterations over some 560 PSP devices, about 3 ms each. Both are
open in ``signoff/pending`` (``ci_cost``).
