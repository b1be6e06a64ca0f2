# ---------------------------------------------------------------------------
# full_scale_start.py
# Integrator peaks after reset at +-0.9 V inputs
# ---------------------------------------------------------------------------
import json
import sys

import numpy as np

from agrelta import deck, levels, modulator, ngspice

INPUTS = {"pos": 0.9, "neg": -0.9}
FIRST_LOOP_CLOCK = 5
PULSE_CLOCK = 32                     # RST_N falls a quarter period into this clock
SECOND_LOOP_CLOCK = 37
CLOCKS = 64
MEAN_CLOCKS = 16


def segments():
    """First and last clock of each run of the loop out of reset."""
    return [(FIRST_LOOP_CLOCK, PULSE_CLOCK), (SECOND_LOOP_CLOCK, CLOCKS)]


def write_deck(values, mode, sign):
    """Operating point with RST_N low, a release, then a pulse low for one period and a second release."""
    period = 1.0 / deck.MODES[mode]
    rises = [deck.reset_rise(period, FIRST_LOOP_CLOCK), deck.reset_rise(period, SECOND_LOOP_CLOCK)]
    falls = [(PULSE_CLOCK + deck.RESET_PHASE) * period]
    if not rises[0] < falls[0] < rises[1]:
        raise ValueError("the reset pulse does not fall between the two releases")
    return deck.write(values, f"start_{mode}_{sign}", mode, INPUTS[sign], CLOCKS,
                      deck.OUTPUT_NODES + deck.INTEGRATOR_NODES, reset=deck.reset_points(values["vdd"], rises, falls))


def leading_match(first, second):
    """Number of leading entries that two code sequences share."""
    length = min(len(first), len(second))
    differ = np.flatnonzero(np.asarray(first[:length]) != np.asarray(second[:length]))
    return int(differ[0]) if differ.size else length


def read(data, vdd, period, span, vin):
    """Peaks of each segment from its release, the mean DAC level error of
    its last clocks, and its codes from the first decision on."""
    codes = modulator.output_codes(data, vdd, period, clocks=CLOCKS, settling=0)
    found = []
    for first, last in segments():
        v1, v2 = deck.integrator_outputs(data, period, first, last)
        # DOUT shows a decision one clock after it is made
        decided = codes[first + 1:last]
        mean = span * float(np.mean(levels.code_level(decided[-MEAN_CLOCKS:])))
        found.append({"v1_peak_v": float(np.max(np.abs(v1))), "v2_peak_v": float(np.max(np.abs(v2))),
                      "level_error_mv": 1e3 * abs(mean - vin), "codes": decided.tolist()})
    return found


def main():
    values = deck.corner()
    span = values["vrefp"] - values["vrefn"]
    runs = [(mode, sign) for mode in deck.MODES for sign in INPUTS]
    processes = {}
    for mode, sign in runs:
        path = write_deck(values, mode, sign)
        processes[(mode, sign)] = ngspice.start(path, path.with_suffix(".log"))
    cpu = ngspice.wait(list(processes.values()))

    record = {}
    for mode, sign in runs:
        name = f"{mode}_{sign}"
        period = 1.0 / deck.MODES[mode]
        data = ngspice.read_wrdata(values["folder"] / f"start_{name}.data")
        found = read(data, values["vdd"], period, span, INPUTS[sign])
        matched = leading_match(found[0]["codes"], found[1]["codes"])
        record[name] = {"segments": found, "matching_codes": matched, "cpu_s": cpu[processes[(mode, sign)].pid]}
        print(f"v1_peak_{name}_v = {max(segment['v1_peak_v'] for segment in found):.4f}")
        print(f"v2_peak_{name}_v = {max(segment['v2_peak_v'] for segment in found):.4f}")
        print(f"level_error_{name}_mv = {max(segment['level_error_mv'] for segment in found):.2f}")
        print(f"matching_codes_{name} = {matched}")
        print(f"cpu_{name}_s = {record[name]['cpu_s']:.1f}")
    print(f"v1_peak_v = {max(max(s['v1_peak_v'] for s in entry['segments']) for entry in record.values()):.4f}")
    print(f"v2_peak_v = {max(max(s['v2_peak_v'] for s in entry['segments']) for entry in record.values()):.4f}")
    (values["folder"] / "full_scale_start.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"full_scale_start: {failure}", file=sys.stderr)
        sys.exit(1)
