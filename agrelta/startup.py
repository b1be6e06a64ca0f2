# ---------------------------------------------------------------------------
# startup.py
# Settling clocks after power-up and after reset
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from agrelta import ngspice

PERIOD = 312.5e-9
RAMP = 1e-6
PULSE_START = RAMP + 40 * PERIOD
PULSE_END = PULSE_START + 2 * PERIOD
COMMON_MODE_WINDOW = 0.05


def settled_clocks(good):
    """Clocks until every later sample is good; the whole record plus one when it never settles."""
    good = np.asarray(good, dtype=bool)
    if good.size == 0:
        raise ValueError("no samples")
    bad = np.flatnonzero(~good)
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def sample_good(data, times, vdd):
    """Both OTA output common modes near VDD/2 and every DOUT bit a clean level."""
    def at(node):
        return np.interp(times, data["time"], data[node])

    common1 = (at("v(xdut.v1p)") + at("v(xdut.v1n)")) / 2
    common2 = (at("v(xdut.v2p)") + at("v(xdut.v2n)")) / 2
    good = (np.abs(common1 - vdd / 2) < COMMON_MODE_WINDOW) & (np.abs(common2 - vdd / 2) < COMMON_MODE_WINDOW)
    for bit in range(3):
        volts = at(f"v(dout{bit})")
        good &= (volts < 0.1 * vdd) | (volts > 0.9 * vdd)
    return good


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = ngspice.read_wrdata(folder / "startup.data")

    # Samples late in each clock, after DOUT has updated
    after_ramp = RAMP + (np.arange(int((PULSE_START - RAMP) / PERIOD)) + 0.9) * PERIOD
    after_reset = PULSE_END + (np.arange(int((data["time"][-1] - PULSE_END) / PERIOD)) + 0.9) * PERIOD
    if after_reset.size < 32:
        raise ValueError("the record ends too soon after the reset pulse")
    from_ramp = settled_clocks(sample_good(data, after_ramp, vdd))
    from_reset = settled_clocks(sample_good(data, after_reset, vdd))
    print(f"settle_from_ramp_clocks = {from_ramp}")
    print(f"settle_from_reset_clocks = {from_reset}")
    print(f"settle_clocks = {max(from_ramp, from_reset)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, ngspice.SimulationError) as failure:
        print(f"startup: {failure}", file=sys.stderr)
        sys.exit(1)
