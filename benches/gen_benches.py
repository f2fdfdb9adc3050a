#!/usr/bin/env python3
"""Write the whole-macro benches and their schedules: macro.sp and powerdown.sp in benches/.

The decks and the schedules (NAME_schedule.json) are committed beside this script and are not
edited by hand. measure/macro.py and measure/powerdown.py read the schedules to judge a run.
The decks start their operating point from idle_state.txt, which is taken from the operating point
of the macro deck at tt: `gen_benches.py --idle NODES VDD` with the file that ngspice's wrnodev
wrote there.
"""
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 50e-9
FIRST_EDGE = 10e-9
HOLD = 2e-9          # inputs change this long after the edge that samples them
SEQUENCER_DELAY = 1e-9
EDGE = 0.3e-9
PIN_RESISTANCE = 100
STROBE = 25e-9
TAIL = 2e-9          # the run ends a little after the last cycle, so its whole period is measured
ROWS = 16


def diagonal_word(row):
    """Word of the diagonal pattern in a row: the select rotates with the row."""
    return 4 * row + row % 4


def diagonal_data(row):
    return 0b1010 if row % 2 == 0 else 0b0101


def default_preload(word):
    return 0b0110 if word % 2 == 0 else 0b1001


def build_schedule():
    word_x, word_y = 1, 6
    preload = {word: default_preload(word) for word in range(64)}
    cycles = [{"kind": "iso", "iso": 0}]
    for row in range(ROWS):
        word = diagonal_word(row)
        preload[word] = 0b1111 ^ diagonal_data(row)
        cycles.append({"kind": "write", "addr": word, "data": diagonal_data(row)})
    cycles.append({"kind": "deselect", "addr": 63, "data": 0b1111, "we": 1})
    for row in range(ROWS):
        cycles.append({"kind": "read", "addr": diagonal_word(row)})
    for row in range(ROWS):
        cycles.append({"kind": "write", "addr": diagonal_word(row), "data": 0b1111 ^ diagonal_data(row)})
    cycles.append({"kind": "deselect", "addr": 0, "data": 0, "we": 0})
    for row in reversed(range(ROWS)):
        cycles.append({"kind": "read", "addr": diagonal_word(row)})
    preload[word_x], preload[word_y] = 0b0000, 0b1111
    # power-down entry and exit as the sequencer schedules them; pd_req is seen at the edge of the
    # first of these writes, and the second is the last access of a user that registers ready
    cycles.append({"kind": "write", "addr": word_x, "data": 0b1111, "pd_req": 1})
    cycles.append({"kind": "write", "addr": word_y, "data": 0b0000})
    cycles += [{"kind": "idle", "iso": 1},
               {"kind": "idle", "switches_off": 1},
               {"kind": "idle"},
               {"kind": "idle", "weak_on": 1},
               {"kind": "idle", "main_on": 1},
               {"kind": "idle", "iso": 0}]
    for word in (word_x, word_y):
        cycles.append({"kind": "read", "addr": word})
    return finish_schedule(cycles, preload, "macro")


def build_powerdown_schedule():
    """Entry with a last write at edge 1, collapse, a dwell with every input high, release, wake."""
    word_w, word_z = 9, 50
    preload = {word: default_preload(word) for word in range(64)}
    preload[word_w], preload[word_z] = 0b0000, 0b0000
    cycles = [{"kind": "iso", "iso": 0},
              {"kind": "read", "addr": 17},
              {"kind": "idle", "pd_req": 1},
              {"kind": "write", "addr": word_w, "data": 0b1111},
              {"kind": "idle", "iso": 1},
              {"kind": "idle", "switches_off": 1}]
    cycles += [{"kind": "dwell"} for _ in range(3)]
    cycles[-1]["release"] = 1
    cycles += [{"kind": "idle", "weak_on": 1},
               {"kind": "idle", "main_on": 1},
               {"kind": "dwell", "iso": 0},
               {"kind": "idle"},
               {"kind": "read", "addr": word_w, "first_after_wake": 1},
               {"kind": "read", "addr": word_z},
               {"kind": "idle"}]
    return finish_schedule(cycles, preload, "powerdown")


