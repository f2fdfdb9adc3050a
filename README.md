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
extracted layout yet) and from one whole run of `make test` on a clean clone, RUN_NAME. The table
lists the specification's rows, met or not. `signoff/pending` holds every row that is not met and
every part that is not built yet.

RESULTS_TABLE

## Using it

Two commands do the work on a fresh machine that has the tools below:

| Command | What it does |
|---|---|
| `make sim` | runs the macro bench at the typical corner and prints its figures |
| `make test` | the test command: the pytest tests of the project's scripts, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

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
