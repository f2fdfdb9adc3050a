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

The macro's benches simulate the drawn column's extracted netlist (the other blocks are transistor
level with estimated wire loads). The figures below come from the clean-clone `.ci/run` of commit
575186f, which took 3,711 s of wall time and ended `SIGNOFF PASS` for the column and `SIGNOFF OPEN`
for crossvt7: every row that failed there is in `signoff/pending`. Mismatch rows give the least or
the sigma over their samples. `signoff/pending` holds every row that is not met and every part that
is not built yet. Access and wake times are for a Q load of one inverter of `spice/gates.sp`
(0.15 um NMOS, 0.3 um PMOS, both 0.13 um long) and 5 fF of wire on each Q pin, the load that the
macro and power-down benches give them; a heavier load on Q makes the access longer.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pattern_typical (macro.errors) | 0 | 0 | tt | met |
| pattern (macro.errors) | 0 | 0 | five corners | met |
| access_time (macro.access_ns) | at most 25 ns | 20.60 ns at ss_cold, 11.95 at sf_cold, 10.30 at fs_hot, 8.62 at tt, 3.95 at ff_hot | five corners | met |
| wake_read (powerdown.wake_ns) | at most 400 ns | 269.5 ns | ss_cold (253.0 to 269.5 over five corners) | met |
| bitline_split (column_read.split_mv, least of 30) | budget 90 mV | 119.0 mV | ss_cold | met (stretch row) |
| sense_offset_sigma (sense_offset.offset_mv, 50 samples) | budget 15 mV | 12.77 mV | tt (11.74 to 12.77) | met (stretch row) |
| split_over_offset (goal) | at least 6 | 9.32 | least split over largest sigma | met |
| write_margin (cell_write.write_fails, 200 samples) | 0 | 0 | five corners | met |
| half_select (cell_write.halfselect_flips, 200 samples) | 0 | 0 | five corners | met |
| read_energy (macro.read_energy_fj) | at most 400 fJ | 571.8 fJ | tt | missed (pending) |
| powerdown_current (powerdown.pd_current_ua) | at most 2 uA | 0.470 uA | ff_hot | met |
| powerdown_retention (powerdown.errors) | 0 | 0 | five corners | met |
| model_access, sequencer rows | | not built | | pending |
| pattern_0v7 (stretch) | 0 | 0 (access 14.83 ns) | tt, 0.7 V | met (stretch) |
| read_energy_stretch | at most 200 fJ | 571.8 fJ | tt | missed (stretch) |

Rows of the design review, held in the project's configuration:

| Row | Limit | Result | Status |
|---|---|---|---|
| write_t2_short (cell_write.write_fails_short_t2) | 0 | 0 in 200 samples at five corners | met |
| halfselect_short (cell_write.halfselect_flips_short) | 0 | 0 in 200 samples at five corners | met |
| read_disturb (column_read.disturb_flips) | 0 | 0 in 30 samples at five corners | met |
| write_select_lead (macro.wsel_lead_ns) | at least 0.5 ns | 0.564 ns at ff_hot, 1.20 to 2.74 ns elsewhere | met |
| wl_peak (powerdown.wl_peak_mv) | at most 50 mV | 6.74 mV (sf_cold) | met |
| data_line_split (column_read.dl_split_mv, least of 30) | 90 mV | 115.7 mV (ss_cold) | met (stretch) |
| dl_split_over_offset (goal) | at least 6 | 9.06 | met |

The macro bench also prints the latest flip of a write of 0 against T1 (write0_flip_t1): 0.15 at
ff_hot to 0.37 at ss_cold in that run, within the architecture's budget of half of T1. The whole-macro
decks hold the time step to 0.2 ns, without which the run at ss_cold stops as the sense amplifiers
fire (`doc/design_notes.rst`, "The macro run at ss_cold stopped as the sense amplifiers fired").

The read energy by block, the crossings of the ranges and the CPU cost of each bench are in
`doc/energy.rst`, `doc/crossings.rst` and `doc/cpu.rst`.

### The drawn column

