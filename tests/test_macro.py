import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.macro import judge, load_cell_waves, load_cells, write_timing
from measure.waves import WaveError, crossings, integrate, load_wrdata

VDD = 0.8
PERIOD = 50e-9
STEP = 0.05e-9


def ramp_wave(time, events, initial=0.0):
    """A rail-to-rail signal that moves to each (time, level) of events with a 0.2 ns edge."""
    points_t, points_v = [0.0], [initial]
    for when, level in events:
        points_t += [when, when + 0.2e-9]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)


def schedule(reads):
    """An iso cycle, a write of word 5, then reads of word 5 with the given expected values."""
    cycles = [{"kind": "iso", "iso": 0, "edge": 10e-9},
              {"kind": "write", "addr": 5, "data": 0b1010, "edge": 60e-9}]
    for index, expect in enumerate(reads):
        cycles.append({"kind": "read", "addr": 5, "expect": expect, "edge": 110e-9 + index * PERIOD})
    cells = [["cell_w5_b0.q", "cell_w5_b0.qb"], ["cell_w5_b1.q", "cell_w5_b1.qb"]]
    return {"period": PERIOD, "strobe": 25e-9, "cycles": cycles, "cells": cells,
            "final": [0b10, 0, 0, 0, 0, 0, 0, 0]}


def waves_for(sched, q_events, wl_events=None, current=-10e-6):
    stop = sched["cycles"][-1]["edge"] + PERIOD
    time = np.arange(0, stop + STEP, STEP)
    clock = []
    for cycle in sched["cycles"]:
        clock += [(cycle["edge"] - 0.1e-9, VDD), (cycle["edge"] + 25e-9, 0.0)]
    waves = {"time": time, "v(clk)": ramp_wave(time, clock), "i(vvdd)": np.full_like(time, current)}
    for bit in range(4):
        waves[f"v(q{bit})"] = ramp_wave(time, q_events.get(bit, []))
    wl_events = wl_events if wl_events is not None else {
        1: [(c["edge"] + 2e-9, VDD) for c in sched["cycles"][1:]]}
    for row in range(16):
        events = []
        for rise, level in wl_events.get(row, []):
            events += [(rise, level), (rise + 3e-9, 0.0)]
        waves[f"v(xmac.wl{row})"] = ramp_wave(time, events)
    return waves


def good_cells():
    return {"cell_w5_b0.q": 0.0, "cell_w5_b0.qb": VDD, "cell_w5_b1.q": VDD, "cell_w5_b1.qb": 0.0}


def test_clean_run_has_no_errors_and_known_access_and_energy():
    sched = schedule([0b1010, 0b0101])
    q = {1: [(110e-9 + 7e-9, VDD), (160e-9 + 7e-9, 0.0)], 3: [(117e-9, VDD), (167e-9, 0.0)],
         0: [(167e-9, VDD)], 2: [(167e-9, VDD)]}
    result = judge(sched, waves_for(sched, q), good_cells(), VDD)
    assert result["errors"] == 0, result["counts"]
    assert result["access_ns"] == pytest.approx(7.0 + 0.1, abs=0.05)
    # 10 uA for 50 ns at 0.8 V
    assert result["read_energy_fj"] == pytest.approx(400.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(5e-9, 9e-9), (9e-9, 5e-9)])
def test_worst_access_in_either_order(first, second):
    sched = schedule([0b1111, 0b0000])
    q = {bit: [(110e-9 + first, VDD), (160e-9 + second, 0.0)] for bit in range(4)}
    cells = {"cell_w5_b0.q": 0.0, "cell_w5_b0.qb": VDD, "cell_w5_b1.q": VDD, "cell_w5_b1.qb": 0.0}
    result = judge(sched, waves_for(sched, q), cells, VDD)
    assert result["counts"]["read"] == 0
    assert result["access_ns"] == pytest.approx(9.1, abs=0.05)


