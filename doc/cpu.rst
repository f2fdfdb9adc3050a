CPU cost
========

Every bench runs single-threaded (signoff sets ``num_threads=1``), and signoff spreads the runs of
a configuration over the machine's 8 hardware threads, with the whole-macro runs started first. The
figures below are ngspice's own counts ("Total analysis time", transient iterations and time points)
from the logs of the clean-clone ``.ci/run`` of commit 575186f, tabled by ``python3 -m measure.cpu
build/signoff/crossvt7`` (the table is generated, the text around it is not). That run took 3,711 s
of wall time, against the architecture's 60 minutes, with no other simulation on the machine. The
drawn column's configuration (signoff/column.toml: DRC, LVS, extraction, three short bench runs and
three planted faults) took about a minute of wall time before it and is not in the table.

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
     - 231.5
     - 21.5 (ff_hot_vdd_0.75_sample_113)
     - 4095
     - 1199 (284)
   * - column_read
     - 150
     - 26.7
     - 14.3 (ss_cold_sample_24)
     - 3354
     - 853 (249)
   * - macro
     - 6
     - 158.2
     - 1745.6 (ff_hot)
     - 101032
     - 31552 (4229)
   * - powerdown
     - 5
     - 18.9
     - 239.2 (ff_hot)
     - 13634
     - 5146 (310)
   * - sense_offset
     - 
     - 
     - no counts in ff_hot_sample_1/run.log (no 'Transient iterations' line)
     - 
     -

sense_offset prints no ngspice counts: its deck runs a search of short transients and no
``rusage`` line, so its cost is not in the table. A nominal run at tt took about 6 s of wall time
with the extracted column (``time signoff sim ... sense_offset --corner tt --samples 0``), so its
250 runs cost about 25 CPU-minutes.

The whole-macro decks hold the time step to 0.2 ns at a 2 fC charge tolerance (design notes, "The
macro run at ss_cold stopped as the sense amplifiers fired"). Against the old step control (a 2 ns
ceiling at 0.5 fC) that cut the longest run from 116,271 Newton iterations to 101,032, and
the six runs from 255.0 CPU-minutes (clean-clone CI run of commit a0bc54e, with the ss_cold run
stopped three quarters through) to 158.2. cell_write grew from 12.4 to 13.9 s a run on average,
because it now carries ctrl's gates and ``wrsel`` and its writes are 12 ns apart instead of 9.

Against the architecture's CPU table the counted benches take about 435 CPU-minutes (about 460 with
sense_offset), against 360 for all of CI, and no run may take over 20 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Per run, budget
     - Per run, measured
     - CPU-minutes, budget
     - CPU-minutes, measured
   * - macro (five corners and 0.7 V)
     - 20 min
     - 24.1 to 29.1 min
     - 120
     - 158.2
   * - powerdown
     - 6 min
     - at most 4.0 min
     - 30
     - 18.9
   * - cell_write
     - 3 s
     - 13.9 s on average (21.5 s at most)
     - 50
     - 231.5
   * - column_read
     - 6 s
     - 10.7 s on average (14.3 s at most)
     - 15
     - 26.7

The whole-macro runs are the floor of the wall time, at about 25 Newton iterations per simulated
nanosecond, mostly over the first 35 ns of each access cycle, where one gate transition follows
another. Its longest cell_write run took 4,095 Newton iterations. Both are open in
``signoff/pending`` (``ci_cost``).
