# crossvt7

crossvt7 is a 256-bit SRAM hard macro for the always-on domain of a wearable sensor hub, on IHP
SG13G2 with sg13_lv devices only. It holds 64 words of 4 bits in a 16-row array of differential 7T
cells, 4:1 bit-interleaved, and writes and reads at 20 MHz from 0.75 to 0.9 V and 0 to 70 C. Reads
keep the cell's feedback closed (a 6T read), and writes open it for a first phase that is timed by a
replica bitline, so that a write of 0 lands in phase 1 and a write of 1 in phase 2. A PMOS header
switches the periphery off in power-down while the array, the word-line clamps and the output stage
stay on VDD and keep the data.

## Block diagram

```
            CLK CS WE A[5:0] D[3:0]                     ISO  PSW_WEAK_N  PSW_N
                    |                                    |        |        |
        +-----------v-----------+                 +------v--------v--------v--+
        | ctrl                  |  aclk, wr       | header (VDD -> VDDP)      |
        | input stage, CS/WE    |---------------> +---------------------------+
        | latches, registers,   |        |
        | access flop, Q stage  |   +----v-------------------+
        +--+------+------+---+--+   | wlgen                  |
     preb  |  rselb|wsel  |   | ar | replica column, trip,  |--- wlen, wp1 ---+
           |      |      |   |    | phase chains, sae, done|                 |
           |      |      |   |    +----+-----------+-------+         +-------v-------+
           |      |      |   |         | sae       | done            | rowdec        |
           v      v      v   |         v           +--> ctrl         | WL on VDDP,   |
        +--------------------------------------------+               | WLRB on VDD,  |
        | array: 4 bits x (column + 3 column legs)   |<--- WL, WLRB --| clamps on ISO |
        | 16 x 16 7T cells, precharge, 4:1 mux,      |               +---------------+
        | write drivers, sense amplifiers            |
        +---------------------+----------------------+
                              | so[3:0]
                              v
                         ctrl Q stage (VDD) ---> Q[3:0]
```

## Results

Every figure below comes from the schematic (transistor level with estimated wire loads, no
extracted layout yet) and from the clean-clone `.ci/run` of commit 37efe46 (the same circuits and
benches as this commit), which ended `SIGNOFF FAIL` because four cell_write rows and a project row
had failed without a pending row; those rows are in `signoff/pending` now. The table lists the
specification's rows, met or not. `signoff/pending` holds every row that is not met and every part
that is not built yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pattern_typical (macro.errors) | 0 | 0 | tt | met |
| pattern (macro.errors) | 0 | 0 at tt, ff_hot, sf_cold, fs_hot; the ss_cold run stops at 187.7 ns (time step too small) | five corners | not met (pending) |
| access_time (macro.access_ns) | at most 25 ns | 8.06 ns | sf_cold (2.81 at ff_hot, 5.71 at tt); ss_cold gives no figure | not met (pending) |
| wake_read (powerdown.wake_ns) | at most 400 ns | 261.4 ns | ss_cold (251.8 to 261.4 over five corners) | met |
| bitline_split (column_read.split_mv, least of 30) | budget 90 mV | 517.9 mV | least over five corners | met (stretch) |
| sense_offset_sigma (sense_offset.offset_mv, 50 samples) | budget 15 mV | 7.99 mV | worst corner | met (stretch) |
| split_over_offset (goal) | at least 6 | 64.8 | worst split over worst sigma | met |
| write_margin, half_select (cell_write, 200 samples) | 0 | 0 in 999 of 1,000 runs; sf_cold sample 147 stops at 74.2 ns | five corners | not met (pending) |
| read_energy (macro.read_energy_fj) | at most 400 fJ | 763.0 fJ | tt | not met (pending) |
| powerdown_current (powerdown.pd_current_ua) | at most 2 uA | 0.48 uA | ff_hot | met |
| powerdown_retention (powerdown.errors) | 0 | 0 | five corners | met |
| model_access, sequencer rows | | not built | | pending |
| pattern_0v7 (stretch) | 0 | 0 (access 9.64 ns) | tt, 0.7 V | printed only |
| read_energy_stretch | at most 200 fJ | 763.0 fJ | tt | printed only |

Rows of the design review, held in the project's configuration:

| Row | Limit | Result | Status |
|---|---|---|---|
| write_t2_short (cell_write.write_fails_short_t2) | 0 | 1 to 3 in ss_cold samples 29 and 181 and sf_cold sample 181; 0 in 996 runs | not met (pending) |
| halfselect_short (cell_write.halfselect_flips_short) | 0 | 0 in 999 of 1,000 runs | not met (pending: sf_cold sample 147 stops) |
| read_disturb (column_read.disturb_flips) | 0 | 0 in 30 samples at five corners | met |
| wl_peak (powerdown.wl_peak_mv) | at most 50 mV | 12.2 mV (sf_cold) | met |
| data_line_split (column_read.dl_split_mv), stretch | budget 90 mV | 129.8 mV (ss_cold) | printed only |
| dl_split_over_offset (goal) | at least 6 | 16.2 | met |

## Using it

Two commands do the work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make sim` | runs the macro bench at the typical corner and prints its figures |
| `make test` | the test command: the pytest tests of the project's scripts, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make sim` takes about 40 minutes on one core. `make crossings` runs cell_write, column_read and
sense_offset without mismatch at the crossings of the ranges (slow and hot at 0.75 V, fast and cold,
and the two mixed corners at 0.9 V) for doc/crossings.rst. `make macro`, `make powerdown`, `make column_read`, `make sense_offset` and `make cell_write` run one
bench at one corner (`CORNER=ss_cold make cell_write`). `make netlists` types out the generated
array, top and whole-macro benches again from their scripts.

The project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy
and pytest, and `signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which `make test` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written block per file, and `gen_netlists.py` with the array and top it generates |
| `benches/` | ngspice benches; `gen_benches.py` generates the macro and powerdown decks and their schedules |
| `measure/` | Python measurements that the benches call after a run, and `cpu.py`, which tables ngspice's counts of a signoff run |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block ports, design review table, design notes and CPU table |
| `tests/` | pytest tests of the measurement code |
