# ---------------------------------------------------------------------------
# modulator.py
# Whole-circuit runs at +-0.5 V in both modes
# ---------------------------------------------------------------------------
import argparse
import json
import sys

import numpy as np

from agrelta import deck, levels, model, ngspice

INPUTS = {"pos": 0.5, "neg": -0.5}
LOOP_CLOCK = 5                       # first clock out of reset
CLOCKS = levels.SETTLING_CLOCKS + levels.WINDOW_CLOCKS
SUPPLY_NODES = ["vdd#branch", "vrp#branch", "vrn#branch", "v(vrefp)", "v(vrefn)", "v(ibias)"]
OUTPUT_NODES = deck.OUTPUT_NODES
BIAS_CURRENT = 10e-6


def write_deck(values, mode, sign, solver=deck.SOLVER, name=None):
    period = 1.0 / deck.MODES[mode]
    return deck.write(values, name or f"{mode}_{sign}", mode, INPUTS[sign], CLOCKS,
                      OUTPUT_NODES + deck.INTEGRATOR_NODES + SUPPLY_NODES,
                      reset=deck.reset_points(values["vdd"], [deck.reset_rise(period, LOOP_CLOCK)]), solver=solver)


def output_codes(data, vdd, period, clocks=CLOCKS, settling=levels.SETTLING_CLOCKS):
    """DOUT read at mid-period, after the rising-edge update; an unclean level after settling fails."""
    times = (np.arange(clocks) + 0.5) * period
    codes = np.zeros(clocks, dtype=int)
    for bit, node in enumerate(OUTPUT_NODES):
        volts = deck.sample(data, times, node)
        unclear = (volts > 0.1 * vdd) & (volts < 0.9 * vdd)
        if np.any(unclear[settling:]):
            raise ngspice.SimulationError(f"{node} is not a logic level at clock {settling + np.argmax(unclear[settling:])}")
        codes += (volts > vdd / 2).astype(int) << bit
    return codes


def average_power(data, vdd, start):
    """Power into VDD, both reference pins and IBIAS, averaged from start to the end."""
    time = data["time"]
    keep = time >= start
    power = (-data["vdd#branch"] * vdd - data["vrp#branch"] * data["v(vrefp)"]
             - data["vrn#branch"] * data["v(vrefn)"] + BIAS_CURRENT * data["v(ibias)"])
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(power[keep], time[keep]) / span)


def worst_error(values):
    """Largest distance of a converted value from its input, over (input, value) pairs."""
    pairs = list(values)
    if not pairs:
        raise ValueError("no converted values")
    return max(abs(value - applied) for applied, value in pairs)


def model_value(loop, value, seed=1):
    """Windowed value of the model from reset, its codes aligned with DOUT.
    DOUT shows a decision one clock later, and the loop starts at the
    synchronised release of reset."""
    codes, _ = model.dc_codes(loop, value, CLOCKS, seed)
    lead = LOOP_CLOCK + 1
    aligned = np.concatenate([np.zeros(lead, dtype=int), codes[:CLOCKS - lead]])
    return levels.windowed_value(aligned)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-circuit runs of the modulator")
    parser.add_argument("--modes", default=",".join(deck.MODES))
    options = parser.parse_args(argv)
    values = deck.corner()
    runs = [(mode, sign) for mode in options.modes.split(",") for sign in INPUTS]

    processes = {}
    for mode, sign in runs:
        path = write_deck(values, mode, sign)
        processes[(mode, sign)] = ngspice.start(path, path.with_suffix(".log"))

    # Nominal block runs of the model, one at a time beside the transients
    loops_path = values["folder"] / "model_loops.json"
    blocks_run = ngspice.start_command([sys.executable, "-m", "agrelta.blocks", str(loops_path), "--workers", "1"],
                                       values["folder"] / "blocks.log", deck.ROOT)
    cpu = ngspice.wait(list(processes.values()) + [blocks_run])
    loops = json.loads(loops_path.read_text())
    print(f"cpu_blocks_s = {cpu[blocks_run.pid]:.1f}")

    record = {}
    for mode in options.modes.split(","):
        period = 1.0 / deck.MODES[mode]
        converted, powers = [], []
        for sign in INPUTS:
            name = f"{mode}_{sign}"
            data = ngspice.read_wrdata(values["folder"] / f"{name}.data")
            codes = output_codes(data, values["vdd"], period)
            value = levels.windowed_value(codes)
            converted.append((INPUTS[sign], value))
            powers.append(average_power(data, values["vdd"], levels.SETTLING_CLOCKS * period))
            start_v1, start_v2 = deck.integrator_outputs(data, period, LOOP_CLOCK, CLOCKS)
            settled = levels.SETTLING_CLOCKS - LOOP_CLOCK
            v1, v2 = start_v1[settled:], start_v2[settled:]
            np.savetxt(values["folder"] / f"{name}.swing.csv", np.column_stack([v1, v2]), delimiter=",",
                       header="v1_v,v2_v", comments="")
            record[name] = {"value_v": value, "codes": codes.tolist(), "power_w": powers[-1],
                            "cpu_s": cpu[processes[(mode, sign)].pid],
                            "v1_peak_v": float(np.max(np.abs(v1))), "v2_peak_v": float(np.max(np.abs(v2))),
                            "v1_peak_from_reset_v": float(np.max(np.abs(start_v1))),
                            "v2_peak_from_reset_v": float(np.max(np.abs(start_v2)))}
            print(f"value_{name}_mv = {1e3 * value:.3f}")
            print(f"v1_peak_{name}_v = {record[name]['v1_peak_v']:.4f}")
            print(f"v2_peak_{name}_v = {record[name]['v2_peak_v']:.4f}")
            print(f"v1_peak_from_reset_{name}_v = {record[name]['v1_peak_from_reset_v']:.4f}")
            print(f"v2_peak_from_reset_{name}_v = {record[name]['v2_peak_from_reset_v']:.4f}")
            print(f"cpu_{name}_s = {record[name]['cpu_s']:.1f}")
        print(f"error_{mode}_mv = {1e3 * worst_error(converted):.3f}")
        loop = model.loop_from_record(loops[mode])
        distances = []
        for applied, value in converted:
            predicted = model_value(loop, applied)
            distances.append(abs(predicted - value))
            print(f"model_{mode}_{'pos' if applied > 0 else 'neg'}_mv = {1e3 * predicted:.3f}")
        print(f"agreement_{mode}_mv = {1e3 * max(distances):.3f}")
        print(f"power_{mode}_mw = {1e3 * float(np.mean(powers)):.4f}")
    (values["folder"] / "modulator.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"modulator: {failure}", file=sys.stderr)
        sys.exit(1)