`layout/column.py` draws one column with klayout.db: 16 cells with a tap row every eight, the
precharge and equalizer, one mux leg, the write driver and the sense amplifier. The cells are 5.15
by 2.4 um with the bitlines on Metal2 and the supplies on Metal4. The leg and the write driver stand
in strips of NMOS and PMOS around a channel of Metal3 rows; the write driver sits left of the
array's bitline drops and the leg right of them, so that the write pair runs only between the two.
The bitlines take the channel's first rows and the read pair the next, with a grounded shield row
between the two halves of each pair. The sense amplifier sits right after the leg as a block of its
own: one PMOS row and one NMOS row on the 0.41 um grid, gates shared by both rows where they can be,
and its nets on Metal2 rows between them. Its latch NMOS pair is common-centroid (B A A B) between
dummy gates tied to VSS, and the two latch nodes lie on rows beside one half of the read pair each.

`signoff/column.toml` checks the column in the kit's DRC deck, matches it against `spice/column.sp`
and simulates the extracted netlist (capacitance only) in a short bench, a write of 0 and reads of 1
and 0 with the controls from sources through two inverters each. The figures below are from
`signoff run signoff/column.toml` in the clean-clone `.ci/run` of commit 575186f (nominal, no
mismatch).

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC (kit deck, no density) | 0 errors | 0 | | | met |
| LVS against spice/column.sp | match | match | | | met |
| LU.b, own script (`make rules`) | N+ within 20 um of a tie | 9.886 um | | | met |
| wide-metal spacing, own script | 0 violations | 0 | | | met |
| column_write_read (column.errors) | 0 | 0 | 0 | 0 | met |
| column_split (column.dl_split_mv) | at least 90 mV | 281.5 | 176.8 | 404.8 | met |

In the extraction of that run (tt) the bitlines carry 14.4 and 14.5 fF of wiring, the read pair
8.1 and 7.3 fF, the write pair 17.9 and 13.5 fF and the latch nodes 7.9 and 8.1 fF.
`signoff/crossvt7.toml` holds the column's layout key, so every bench that holds the column (macro,
powerdown, column_read, sense_offset) simulates this extracted netlist. The undrawn legs and
cell_write, which builds its row from the blocks' parts, take the drawn figures as wire estimates.
`doc/design_notes.rst` ("The extracted column in the macro's benches") has the changes this took.
The picture is `doc/column_layout.png`, made by `layout/picture.py`.

`signoff/column.toml` also plants three faults, each a patch in `tests/faults/` that signoff applies
to a copy: Via1 drawn with too little Metal1 around it (DRC must fail), the leg's read mux wired
crosswise in the schematic and the drawing alike (column_split must fail), and the latch pair's
length changed in the schematic alone (LVS must fail). All three are caught in the run above.

## Using it

Two commands do the work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make sim` | runs the macro bench at the typical corner and prints its figures |
| `make test` | the test command: the pytest tests of the project's scripts, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make sim` takes about 30 minutes on one core. `make crossings` runs cell_write, column_read and
sense_offset without mismatch at the crossings of the ranges (slow and hot at 0.75 V, fast and cold,
and the two mixed corners at 0.9 V) for doc/crossings.rst. `make macro`, `make powerdown`, `make column_read`, `make sense_offset` and `make cell_write` run one
bench at one corner (`CORNER=ss_cold make cell_write`). `make netlists` types out the generated
array, top and whole-macro benches again from their scripts. `make layout` builds the column's GDS
in `build/layout/` from its script; the GDS is never committed. `make rules` measures two of the
kit's rules on it with `layout/kit_rules.py`, our own script (LU.b and the spacing beside wide
metal), which `make test` runs before signoff.

The project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy
and pytest, KLayout's Python module (`klayout`, under `$PYTHON_EXE` if that is set), and `signoff`, the project's sign-off command. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in
`signoff/pending`, which `make test` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written block per file, and `gen_netlists.py` with the array and top it generates |
| `benches/` | ngspice benches; `gen_benches.py` generates the macro and powerdown decks and their schedules |
| `measure/` | Python measurements that the benches call after a run, and `cpu.py`, which tables ngspice's counts of a signoff run |
| `layout/` | the column's klayout.db script and the script of its picture |
| `signoff/` | the configurations (the macro's and the drawn column's), the locked limits and the pending list |
| `doc/` | block ports, design review table, design notes and CPU table |
| `tests/` | pytest tests of the measurement code |
