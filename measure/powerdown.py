"""Judge a power-down run: the macro checks plus power-down current, wake time and word-line peak.

Usage: python3 -m measure.powerdown [SCHEDULE] (the run folder is $SIGNOFF_DIR, the supply $SIGNOFF_VDD).
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

from measure.macro import clock_edges, judge, load_cells, report
from measure.waves import WaveError, crossings, integrate, load_wrdata

BITS = 4
ROWS = 16


def supply_names(waves):
    names = [name for name in waves if name.startswith("i(v")]
    if "i(vvdd)" not in names or len(names) < 2:
        raise WaveError("supply and pin currents are missing")
    return names


def powerdown_figures(schedule, waves, vdd):
    time = waves["time"]
    cycles = schedule["cycles"]
    edges = clock_edges(waves, schedule, vdd)
    period = schedule["period"]

    release = [i for i, c in enumerate(cycles) if c.get("release")]
    first = [i for i, c in enumerate(cycles) if c.get("first_after_wake")]
    if len(release) != 1 or len(first) != 1:
        raise WaveError("the schedule needs one release and one first read after wake")
    release_edge = edges[release[0]]
    release_time = release_edge + 1e-9

    # current from VDD and every input pin over the last dwell cycle
    drawn = 0.0
    for name in supply_names(waves):
        drawn -= integrate(time, waves[name], release_edge - period, release_edge) / period

    # wake: the last Q bit of the first read after wake
    start = edges[first[0]]
    expect = cycles[first[0]]["expect"]
    latest = None
    for bit in range(BITS):
        at, direction = crossings(time, waves[f"v(q{bit})"], vdd / 2)
        wanted = 1 if (expect >> bit) & 1 else -1
        hits = at[(at > start) & (at <= start + schedule["strobe"]) & (direction == wanted)]
        if len(hits) == 0:
            latest = None
            break
        latest = max(latest or 0.0, float(hits[0]))

    # word lines while ISO is high
    isolated = waves["v(iso)"] > vdd / 2
    if not np.any(isolated):
        raise WaveError("ISO is never high")
    peak = max(float(np.max(waves[f"v(xmac.wl{row})"][isolated])) for row in range(ROWS))

    return {"pd_current_ua": drawn * 1e6,
            "wake_ns": (latest - release_time) * 1e9 if latest is not None else None,
            "wl_peak_mv": peak * 1e3}


def main(argv):
    schedule_path = Path(argv[1] if len(argv) > 1 else "benches/powerdown_schedule.json")
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(schedule_path.read_text())
    waves = load_wrdata(run / "powerdown_wave.txt")
    cells = load_cells(run / "powerdown_cells.txt")
    report(judge(schedule, waves, cells, vdd))
    figures = powerdown_figures(schedule, waves, vdd)
    print(f"pd_current_ua = {figures['pd_current_ua']:.4f}")
    if figures["wake_ns"] is not None:
        print(f"wake_ns = {figures['wake_ns']:.3f}")
    print(f"wl_peak_mv = {figures['wl_peak_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