def test_late_read_is_an_error_and_not_timed():
    sched = schedule([0b0001])
    result = judge(sched, waves_for(sched, {0: [(110e-9 + 30e-9, VDD)]}), good_cells(), VDD)
    assert result["counts"]["read"] >= 1
    assert result["access_ns"] is None


def test_wrong_direction_is_an_error():
    sched = schedule([0b0001, 0b0000])
    q = {0: [(117e-9, VDD), (167e-9, 0.0)], 1: [(167e-9, VDD)]}
    result = judge(sched, waves_for(sched, q), good_cells(), VDD)
    assert result["counts"]["read"] >= 2


def test_q_change_in_a_write_is_a_glitch():
    sched = schedule([0b0001])
    q = {0: [(65e-9, VDD)]}
    result = judge(sched, waves_for(sched, q), good_cells(), VDD)
    assert result["counts"]["q_glitch"] == 1


def test_word_line_pulses_counted_per_cycle():
    sched = schedule([0b0000])
    extra = {1: [(62e-9, VDD), (70e-9, VDD), (112e-9, VDD)]}
    assert judge(sched, waves_for(sched, {}, extra), good_cells(), VDD)["counts"]["wl_pulse"] == 1
    wrong_row = {1: [(62e-9, VDD)], 2: [(112e-9, VDD)]}
    assert judge(sched, waves_for(sched, {}, wrong_row), good_cells(), VDD)["counts"]["wl_pulse"] == 2
    none_in_iso = {1: [(12e-9, VDD), (62e-9, VDD), (112e-9, VDD)]}
    assert judge(sched, waves_for(sched, {}, none_in_iso), good_cells(), VDD)["counts"]["wl_pulse"] == 1


def test_end_compare_counts_flipped_and_undecided_cells():
    sched = schedule([0b0000])
    cells = good_cells()
    cells["cell_w5_b1.q"], cells["cell_w5_b1.qb"] = 0.0, VDD
    assert judge(sched, waves_for(sched, {}), cells, VDD)["counts"]["cell"] == 1
    cells = good_cells()
    cells["cell_w5_b0.q"] = cells["cell_w5_b0.qb"] = VDD / 2
    assert judge(sched, waves_for(sched, {}), cells, VDD)["counts"]["cell"] == 1


def test_missing_cell_or_clock_edge_fails():
    sched = schedule([0b0000])
    waves = waves_for(sched, {})
    with pytest.raises(WaveError):
        judge(sched, waves, {"cell_w5_b0.q": 0.0}, VDD)
    waves["v(clk)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        judge(sched, waves, good_cells(), VDD)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0\n 1e-9 0.8\n")
    assert list(load_wrdata(good)["v(a)"]) == [0.0, 0.8]
    for text in ("", " time v(a)\n 0 0 1\n", " time v(a)\n 0 x\n", " time v(a)\n 1 0\n 0 1\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(WaveError):
            load_wrdata(bad)
    with pytest.raises(WaveError):
        load_wrdata(tmp_path / "missing.txt")


def test_cells_reader(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("v(xmac.xc0.q)[last] = 8.000000e-01\nv(xmac.xc0.qb)[last] = 1.0e-03\n")
    assert load_cells(path) == {"xmac.xc0.q": 0.8, "xmac.xc0.qb": 0.001}
    path.write_text("v(xmac.xc0.q)[last] = 8.0e-01\nnonsense\n")
    with pytest.raises(WaveError):
        load_cells(path)


def test_crossings_and_integral():
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0], dtype=float)
    at, direction = crossings(time, values, 0.5)
    assert list(at) == pytest.approx([1.5, 4.5])
    assert list(direction) == [1, -1]
    assert integrate(time, np.full(11, 2.0), 1.0, 4.0) == pytest.approx(6.0)
    with pytest.raises(WaveError):
        integrate(time, values, 5.0, 20.0)


