# ---------------------------------------------------------------------------
# test_levels.py
# Output levels and the triangular-window DC value
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import levels


def test_code_levels_span_the_reference():
    assert levels.code_level(0) == pytest.approx(-1.0)
    assert levels.code_level(7) == pytest.approx(1.0)
    assert levels.code_level(4) == pytest.approx(1 / 7)


def test_window_is_symmetric_and_normalised():
    weights = levels.triangular_window(128)
    assert weights.sum() == pytest.approx(1.0)
    assert np.allclose(weights, weights[::-1])
    assert weights[63] == weights.max() and weights[0] == weights.min()


def test_constant_code_gives_its_level():
    assert levels.windowed_value([5] * 160) == pytest.approx(3 / 7)


def test_alternating_codes_give_their_mean():
    # 3 and 4 alternate: mean level 0 exactly, since the window is symmetric over an even count
    codes = [3, 4] * 80
    assert levels.windowed_value(codes) == pytest.approx(0.0, abs=1e-12)


def test_settling_clocks_are_skipped_and_order_matters():
    settled = [0] * 32 + [6] * 128
    assert levels.windowed_value(settled) == pytest.approx(5 / 7)
    late = [6] * 32 + [0] * 128
    assert levels.windowed_value(late) == pytest.approx(-1.0)


def test_ramp_is_read_at_the_window_centre():
    codes = np.array([0] * 32 + [0] * 64 + [7] * 64)
    # The two halves of the window carry equal weight
    assert levels.windowed_value(codes) == pytest.approx(0.0, abs=1e-12)
    lopsided = np.array([0] * 32 + [7] * 32 + [0] * 96)
    assert levels.windowed_value(lopsided) < 0


@pytest.mark.parametrize("codes", [[3] * 100, [8] * 160, [-1] * 160, [2.5] * 160, [np.nan] * 160, []])
def test_short_or_garbled_records_fail(codes):
    with pytest.raises(ValueError):
        levels.windowed_value(codes)
