"""Judge a macro or powerdown run: read strobes, Q through non-reads, word-line pulses, end compare.

Usage: python3 -m measure.macro [SCHEDULE] (the run folder is $SIGNOFF_DIR, the supply $SIGNOFF_VDD).
"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, crossings, integrate, load_wrdata, read_values, value_at

ROWS = 16
BITS = 4
CELL_NAME = re.compile(r"^v\(([^)]+)\)\[[^\]]*\]$")


def load_cells(path):
    """Final cell voltages printed as v(NODE)[last] = VALUE, by node."""
    values = {}
    for name, value in read_values(path).items():
        match = CELL_NAME.match(name)
        if not match:
            raise WaveError(f"{path}: unreadable name {name!r}")
        values[match.group(1).lower()] = value
    return values


def clock_edges(waves, schedule, vdd):
    """Measured 50% rising edges of CLK, one for each scheduled edge."""
    time = waves["time"]
    at, direction = crossings(time, waves["v(clk)"], vdd / 2)
    rising = at[direction > 0]
    edges = []
    for cycle in schedule["cycles"]:
        near = rising[np.abs(rising - cycle["edge"]) < 2e-9]
        if len(near) != 1:
            raise WaveError(f"no single CLK edge near {cycle['edge']:.4g} s")
        edges.append(float(near[0]))
    return edges


def judge(schedule, waves, cells, vdd):
    """Error counts by kind, worst access time and mean read energy of one run."""
    time = waves["time"]
    period, strobe = schedule["period"], schedule["strobe"]
    cycles = schedule["cycles"]
    edges = clock_edges(waves, schedule, vdd)
    half = vdd / 2
    errors = {"read": 0, "q_glitch": 0, "iso_q": 0, "wl_pulse": 0, "cell": 0}
    access = []
    energy = []

    q_cross = []
    for bit in range(BITS):
        q_cross.append(crossings(time, waves[f"v(q{bit})"], half))
    wl_rise = []
    for row in range(ROWS):
        at, direction = crossings(time, waves[f"v(xmac.wl{row})"], half)
        wl_rise.append(at[direction > 0])

    # ISO starts high; a cycle's "iso" entry is the level it takes just after that cycle's edge
    iso_high = True
    previous = [0] * BITS
    for index, cycle in enumerate(cycles):
        start = edges[index]
        stop = edges[index + 1] if index + 1 < len(edges) else start + period
        rising_iso = cycle.get("iso") == 1 and not iso_high
        iso_high = bool(cycle.get("iso", iso_high))
        kind = cycle["kind"]

        for bit in range(BITS):
            at, direction = q_cross[bit]
            window = (at > start) & (at <= stop)
            if kind == "read":
                expect = (cycle["expect"] >> bit) & 1
                early = window & (at <= start + strobe)
                if expect != previous[bit]:
                    wanted = 1 if expect else -1
                    if np.count_nonzero(early) != 1 or direction[early][0] != wanted:
                        errors["read"] += 1
                    else:
                        access.append(float(at[early][0]) - start)
                    if np.count_nonzero(window & ~early):
                        errors["read"] += 1
                elif np.count_nonzero(window):
                    errors["read"] += 1
                for when in (start + strobe, stop - 1e-9):
                    if (value_at(time, waves[f"v(q{bit})"], when) > half) != bool(expect):
                        errors["read"] += 1
                previous[bit] = expect
            else:
                # Q may fall once where ISO rises, and must not move otherwise
                falls = np.count_nonzero(window & (direction < 0))
                if np.count_nonzero(window) - (min(falls, 1) if rising_iso and previous[bit] else 0):
                    errors["q_glitch"] += 1
                if iso_high:
                    previous[bit] = 0
                    if value_at(time, waves[f"v(q{bit})"], stop - 1e-9) > half:
                        errors["iso_q"] += 1

        pulses = [int(np.count_nonzero((wl_rise[row] > start) & (wl_rise[row] <= stop)))
                  for row in range(ROWS)]
        wanted = [0] * ROWS
        if kind in ("read", "write"):
            wanted[cycle["addr"] >> 2] = 1
        errors["wl_pulse"] += sum(abs(p - w) for p, w in zip(pulses, wanted))

        if kind == "read" and not iso_high and index > 0:
            charge = integrate(time, waves["i(vvdd)"], start, start + period)
            energy.append(-charge * vdd)

    for (q, qb), word_bit in zip(schedule["cells"], range(len(schedule["cells"]))):
        word, bit = divmod(word_bit, BITS)
        expect = (schedule["final"][word] >> bit) & 1
        try:
            difference = cells[q.lower()] - cells[qb.lower()]
        except KeyError as error:
            raise WaveError(f"no final value for {error}") from error
        if abs(difference) < 0.1 * vdd or (difference > 0) != bool(expect):
            errors["cell"] += 1

    return {
        "errors": sum(errors.values()),
        "counts": errors,
        "access_ns": max(access) * 1e9 if access else None,
        "read_energy_fj": float(np.mean(energy)) * 1e15 if energy else None,
        "reads_timed": len(access),
    }


def first_crossing(time, values, level, start, stop, direction):
    """Time of the first crossing of level in the given direction within (start, stop], or None."""
    at, sense = crossings(time, values, level)
    inside = (at > start) & (at <= stop) & (sense == direction)
    return float(at[inside][0]) if np.any(inside) else None


def write_timing(schedule, waves, cell_waves, vdd):
    """Least lead of the selected WSEL (90%) over the word line (50%) across the writes, and the
    latest flip of a write of 0 as a fraction of its T1 (WL to WLRB, both at 50%). The select must
    be down when the write's cycle starts."""
    time = waves["time"]
    edges = clock_edges(waves, schedule, vdd)
    cycles = schedule["cycles"]
    leads, flips = [], []
    for index, cycle in enumerate(cycles):
        if cycle["kind"] != "write":
            continue
        start = edges[index]
        stop = edges[index + 1] if index + 1 < len(edges) else start + schedule["period"]
        row, select = cycle["addr"] >> 2, cycle["addr"] & 3
        word_line = first_crossing(time, waves[f"v(xmac.wl{row})"], vdd / 2, start, stop, 1)
        if word_line is None:
            continue  # a missing word-line pulse is counted by judge
        wsel = waves[f"v(xmac.wsel{select})"]
        if value_at(time, wsel, start) >= vdd / 2:
            raise WaveError(f"v(xmac.wsel{select}) already up at the write at {start:.4g} s")
        up = first_crossing(time, wsel, 0.9 * vdd, start, stop, 1)
        # a select that never comes up in the cycle leads by less than the whole cycle
        leads.append(word_line - (stop if up is None else up))

        phase2 = first_crossing(time, waves[f"v(xmac.wlrb{row})"], vdd / 2, word_line, stop, 1)
        if phase2 is None:
            raise WaveError(f"no WLRB rise in the write at {start:.4g} s")
        t1 = phase2 - word_line
        for bit in range(BITS):
            if (cycle["data"] >> bit) & 1:
                continue
            q, qb = (name.lower() for name in schedule["cells"][cycle["addr"] * BITS + bit])
            for node in (q, qb):
                if f"v({node})" not in cell_waves:
                    raise WaveError(f"no wave of {node}, written at {start:.4g} s")
            difference = cell_waves[f"v({q})"] - cell_waves[f"v({qb})"]
            if value_at(cell_waves["time"], difference, word_line) <= 0:
                continue  # the cell already holds 0
            flip = first_crossing(cell_waves["time"], difference, 0.0, word_line, stop, -1)
            # a cell that has not flipped by the cycle's end counts as flipping there
            flips.append(((stop if flip is None else flip) - word_line) / t1)
    if not leads:
        raise WaveError("no write with a word-line pulse")
    return {"wsel_lead_ns": min(leads) * 1e9,
            "write0_flip_t1": max(flips) if flips else None,
            "writes0_timed": len(flips)}


