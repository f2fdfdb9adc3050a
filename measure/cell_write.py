"""Judge a cell_write run: selected cells not written and half-selected cells flipped, with margins.

Usage: python3 -m measure.cell_write (the run folder is $SIGNOFF_DIR, the supply $SIGNOFF_VDD).

A verdict is the signed Q - Qb toward the intended value 0.5 ns before the end of its write, when
the cell has settled. A margin is the same difference taken while the write is still under way:
for a selected cell at the end of the phase that writes its value (the 50% rise of WLRB for a 0,
the 50% fall of WL for a 1), and for a half-selected cell the lesser of the two.

It also prints wsel_lead_ns, the least lead of WSEL0 at 90% of VDD over WL at half VDD in the judged
writes, the select timing that the rows are judged on.
"""
import os
import sys
from pathlib import Path

import numpy as np

from measure.waves import WaveError, crossings, load_wrdata, read_values, value_at

CELLS = 16
SELECTS = 4
SETTLE = 0.5e-9
QUIET = 1.5e-9

# Every bitline must be back within this of VDD when a judged write's acc rises through half VDD,
# which takes the precharge off two gates later.
PRECHARGED = 0.02

# Each judged WL must rise as long after its acc as wlgen's WL after its own acc, within this, or
# the row is not judged on the macro's select timing. Row 0's WL is placed from its own source
# delays; in nominal runs at 0.75 V at the five corners it came within 24 ps and 0.8%.
ACCESS_TOLERANCE = 0.02
ACCESS_FLOOR = 30e-12

# WSEL0 counts as up at this fraction of VDD.
SELECT_LEVEL = 0.9

# judged writes in run order: condition, phase 1 in T1, phase 2 in T2
SLOTS = [
    ("p1long", 1.5, 1.0),
    ("p1short", 0.6, 1.0),
    ("p2short", 1.0, 0.6),
]
BOUNDS = [f"start{index + 1}" for index in range(len(SLOTS))] + ["finish"]
TIMING = ["t1", "t2", "accdelay"] + BOUNDS

# Judged phases must come within this of their targets, or the run proves nothing.
PHASE_TOLERANCE = 0.04
PHASE_FLOOR = 30e-12


def read_timing(path):
    values = read_values(path)
    for name in TIMING:
        if name not in values or not np.isfinite(values[name]) or values[name] <= 0:
            raise WaveError(f"{path}: no positive {name}")
    bounds = [values[name] for name in BOUNDS]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise WaveError(f"{path}: judged writes out of order")
    return values


def edges(time, values, level, rising):
    at, direction = crossings(time, values, level)
    return at[direction > 0] if rising else at[direction < 0]


def phases(waves, vdd, start, stop, word_line="v(wl0)", wlrb="v(wlrb0)"):
    """WL rise, WLRB rise and WL fall inside one window, each exactly once."""
    time = waves["time"]
    half = vdd / 2
    found = []
    for name, rising in ((word_line, True), (wlrb, True), (word_line, False)):
        at = edges(time, waves[name], half, rising)
        at = at[(at > start) & (at < stop)]
        if len(at) != 1:
            raise WaveError(f"{len(at)} {'rises' if rising else 'falls'} of {name} from {start:.4g} to {stop:.4g} s")
        found.append(float(at[0]))
    wl_rise, wlrb_rise, wl_fall = found
    if not wl_rise < wlrb_rise < wl_fall:
        raise WaveError(f"{word_line} and {wlrb} out of order from {start:.4g} s")
    return wl_rise, wlrb_rise, wl_fall


def measure_t1_t2(waves, vdd):
    """T1 and T2 of wlgen's own write, on its own row, from the first transient."""
    wl_rise, wlrb_rise, wl_fall = phases(waves, vdd, 0.0, waves["time"][-1], "v(wlg)", "v(wlrbg)")
    return wlrb_rise - wl_rise, wl_fall - wlrb_rise


def one_rise(waves, name, level, start, stop):
    at = edges(waves["time"], waves[name], level, True)
    at = at[(at > start) & (at < stop)]
    if len(at) != 1:
        raise WaveError(f"{len(at)} rises of {name} from {start:.4g} to {stop:.4g} s")
    return float(at[0])


def measure_access_delay(waves, vdd):
    """Delay from acc to wlgen's WL in its own write, each at half VDD, as in the macro."""
    stop = waves["time"][-1]
    return one_rise(waves, "v(wlg)", vdd / 2, 0.0, stop) - one_rise(waves, "v(accg)", vdd / 2, 0.0, stop)


def check_access_delay(achieved, target, index):
    if abs(achieved - target) > max(ACCESS_TOLERANCE * target, ACCESS_FLOOR):
        raise WaveError(
            f"WL of write {index + 1} rose {achieved * 1e9:.3f} ns after acc, against {target * 1e9:.3f} ns on wlgen's row"
        )


def check_phase(achieved, target, what):
    if abs(achieved - target) > max(PHASE_TOLERANCE * target, PHASE_FLOOR):
        raise WaveError(f"{what} came out {achieved * 1e9:.3f} ns against {target * 1e9:.3f} ns")


def difference(waves, cell):
    return waves[f"v(xc{cell}.q)"] - waves[f"v(xc{cell}.qb)"]


