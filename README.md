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
extracted layout yet) and from one run of `make test` on a clean clone of an earlier commit with the same circuits and
benches, stopped before its 0.7 V whole-macro run and its last cell_write samples. The table
lists the specification's rows, met or not. `signoff/pending` holds every row that is not met and
every part that is not built yet.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pattern_typical (macro.errors) | 0 | 0 | tt | met |
| pattern (macro.errors) | 0 | 0 at tt, ss_cold, ff_hot, fs_hot; 8 at sf_cold | five corners | not met (pending) |
| access_time (macro.access_ns) | at most 25 ns | 14.96 ns | ss_cold (2.71 at ff_hot, 5.86 at tt) | met |
| wake_read (powerdown.wake_ns) | at most 400 ns | 260.6 ns | ss_cold (251.6 to 260.6 over five corners) | met |
| bitline_split (column_read.split_mv, least of 30) | budget 90 mV | 263.6 mV | sf_cold | met (stretch) |
| sense_offset_sigma (sense_offset.offset_mv, 50 samples) | budget 15 mV | 7.99 mV | ff_hot (7.36 to 7.99) | met (stretch) |
| split_over_offset (goal) | at least 6 | about 33 | worst split over worst sigma | met |
| write_margin, half_select (cell_write, 200 samples) | 0 | 0 in 200 samples at tt, ss_cold and ff_hot, and in the first 100 at sf_cold | four corners | met where run |
| read_energy (macro.read_energy_fj) | at most 400 fJ | 681.5 fJ | tt | not met (pending) |
| powerdown_current (powerdown.pd_current_ua) | at most 2 uA | 0.48 uA | ff_hot | met |
| powerdown_retention (powerdown.errors) | 0 | 0 | five corners | met |
| model_access, sequencer rows | | not built | | pending |
| pattern_0v7 (stretch) | 0 | not yet run in a whole CI | tt, 0.7 V | printed only |
| read_energy_stretch | at most 200 fJ | 681.5 fJ | tt | printed only |

Rows of the design review, held in the project's configuration:

| Row | Limit | Result | Status |
|---|---|---|---|
| write_t2_short (cell_write.write_fails_short_t2) | 0 | 0 in 200 samples at tt, ss_cold and ff_hot, and in 100 at sf_cold | met where run |
| halfselect_short (cell_write.halfselect_flips_short) | 0 | 0 in the same samples | met where run |
| read_disturb (column_read.disturb_flips) | 0 | 0 in 30 samples at five corners | met |
| wl_peak (powerdown.wl_peak_mv) | at most 50 mV | 12.2 mV (sf_cold) | met |
| data_line_split (column_read.dl_split_mv), stretch | budget 90 mV | 83.3 mV (ss_cold) | printed only |
| dl_split_over_offset (goal) | at least 6 | about 10.4 | met |

The last 100 cell_write samples at sf_cold and those at fs_hot were not reached in that run.
Without mismatch they give 0 at every corner (the bench's design runs).

## Using it

Two commands do the work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make sim` | runs the macro bench at the typical corner and prints its figures |
| `make test` | the test command: the pytest tests of the project's scripts, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make sim` takes about an hour, because signoff also runs the 0.7 V stretch row of the macro.
`make macro`, `make powerdown`, `make column_read`, `make sense_offset` and `make cell_write` run one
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
| `measure/` | Python measurements that the benches call after a run |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block ports, design review table, design notes and CPU table |
| `tests/` | pytest tests of the measurement code |