def test_q_may_fall_once_where_iso_rises_and_must_stay_low():
    sched = schedule([0b0001])
    sched["cycles"].append({"kind": "idle", "iso": 1, "edge": 160e-9})
    pulses = {1: [(62e-9, VDD), (112e-9, VDD)]}
    q = {0: [(117e-9, VDD), (161.5e-9, 0.0)]}
    assert judge(sched, waves_for(sched, q, pulses), good_cells(), VDD)["errors"] == 0
    late = {0: [(117e-9, VDD)]}
    assert judge(sched, waves_for(sched, late, pulses), good_cells(), VDD)["counts"]["iso_q"] == 1
    bounce = {0: [(117e-9, VDD), (161.5e-9, 0.0), (170e-9, VDD), (175e-9, 0.0)]}
    assert judge(sched, waves_for(sched, bounce, pulses), good_cells(), VDD)["counts"]["q_glitch"] == 1


def load_generator():
    path = Path(__file__).resolve().parent.parent / "benches" / "gen_benches.py"
    spec = importlib.util.spec_from_file_location("gen_benches", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_idle_state_capture(tmp_path):
    generator = load_generator()
    nodes = tmp_path / "nodes.txt"
    nodes.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 0.8\n"
                     ".ic v(xmac.xctrl.ck) = 0.8\n.ic v(xmac.xctrl.xfa0.xfm.n2) = 8.0\n"
                     ".ic v(xmac.xarray.xleg1.xc3.q) = 0.8\n.ic v(xmac.vddp) = 0.4\n")
    state_file = tmp_path / "idle.txt"
    generator.capture_idle_state(nodes, 0.8, state_file)
    with pytest.raises(ValueError):
        generator.read_idle_state(state_file)
    nodes.write_text(".ic v(vdd) = 0.8\n.ic v(xmac.xctrl.ck) = 0.8\n.ic v(xmac.vddp) = 0.4\n"
                     ".ic v(xmac.xarray.xleg1.xc3.q) = 0.8\n")
    generator.capture_idle_state(nodes, 0.8, state_file)
    assert generator.read_idle_state(state_file) == {"xmac.xctrl.ck": 1.0, "xmac.vddp": 0.5}
    nodes.write_text(".ic v(vdd) = 0.8\n")
    with pytest.raises(ValueError):
        generator.capture_idle_state(nodes, 0.8, state_file)
    state_file.write_text("xmac.xctrl.ck\n")
    with pytest.raises(ValueError):
        generator.read_idle_state(state_file)


def test_decks_run_on_their_own_step_control():
    generator = load_generator()
    for schedule in (generator.build_schedule(), generator.build_powerdown_schedule()):
        deck = generator.deck(schedule)
        assert "pwl" in deck and "vmarks" not in deck and "noopiter" not in deck
        assert ".option chgtol=2e-15" in deck and " 0 0.2n" in deck
        nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
        assert len(nodesets) == len(generator.read_idle_state())


def test_node_sets_only_on_nets_the_blocks_have(tmp_path, monkeypatch):
    generator = load_generator()
    nets = generator.macro_nets()
    assert {"xmac.vddp", "xmac.xctrl.ck", "xmac.xarray.xcol0.xsa.tail"} <= nets
    assert "xmac.xctrl.vddp" not in nets
    state_file = tmp_path / "idle.txt"
    state_file.write_text("xmac.xctrl.ck 1.0\nxmac.xctrl.gone 0.0\n")
    monkeypatch.setattr(generator, "IDLE_STATE", state_file)
    deck = generator.deck(generator.build_powerdown_schedule())
    assert ".nodeset v(xmac.xctrl.ck)={vdd*1.0}" in deck
    assert "gone" not in deck


