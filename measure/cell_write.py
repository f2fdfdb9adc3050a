"""Judge a cell_write run: selected cells not written and half-selected cells flipped, with margins.

Usage: python3 -m measure.cell_write (the run folder is $SIGNOFF_DIR, the supply $SIGNOFF_VDD).
"""
import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, crossings, load_wrdata, value_at

CELLS = 16
SELECTS = 4
SLOTS = 2
SETTLE = 0.5e-9
WINDOW_END = 22e-9

# condition: file, phase 1 in T1, phase 2 in T2
CONDITIONS = {
    "p1short": (0.6, 1.0),
    "p1long": (1.5, 1.0),
    "p2short": (1.0, 0.6),
}

# Judged phases must come within this of their targets, or the run proves nothing.
PHASE_TOLERANCE = 0.04
PHASE_FLOOR = 30e-12


def read_timing(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error
    for line in text.splitlines():
        if not line.strip():
            continue
        name, _, number = line.partition("=")
        try:
            values[name.strip()] = float(number)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable line {line!r}") from error
    for name in ("t1", "t2", "slot"):
        if name not in values or not np.isfinite(values[name]) or values[name] <= 0:
            raise WaveError(f"{path}: no positive {name}")
    return values


def edges(time, values, level, rising):
    at, direction = crossings(time, values, level)
    return at[direction > 0] if rising else at[direction < 0]


def phases(waves, vdd, start, stop):
    """WL rise, WLRB rise and WL fall inside one window, each exactly once."""
    time = waves["time"]
    half = vdd / 2
    found = []
    for name, rising in (("v(wl0)", True), ("v(wlrb0)", True), ("v(wl0)", False)):
        at = edges(time, waves[name], half, rising)
        at = at[(at > start) & (at < stop)]
        if len(at) != 1:
            raise WaveError(f"{len(at)} {'rises' if rising else 'falls'} of {name} from {start:.4g} to {stop:.4g} s")
        found.append(float(at[0]))
    wl_rise, wlrb_rise, wl_fall = found
    if not wl_rise < wlrb_rise < wl_fall:
        raise WaveError(f"WL and WLRB out of order from {start:.4g} s")
    return wl_rise, wlrb_rise, wl_fall


def measure_t1_t2(waves, vdd):
    wl_rise, wlrb_rise, wl_fall = phases(waves, vdd, 0.0, WINDOW_END)
    if wl_fall > WINDOW_END - 1e-9:
        raise WaveError("wlgen's word line did not fall before the access window closed")
    return wlrb_rise - wl_rise, wl_fall - wlrb_rise


def check_phase(achieved, target, what):
    if abs(achieved - target) > max(PHASE_TOLERANCE * target, PHASE_FLOOR):
        raise WaveError(f"{what} came out {achieved * 1e9:.3f} ns against {target * 1e9:.3f} ns")


def judge(waves, vdd, t1, t2, slot, phase1, phase2):
    """Signed margins in volts, toward the intended value, of (cell, selected) after each slot."""
    time = waves["time"]
    margins = []
    for index in range(SLOTS):
        start, stop = index * slot, (index + 1) * slot
        wl_rise, wlrb_rise, wl_fall = phases(waves, vdd, start, stop)
        check_phase(wlrb_rise - wl_rise, phase1 * t1, f"phase 1 of slot {index + 1}")
        check_phase(wl_fall - wlrb_rise, phase2 * t2, f"phase 2 of slot {index + 1}")
        instant = stop - SETTLE
        if wl_fall > instant - 2e-9:
            raise WaveError(f"slot {index + 1} leaves no time to settle after WL falls")
        for cell in range(CELLS):
            difference = waves[f"v(xc{cell}.q)"] - waves[f"v(xc{cell}.qb)"]
            selected = cell % SELECTS == 0
            if selected:
                intended = value_at(time, waves[f"v(d{cell // SELECTS})"], wl_rise) > vdd / 2
            else:
                intended = value_at(time, difference, time[0]) > 0
            sign = 1.0 if intended else -1.0
            margins.append((cell, selected, sign * value_at(time, difference, instant)))
    return margins


def figures(folder, vdd):
    timing = read_timing(folder / "cell_write_timing.txt")
    t1, t2 = measure_t1_t2(load_wrdata(folder / "cell_write_gen.txt"), vdd)
    if abs(t1 - timing["t1"]) > 2e-12 or abs(t2 - timing["t2"]) > 2e-12:
        raise WaveError("T1 and T2 from the waveform differ from those the bench scheduled with")
    judged = {}
    for condition, (phase1, phase2) in CONDITIONS.items():
        waves = load_wrdata(folder / f"cell_write_{condition}.txt")
        judged[condition] = judge(waves, vdd, t1, t2, timing["slot"], phase1, phase2)

    def count_and_least(condition, selected):
        values = [margin for _, chosen, margin in judged[condition] if chosen == selected]
        return sum(margin < 0 for margin in values), 1e3 * min(values)

    results = {}
    results["write_fails"], results["write_margin_mv"] = count_and_least("p1short", True)
    results["halfselect_flips"], results["halfselect_margin_mv"] = count_and_least("p1long", False)
    results["halfselect_flips_short"], results["halfselect_short_margin_mv"] = count_and_least("p1short", False)
    results["write_fails_short_t2"], results["write_short_t2_margin_mv"] = count_and_least("p2short", True)
    results["t1_ns"] = t1 * 1e9
    results["t2_ns"] = t2 * 1e9
    return results


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"cell_write: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})")
    try:
        results = figures(folder, vdd)
    except (WaveError, KeyError) as error:
        sys.exit(f"cell_write: {error}")
    for name, value in results.items():
        if isinstance(value, float):
            print(f"{name} = {value:.5f}")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