def finish_schedule(cycles, preload, prefix, drawn=True):
    memory = dict(preload)
    for index, cycle in enumerate(cycles):
        cycle["edge"] = FIRST_EDGE + index * PERIOD
        if cycle["kind"] == "write":
            memory[cycle["addr"]] = cycle["data"]
        elif cycle["kind"] == "read":
            cycle["expect"] = memory[cycle["addr"]]
    return {"prefix": prefix, "period": PERIOD, "strobe": STROBE, "cycles": cycles,
            "preload": [preload[word] for word in range(64)],
            "final": [memory[word] for word in range(64)],
            "stop": FIRST_EDGE + len(cycles) * PERIOD + TAIL,
            "cells": [[cell_node(w, b, node, drawn) for node in ("q", "qb")]
                      for w in range(64) for b in range(4)]}


# The sign-off simulates the extracted column, whose netlist is flat: inside it
# the schematic's x1.n is called x1_n.
DRAWN_INSTANCE = re.compile(r"^(xmac\.xarray\.xcol\d+)\.(.+)$")


def drawn_name(node):
    """A node's name as ngspice knows it when the column is the extracted one."""
    match = DRAWN_INSTANCE.match(node)
    return f"{match.group(1)}.{match.group(2).replace('.', '_')}" if match else node


def cell_path(word, bit):
    """The cell's instance path in the schematic."""
    row, select = word >> 2, word & 3
    column = 4 * bit + select
    leg = f"xcol{bit}.xleg" if select == 0 else f"xleg{column}"
    return f"xmac.xarray.{leg}.xc{row}"


def cell_node(word, bit, node, drawn=True):
    """A node of the cell (q or qb) as the run names it; with drawn, inside the extracted column."""
    name = f"{cell_path(word, bit)}.{node}"
    return drawn_name(name) if drawn else name


class Pin:
    def __init__(self, name, level):
        self.name = name
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points.append((time, self.points[-1][1]))
            self.points.append((time + EDGE, level))

    def card(self):
        values = " ".join(f"{t * 1e9:.3f}n {{vdd*{v}}}" for t, v in self.points)
        lines = [f"v{self.name} {self.name}_src 0 pwl({values})",
                 f"r{self.name} {self.name}_src {self.name} {PIN_RESISTANCE}"]
        return "\n".join(self.wrap(line) for line in lines)

    @staticmethod
    def wrap(line, width=100):
        words, out, current = line.split(" "), [], ""
        for word in words:
            if current and len(current) + len(word) + 1 > width:
                out.append(current)
                current = "+ " + word
            else:
                current = f"{current} {word}" if current else word
        out.append(current)
        return "\n".join(out)


def stimulus(schedule):
    pins = {name: Pin(name, 0) for name in
            ["cs", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]}
    pins["iso"] = Pin("iso", 1)
    pins["psw_weak_n"] = Pin("psw_weak_n", 0)
    pins["psw_n"] = Pin("psw_n", 0)
    clock = Pin("clk", 0)
    cycles = schedule["cycles"]
    for index, cycle in enumerate(cycles):
        edge = cycle["edge"]
        clock.set(edge - EDGE / 2, 1)
        clock.set(edge + PERIOD / 2 - EDGE / 2, 0)
        seq = edge + SEQUENCER_DELAY
        if "iso" in cycle:
            pins["iso"].set(seq, cycle["iso"])
        if cycle.get("switches_off"):
            pins["psw_weak_n"].set(seq, 1)
            pins["psw_n"].set(seq, 1)
        if cycle.get("weak_on"):
            pins["psw_weak_n"].set(seq, 0)
        if cycle.get("main_on"):
            pins["psw_n"].set(seq, 0)
        # inputs of this cycle are applied one hold time after the previous edge
        apply = edge - PERIOD + HOLD if index else None
        if apply is None:
            continue
        kind = cycle["kind"]
        if kind == "dwell" and "iso" not in cycle:
            for pin in pins.values():
                if pin.name not in ("iso", "psw_weak_n", "psw_n"):
                    pin.set(apply, 1)
            continue
        selected = kind in ("write", "read")
        pins["cs"].set(apply, 1 if selected else 0)
        if kind in ("write", "read", "deselect"):
            write = 1 if kind == "write" else cycle.get("we", 0)
            pins["we"].set(apply, write)
            for bit in range(6):
                pins[f"a{bit}"].set(apply, (cycle["addr"] >> bit) & 1)
            if "data" in cycle:
                for bit in range(4):
                    pins[f"d{bit}"].set(apply, (cycle["data"] >> bit) & 1)
    return [clock] + list(pins.values())


