CPU cost
========

Every bench runs single-threaded (signoff sets ``num_threads=1``), and signoff spreads the runs of
a configuration over the machine's 8 hardware threads, with the whole-macro runs started first. The
figures below are ngspice's own counts ("Total analysis time", transient iterations and time points)
from the logs of the clean-clone ``.ci/run`` of commit a0bc54e, the first with the extracted column
in the macro's benches, tabled by ``python3 -m measure.cpu build/signoff/crossvt7`` (the table is
generated, the text around it is not). That run took 4,438 s of wall time, against the
architecture's 60 minutes, with no other simulation on the machine. Its macro run at ss_cold stopped
at 2,873.8 ns of 3,862 (design notes), so that row's count covers three quarters of a run, and 168
of its 200 cell_write runs at ss_cold were refused by the bench's precharge check, which the next
commit fixed; their counts are in the table all the same. The drawn column's configuration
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
     - 207.1
     - 23.6 (ss_cold_vdd_0.75_sample_58)
     - 3388
     - 968 (214)
   * - column_read
     - 150
     - 35.8
     - 22.8 (ss_cold_sample_3)
     - 3249
     - 835 (248)
   * - macro
     - 6
     - 255.0
     - 2678.1 (sf_cold)
     - 116271
     - 29522 (7977)
   * - powerdown
     - 5
     - 22.4
     - 286.4 (ff_hot)
     - 10015
     - 2802 (626)
   * - sense_offset
     - 
     - 
     - no counts in ff_hot_sample_1/run.log (no 'Transient iterations' line)
     - 
     -

sense_offset prints no ngspice counts: its deck runs a search of short transients and no
``rusage`` line, so its cost is not in the table. It now holds the extracted column, and a nominal
run at tt took about 6 s of wall time (``time signoff sim ... sense_offset --corner tt --samples 0``,
against about 2 s with the schematic amplifier), so its 250 runs cost about 25 CPU-minutes.

Against the architecture's CPU table the counted benches take about 520 CPU-minutes (about 545 with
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
     - 38.2 to 44.6 min (38.2 is the stopped ss_cold run)
     - 120
     - 255.0
   * - powerdown
     - 6 min
     - at most 4.8 min
     - 30
     - 22.4
   * - cell_write
     - 3 s
     - 12.4 s on average (23.6 s at most)
     - 50
     - 207.1
   * - column_read
     - 6 s
     - 14.3 s on average (22.8 s at most)
     - 15
     - 35.8

The whole-macro runs are the floor of the wall time. At the 0.5 fC charge tolerance that every
corner needs (see the design notes), a run takes about 30 Newton iterations per simulated
nanosecond, mostly over the first 35 ns of each access cycle, where one gate transition follows
another. cell_write takes about 3,100 iterations over some 560 PSP devices, about 3 ms each. Both are
open in ``signoff/pending`` (``ci_cost``).
