# ---------------------------------------------------------------------------
# test_startup.py
# Settling count of the start-up bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import startup


def test_counts_to_the_last_bad_clock():
    assert startup.settled_clocks([False, False, True, True]) == 2
    assert startup.settled_clocks([True, False, True, True]) == 2
    assert startup.settled_clocks([True, True, True]) == 0


def test_a_late_glitch_counts():
    good = [True] * 20
    good[17] = False
    assert startup.settled_clocks(good) == 18


def test_never_settled_is_the_whole_record():
    assert startup.settled_clocks([False] * 5) == 5


def test_empty_record_fails():
    with pytest.raises(ValueError):
        startup.settled_clocks([])


def test_common_mode_and_levels_are_both_checked():
    vdd = 1.8
    time = np.linspace(0, 10e-6, 1001)
    level = np.full(time.size, vdd)
    data = {"time": time, "v(xdut.v1p)": np.full(time.size, 0.92), "v(xdut.v1n)": np.full(time.size, 0.88),
            "v(xdut.v2p)": np.full(time.size, 0.9), "v(xdut.v2n)": np.full(time.size, 0.9),
            "v(dout0)": level, "v(dout1)": 0 * level, "v(dout2)": level}
    times = np.array([1e-6, 5e-6, 9e-6])
    assert startup.sample_good(data, times, vdd).all()
    data["v(xdut.v2p)"] = np.full(time.size, 1.1)
    assert not startup.sample_good(data, times, vdd).any()
    data["v(xdut.v2p)"] = np.full(time.size, 0.9)
    data["v(dout1)"] = np.full(time.size, vdd / 2)
    assert not startup.sample_good(data, times, vdd).any()