def check_held(waves, first):
    """Row 0 is only opened with its drivers off before the judged writes, so every cell must still
    hold its initial data."""
    time = waves["time"]
    for cell in range(CELLS):
        dq = difference(waves, cell)
        if value_at(time, dq, time[0]) * value_at(time, dq, first) <= 0:
            raise WaveError(f"cell {cell} changed before the judged writes")


def check_precharged(waves, vdd, access, index):
    time = waves["time"]
    for column in range(CELLS):
        for line in (f"v(bl{column})", f"v(blb{column})"):
            level = value_at(time, waves[line], access)
            if level < vdd - PRECHARGED:
                raise WaveError(f"{line} at {level:.3f} V when write {index + 1} began, not precharged")


def judge(waves, vdd, t1, t2, access_delay, start, stop, phase1, phase2, index):
    """(cell, selected, failed, margin in volts or None) for every cell in one judged write."""
    time = waves["time"]
    access = one_rise(waves, "v(acc)", vdd / 2, start, stop)
    check_precharged(waves, vdd, access, index)
    wl_rise, wlrb_rise, wl_fall = phases(waves, vdd, start, stop)
    check_access_delay(wl_rise - access, access_delay, index)
    check_phase(wlrb_rise - wl_rise, phase1 * t1, f"phase 1 of write {index + 1}")
    check_phase(wl_fall - wlrb_rise, phase2 * t2, f"phase 2 of write {index + 1}")
    instant = stop - SETTLE
    if wl_fall > instant - QUIET:
        raise WaveError(f"write {index + 1} leaves no time to settle after WL falls")
    results = []
    for cell in range(CELLS):
        dq = difference(waves, cell)
        selected = cell % SELECTS == 0
        if selected:
            intended = value_at(time, waves[f"v(d{cell // SELECTS})"], wl_rise) > vdd / 2
        else:
            intended = value_at(time, dq, start) > 0
        sign = 1.0 if intended else -1.0
        failed = sign * value_at(time, dq, instant) <= 0
        at_wlrb = sign * value_at(time, dq, wlrb_rise)
        at_fall = sign * value_at(time, dq, wl_fall)
        if not selected:
            margin = min(at_wlrb, at_fall)
        elif sign * value_at(time, dq, start) > 0:
            # The cell already held the value it was given, after an earlier write failed, so
            # this write proves nothing and counts as failed.
            failed, margin = True, None
        else:
            margin = at_fall if intended else at_wlrb
        results.append((cell, selected, failed, margin))
    return results


def select_lead(waves, vdd, start, stop, index):
    """Lead of WSEL0 over WL in one judged write: from the last rise of WSEL0 through 90% of VDD
    before WL's rise through half VDD, or, if WSEL0 is not up by then, from its first rise after,
    which gives a negative lead."""
    time = waves["time"]
    wl_rise, _, _ = phases(waves, vdd, start, stop)
    level = SELECT_LEVEL * vdd
    rises = edges(time, waves["v(wsel0)"], level, True)
    rises = rises[(rises > start) & (rises < stop)]
    if value_at(time, waves["v(wsel0)"], wl_rise) > level:
        rises = rises[rises <= wl_rise]
        if not len(rises):
            raise WaveError(f"v(wsel0) was already up when write {index + 1} began")
        return wl_rise - float(rises[-1])
    rises = rises[rises > wl_rise]
    if not len(rises):
        raise WaveError(f"v(wsel0) never reached {SELECT_LEVEL:.0%} of VDD in write {index + 1}")
    return wl_rise - float(rises[0])


def figures(folder, vdd):
    timing = read_timing(folder / "cell_write_timing.txt")
    gen = load_wrdata(folder / "cell_write_gen.txt")
    t1, t2 = measure_t1_t2(gen, vdd)
    access_delay = measure_access_delay(gen, vdd)
    waves = load_wrdata(folder / "cell_write.txt")
    if abs(t1 - timing["t1"]) > 2e-12 or abs(t2 - timing["t2"]) > 2e-12:
        raise WaveError("T1 and T2 from the waveform differ from those the bench scheduled with")
    if abs(access_delay - timing["accdelay"]) > 2e-12:
        raise WaveError("the delay from acc to WL in the waveform differs from the one the bench scheduled with")
    check_held(waves, timing["start1"])
    bounds = [timing[name] for name in BOUNDS]
    judged = {}
    leads = []
    for index, (condition, phase1, phase2) in enumerate(SLOTS):
        start, stop = bounds[index], bounds[index + 1]
        judged[condition] = judge(waves, vdd, t1, t2, access_delay, start, stop, phase1, phase2, index)
        leads.append(select_lead(waves, vdd, start, stop, index))

    def count_and_least(condition, selected):
        chosen = [(failed, margin) for _, kind, failed, margin in judged[condition] if kind == selected]
        margins = [margin for _, margin in chosen if margin is not None]
        if not margins:
            raise WaveError(f"no write of {condition} could be judged")
        return sum(failed for failed, _ in chosen), 1e3 * min(margins)

    results = {}
    results["write_fails"], results["write_margin_mv"] = count_and_least("p1short", True)
    results["halfselect_flips"], results["halfselect_margin_mv"] = count_and_least("p1long", False)
    results["halfselect_flips_short"], results["halfselect_short_margin_mv"] = count_and_least("p1short", False)
    results["write_fails_short_t2"], results["write_short_t2_margin_mv"] = count_and_least("p2short", True)
    results["wsel_lead_ns"] = 1e9 * min(leads)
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