def test_macro_schedule_keeps_the_pattern_and_one_power_down():
    generator = load_generator()
    cycles = generator.build_schedule()["cycles"]
    writes = [(c["addr"], c["data"]) for c in cycles if c["kind"] == "write"]
    diagonal = [(generator.diagonal_word(row), generator.diagonal_data(row)) for row in range(16)]
    inverse = [(word, 0b1111 ^ data) for word, data in diagonal]
    assert writes[:16] == diagonal and writes[16:32] == inverse
    reads = [c for c in cycles if c["kind"] == "read"]
    assert sorted(c["addr"] for c in reads[:16]) == sorted(word for word, _ in diagonal)
    assert [c["expect"] for c in reads[16:32]] == [data for _, data in reversed(inverse)]
    assert sum(1 for c in cycles if c.get("iso") == 1) == 1
    assert sum(1 for c in cycles if c.get("switches_off")) == 1
    order = [i for i, c in enumerate(cycles) if c.get("iso") == 1 or c.get("switches_off")
             or c.get("weak_on") or c.get("main_on")]
    assert [sorted(k for k in ("iso", "switches_off", "weak_on", "main_on") if k in cycles[i])
            for i in order] == [["iso"], ["switches_off"], ["weak_on"], ["main_on"]]
    after_wake = cycles[-2]
    assert after_wake["kind"] == "read" and after_wake["expect"] == 0b1111


def write_schedule(writes):
    """Writes (edge, address, data) with every cell named c<word>_<bit>."""
    cycles = [{"kind": "write", "addr": addr, "data": data, "edge": edge} for edge, addr, data in writes]
    cells = [[f"c{word}_{bit}.q", f"c{word}_{bit}.qb"] for word in range(64) for bit in range(4)]
    return {"period": PERIOD, "strobe": 25e-9, "cycles": cycles, "cells": cells}


def write_waves(sched, wsel_up, flip_after=1.0e-9):
    """Each write: WL up 2 ns after its edge and WLRB 4 ns after it (T1 = 2 ns), the select up
    wsel_up[i] after the edge (None: never), and every cell flipped flip_after the word line."""
    stop = sched["cycles"][-1]["edge"] + PERIOD
    time = np.arange(0, stop + STEP, STEP)
    clock, word_lines, wlrb, selects = [], {}, {}, {}
    cells = {}
    for index, cycle in enumerate(sched["cycles"]):
        edge = cycle["edge"]
        row, select = cycle["addr"] >> 2, cycle["addr"] & 3
        clock += [(edge - 0.1e-9, VDD), (edge + 25e-9, 0.0)]
        word_lines.setdefault(row, []).extend([(edge + 2e-9, VDD), (edge + 8e-9, 0.0)])
        wlrb.setdefault(row, []).extend([(edge + 2e-9, 0.0), (edge + 4e-9, VDD)])
        if wsel_up[index] is not None:
            selects.setdefault(select, []).extend([(edge + wsel_up[index], VDD), (edge + 9e-9, 0.0)])
        for bit in range(4):
            value = (cycle["data"] >> bit) & 1
            flip = edge + 2.1e-9 + flip_after
            q, qb = (VDD, 0.0) if value else (0.0, VDD)
            cells[f"v(c{cycle['addr']}_{bit}.q)"] = ramp_wave(time, [(flip, q)], initial=VDD - q)
            cells[f"v(c{cycle['addr']}_{bit}.qb)"] = ramp_wave(time, [(flip, qb)], initial=VDD - qb)
    waves = {"time": time, "v(clk)": ramp_wave(time, clock)}
    for row in range(16):
        waves[f"v(xmac.wl{row})"] = ramp_wave(time, word_lines.get(row, []))
        waves[f"v(xmac.wlrb{row})"] = ramp_wave(time, wlrb.get(row, []), initial=VDD)
    for select in range(4):
        waves[f"v(xmac.wsel{select})"] = ramp_wave(time, selects.get(select, []))
    cells["time"] = time
    return waves, cells