TITLES = {"macro": "crossvt7 macro bench: diagonal pattern, inverse, power-down and wake",
          "powerdown": "crossvt7 power-down bench: entry, collapse, dwell with inputs high, wake"}


IDLE_STATE = HERE / "idle_state.txt"
SPICE = HERE.parent / "spice"
CELL_NODE = re.compile(r"^xmac\.xarray\..*[._]xc\d+[._]")



def pins_and_loads(schedule, load_supply):
    """Deck lines of the pins' sources and of the Q loads on load_supply."""
    lines = ["* pins through a source impedance with real edges"]
    lines += [pin.card() for pin in stimulus(schedule)]
    lines += ["", "* Q loads: a register input and its wire"]
    for bit in range(4):
        lines.append(f"xqload{bit} q{bit} qload{bit} {load_supply} {load_supply} 0 inv")
        lines.append(f"xqwire{bit} q{bit} 0 cparasitic c=5f")
    return lines

def read_idle_state(path=None):
    """Node voltages of the idle macro as fractions of VDD, by node."""
    path = path or IDLE_STATE
    state = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            node, fraction = line.split()
            state[node] = float(fraction)
            if not -0.5 <= state[node] <= 1.5:
                raise ValueError(f"{path}: {node} at {fraction} of VDD")
    if not state:
        raise ValueError(f"{path}: no node")
    return state


def capture_idle_state(nodes_file, vdd, path=None):
    """Turn an ngspice wrnodev file of the idle operating point into idle_state.txt."""
    pattern = re.compile(r"^\.ic v\(([^)]+)\) = (\S+)$")
    # the file keeps the schematic's names, which the split-supply energy deck needs
    schematic = {drawn_name(net): net for net in macro_nets()}
    lines = [f"# idle operating point of the macro deck as a fraction of VDD (wrnodev at {vdd} V)"]
    for line in Path(nodes_file).read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        node, value = match.group(1), float(match.group(2))
        if not node.startswith("xmac.") or CELL_NODE.match(node):
            continue
        lines.append(f"{schematic.get(node, node)} {value / vdd:.4f}")
    if len(lines) == 1:
        raise ValueError(f"{nodes_file}: no node voltage of the macro")
    Path(path or IDLE_STATE).write_text("\n".join(lines) + "\n")


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def macro_nets(top="crossvt7", prefix="xmac"):
    """Hierarchical names of the nets inside the top, as ngspice names them, from spice/."""
    cells = {}
    for path in SPICE.glob("*.sp"):
        cell = None
        for line in spice_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                cell = {"ports": {w for w in words[2:] if "=" not in w}, "instances": []}
                cells[words[1]] = cell
            elif words[0] == ".ends":
                cell = None
            elif cell is not None and words[0].startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                cell["instances"].append((words[0], nodes[:-1], nodes[-1]))
    nets = set()

    def walk(name, path):
        for instance, nodes, child in cells[name]["instances"]:
            nets.update(f"{path}.{node}" for node in nodes if node not in cells[name]["ports"])
            if child in cells:
                walk(child, f"{path}.{instance}")

    walk(top, prefix)
    return nets


