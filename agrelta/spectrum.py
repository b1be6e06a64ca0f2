# ---------------------------------------------------------------------------
# spectrum.py
# SNDR of a coherent output record
# ---------------------------------------------------------------------------
import numpy as np

POINTS = 65536
TONE_BIN = 67
BAND_BIN = 512          # fs / (2 OSR) with OSR 64
DC_BINS = 3             # bins 0 to 2
SIGNAL_SPREAD = 2       # tone bin +- 2

# A coherent tone under a Hann window has its neighbours at exactly half the
# tone's amplitude. A tone 0.02 bins off moves that ratio by about 0.01.
COHERENCE_TOLERANCE = 0.01


class RecordError(ValueError):
    pass


def power_spectrum(record, points=POINTS):
    """One-sided power per bin of a Hann-windowed record, normalised so that a
    sine of amplitude A puts A^2 / 2 into its bins."""
    samples = np.asarray(record, dtype=float)
    if samples.ndim != 1 or samples.size != points:
        raise RecordError(f"the record has {samples.size} points, the routine needs {points}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not finite")
    window = np.hanning(points + 1)[:points]
    spectrum = np.fft.rfft(samples * window)
    return 2.0 * np.abs(spectrum) ** 2 / (points * np.sum(window ** 2))


def check_coherence(power, tone_bin=TONE_BIN, band_bin=BAND_BIN):
    """Fail unless the tone is the largest bin of the band and sits exactly in its bin."""
    peak = int(np.argmax(power[DC_BINS:band_bin + 1])) + DC_BINS
    if peak != tone_bin:
        raise RecordError(f"the largest bin is {peak}, not the tone's bin {tone_bin}")
    centre = np.sqrt(power[tone_bin])
    for neighbour in (tone_bin - 1, tone_bin + 1):
        ratio = np.sqrt(power[neighbour]) / centre
        if abs(ratio - 0.5) > COHERENCE_TOLERANCE:
            raise RecordError(f"the tone is not coherent: bin {neighbour} holds {ratio:.3f} of the tone's "
                              f"amplitude, against 0.5 for a tone on bin {tone_bin}")


def sndr_db(record, tone_bin=TONE_BIN, band_bin=BAND_BIN, points=POINTS):
    """Signal to noise and distortion in dB, every bin from DC_BINS to band_bin
    that is not the tone's counted as noise and distortion."""
    power = power_spectrum(record, points)
    check_coherence(power, tone_bin, band_bin)
    signal_bins = np.arange(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1)
    band = np.arange(DC_BINS, band_bin + 1)
    noise_bins = band[~np.isin(band, signal_bins)]
    signal = float(np.sum(power[signal_bins]))
    noise = float(np.sum(power[noise_bins]))
    if noise <= 0:
        raise RecordError("the band holds no noise, so the SNDR is not defined")
    return 10.0 * np.log10(signal / noise)


def tone(amplitude, length=POINTS, start=0, tone_bin=TONE_BIN, points=POINTS, phase=0.0):
    """Sine of tone_bin cycles in points clocks, samples start to start + length."""
    index = np.arange(start, start + length)
    return amplitude * np.sin(2.0 * np.pi * tone_bin * index / points + phase)


def worst(values):
    """Index and value of the lowest figure in a sequence."""
    figures = list(values)
    if not figures:
        raise ValueError("no figures to choose from")
    index = min(range(len(figures)), key=lambda position: figures[position])
    return index, figures[index]
