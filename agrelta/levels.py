# ---------------------------------------------------------------------------
# levels.py
# Output codes, DAC levels and the windowed DC value
# ---------------------------------------------------------------------------
import numpy as np

CODES = 8
SETTLING_CLOCKS = 32
WINDOW_CLOCKS = 128


def code_level(code):
    """Differential level in volts of output code k, (2k - 7)/7 for a 1.0 V reference span."""
    codes = np.asarray(code)
    if codes.size == 0:
        raise ValueError("no output codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("output codes must be whole numbers")
    if np.any(codes < 0) or np.any(codes > CODES - 1):
        raise ValueError(f"output codes must lie in 0..{CODES - 1}")
    return (2.0 * codes - (CODES - 1)) / (CODES - 1)


def triangular_window(length=WINDOW_CLOCKS):
    """Triangular weights over an even number of clocks, summing to one."""
    if length < 2 or length % 2:
        raise ValueError("the window needs an even number of clocks")
    index = np.arange(length)
    weights = np.minimum(index + 1, length - index).astype(float)
    return weights / weights.sum()


def windowed_value(codes, settling=SETTLING_CLOCKS, length=WINDOW_CLOCKS):
    """DC value of a code record, weighted by the triangular window after the settling clocks."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < settling + length:
        raise ValueError(f"the record needs {settling + length} clocks, it has {codes.size}")
    return float(np.dot(triangular_window(length), code_level(codes[settling:settling + length])))
