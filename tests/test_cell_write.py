import numpy as np
import pytest

from measure import cell_write
from measure.waves import WaveError

VDD = 0.75
T1 = 4e-9
T2 = 2e-9
SLOT = 1.5 * T1 + T2 + 7e-9
FIRST = 35e-9
WINDOW = 19e-9
RAMP = 50e-12
GEN_RISE = 3.8e-9
CALIBRATION_RISE = 24e-9
SCHEDULE = [(phase1, phase2) for phase1, phase2 in cell_write.CONDITIONS.values() for _ in range(2)]


def pulse(time, rise, fall, low, high):
    """Trapezoid from low to high, centred ramps at rise and fall."""
    up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
    down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return low + (high - low) * (up - down)


def level(bit, slot):
    """Data of a bit in a judged slot, in units of VDD: the first slot inverts the pattern written before."""
    return 1.0 if (bit + slot) % 2 == 1 else -1.0


def slot_edges(slot, stretch=1.0):
    phase1, phase2 = SCHEDULE[slot]
    rise = FIRST + slot * SLOT + 2e-9
    p1_end = rise + stretch * phase1 * T1
    return rise, p1_end, p1_end + phase2 * T2


def run_waves(during=None, finals=None, stretch=1.0, wrong_order=False, early_flip=None):
    """The whole run. during[(cell, slot)] is Q - Qb in phases 1 and 2, finals[(cell, slot)] after WL falls."""
    during = during or {}
    finals = finals or {}
    time = np.linspace(0, FIRST + 6 * SLOT, 20001)
    gen_fall = GEN_RISE + T1 + T2
    wl = pulse(time, GEN_RISE, gen_fall, 0, VDD) + pulse(time, CALIBRATION_RISE, CALIBRATION_RISE + T1 + T2, 0, VDD)
    wlrb = VDD - pulse(time, GEN_RISE + 0.4e-9, GEN_RISE + T1, 0, VDD)
    wlrb -= pulse(time, CALIBRATION_RISE + 0.4e-9, CALIBRATION_RISE + T1, 0, VDD)
    data = {bit: np.where(time < FIRST, VDD if bit % 2 == 0 else 0.0, 0.0) for bit in range(4)}
    for slot in range(6):
        rise, p1_end, fall = slot_edges(slot, stretch)
        wl += pulse(time, rise, fall, 0, VDD)
        if wrong_order:
            wlrb -= pulse(time, rise - 0.5e-9, rise - 0.2e-9, 0, VDD)
        else:
            wlrb -= pulse(time, rise + 0.4e-9, p1_end, 0, VDD)
        inside = (time >= FIRST + slot * SLOT) & (time < FIRST + (slot + 1) * SLOT)
        for bit in range(4):
            data[bit] = np.where(inside, VDD if level(bit, slot) > 0 else 0.0, data[bit])
    result = {"time": time, "v(wl0)": wl, "v(wlrb0)": wlrb}
    for bit in range(4):
        result[f"v(d{bit})"] = data[bit]
    for cell in range(16):
        bit = cell // 4
        selected = cell % 4 == 0
        if selected:
            state = -1.0 if bit % 2 == 0 else 1.0
        else:
            state = 1.0 if (bit + cell % 4) % 2 == 0 else -1.0
        difference = np.full_like(time, state * VDD)
        if selected:
            difference = np.where(time > gen_fall + 1e-9, -state * VDD, difference)
            state = -state
        if early_flip == cell:
            difference = np.where(time > CALIBRATION_RISE + 1e-9, -state * VDD, difference)
            state = -state
        for slot in range(6):
            rise, p1_end, fall = slot_edges(slot, stretch)
            intended = level(bit, slot) if selected else state
            first, second = during.get((cell, slot), (0.8 * intended * VDD,) * 2)
            final = finals.get((cell, slot), intended * VDD)
            difference = np.where((time > rise + 0.1e-9) & (time <= p1_end + 0.05e-9), first, difference)
            difference = np.where((time > p1_end + 0.05e-9) & (time <= fall + 1e-9), second, difference)
            difference = np.where(time > fall + 1e-9, final, difference)
            state = 1.0 if final > 0 else -1.0
        result[f"v(xc{cell}.q)"] = (VDD + difference) / 2
        result[f"v(xc{cell}.qb)"] = (VDD - difference) / 2
    return result


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def timing_text(t1=T1, t2=T2):
    return f"t1 = {t1:.10e}\nt2 = {t2:.10e}\nslot = {SLOT:.10e}\nfirst = {FIRST:.10e}\nwindow = {WINDOW:.10e}\n"


def run_folder(folder, **options):
    write_wrdata(folder / "cell_write.txt", run_waves(**options))
    (folder / "cell_write_timing.txt").write_text(timing_text())


def test_clean_run_has_no_failures_and_margins_from_the_write(tmp_path):
    run_folder(tmp_path)
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 0
    assert results["halfselect_flips"] == 0
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails_short_t2"] == 0
    assert results["write_margin_mv"] == pytest.approx(600, abs=0.5)
    assert results["halfselect_margin_mv"] == pytest.approx(600, abs=0.5)
    assert results["t1_ns"] == pytest.approx(4.0, abs=0.002)
    assert results["t2_ns"] == pytest.approx(2.0, abs=0.002)


def test_margin_of_a_zero_is_taken_at_the_end_of_phase_1():
    # cell 0 writes 0 in slot 1 and cell 4 writes 1; each is well on its way in one phase only
    waves = run_waves(during={(0, 0): (-0.2, -0.7), (4, 0): (0.2, 0.7)})
    phase1, phase2 = SCHEDULE[0]
    margins = {cell: margin for cell, _, _, margin in cell_write.judge(waves, VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)}
    assert margins[0] == pytest.approx(0.2, abs=1e-3)
    assert margins[4] == pytest.approx(0.7, abs=1e-3)