def deck(schedule):
    prefix = schedule["prefix"]
    cells = [(word, bit) for word in range(64) for bit in range(4)]
    lines = [TITLES[prefix],
             f"* generated by benches/gen_benches.py with benches/{prefix}_schedule.json; edit the script",
             ".include $ROOT/spice/crossvt7.sp",
             ".include $ROOT/spice/gates.sp",
             "",
             ".option klu",
             "",
             "* Step control. The PSP devices have no Newton limiting, and ngspice retries a failed step from",
             "* the failed iterate, so one Newton step that runs off to NaN ends the run. A step that carries a",
             "* chain of switching gates or a firing latch in one go does that. The step is therefore held to",
             "* 0.2 ns (the last argument of tran). Without it, the runs at ss_cold stopped with a time step too",
             "* small in a read as the sense amplifiers fired, after steps of 0.25 to 1.6 ns, at 0.75 and 0.7 V;",
             "* with a 0.25 ns ceiling one still stopped there. Under the ceiling a charge tolerance of 2 fC",
             "* runs through, and at ss_cold it took 84,003 Newton iterations against 119,811 with 0.5 fC and",
             "* a 2 ns ceiling. A node tolerance of 10 uV saves the last Newton iteration on nodes that sit at",
             "* 0 V.",
             ".option chgtol=2e-15 vntol=1e-5",
             "",
             "vvdd vdd 0 {vdd}",
             "",
             "xmac clk cs we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3",
             "+ iso psw_weak_n psw_n vdd 0 crossvt7",
             ""]
    lines += pins_and_loads(schedule, "vdd")
    lines += ["", "* idle state as the operating point's start, so that plain Newton converges in a few steps",
              "* (gmin stepping from scratch took about a minute)"]
    # a node set on a net that a block no longer has is a syntax error, so such nodes are left out
    nets = {drawn_name(net) for net in macro_nets()}
    for node, fraction in read_idle_state().items():
        if drawn_name(node) in nets:
            lines.append(f".nodeset v({drawn_name(node)})={{vdd*{fraction}}}")
    lines += ["", "* preload: every word holds the complement of what is first written to it"]
    for word, bit in cells:
        value = (schedule["preload"][word] >> bit) & 1
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        lines.append(f".ic v({cell_node(word, bit, 'q')})={high} v({cell_node(word, bit, 'qb')})={low}")
    saved = ["v(clk)", "v(iso)"] + [f"v(q{b})" for b in range(4)]
    saved += [f"v(xmac.wl{r})" for r in range(ROWS)] + ["i(vvdd)"]
    saved += [f"v(xmac.wsel{s})" for s in range(4)] + [f"v(xmac.wlrb{r})" for r in range(ROWS)]
    if prefix == "powerdown":
        saved += ["v(xmac.vddp)"] + [f"i(v{pin.name})" for pin in stimulus(schedule)]
    cell_nodes = [f"v({cell_node(w, b, n)})" for w, b in cells for n in ("q", "qb")]
    written = sorted({cycle["addr"] for cycle in schedule["cycles"] if cycle["kind"] == "write"})
    written_nodes = [f"v({cell_node(w, b, n)})" for w in written for b in range(4) for n in ("q", "qb")]
    lines += ["", ".save " + " ".join(saved)]
    for start in range(0, len(cell_nodes), 8):
        lines.append(".save " + " ".join(cell_nodes[start:start + 8]))
    stop = schedule["stop"] * 1e9
    lines += ["", ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 0.1n {stop:.0f}n 0 0.2n",
              "rusage everything",
              f"wrdata {prefix}_wave.txt " + " ".join(saved)]
    for part, start in enumerate(range(0, len(written_nodes), 16)):
        lines.append(f"wrdata {prefix}_cellwave{part}.txt " + " ".join(written_nodes[start:start + 16]))
    lines += ["let last = length(time) - 1"]
    for start in range(0, len(cell_nodes), 8):
        chunk = " ".join(f"{n}[last]" for n in cell_nodes[start:start + 8])
        lines.append(f"print {chunk} >> {prefix}_cells.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 4 and argv[1] == "--idle":
        capture_idle_state(argv[2], float(argv[3]))
        return
    for schedule in (build_schedule(), build_powerdown_schedule()):
        prefix = schedule["prefix"]
        (HERE / f"{prefix}_schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")
        (HERE / f"{prefix}.sp").write_text(deck(schedule))


if __name__ == "__main__":
    main(sys.argv)
