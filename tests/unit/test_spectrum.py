# ---------------------------------------------------------------------------
# test_spectrum.py
# SNDR routine against records of known SNDR
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import spectrum

AMPLITUDE = 0.7071
NOISE_BINS = spectrum.BAND_BIN - spectrum.DC_BINS + 1 - (2 * spectrum.SIGNAL_SPREAD + 1)


def white_noise_sndr(amplitude, sigma):
    """SNDR of a tone in white noise, the noise spread evenly over fs / 2."""
    in_band = sigma ** 2 * 2.0 * NOISE_BINS / spectrum.POINTS
    return 10.0 * np.log10(amplitude ** 2 / 2.0 / in_band)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("target_db", [60.0, 74.0, 90.0])
def test_tone_in_white_noise(target_db):
    sigma = AMPLITUDE / np.sqrt(2.0) / np.sqrt(2.0 * NOISE_BINS / spectrum.POINTS) / 10 ** (target_db / 20)
    noise = np.random.default_rng(7).normal(0.0, sigma, spectrum.POINTS)
    measured = spectrum.sndr_db(spectrum.tone(AMPLITUDE, phase=0.3) + noise)
    assert white_noise_sndr(AMPLITUDE, sigma) == pytest.approx(target_db)
    assert measured == pytest.approx(target_db, abs=0.5)


def test_in_band_harmonic():
    harmonic = 10 ** (-70 / 20) * AMPLITUDE
    record = spectrum.tone(AMPLITUDE) + spectrum.tone(harmonic, tone_bin=3 * spectrum.TONE_BIN, phase=1.0)
    record = record + np.random.default_rng(3).normal(0.0, 1e-9, spectrum.POINTS)
    assert spectrum.sndr_db(record) == pytest.approx(70.0, abs=0.01)


def test_harmonic_above_band_edge_is_not_counted():
    harmonic = 10 ** (-40 / 20) * AMPLITUDE
    above = spectrum.BAND_BIN + 10
    record = spectrum.tone(AMPLITUDE) + spectrum.tone(harmonic, tone_bin=above)
    record = record + np.random.default_rng(4).normal(0.0, 1e-5, spectrum.POINTS)
    assert spectrum.sndr_db(record) == pytest.approx(white_noise_sndr(AMPLITUDE, 1e-5), abs=0.5)


def test_harmonic_at_band_edge_is_counted():
    harmonic = 10 ** (-60 / 20) * AMPLITUDE
    record = spectrum.tone(AMPLITUDE) + spectrum.tone(harmonic, tone_bin=spectrum.BAND_BIN - 1)
    record = record + np.random.default_rng(5).normal(0.0, 1e-9, spectrum.POINTS)
    assert spectrum.sndr_db(record) == pytest.approx(60.0, abs=0.01)


def test_dc_offset_is_left_out():
    noise = np.random.default_rng(6).normal(0.0, 1e-4, spectrum.POINTS)
    clean = spectrum.sndr_db(spectrum.tone(AMPLITUDE) + noise)
    shifted = spectrum.sndr_db(spectrum.tone(AMPLITUDE) + noise + 0.2)
    assert shifted == pytest.approx(clean, abs=0.05)


def test_level_sets_the_sign():
    noise = np.random.default_rng(8).normal(0.0, 1e-4, spectrum.POINTS)
    loud = spectrum.sndr_db(spectrum.tone(AMPLITUDE) + noise)
    quiet = spectrum.sndr_db(spectrum.tone(AMPLITUDE / 10) + noise)
    assert loud - quiet == pytest.approx(20.0, abs=0.1)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_truncated_record_fails():
    with pytest.raises(spectrum.RecordError, match="65535 points"):
        spectrum.sndr_db(spectrum.tone(AMPLITUDE)[:-1])


def test_non_coherent_tone_fails():
    index = np.arange(spectrum.POINTS)
    record = AMPLITUDE * np.sin(2 * np.pi * (spectrum.TONE_BIN + 0.1) * index / spectrum.POINTS)
    with pytest.raises(spectrum.RecordError, match="not coherent"):
        spectrum.sndr_db(record)


def test_tone_in_another_bin_fails():
    with pytest.raises(spectrum.RecordError, match="not the tone's bin"):
        spectrum.sndr_db(spectrum.tone(AMPLITUDE, tone_bin=71))


def test_value_that_is_not_finite_fails():
    record = spectrum.tone(AMPLITUDE)
    record[100] = np.nan
    with pytest.raises(spectrum.RecordError, match="not finite"):
        spectrum.sndr_db(record)


# ---------------------------------------------------------------------------
# Worst figure
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figures, expected", [([80.5, 74.2], (1, 74.2)), ([74.2, 80.5], (0, 74.2)),
                                               ([76.0, 71.0, 79.0], (1, 71.0))])
def test_worst_takes_the_lowest(figures, expected):
    assert spectrum.worst(figures) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        spectrum.worst([])
