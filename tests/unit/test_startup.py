# ---------------------------------------------------------------------------
# test_startup.py
# Settling count of the start-up bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import startup

VDD = 1.8
PERIOD = 1 / 3.2e6
CLOCKS = startup.RECORD_CLOCKS


def test_counts_to_the_last_bad_clock():
    assert startup.settled_clocks([False, False, True, True]) == 2
    assert startup.settled_clocks([True, False, True, True]) == 2
    assert startup.settled_clocks([True, True, True]) == 0


def test_never_settled_is_one_more_than_the_record():
    assert startup.settled_clocks([False] * 5) == 5


def test_empty_record_fails():
    with pytest.raises(ValueError):
        startup.settled_clocks([])


def live_loop(clocks=CLOCKS):
    """Codes 4 and 5 averaging +0.25 V, v1 moving every clock, common modes at VDD/2."""
    codes = np.tile([4, 5, 4, 4, 5, 4, 4, 5], clocks)[:clocks]
    level = (2.0 * codes - 7) / 7
    common = np.zeros(clocks)
    v1 = 0.05 * (-1.0) ** np.arange(clocks)
    return common, level, v1


def test_a_live_loop_settles_at_once():
    common, level, v1 = live_loop()
    good = startup.judged(common, level, v1, startup.INPUT)
    assert good.size == CLOCKS - startup.MEAN_CLOCKS + 1
    assert startup.settled_clocks(good) == 0


def test_a_stuck_loop_never_settles():
    common, level, v1 = live_loop()
    level[:] = (2.0 * 4 - 7) / 7
    v1[:] = 0.1
    assert startup.settled_clocks(startup.judged(common, level, v1, startup.INPUT)) > startup.LIMIT_CLOCKS


def test_still_integrator_fails_even_with_the_right_mean():
    common, level, v1 = live_loop()
    v1[20:] = 0.1
    assert startup.settled_clocks(startup.judged(common, level, v1, startup.INPUT)) > startup.LIMIT_CLOCKS


def test_common_mode_late_in_the_record_counts():
    common, level, v1 = live_loop()
    common[25] = 0.06
    assert startup.settled_clocks(startup.judged(common, level, v1, startup.INPUT)) == 26


def test_unclear_dout_is_not_good():
    common, level, v1 = live_loop()
    level[30] = np.nan
    assert startup.settled_clocks(startup.judged(common, level, v1, startup.INPUT)) == 31


def test_short_record_cannot_pass():
    common, level, v1 = live_loop(40)
    with pytest.raises(ValueError):
        startup.judged(common, level, v1, startup.INPUT)


def test_clock_states_read_levels_and_unclear_bits():
    time = np.linspace(0, CLOCKS * PERIOD, CLOCKS * 20, endpoint=False)
    data = {"time": time, "v(xdut.v1p)": np.full(time.size, 0.92), "v(xdut.v1n)": np.full(time.size, 0.88),
            "v(xdut.v2p)": np.full(time.size, 0.9), "v(xdut.v2n)": np.full(time.size, 0.9),
            "v(dout0)": np.full(time.size, VDD), "v(dout1)": np.zeros(time.size), "v(dout2)": np.full(time.size, VDD)}
    common, level, v1 = startup.clock_states(data, 0.0, PERIOD, CLOCKS, VDD, 1.0)
    assert np.allclose(common, 0.0, atol=1e-9)
    assert np.allclose(level, 3 / 7)
    assert np.allclose(v1, 0.04)
    data["v(dout1)"] = np.full(time.size, VDD / 2)
    assert np.isnan(startup.clock_states(data, 0.0, PERIOD, CLOCKS, VDD, 1.0)[1]).all()
