import numpy as np
import pytest

from measure import cell_write
from measure.waves import WaveError

VDD = 0.75
T1 = 4e-9
T2 = 2e-9
FIRST = 0.3e-9
RAMP = 50e-12
GEN_RISE = 2.5e-9
ACC_AT = 0.2e-9
WL_AT = 1.5e-9
ACC_DELAY = WL_AT - ACC_AT
GEN_ACC = GEN_RISE - ACC_DELAY
LEAD = 0.8e-9
SCHEDULE = [(phase1, phase2) for _, phase1, phase2 in cell_write.SLOTS]


def slot_starts():
    """Start of each judged write and the end of the last, as the bench lays them out."""
    starts = [FIRST]
    for phase1, phase2 in SCHEDULE:
        starts.append(starts[-1] + 4e-9 + phase1 * T1 + phase2 * T2)
    return starts


STARTS = slot_starts()


def pulse(time, rise, fall, low, high):
    """Trapezoid from low to high, centred ramps at rise and fall."""
    up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
    down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return low + (high - low) * (up - down)


def level(bit, slot):
    """Data of a bit in a judged write, in units of VDD: even bits write 0 first, then alternate."""
    return 1.0 if (bit + slot) % 2 == 1 else -1.0


def slot_edges(slot, stretch=None):
    phase1, phase2 = SCHEDULE[slot]
    factor = stretch[1] if stretch and stretch[0] == slot else 1.0
    rise = STARTS[slot] + 1.5e-9
    p1_end = rise + factor * phase1 * T1
    return rise, p1_end, p1_end + phase2 * T2


def run_waves(
    during=None, finals=None, stretch=None, wrong_order=False, early_flip=None, sagging=None, access=None, leads=None
):
    """The whole run. during[(cell, slot)] is Q - Qb in phases 1 and 2, finals[(cell, slot)] after WL falls,
    stretch (slot, factor) scales phase 1 of one write, sagging (line, slot, until) leaves a bitline at half
    VDD from the write before until that time after the write's start (0.5 ns if left out),
    access[slot] moves acc's rise in a write from ACC_AT after its start (None leaves it out), and
    leads[slot] sets how long before WL WSEL0 rises through its middle (LEAD by default)."""
    during = during or {}
    finals = finals or {}
    access = access or {}
    leads = leads or {}
    time = np.linspace(0, STARTS[-1], 20001)
    wl = np.zeros_like(time)
    wlrb = np.full_like(time, VDD)
    acc = np.zeros_like(time)
    wsel = np.zeros_like(time)
    data = {bit: np.full_like(time, VDD if level(bit, 0) > 0 else 0.0) for bit in range(4)}
    for slot in range(3):
        rise, p1_end, fall = slot_edges(slot, stretch)
        wl += pulse(time, rise, fall, 0, VDD)
        acc_rise = access.get(slot, STARTS[slot] + ACC_AT)
        if acc_rise is not None:
            acc += pulse(time, acc_rise, fall + 1.5e-9, 0, VDD)
        wsel += pulse(time, rise - leads.get(slot, LEAD), fall + 1.7e-9, 0, VDD)
        if wrong_order:
            wlrb -= pulse(time, rise - 0.5e-9, rise - 0.2e-9, 0, VDD)
        else:
            wlrb -= pulse(time, rise + 0.2e-9, p1_end, 0, VDD)
        inside = (time >= STARTS[slot] - 1e-9) & (time < STARTS[slot + 1] - 1e-9)
        for bit in range(4):
            data[bit] = np.where(inside, VDD if level(bit, slot) > 0 else 0.0, data[bit])
    result = {"time": time, "v(wl0)": wl, "v(wlrb0)": wlrb, "v(acc)": acc, "v(wsel0)": wsel}
    for bit in range(4):
        result[f"v(d{bit})"] = data[bit]
    for column in range(16):
        for line in (f"v(bl{column})", f"v(blb{column})"):
            result[line] = np.full_like(time, VDD)
    if sagging:
        line, slot, *until = sagging
        low = (time > STARTS[slot] - 2e-9) & (time < STARTS[slot] + (until[0] if until else 0.5e-9))
        result[line] = np.where(low, VDD / 2, result[line])
    for cell in range(16):
        bit, select = divmod(cell, 4)
        selected = select == 0
        if selected:
            state = -level(bit, 0)
        else:
            state = 1.0 if (bit + select) % 2 == 1 else -1.0
        difference = np.full_like(time, state * VDD)
        if early_flip == cell:
            difference = np.where(time > 0.1e-9, -state * VDD, difference)
            state = -state
        for slot in range(3):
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


