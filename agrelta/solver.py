# ---------------------------------------------------------------------------
# solver.py
# Solver settings against a tight reference run
# ---------------------------------------------------------------------------
import argparse
import json
import sys

import numpy as np

from agrelta import deck, levels, modulator, ngspice

CANDIDATES = {"klu": deck.Solver("klu reltol=2e-3 trtol=10", 50),
              "klu_xmu": deck.Solver("klu reltol=2e-3 trtol=10 xmu=0.4", 50),
              "klu_fine_step": deck.Solver("klu reltol=2e-3 trtol=10", 100),
              "klu_default_reltol": deck.Solver("klu trtol=10", 50)}
FIRST_CANDIDATES = "klu,klu_xmu"
SIGN = "pos"

# What a setting must hold against the reference
VALUE_MV = 0.2
PEAK_DISTANCE_V = 0.05
PEAK_LIMIT_V = 0.4
FIRST_SPLIT_CLOCKS = 16


def first_split(reference, candidate, start):
    """Clocks from start until the two code records first differ; the record's rest when they never do."""
    differ = np.flatnonzero(np.asarray(reference[start:]) != np.asarray(candidate[start:]))
    return int(differ[0]) if differ.size else len(reference) - start


def compare(reference, candidate):
    """Distances of a candidate run's readings from the reference run's, and whether it holds."""
    split = first_split(reference["codes"], candidate["codes"], modulator.LOOP_CLOCK + 1)
    value = 1e3 * abs(candidate["value_v"] - reference["value_v"])
    peaks = {name: abs(candidate[name] - reference[name]) for name in ("v1_peak_v", "v2_peak_v")}
    holds = (value <= VALUE_MV and split >= FIRST_SPLIT_CLOCKS
             and all(distance <= PEAK_DISTANCE_V for distance in peaks.values())
             and max(candidate["v1_peak_v"], candidate["v2_peak_v"]) < PEAK_LIMIT_V)
    return {"value_mv": value, "v1_peak_distance_v": peaks["v1_peak_v"], "v2_peak_distance_v": peaks["v2_peak_v"],
            "first_split_clocks": split, "cpu_ratio": candidate["cpu_s"] / reference["cpu_s"], "holds": holds}


def reading(data, vdd, period, cpu):
    codes = modulator.output_codes(data, vdd, period)
    v1, v2 = deck.integrator_outputs(data, period, modulator.LOOP_CLOCK, modulator.CLOCKS)
    return {"codes": codes.tolist(), "value_v": levels.windowed_value(codes),
            "v1_peak_v": float(np.max(np.abs(v1))), "v2_peak_v": float(np.max(np.abs(v2))), "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description="solver settings against a tight reference, 160 clocks")
    parser.add_argument("--modes", default=",".join(deck.MODES))
    parser.add_argument("--candidates", default=FIRST_CANDIDATES)
    options = parser.parse_args(argv)
    values = deck.corner()
    chosen = options.candidates.split(",")
    settings = {"reference": deck.TIGHT, **{name: CANDIDATES[name] for name in chosen}}
    runs = [(mode, name) for mode in options.modes.split(",") for name in settings]

    processes = {}
    for mode, name in runs:
        path = modulator.write_deck(values, mode, SIGN, solver=settings[name], name=f"{mode}_{name}")
        processes[(mode, name)] = ngspice.start(path, path.with_suffix(".log"))
    cpu = ngspice.wait(list(processes.values()))

    record = {}
    for mode, name in runs:
        period = 1.0 / deck.MODES[mode]
        data = ngspice.read_wrdata(values["folder"] / f"{mode}_{name}.data")
        record.setdefault(mode, {})[name] = reading(data, values["vdd"], period, cpu[processes[(mode, name)].pid])
    for mode, found in record.items():
        reference = found["reference"]
        print(f"{mode}_reference_value_mv = {1e3 * reference['value_v']:.3f}")
        print(f"{mode}_reference_v1_peak_v = {reference['v1_peak_v']:.4f}")
        print(f"{mode}_reference_v2_peak_v = {reference['v2_peak_v']:.4f}")
        print(f"{mode}_reference_cpu_s = {reference['cpu_s']:.1f}")
        for name in chosen:
            found[name]["against_reference"] = compare(reference, found[name])
            for key, figure in found[name]["against_reference"].items():
                print(f"{mode}_{name}_{key} = {float(figure):.4g}")
            print(f"{mode}_{name}_cpu_s = {found[name]['cpu_s']:.1f}")
    (values["folder"] / "solver.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"solver: {failure}", file=sys.stderr)
        sys.exit(1)
