# ---------------------------------------------------------------------------
# modulator.py
# Whole-circuit runs at +-0.5 V in both modes
# ---------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import sys

import numpy as np

from agrelta import levels, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["integrator1", "integrator2", "quantizer", "agrelta"]
MODES = {"fast": 3.2e6, "low_power": 0.8e6}
INPUTS = {"pos": 0.5, "neg": -0.5}
RESET_CLOCKS = 2
CLOCKS = levels.SETTLING_CLOCKS + levels.WINDOW_CLOCKS
INTEGRATOR_NODES = ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]
SUPPLY_NODES = ["vdd#branch", "vrp#branch", "vrn#branch", "v(vrefp)", "v(vrefn)", "v(ibias)"]
OUTPUT_NODES = ["v(dout0)", "v(dout1)", "v(dout2)"]
BIAS_CURRENT = 10e-6

# The print step also caps the time step. With a 3 ns cap and nothing else,
# ngspice stepped over the strobe and got 10 of 62 comparator decisions of a
# 16-clock run wrong, by up to 73 mV, where a 0.1 ns cap got none wrong at ten
# times the CPU time. Breakpoints 0.5 ns and 2 ns after the falling CLK edge
# left 1 of 47 wrong, by 18 mV, at no extra cost. At fast_hot the DOUT0 and
# DOUT1 registers also missed a 1 at the rising edge until the same
# breakpoints were put after that edge.
STEPS_PER_CLOCK = 100

DECK = """\
* agrelta whole circuit, {mode} mode, {vin:+.3f} V differential
.include {header}
.include {netlist}
{parents}

* Supply, rails and master bias
VDD  vdd 0 {vdd}
VRP  vrp_source 0 {vrefp}
RRP  vrp_source vrefp 10
VRN  vrn_source 0 {vrefn}
RRN  vrn_source vrefn 10
VBS  vbs 0 {vdd}
IBS  vbs ibias 10u

* Differential input at VDD/2, 1 kOhm per side
VIP  inp_source 0 {inp}
RIP  inp_source inp 1k
VIN  inn_source 0 {inn}
RIN  inn_source inn 1k

* Clock, mode and reset
VCK  clk_source 0 PULSE(0 {vdd} 0 1n 1n {high} {period})
RCK  clk_source clk 100
VLP  lp_source 0 {lp}
RLP  lp_source lp 1k
VRS  rst_source 0 PWL(0 0 {reset_end} 0 {reset_rise} {vdd})
RRS  rst_source rst_n 1k

* Time-step breakpoints through the comparator decision and the DOUT
* registers, not connected
VBK1 bk1 0 PULSE(0 1 {early} 0.25n 0.25n 0.5n {period})
RBK1 bk1 0 1meg
VBK2 bk2 0 PULSE(0 1 {late} 0.5n 0.5n 1n {period})
RBK2 bk2 0 1meg
VBK3 bk3 0 PULSE(0 1 0.3n 0.25n 0.25n 0.5n {period})
RBK3 bk3 0 1meg
VBK4 bk4 0 PULSE(0 1 1.6n 0.5n 0.5n 1n {period})
RBK4 bk4 0 1meg

XDUT inp inn vrefp vrefn ibias clk lp rst_n dout0 dout1 dout2 vdd 0 agrelta
CD0  dout0 0 10f
CD1  dout1 0 10f
CD2  dout2 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop}
wrdata {data} {saved}
.endc
.end
"""


def corner():
    """Corner values that the sign-off run passes in the environment."""
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vrefp": float(os.environ["SIGNOFF_VREFP"]), "vrefn": float(os.environ["SIGNOFF_VREFN"])}
    except KeyError as missing:
        raise SystemExit(f"modulator: {missing.args[0]} is not set; run it through signoff") from None