def gen_waves(t1=T1, t2=T2, acc_at=GEN_ACC):
    """wlgen's own write in the first transient, ending once its word line is down; its acc stays up."""
    time = np.linspace(0, GEN_RISE + t1 + t2 + 1e-9, 2001)
    accg = pulse(time, acc_at, time[-1] + 1e-9, 0, VDD)
    wlg = pulse(time, GEN_RISE, GEN_RISE + t1 + t2, 0, VDD)
    wlrbg = VDD - pulse(time, GEN_RISE + 0.3e-9, GEN_RISE + t1, 0, VDD)
    return {"time": time, "v(accg)": accg, "v(wlg)": wlg, "v(wlrbg)": wlrbg}


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def timing_text(t1=T1, t2=T2, starts=STARTS, access_delay=ACC_DELAY):
    lines = [f"t1 = {t1:.10e}", f"t2 = {t2:.10e}", f"accdelay = {access_delay:.10e}"]
    lines += [f"start{index + 1} = {start:.10e}" for index, start in enumerate(starts[:-1])]
    lines.append(f"finish = {starts[-1]:.10e}")
    return "\n".join(lines) + "\n"


def run_folder(folder, **options):
    write_wrdata(folder / "cell_write_gen.txt", gen_waves())
    write_wrdata(folder / "cell_write.txt", run_waves(**options))
    (folder / "cell_write_timing.txt").write_text(timing_text())


def judge_slot(waves, slot):
    phase1, phase2 = SCHEDULE[slot]
    return cell_write.judge(waves, VDD, T1, T2, ACC_DELAY, STARTS[slot], STARTS[slot + 1], phase1, phase2, slot)


def margins_of(waves, slot):
    return {cell: margin for cell, _, _, margin in judge_slot(waves, slot)}


def test_clean_run_has_no_failures_and_margins_from_the_write(tmp_path):
    run_folder(tmp_path)
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 0
    assert results["halfselect_flips"] == 0
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails_short_t2"] == 0
    assert results["write_margin_mv"] == pytest.approx(600, abs=0.5)
    assert results["halfselect_margin_mv"] == pytest.approx(600, abs=0.5)
    assert results["wsel_lead_ns"] == pytest.approx(1e9 * (LEAD - 0.4 * RAMP), abs=0.002)
    assert results["t1_ns"] == pytest.approx(4.0, abs=0.002)
    assert results["t2_ns"] == pytest.approx(2.0, abs=0.002)


def test_t1_and_t2_come_from_wlgen_row():
    t1, t2 = cell_write.measure_t1_t2(gen_waves(3e-9, 1.5e-9), VDD)
    assert t1 == pytest.approx(3e-9, abs=2e-12)
    assert t2 == pytest.approx(1.5e-9, abs=2e-12)


def test_margin_of_a_zero_is_taken_at_the_end_of_phase_1():
    # cell 0 writes 0 in the stretched write and cell 4 writes 1; each is well on its way in one phase only
    margins = margins_of(run_waves(during={(0, 0): (-0.2, -0.7), (4, 0): (0.2, 0.7)}), 0)
    assert margins[0] == pytest.approx(0.2, abs=1e-3)
    assert margins[4] == pytest.approx(0.7, abs=1e-3)


def test_margin_of_a_one_is_taken_at_the_end_of_phase_2():
    margins = margins_of(run_waves(during={(0, 0): (-0.7, -0.2), (4, 0): (0.7, 0.2)}), 0)
    assert margins[0] == pytest.approx(0.7, abs=1e-3)
    assert margins[4] == pytest.approx(0.2, abs=1e-3)


