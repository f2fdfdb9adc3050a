import numpy as np
import pytest

from measure import cell_write
from measure.waves import WaveError

VDD = 0.75
T1 = 4e-9
T2 = 1e-9
SLOT = 1.5 * T1 + T2 + 9e-9
RAMP = 50e-12


def pulse(time, rise, fall, low, high):
    """Trapezoid from low to high, centred ramps at rise and fall."""
    up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
    down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return low + (high - low) * (up - down)


def waves(phase1, phase2, finals=None, wrong_order=False, stretch=1.0):
    """A judged transient of two slots. finals[(cell, slot)] is Q - Qb after that slot's write."""
    time = np.linspace(0, 2 * SLOT, 8001)
    wl = np.zeros_like(time)
    wlrb = np.full_like(time, VDD)
    data = {bit: np.zeros_like(time) for bit in range(4)}
    for slot in range(2):
        rise = slot * SLOT + 2e-9
        p1_end = rise + stretch * phase1 * T1
        fall = p1_end + phase2 * T2
        wl += pulse(time, rise, fall, 0, VDD)
        if wrong_order:
            wlrb -= pulse(time, rise - 0.5e-9, rise - 0.2e-9, 0, VDD)
        else:
            wlrb -= pulse(time, rise + 0.4e-9, p1_end, 0, VDD)
        for bit in range(4):
            level = VDD if (bit + slot) % 2 == 0 else 0.0
            data[bit] += np.where((time >= slot * SLOT) & (time < (slot + 1) * SLOT), level, 0.0)
    result = {"time": time, "v(wl0)": wl, "v(wlrb0)": wlrb}
    for bit in range(4):
        result[f"v(d{bit})"] = data[bit]
    finals = finals or {}
    for cell in range(16):
        selected = cell % 4 == 0
        stored = VDD if (cell // 4 + cell % 4) % 2 == 0 else -VDD
        difference = np.full_like(time, stored)
        for slot in range(2):
            fall = slot * SLOT + 2e-9 + stretch * phase1 * T1 + phase2 * T2
            if selected:
                level = VDD if ((cell // 4) + slot) % 2 == 0 else -VDD
            else:
                level = stored
            level = finals.get((cell, slot), level)
            difference = np.where(time > fall + 1e-9, level, difference)
        result[f"v(xc{cell}.q)"] = (VDD + difference) / 2
        result[f"v(xc{cell}.qb)"] = (VDD - difference) / 2
    return result


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def run_folder(folder, finals=None):
    time = np.linspace(0, 34e-9, 6801)
    gen = {
        "time": time,
        "v(wl0)": pulse(time, 3.8e-9, 3.8e-9 + T1 + T2, 0, VDD) + pulse(time, 27e-9, 29.4e-9, 0, VDD),
        "v(wlrb0)": VDD - pulse(time, 4.2e-9, 3.8e-9 + T1, 0, VDD) - pulse(time, 27.4e-9, 29e-9, 0, VDD),
    }
    write_wrdata(folder / "cell_write_gen.txt", gen)
    (folder / "cell_write_timing.txt").write_text(f"t1 = {T1:.10e}\nt2 = {T2:.10e}\nslot = {SLOT:.10e}\n")
    for condition, (phase1, phase2) in cell_write.CONDITIONS.items():
        chosen = (finals or {}).get(condition)
        write_wrdata(folder / f"cell_write_{condition}.txt", waves(phase1, phase2, chosen))


def margins_by_cell(margins):
    return {(cell, index // 16): margin for index, (cell, _, margin) in enumerate(margins)}


def test_clean_run_has_no_failures_and_full_margins(tmp_path):
    run_folder(tmp_path)
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 0
    assert results["halfselect_flips"] == 0
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails_short_t2"] == 0
    assert results["write_margin_mv"] == pytest.approx(750, abs=0.5)
    assert results["t1_ns"] == pytest.approx(4.0, abs=0.002)
    assert results["t2_ns"] == pytest.approx(1.0, abs=0.002)


def test_margin_sign_follows_written_data():
    # cell 4 writes 0 in slot 1: Q - Qb of -0.7 V is a pass, +0.7 V a failure
    good = cell_write.judge(waves(0.6, 1.0, {(4, 0): -0.7}), VDD, T1, T2, SLOT, 0.6, 1.0)
    bad = cell_write.judge(waves(0.6, 1.0, {(4, 0): 0.7}), VDD, T1, T2, SLOT, 0.6, 1.0)
    assert margins_by_cell(good)[(4, 0)] == pytest.approx(0.7, abs=1e-3)
    assert margins_by_cell(bad)[(4, 0)] == pytest.approx(-0.7, abs=1e-3)


def test_half_selected_flip_is_counted_against_stored_data(tmp_path):
    # cell 6 stores 0 (bit 1, select 2) and reads as a 1 after slot 2 of the long phase 1
    run_folder(tmp_path, {"p1long": {(6, 1): 0.7}})
    results = cell_write.figures(tmp_path, VDD)
    assert results["halfselect_flips"] == 1
    assert results["halfselect_margin_mv"] == pytest.approx(-700, abs=1)
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails"] == 0


@pytest.mark.parametrize("order", [(-0.2, -0.5), (-0.5, -0.2)])
def test_least_margin_in_both_orders(tmp_path, order):
    run_folder(tmp_path, {"p1short": {(0, 0): order[0], (8, 1): -order[1]}})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 2
    assert results["write_margin_mv"] == pytest.approx(-500, abs=1)


def test_t2_failures_land_in_their_own_figure(tmp_path):
    run_folder(tmp_path, {"p2short": {(12, 0): 0.3}})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails_short_t2"] == 1
    assert results["write_short_t2_margin_mv"] == pytest.approx(-300, abs=1)
    assert results["write_fails"] == 0


def test_phase_twice_too_long_is_refused():
    with pytest.raises(WaveError, match="phase 1"):
        cell_write.judge(waves(0.6, 1.0, stretch=2.0), VDD, T1, T2, SLOT, 0.6, 1.0)


def test_wlrb_before_wl_is_refused():
    with pytest.raises(WaveError):
        cell_write.judge(waves(0.6, 1.0, wrong_order=True), VDD, T1, T2, SLOT, 0.6, 1.0)


def test_missing_word_line_edge_is_refused():
    flat = waves(0.6, 1.0)
    flat["v(wl0)"] = np.zeros_like(flat["time"])
    with pytest.raises(WaveError):
        cell_write.judge(flat, VDD, T1, T2, SLOT, 0.6, 1.0)


def test_missing_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_p1long.txt").unlink()
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_garbled_timing_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text("t1 = 4e-9\nt2 = nonsense\nslot = 2e-8\n")
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_scheduled_t1_must_match_waveform(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text(f"t1 = {2 * T1:.10e}\nt2 = {T2:.10e}\nslot = {SLOT:.10e}\n")
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_main_exits_nonzero_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.75")
    with pytest.raises(SystemExit) as raised:
        cell_write.main()
    assert raised.value.code not in (0, None)
