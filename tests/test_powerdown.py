import numpy as np
import pytest

from measure.powerdown import powerdown_figures
from measure.waves import WaveError

VDD = 0.75
PERIOD = 50e-9


def schedule():
    cycles = [{"kind": "iso", "edge": 10e-9},
              {"kind": "dwell", "edge": 60e-9, "release": 1},
              {"kind": "idle", "edge": 110e-9},
              {"kind": "read", "edge": 160e-9, "expect": 0b1111, "first_after_wake": 1}]
    return {"period": PERIOD, "strobe": 25e-9, "cycles": cycles}


def waves(q_delays, supply=-1.5e-6, pin=-0.25e-6, wl_peak=0.03):
    time = np.arange(0, 215e-9, 0.05e-9)
    clock = np.zeros_like(time)
    for edge in (10e-9, 60e-9, 110e-9, 160e-9):
        clock[(time >= edge) & (time < edge + 25e-9)] = VDD
    result = {"time": time, "v(clk)": clock,
              "v(iso)": np.where(time < 115e-9, VDD, 0.0),
              "i(vvdd)": np.full_like(time, supply), "i(vcs)": np.full_like(time, pin)}
    for bit, delay in enumerate(q_delays):
        result[f"v(q{bit})"] = np.where(time > 160e-9 + delay, VDD, 0.0)
    for row in range(16):
        result[f"v(xmac.wl{row})"] = np.zeros_like(time)
    result["v(xmac.wl3)"][(time > 20e-9) & (time < 21e-9)] = wl_peak
    # a word-line pulse after ISO fell does not count
    result["v(xmac.wl5)"][(time > 170e-9) & (time < 172e-9)] = VDD
    return result


def test_known_figures():
    figures = powerdown_figures(schedule(), waves([5e-9, 6e-9, 8e-9, 7e-9]), VDD)
    assert figures["pd_current_ua"] == pytest.approx(1.75, rel=1e-3)
    # released 1 ns after the edge at 60 ns; last bit at 168 ns
    assert figures["wake_ns"] == pytest.approx(107.0, abs=0.1)
    assert figures["wl_peak_mv"] == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("delays", [[9e-9, 4e-9, 4e-9, 4e-9], [4e-9, 4e-9, 4e-9, 9e-9]])
def test_wake_takes_the_last_bit_in_either_order(delays):
    figures = powerdown_figures(schedule(), waves(delays), VDD)
    assert figures["wake_ns"] == pytest.approx(108.0, abs=0.1)


def test_missing_bit_gives_no_wake_time():
    figures = powerdown_figures(schedule(), waves([5e-9, 5e-9, 40e-9, 5e-9]), VDD)
    assert figures["wake_ns"] is None


def test_missing_pin_currents_fail():
    data = waves([5e-9] * 4)
    del data["i(vcs)"]
    with pytest.raises(WaveError):
        powerdown_figures(schedule(), data, VDD)