def write_deck(values, mode, sign):
    period = 1.0 / MODES[mode]
    vin = INPUTS[sign]
    vdd = values["vdd"]
    name = f"{mode}_{sign}"
    saved = " ".join(OUTPUT_NODES + INTEGRATOR_NODES + SUPPLY_NODES)
    deck = values["folder"] / f"{name}.sp"
    deck.write_text(DECK.format(
        mode=mode, vin=vin, header=values["header"], netlist=values["netlist"],
        parents="\n".join(f".include {ROOT / 'spice' / (parent + '.spice')}" for parent in PARENTS),
        vdd=vdd, vrefp=values["vrefp"], vrefn=values["vrefn"], inp=vdd / 2 + vin / 2, inn=vdd / 2 - vin / 2,
        high=period / 2 - 1e-9, period=period, lp=vdd if mode == "low_power" else 0,
        reset_end=RESET_CLOCKS * period, reset_rise=RESET_CLOCKS * period + 1e-9,
        early=period / 2 + 0.5e-9, late=period / 2 + 2e-9, step=period / STEPS_PER_CLOCK, stop=CLOCKS * period, saved=saved, data=values["folder"] / f"{name}.data"))
    return deck


def sample(data, times, node):
    return np.interp(times, data["time"], data[node])


def output_codes(data, vdd, period):
    """DOUT read at mid-period, after the rising-edge update; an unclean level fails."""
    times = (np.arange(CLOCKS) + 0.5) * period
    codes = np.zeros(CLOCKS, dtype=int)
    for bit, node in enumerate(OUTPUT_NODES):
        volts = sample(data, times, node)
        unclear = (volts > 0.1 * vdd) & (volts < 0.9 * vdd)
        if np.any(unclear[levels.SETTLING_CLOCKS:]):
            raise ngspice.SimulationError(f"{node} is not a logic level at clock {np.argmax(unclear)}")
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


def swing(data, period):
    """Integrator outputs at the end of each hold phase from the first clock after reset."""
    times = (np.arange(RESET_CLOCKS + 1, CLOCKS) + 0.45) * period
    v1 = sample(data, times, "v(xdut.v1p)") - sample(data, times, "v(xdut.v1n)")
    v2 = sample(data, times, "v(xdut.v2p)") - sample(data, times, "v(xdut.v2n)")
    return v1, v2


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-circuit runs of the modulator")
    parser.add_argument("--modes", default=",".join(MODES))
    options = parser.parse_args(argv)
    values = corner()
    runs = [(mode, sign) for mode in options.modes.split(",") for sign in INPUTS]

    processes = {}
    for mode, sign in runs:
        deck = write_deck(values, mode, sign)
        processes[(mode, sign)] = ngspice.start(deck, deck.with_suffix(".log"))
    cpu = ngspice.wait(list(processes.values()))

    record = {}
    for mode in options.modes.split(","):
        period = 1.0 / MODES[mode]
        converted, powers = [], []
        for sign in INPUTS:
            name = f"{mode}_{sign}"
            data = ngspice.read_wrdata(values["folder"] / f"{name}.data")
            codes = output_codes(data, values["vdd"], period)
            value = levels.windowed_value(codes)
            converted.append((INPUTS[sign], value))
            powers.append(average_power(data, values["vdd"], levels.SETTLING_CLOCKS * period))
            start_v1, start_v2 = swing(data, period)
            settled = levels.SETTLING_CLOCKS - (RESET_CLOCKS + 1)
            v1, v2 = start_v1[settled:], start_v2[settled:]
            np.savetxt(values["folder"] / f"{name}.swing.csv", np.column_stack([v1, v2]), delimiter=",",
                       header="v1_v,v2_v", comments="")
            record[name] = {"value_v": value, "codes": codes.tolist(), "power_w": powers[-1],
                            "cpu_s": cpu[processes[(mode, sign)].pid],
                            "v1_peak_v": float(np.max(np.abs(v1))), "v2_peak_v": float(np.max(np.abs(v2))),
                            "v1_peak_from_reset_v": float(np.max(np.abs(start_v1)))}
            print(f"value_{name}_mv = {1e3 * value:.3f}")
            print(f"v1_peak_{name}_v = {record[name]['v1_peak_v']:.4f}")
            print(f"v2_peak_{name}_v = {record[name]['v2_peak_v']:.4f}")
            print(f"v1_peak_from_reset_{name}_v = {record[name]['v1_peak_from_reset_v']:.4f}")
            print(f"cpu_{name}_s = {record[name]['cpu_s']:.1f}")
        print(f"error_{mode}_mv = {1e3 * worst_error(converted):.3f}")
        print(f"power_{mode}_mw = {1e3 * float(np.mean(powers)):.4f}")
    (values["folder"] / "modulator.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"modulator: {failure}", file=sys.stderr)
        sys.exit(1)