def test_margin_of_a_one_is_taken_at_the_end_of_phase_2():
    waves = run_waves(during={(0, 0): (-0.7, -0.2), (4, 0): (0.7, 0.2)})
    phase1, phase2 = SCHEDULE[0]
    margins = {cell: margin for cell, _, _, margin in cell_write.judge(waves, VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)}
    assert margins[0] == pytest.approx(0.7, abs=1e-3)
    assert margins[4] == pytest.approx(0.2, abs=1e-3)


def test_margin_sign_follows_written_data():
    # cell 4 writes 1 in slot 1: Q - Qb of +0.3 V while writing is a margin of +0.3 V, -0.3 V a negative one
    phase1, phase2 = SCHEDULE[0]
    good = cell_write.judge(run_waves(during={(4, 0): (0.3, 0.3)}), VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)
    bad = cell_write.judge(run_waves(during={(4, 0): (-0.3, -0.3)}, finals={(4, 0): -0.7}), VDD, T1, T2, FIRST, SLOT,
                           phase1, phase2, 0)
    assert good[4][2:] == (False, pytest.approx(0.3, abs=1e-3))
    assert bad[4][2:] == (True, pytest.approx(-0.3, abs=1e-3))


def test_late_but_settled_write_passes_with_a_negative_margin(tmp_path):
    run_folder(tmp_path, during={(8, 1): (0.4, -0.1)})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 0
    assert results["write_margin_mv"] == pytest.approx(-100, abs=1)


def test_half_selected_flip_is_counted_once_against_the_data_it_held(tmp_path):
    # cell 6 stores 0 (bit 1, select 2) and is a 1 after the first slot of the long phase 1
    run_folder(tmp_path, during={(6, 2): (-0.3, 0.1)}, finals={(6, 2): 0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["halfselect_flips"] == 1
    assert results["halfselect_margin_mv"] == pytest.approx(-100, abs=1)
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails"] == 0


def test_half_selected_margin_is_the_lesser_phase_end():
    # cell 1 stores 0 and cell 2 stores 1
    waves = run_waves(during={(1, 0): (-0.25, -0.6), (2, 0): (0.6, 0.35)})
    phase1, phase2 = SCHEDULE[0]
    margins = {cell: margin for cell, _, _, margin in cell_write.judge(waves, VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)}
    assert margins[1] == pytest.approx(0.25, abs=1e-3)
    assert margins[2] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("order", [(-0.2, -0.5), (-0.5, -0.2)])
def test_least_margin_in_both_orders(tmp_path, order):
    # cell 0 writes 0 in slot 1, cell 8 writes 1 in slot 2; both fail
    run_folder(
        tmp_path,
        during={(0, 0): (-order[0], -order[0]), (8, 1): (order[1], order[1])},
        finals={(0, 0): 0.7, (8, 1): -0.7},
    )
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_margin_mv"] == pytest.approx(-500, abs=1)
    assert results["write_fails"] >= 2


def test_t2_failures_land_in_their_own_figure(tmp_path):
    # cell 12 writes 0 in slot 5 and keeps its 1
    run_folder(tmp_path, during={(12, 5): (0.3, 0.3)}, finals={(12, 5): 0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails_short_t2"] == 1
    assert results["write_short_t2_margin_mv"] == pytest.approx(-300, abs=1)
    assert results["write_fails"] == 0


def test_write_after_a_failed_one_counts_as_failed(tmp_path):
    # cell 4 fails to write 1 in slot 5, so slot 6 finds it already holding the 0 it is given
    run_folder(tmp_path, during={(4, 4): (-0.3, -0.3)}, finals={(4, 4): -0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails_short_t2"] == 2
    assert results["write_short_t2_margin_mv"] == pytest.approx(-300, abs=1)


def test_half_selected_cell_changed_before_judging_is_refused(tmp_path):
    run_folder(tmp_path, early_flip=5)
    with pytest.raises(WaveError, match="cell 5"):
        cell_write.figures(tmp_path, VDD)


def test_phase_twice_too_long_is_refused():
    phase1, phase2 = SCHEDULE[0]
    with pytest.raises(WaveError, match="phase 1"):
        cell_write.judge(run_waves(stretch=2.0), VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)


def test_wlrb_before_wl_is_refused():
    phase1, phase2 = SCHEDULE[0]
    with pytest.raises(WaveError):
        cell_write.judge(run_waves(wrong_order=True), VDD, T1, T2, FIRST, SLOT, phase1, phase2, 0)


def test_missing_word_line_edge_is_refused(tmp_path):
    waves = run_waves()
    waves["v(wl0)"] = np.where(waves["time"] > FIRST + 3 * SLOT, 0.0, waves["v(wl0)"])
    write_wrdata(tmp_path / "cell_write.txt", waves)
    (tmp_path / "cell_write_timing.txt").write_text(timing_text())
    with pytest.raises(WaveError, match="v\\(wl0\\)"):
        cell_write.figures(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write.txt").unlink()
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_garbled_timing_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text(timing_text().replace(f"{T2:.10e}", "nonsense"))
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_timing_without_judged_start_fails(tmp_path):
    run_folder(tmp_path)
    text = "".join(line + "\n" for line in timing_text().splitlines() if not line.startswith("first"))
    (tmp_path / "cell_write_timing.txt").write_text(text)
    with pytest.raises(WaveError, match="first"):
        cell_write.figures(tmp_path, VDD)


def test_scheduled_t1_must_match_waveform(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text(timing_text(t1=2 * T1))
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_main_exits_nonzero_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.75")
    with pytest.raises(SystemExit) as raised:
        cell_write.main()
    assert raised.value.code not in (0, None)
