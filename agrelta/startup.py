# ---------------------------------------------------------------------------
# startup.py
# Settling clocks after power-up
# ---------------------------------------------------------------------------
import json
import sys

import numpy as np

from agrelta import deck, levels, ngspice

RAMP = 1e-6
INPUT = 0.25
LOOP_CLOCK = 5                       # first clock out of reset after the ramp
LIMIT_CLOCKS = 32
MEAN_CLOCKS = 16
ACTIVITY_CLOCKS = 8
COMMON_MODE_WINDOW = 0.05
LEVEL_WINDOW = 0.05
V1_STEP = 5e-3
RECORD_CLOCKS = LIMIT_CLOCKS + MEAN_CLOCKS
NODES = ["v(dout0)", "v(dout1)", "v(dout2)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]


def write_deck(values, mode):
    """RST_N is held low through the ramp and rises 1.25 periods after it, so
    the loop leaves reset at the rising edge of clock 5."""
    period = 1.0 / deck.MODES[mode]
    reset = deck.reset_points(values["vdd"], [deck.reset_rise(period, LOOP_CLOCK, start=RAMP)])
    return deck.write(values, f"startup_{mode}", mode, INPUT, RECORD_CLOCKS, NODES, reset=reset, ramp=RAMP)


def settled_clocks(good):
    """Clocks until every later judged clock is good; one more than the record when the last is bad."""
    good = np.asarray(good, dtype=bool)
    if good.size == 0:
        raise ValueError("no judged clocks")
    bad = np.flatnonzero(~good)
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def clock_states(data, start, period, clocks, vdd, span):
    """Per clock from start: both common modes, the DAC level of DOUT (nan while unclear) and v1."""
    def at(node, offset):
        return np.interp(start + (np.arange(clocks) + offset) * period, data["time"], data[node])

    # v1 and v2 held at the end of phase 1, DOUT after its rising-edge update
    common = np.maximum(np.abs((at("v(xdut.v1p)", 0.45) + at("v(xdut.v1n)", 0.45)) / 2 - vdd / 2),
                        np.abs((at("v(xdut.v2p)", 0.45) + at("v(xdut.v2n)", 0.45)) / 2 - vdd / 2))
    codes = np.zeros(clocks)
    for bit in range(3):
        volts = at(f"v(dout{bit})", 0.5)
        codes += np.where((volts < 0.1 * vdd) | (volts > 0.9 * vdd), (volts > vdd / 2) * float(1 << bit), np.nan)
    level = np.full(clocks, np.nan)
    known = np.isfinite(codes)
    if known.any():
        level[known] = span * levels.code_level(codes[known].astype(int))
    v1 = at("v(xdut.v1p)", 0.45) - at("v(xdut.v1n)", 0.45)
    return common, level, v1


def judged(common, level, v1, vin):
    """Good clocks: common modes in window, the next 16 DAC levels' mean near the input, v1 moving
    within the next 8 clocks. Only clocks whose windows fit in the record are judged."""
    count = common.size - MEAN_CLOCKS + 1
    if count <= LIMIT_CLOCKS:
        raise ValueError(f"{common.size} clocks cannot show a settling of {LIMIT_CLOCKS}")
    moved = np.abs(np.diff(v1)) > V1_STEP
    good = np.zeros(count, dtype=bool)
    for clock in range(count):
        mean = np.mean(level[clock:clock + MEAN_CLOCKS])
        good[clock] = (common[clock] < COMMON_MODE_WINDOW and np.isfinite(mean)
                       and abs(mean - vin) < LEVEL_WINDOW and moved[clock:clock + ACTIVITY_CLOCKS].any())
    return good


def settle(data, start, period, vdd, span):
    common, level, v1 = clock_states(data, start, period, RECORD_CLOCKS, vdd, span)
    return settled_clocks(judged(common, level, v1, INPUT))


def main():
    values = deck.corner()
    span = values["vrefp"] - values["vrefn"]
    processes = {}
    for mode in deck.MODES:
        path = write_deck(values, mode)
        processes[mode] = ngspice.start(path, path.with_suffix(".log"))
    cpu = ngspice.wait(list(processes.values()))

    record = {}
    for mode in deck.MODES:
        period = 1.0 / deck.MODES[mode]
        data = ngspice.read_wrdata(values["folder"] / f"startup_{mode}.data")
        settled = settle(data, RAMP, period, values["vdd"], span)
        v1, v2 = deck.integrator_outputs(data, period, LOOP_CLOCK, RECORD_CLOCKS, start=RAMP)
        record[mode] = {"settle_clocks": settled, "reset_low_after_ramp_s": deck.reset_rise(period, LOOP_CLOCK),
                        "v1_peak_from_reset_v": float(np.max(np.abs(v1))),
                        "v2_peak_from_reset_v": float(np.max(np.abs(v2))), "cpu_s": cpu[processes[mode].pid]}
        print(f"settle_{mode}_clocks = {settled}")
        print(f"v1_peak_from_reset_{mode}_v = {record[mode]['v1_peak_from_reset_v']:.4f}")
        print(f"v2_peak_from_reset_{mode}_v = {record[mode]['v2_peak_from_reset_v']:.4f}")
        print(f"cpu_startup_{mode}_s = {record[mode]['cpu_s']:.1f}")
    print(f"settle_clocks = {max(entry['settle_clocks'] for entry in record.values())}")
    (values["folder"] / "startup.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, ngspice.SimulationError) as failure:
        print(f"startup: {failure}", file=sys.stderr)
        sys.exit(1)
