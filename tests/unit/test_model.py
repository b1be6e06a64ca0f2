# ---------------------------------------------------------------------------
# test_model.py
# Behavioural model against known loop results
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import model


# ---------------------------------------------------------------------------
# Decoder
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ones", range(8))
def test_thermometer_codes_select_their_level(ones):
    thermometer = np.array([[j < ones for j in range(7)]])
    assert model.decode(thermometer)[0] == ones


@pytest.mark.parametrize("bits, select", [
    ([1, 1, 0, 1, 0, 0, 0], 2),
    ([0, 1, 0, 0, 0, 0, 0], 0),
    ([1, 0, 1, 1, 0, 0, 0], 4),
    ([1, 1, 1, 1, 1, 0, 1], 5),
    ([1, 0, 0, 0, 0, 0, 1], 1),
    ([0, 0, 0, 0, 0, 1, 1], 7),
])
def test_bubble_selects_the_highest_pair(bits, select):
    assert model.decode(np.array([bits], bool))[0] == select


def test_output_code_follows_the_dac_through_bubbles():
    stuck = model.ideal_loop()
    stuck.thresholds = stuck.thresholds.copy()
    stuck.thresholds[0, 4] = -10.0
    codes, _ = model.dc_codes(stuck, -0.5, 1024)
    histogram = np.bincount(codes[64:], minlength=8)
    assert histogram[0] + histogram[1] + histogram[2] > 0
    assert np.mean(model.code_levels(codes[64:])) == pytest.approx(-0.5, abs=0.002)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def test_ideal_loop_resolution_and_swing():
    sndr, peaks, _ = model.tone_sndr(model.ideal_loop())
    assert 90 < sndr[0] < 96
    lsb = 2.0 / 7.0
    assert peaks[0, 0] == pytest.approx(lsb, abs=0.01)
    assert peaks[1, 0] == pytest.approx(lsb / 2, abs=0.01)


def test_dc_input_converts():
    codes, _ = model.dc_codes(model.ideal_loop(), 0.3, 1024)
    assert np.mean(model.code_levels(codes[64:])) == pytest.approx(0.3, abs=0.002)


def test_offset_thresholds_cost_little_and_dac_error_costs_much():
    clean = model.tone_sndr(model.ideal_loop())[0][0]
    shifted = model.ideal_loop()
    shifted.thresholds = shifted.thresholds + 0.03
    bent = model.ideal_loop()
    bent.dac_levels = bent.dac_levels.copy()
    bent.dac_levels[0, 3] += 2e-3
    assert model.tone_sndr(shifted)[0][0] > clean - 3
    assert model.tone_sndr(bent)[0][0] < clean - 10


def test_finite_gain_leaks():
    integrator = model.Integrator(np.array([-1.0, 1.0]), np.array([100.0, 100.0]), 0.0, 1.0)
    assert integrator.update(np.array([0.5]), np.array([0.0]))[0] == pytest.approx(0.5 * 1.01 / 1.02)
    assert integrator.update(np.array([0.0]), np.array([0.1]))[0] == pytest.approx(0.1 / 1.02)


def test_integrator_clips_at_its_swing():
    integrator = model.Integrator(np.array([-1.0, 1.0]), np.array([1e9, 1e9]), 0.0, 0.4)
    assert integrator.update(np.array([0.35]), np.array([0.2]))[0] == pytest.approx(0.4)


def test_noise_repeats_with_its_seed():
    loop = model.ideal_loop()
    loop.input_noise = 1e-3
    first = model.tone_sndr(loop, seed=5)[0][0]
    assert model.tone_sndr(loop, seed=5)[0][0] == first
    assert model.tone_sndr(loop, seed=6)[0][0] != first


def test_ktc_at_room_temperature():
    assert model.sampled_ktc(1e-12, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e-12)


def test_record_round_trip():
    loop = model.ideal_loop(3)
    loop.first.settle_step = np.array([-0.2, 0.2])
    loop.first.settle_error = np.array([1e-4, -1e-4])
    again = model.loop_from_record(model.loop_record(loop))
    assert np.array_equal(again.thresholds, loop.thresholds)
    assert np.array_equal(again.first.settle_error, loop.first.settle_error)