def test_margin_sign_follows_written_data():
    # cell 4 writes 1 in the stretched write: Q - Qb of +0.3 V is a margin of +0.3 V, -0.3 V a negative one
    good = judge_slot(run_waves(during={(4, 0): (0.3, 0.3)}), 0)
    bad = judge_slot(run_waves(during={(4, 0): (-0.3, -0.3)}, finals={(4, 0): -0.7}), 0)
    assert good[4][2:] == (False, pytest.approx(0.3, abs=1e-3))
    assert bad[4][2:] == (True, pytest.approx(-0.3, abs=1e-3))


def test_late_but_settled_write_passes_with_a_negative_margin(tmp_path):
    # cell 8 writes 1 in the write with phase 1 at 0.6 T1 and is still on the wrong side when WL falls
    run_folder(tmp_path, during={(8, 1): (-0.4, -0.1)})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 0
    assert results["write_margin_mv"] == pytest.approx(-100, abs=1)


def test_half_selected_flip_is_counted_in_the_stretched_write_only(tmp_path):
    # cell 6 stores 1 (bit 1, select 2) and is a 0 after the write with phase 1 at 1.5 T1
    run_folder(tmp_path, during={(6, 0): (0.3, -0.1)}, finals={(6, 0): -0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["halfselect_flips"] == 1
    assert results["halfselect_margin_mv"] == pytest.approx(-100, abs=1)
    assert results["halfselect_flips_short"] == 0
    assert results["write_fails"] == 0


def test_half_selected_flip_in_the_short_write_has_its_own_figure(tmp_path):
    # cell 2 stores 0 (bit 0, select 2) and flips in the write with phase 1 at 0.6 T1
    run_folder(tmp_path, during={(2, 1): (-0.2, 0.2)}, finals={(2, 1): 0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["halfselect_flips_short"] == 1
    assert results["halfselect_short_margin_mv"] == pytest.approx(-200, abs=1)
    assert results["halfselect_flips"] == 0


def test_half_selected_margin_is_the_lesser_phase_end():
    # cell 1 stores 1 and cell 2 stores 0
    margins = margins_of(run_waves(during={(1, 0): (0.25, 0.6), (2, 0): (-0.6, -0.35)}), 0)
    assert margins[1] == pytest.approx(0.25, abs=1e-3)
    assert margins[2] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("order", [(-0.2, -0.5), (-0.5, -0.2)])
def test_least_margin_in_both_orders(tmp_path, order):
    # cell 0 writes 1 and cell 4 writes 0 in the write with phase 1 at 0.6 T1, and both fail
    run_folder(
        tmp_path,
        during={(0, 1): (order[0], order[0]), (4, 1): (-order[1], -order[1])},
        finals={(0, 1): -0.7, (4, 1): 0.7},
    )
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_margin_mv"] == pytest.approx(-500, abs=1)
    assert results["write_fails"] == 2


def test_t2_failures_land_in_their_own_figure(tmp_path):
    # cell 12 writes 1 in the third write and keeps its 0
    run_folder(tmp_path, during={(12, 2): (-0.3, -0.3)}, finals={(12, 2): -0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails_short_t2"] == 1
    assert results["write_short_t2_margin_mv"] == pytest.approx(-300, abs=1)
    assert results["write_fails"] == 0


def test_write_after_a_failed_one_counts_as_failed(tmp_path):
    # cell 4 fails to write 1 in the stretched write, so the next write finds it holding the 0 it
    # is given
    run_folder(tmp_path, during={(4, 0): (-0.3, -0.3)}, finals={(4, 0): -0.7})
    results = cell_write.figures(tmp_path, VDD)
    assert results["write_fails"] == 1
    assert results["write_fails_short_t2"] == 0


def test_cell_changed_before_judging_is_refused(tmp_path):
    run_folder(tmp_path, early_flip=5)
    with pytest.raises(WaveError, match="cell 5"):
        cell_write.figures(tmp_path, VDD)


def test_phase_twice_too_long_is_refused():
    with pytest.raises(WaveError, match="phase 1"):
        judge_slot(run_waves(stretch=(1, 2.0)), 1)


def test_phase_a_tenth_short_is_refused():
    with pytest.raises(WaveError, match="phase 1"):
        judge_slot(run_waves(stretch=(0, 0.9)), 0)


def test_bitline_left_low_before_a_write_is_refused():
    with pytest.raises(WaveError, match="blb6"):
        judge_slot(run_waves(sagging=("v(blb6)", 2)), 2)


def test_bitline_back_up_by_the_access_is_accepted():
    # the line is low at the write's start and back at VDD before acc rises
    assert len(judge_slot(run_waves(sagging=("v(blb6)", 2, 0.1e-9)), 2)) == 16


def judge_late_access(waves, slot):
    """A write whose acc rises 0.35 ns later than usual, and WL as long after it as wlgen's does."""
    return cell_write.judge(
        waves, VDD, T1, T2, ACC_DELAY - 0.35e-9, STARTS[slot], STARTS[slot + 1], *SCHEDULE[slot], slot
    )


def test_bitline_back_up_by_a_late_access_is_accepted():
    # the line is back at VDD 0.4 ns into the write, after the usual access but before this one
    late = STARTS[1] + ACC_AT + 0.35e-9
    assert len(judge_late_access(run_waves(sagging=("v(bl3)", 1, 0.4e-9), access={1: late}), 1)) == 16


def test_bitline_still_low_at_a_late_access_is_refused():
    late = STARTS[1] + ACC_AT + 0.35e-9
    with pytest.raises(WaveError, match="bl3"):
        judge_late_access(run_waves(sagging=("v(bl3)", 1, 0.6e-9), access={1: late}), 1)


def test_write_without_an_access_is_refused():
    with pytest.raises(WaveError, match="acc"):
        judge_slot(run_waves(access={2: None}), 2)


def test_word_line_late_after_its_access_is_refused():
    # acc rises 0.1 ns early, so WL follows it 8% later than wlgen's does
    with pytest.raises(WaveError, match="after acc"):
        judge_slot(run_waves(access={0: STARTS[0] + ACC_AT - 0.1e-9}), 0)


def test_word_line_slightly_off_its_access_is_accepted():
    # 20 ps is under the floor of 30 ps
    assert len(judge_slot(run_waves(access={0: STARTS[0] + ACC_AT + 20e-12}), 0)) == 16


def test_select_lead_is_the_least_over_the_writes(tmp_path):
    run_folder(tmp_path, leads={1: 0.5e-9})
    results = cell_write.figures(tmp_path, VDD)
    assert results["wsel_lead_ns"] == pytest.approx(0.5 - 0.4 * RAMP * 1e9, abs=0.002)


def test_select_after_the_word_line_gives_a_negative_lead(tmp_path):
    run_folder(tmp_path, leads={2: -0.3e-9})
    results = cell_write.figures(tmp_path, VDD)
    assert results["wsel_lead_ns"] == pytest.approx(-0.3 - 0.4 * RAMP * 1e9, abs=0.002)


def test_select_lead_counts_from_its_last_rise_before_the_word_line():
    # WSEL0 is up 0.8 ns before WL, sags to 70% and is back 0.3 ns before WL
    waves = run_waves()
    rise, _, _ = slot_edges(1)
    time = waves["time"]
    sag = (time > rise - 0.6e-9) & (time < rise - 0.3e-9)
    waves["v(wsel0)"] = np.where(sag, 0.7 * VDD, waves["v(wsel0)"])
    lead = cell_write.select_lead(waves, VDD, STARTS[1], STARTS[2], 1)
    assert lead == pytest.approx(0.3e-9, abs=5e-12)


def test_select_that_never_comes_up_is_refused():
    waves = run_waves()
    waves["v(wsel0)"] = np.minimum(waves["v(wsel0)"], 0.85 * VDD)
    with pytest.raises(WaveError, match="wsel0"):
        cell_write.select_lead(waves, VDD, STARTS[0], STARTS[1], 0)


def test_select_up_before_the_write_is_refused():
    waves = run_waves()
    waves["v(wsel0)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(WaveError, match="wsel0"):
        cell_write.select_lead(waves, VDD, STARTS[0], STARTS[1], 0)


def test_missing_select_wave_fails(tmp_path):
    run_folder(tmp_path)
    waves = run_waves()
    del waves["v(wsel0)"]
    write_wrdata(tmp_path / "cell_write.txt", waves)
    with pytest.raises(KeyError):
        cell_write.figures(tmp_path, VDD)


def test_access_delay_comes_from_wlgen_row():
    assert cell_write.measure_access_delay(gen_waves(acc_at=0.4e-9), VDD) == pytest.approx(2.1e-9, abs=2e-12)


def test_missing_wlgen_access_edge_is_refused(tmp_path):
    run_folder(tmp_path)
    waves = gen_waves()
    waves["v(accg)"] = np.zeros_like(waves["time"])
    write_wrdata(tmp_path / "cell_write_gen.txt", waves)
    with pytest.raises(WaveError, match="accg"):
        cell_write.figures(tmp_path, VDD)


def test_scheduled_access_delay_must_match_waveform(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text(timing_text(access_delay=ACC_DELAY + 10e-12))
    with pytest.raises(WaveError, match="acc to WL"):
        cell_write.figures(tmp_path, VDD)


def test_bitline_low_only_inside_a_write_is_accepted():
    waves = run_waves()
    rise, _, fall = slot_edges(1)
    waves["v(bl5)"] = np.where((waves["time"] > rise) & (waves["time"] < fall), 0.0, waves["v(bl5)"])
    assert len(judge_slot(waves, 1)) == 16


def test_wlrb_before_wl_is_refused():
    with pytest.raises(WaveError):
        judge_slot(run_waves(wrong_order=True), 0)


def test_missing_word_line_edge_is_refused(tmp_path):
    run_folder(tmp_path)
    waves = run_waves()
    waves["v(wl0)"] = np.where(waves["time"] > STARTS[2], 0.0, waves["v(wl0)"])
    write_wrdata(tmp_path / "cell_write.txt", waves)
    with pytest.raises(WaveError, match="v\\(wl0\\)"):
        cell_write.figures(tmp_path, VDD)


def test_missing_wlgen_row_edge_is_refused(tmp_path):
    run_folder(tmp_path)
    waves = gen_waves()
    waves["v(wlrbg)"] = np.full_like(waves["time"], VDD)
    write_wrdata(tmp_path / "cell_write_gen.txt", waves)
    with pytest.raises(WaveError, match="wlrbg"):
        cell_write.figures(tmp_path, VDD)


@pytest.mark.parametrize("name", ["cell_write.txt", "cell_write_gen.txt", "cell_write_timing.txt"])
def test_missing_file_fails(tmp_path, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


def test_garbled_timing_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "cell_write_timing.txt").write_text(timing_text().replace(f"{T2:.10e}", "nonsense"))
    with pytest.raises(WaveError):
        cell_write.figures(tmp_path, VDD)


@pytest.mark.parametrize("name", ["start2", "accdelay"])
def test_timing_without_a_value_fails(tmp_path, name):
    run_folder(tmp_path)
    text = "".join(line + "\n" for line in timing_text().splitlines() if not line.startswith(name))
    (tmp_path / "cell_write_timing.txt").write_text(text)
    with pytest.raises(WaveError, match=name):
        cell_write.figures(tmp_path, VDD)


def test_judged_writes_out_of_order_fail(tmp_path):
    run_folder(tmp_path)
    swapped = [STARTS[0], STARTS[2], STARTS[1], STARTS[3]]
    (tmp_path / "cell_write_timing.txt").write_text(timing_text(starts=swapped))
    with pytest.raises(WaveError, match="order"):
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