def load_cell_waves(run, prefix):
    """Waves of the written cells, from the run's PREFIX_cellwaveN.txt files, by name."""
    waves = {}
    paths = sorted(run.glob(f"{prefix}_cellwave*.txt"))
    if not paths:
        raise WaveError(f"{run}: no {prefix}_cellwave file")
    for path in paths:
        part = load_wrdata(path)
        if "time" in waves and not np.array_equal(part["time"], waves["time"]):
            raise WaveError(f"{path}: time points differ from the other cell waves")
        waves.update({name.lower(): values for name, values in part.items()})
    return waves


def report(result, out=sys.stdout):
    print(f"errors = {result['errors']}", file=out)
    for name, count in result["counts"].items():
        print(f"{name}_errors = {count}", file=out)
    print(f"reads_timed = {result['reads_timed']}", file=out)
    if result["access_ns"] is not None:
        print(f"access_ns = {result['access_ns']:.4f}", file=out)
    if result["read_energy_fj"] is not None:
        print(f"read_energy_fj = {result['read_energy_fj']:.2f}", file=out)


def main(argv):
    schedule_path = Path(argv[1] if len(argv) > 1 else "benches/macro_schedule.json")
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(schedule_path.read_text())
    prefix = schedule.get("prefix", "macro")
    waves = load_wrdata(run / f"{prefix}_wave.txt")
    cells = load_cells(run / f"{prefix}_cells.txt")
    report(judge(schedule, waves, cells, vdd))
    timing = write_timing(schedule, waves, load_cell_waves(run, prefix), vdd)
    print(f"wsel_lead_ns = {timing['wsel_lead_ns']:.4f}")
    print(f"writes0_timed = {timing['writes0_timed']}")
    if timing["write0_flip_t1"] is not None:
        print(f"write0_flip_t1 = {timing['write0_flip_t1']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