def test_write_select_lead_and_flip_known_answer():
    sched = write_schedule([(10e-9, 5, 0b1010)])
    waves, cells = write_waves(sched, [1.0e-9])
    timing = write_timing(sched, waves, cells, VDD)
    # WL at 50% 2.1 ns after the edge, the select at 90% 1.18 ns after it
    assert timing["wsel_lead_ns"] == pytest.approx(0.92, abs=0.01)
    # two writes of 0, each crossing 1.1 ns after WL at 50%, with T1 of 2 ns
    assert timing["writes0_timed"] == 2
    assert timing["write0_flip_t1"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("leads", [(1.5e-9, 0.5e-9), (0.5e-9, 1.5e-9)])
def test_least_select_lead_in_either_order(leads):
    sched = write_schedule([(10e-9, 5, 0b0011), (60e-9, 6, 0b1100)])
    waves, cells = write_waves(sched, list(leads))
    assert write_timing(sched, waves, cells, VDD)["wsel_lead_ns"] == pytest.approx(0.42, abs=0.01)


def test_select_never_up_leads_by_less_than_the_cycle():
    sched = write_schedule([(10e-9, 5, 0b1111), (60e-9, 6, 0b1111)])
    waves, cells = write_waves(sched, [1.0e-9, None])
    assert write_timing(sched, waves, cells, VDD)["wsel_lead_ns"] < -40


def test_write_timing_fails_on_missing_waves():
    sched = write_schedule([(10e-9, 5, 0b1010)])
    waves, cells = write_waves(sched, [1.0e-9])
    del cells["v(c5_0.qb)"]
    with pytest.raises(WaveError):
        write_timing(sched, waves, cells, VDD)
    waves, cells = write_waves(sched, [1.0e-9])
    waves["v(xmac.wlrb1)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        write_timing(sched, waves, cells, VDD)
    waves, cells = write_waves(sched, [1.0e-9])
    waves["v(xmac.wl1)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        write_timing(sched, waves, cells, VDD)


def test_cell_waves_read_from_every_part(tmp_path):
    (tmp_path / "macro_cellwave0.txt").write_text(" time v(A.q)\n 0 0\n 1e-9 0.8\n")
    (tmp_path / "macro_cellwave1.txt").write_text(" time v(a.qb)\n 0 0.8\n 1e-9 0\n")
    waves = load_cell_waves(tmp_path, "macro")
    assert list(waves["v(a.q)"]) == [0.0, 0.8] and list(waves["v(a.qb)"]) == [0.8, 0.0]
    (tmp_path / "macro_cellwave1.txt").write_text(" time v(a.qb)\n 0 0.8\n 2e-9 0\n")
    with pytest.raises(WaveError):
        load_cell_waves(tmp_path, "macro")
    with pytest.raises(WaveError):
        load_cell_waves(tmp_path, "powerdown")


def test_select_already_up_at_the_write_fails():
    sched = write_schedule([(10e-9, 5, 0b1010)])
    waves, cells = write_waves(sched, [1.0e-9])
    waves["v(xmac.wsel1)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(WaveError):
        write_timing(sched, waves, cells, VDD)


def test_write_of_0_that_never_flips_counts_at_the_cycle_end():
    sched = write_schedule([(10e-9, 5, 0b1010)])
    waves, cells = write_waves(sched, [1.0e-9])
    cells["v(c5_0.q)"] = np.full_like(cells["time"], VDD)
    cells["v(c5_0.qb)"] = np.zeros_like(cells["time"])
    timing = write_timing(sched, waves, cells, VDD)
    # from WL at 2.1 ns to the cycle's end 50 ns after the edge, over T1 of 2 ns
    assert timing["write0_flip_t1"] == pytest.approx((50 - 2.1) / 2, abs=0.05)


def test_cell_already_at_0_is_not_timed():
    sched = write_schedule([(10e-9, 5, 0b1010)])
    waves, cells = write_waves(sched, [1.0e-9])
    cells["v(c5_0.q)"] = np.zeros_like(cells["time"])
    cells["v(c5_0.qb)"] = np.full_like(cells["time"], VDD)
    assert write_timing(sched, waves, cells, VDD)["writes0_timed"] == 1
