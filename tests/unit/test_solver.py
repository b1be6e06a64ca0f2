# ---------------------------------------------------------------------------
# test_solver.py
# Solver comparison and reset timing of the decks
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import deck, full_scale_start, modulator, solver

PERIOD = 1 / 3.2e6


def run(codes, value=0.5, v1=0.25, v2=0.2, cpu=100.0):
    return {"codes": list(codes), "value_v": value, "v1_peak_v": v1, "v2_peak_v": v2, "cpu_s": cpu}


# ---------------------------------------------------------------------------
# Reset timing
# ---------------------------------------------------------------------------

def test_reset_rises_a_quarter_period_into_the_clock_four_before_the_loop():
    assert deck.reset_rise(PERIOD, 5) == pytest.approx(1.25 * PERIOD)
    assert deck.reset_rise(PERIOD, 5, start=1e-6) == pytest.approx(1e-6 + 1.25 * PERIOD)


def test_loop_cannot_start_before_the_synchroniser():
    with pytest.raises(ValueError):
        deck.reset_rise(PERIOD, 3)


def test_reset_points_hold_low_then_pulse():
    points = deck.reset_points(1.8, [1e-6, 3e-6], [2e-6])
    assert points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 1e-9, 1.8), (2e-6, 1.8), (2e-6 + 1e-9, 0.0),
                      (3e-6, 0.0), (3e-6 + 1e-9, 1.8)]
    times = [time for time, _ in points]
    assert times == sorted(times)


# ---------------------------------------------------------------------------
# Solver comparison
# ---------------------------------------------------------------------------

def test_first_split_counts_from_the_start():
    reference = [0] * 4 + [5, 6, 5, 6, 5]
    assert solver.first_split(reference, reference, 4) == 5
    assert solver.first_split(reference, reference[:6] + [2, 6, 5], 4) == 2


def test_matching_run_holds():
    codes = [0] * 4 + [5, 6] * 20
    found = solver.compare(run(codes), run(codes, value=0.5001, cpu=50.0))
    assert found["holds"]
    assert found["value_mv"] == pytest.approx(0.1)
    assert found["cpu_ratio"] == pytest.approx(0.5)


def test_each_distance_fails_alone():
    codes = [0] * 4 + [5, 6] * 20
    reference = run(codes)
    assert not solver.compare(reference, run(codes, value=0.5003))["holds"]
    assert not solver.compare(reference, run(codes, v1=0.31))["holds"]
    assert not solver.compare(reference, run(codes, v2=0.14))["holds"]
    early = list(codes)
    early[10] = 4
    assert not solver.compare(reference, run(early))["holds"]


def test_peak_past_the_swing_fails_even_near_the_reference():
    codes = [0] * 4 + [5, 6] * 20
    assert not solver.compare(run(codes, v1=0.39), run(codes, v1=0.41))["holds"]


def test_distances_do_not_depend_on_the_order():
    codes = [0] * 4 + [5, 6] * 20
    first, second = run(codes, value=0.5), run(codes, value=0.5001, v2=0.23)
    there, back = solver.compare(first, second), solver.compare(second, first)
    assert there["value_mv"] == pytest.approx(back["value_mv"])
    assert there["v2_peak_distance_v"] == pytest.approx(back["v2_peak_distance_v"])


# ---------------------------------------------------------------------------
# Full-scale start
# ---------------------------------------------------------------------------

def test_leading_match():
    assert full_scale_start.leading_match([1, 2, 3], [1, 2, 3]) == 3
    assert full_scale_start.leading_match([1, 2, 3, 4], [1, 2, 0, 4]) == 2
    assert full_scale_start.leading_match([], [1]) == 0


def test_segments_read_peaks_from_each_release():
    clocks = full_scale_start.CLOCKS
    time = np.linspace(0, clocks * PERIOD, clocks * 40, endpoint=False)
    clock = (time / PERIOD).astype(int)
    v1 = np.where(clock == 10, 0.3, 0.1)
    v1 = np.where(clock == 40, 0.35, v1)
    v1 = np.where(clock < full_scale_start.FIRST_LOOP_CLOCK, 0.9, v1)
    data = {"time": time, "v(xdut.v1p)": 0.9 + v1 / 2, "v(xdut.v1n)": 0.9 - v1 / 2,
            "v(xdut.v2p)": np.full(time.size, 0.95), "v(xdut.v2n)": np.full(time.size, 0.85)}
    codes = np.where(clock > full_scale_start.FIRST_LOOP_CLOCK, 7, 0)
    for bit in range(3):
        data[f"v(dout{bit})"] = 1.8 * ((codes >> bit) & 1)
    found = full_scale_start.read(data, 1.8, PERIOD, 1.0, 0.9)
    assert found[0]["v1_peak_v"] == pytest.approx(0.3)
    assert found[1]["v1_peak_v"] == pytest.approx(0.35)
    assert found[0]["v2_peak_v"] == pytest.approx(0.1)
    assert found[0]["level_error_mv"] == pytest.approx(100.0)
    assert modulator.LOOP_CLOCK == full_scale_start.FIRST_LOOP_CLOCK
