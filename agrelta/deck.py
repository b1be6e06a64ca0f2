# ---------------------------------------------------------------------------
# deck.py
# Whole-circuit ngspice deck of the modulator
# ---------------------------------------------------------------------------
import os
import pathlib
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["integrator2", "quantizer", "agrelta"]
MODES = {"fast": 3.2e6, "low_power": 0.8e6}

# The print step also caps the time step. With a 3 ns cap and nothing else,
# ngspice stepped over the strobe and got 10 of 62 comparator decisions of a
# 16-clock run wrong, by up to 73 mV, where a 0.1 ns cap got none wrong at ten
# times the CPU time. Breakpoints 0.5 ns and 2 ns after the falling CLK edge
# left 1 of 47 wrong, by 18 mV, at no extra cost. At fast_hot the DOUT0 and
# DOUT1 registers also missed a 1 at the rising edge until the same
# breakpoints were put after that edge.


@dataclass(frozen=True)
class Solver:
    options: str                     # .option line
    steps_per_clock: int             # print step and step cap, a fraction of the period


# Truncation-error factor 10 against ngspice's default of 7. KLU with reltol
# 2e-3 and a step cap of period/50 took a quarter of the reference's CPU but
# split from its codes within 16 clocks at fast_hot, so it is not used.
SOLVER = Solver("trtol=10", 100)

# Reference of the solver comparison (doc/cpu_time.rst)
TIGHT = Solver("reltol=2e-4 trtol=7", 200)

# RST_N passes flip-flops on the rising CLK edge, so the loop leaves reset at
# a rising edge whatever the instant at which the pin rises. The common-mode
# reset is released after two stages and the loop hold after four. The decks
# raise RST_N a quarter period after an edge, clear of both edges.
SYNC_STAGES = 4
RESET_PHASE = 0.25


TEMPLATE = """\
* agrelta whole circuit, {title}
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
VCK  clk_source 0 PULSE(0 {vdd_level} {start} 1n 1n {high} {period})
RCK  clk_source clk 100
VLP  lp_source 0 {lp}
RLP  lp_source lp 1k
VRS  rst_source 0 {reset}
RRS  rst_source rst_n 1k

* Time-step breakpoints through the comparator decision and the DOUT
* registers, not connected
VBK1 bk1 0 PULSE(0 1 {early} 0.25n 0.25n 0.5n {period})
RBK1 bk1 0 1meg
VBK2 bk2 0 PULSE(0 1 {late} 0.5n 0.5n 1n {period})
RBK2 bk2 0 1meg
VBK3 bk3 0 PULSE(0 1 {rise_early} 0.25n 0.25n 0.5n {period})
RBK3 bk3 0 1meg
VBK4 bk4 0 PULSE(0 1 {rise_late} 0.5n 0.5n 1n {period})
RBK4 bk4 0 1meg

XDUT inp inn vrefp vrefn ibias clk lp rst_n dout0 dout1 dout2 vdd 0 agrelta
CD0  dout0 0 10f
CD1  dout1 0 10f
CD2  dout2 0 10f

.option {options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop}{uic}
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
        raise SystemExit(f"{missing.args[0]} is not set; run this bench through signoff") from None


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def reset_rise(period, loop_clock, start=0.0):
    """Time at which RST_N must rise so that the loop leaves reset at the
    rising CLK edge that opens clock loop_clock."""
    if loop_clock < SYNC_STAGES:
        raise ValueError(f"the synchroniser needs {SYNC_STAGES} clocks before the loop can start")
    return start + (loop_clock - SYNC_STAGES + RESET_PHASE) * period


def reset_points(vdd, rises, falls=()):
    """PWL points of RST_N, low from time zero, with 1 ns edges at the given rise and fall times."""
    points = [(0.0, 0.0)]
    for time, level in sorted([(rise, vdd) for rise in rises] + [(fall, 0.0) for fall in falls]):
        points += [(time, vdd - level), (time + 1e-9, level)]
    return points


def write(values, name, mode, vin, clocks, saved, reset, ramp=0.0, solver=SOLVER):
    """Write the deck of one run; the clock starts at the end of the supply ramp.

    reset is a list of (time, level) points of RST_N in volts. A ramp of zero
    gives DC supplies and an operating point; a ramp gives PWL supplies from
    0 V and no operating point.
    """
    period = 1.0 / MODES[mode]
    vdd = values["vdd"]

    def supply(level):
        return f"{level}" if ramp == 0 else pwl([(0, 0), (ramp, level)])

    deck = values["folder"] / f"{name}.sp"
    deck.write_text(TEMPLATE.format(
        title=f"{name}, {mode} mode, {vin:+.3f} V differential",
        header=values["header"], netlist=values["netlist"],
        parents="\n".join(f".include {ROOT / 'spice' / (parent + '.spice')}" for parent in PARENTS),
        vdd=supply(vdd), vrefp=supply(values["vrefp"]), vrefn=supply(values["vrefn"]),
        inp=supply(vdd / 2 + vin / 2), inn=supply(vdd / 2 - vin / 2), vdd_level=vdd,
        start=ramp, high=period / 2 - 1e-9, period=period, lp=supply(vdd) if mode == "low_power" else 0,
        reset=pwl(reset),
        early=ramp + period / 2 + 0.5e-9, late=ramp + period / 2 + 2e-9,
        rise_early=ramp + 0.3e-9, rise_late=ramp + 1.6e-9, options=solver.options,
        step=period / solver.steps_per_clock, stop=ramp + clocks * period, uic=" uic" if ramp > 0 else "",
        saved=" ".join(saved), data=values["folder"] / f"{name}.data"))
    return deck


# ---------------------------------------------------------------------------
# Readouts
# ---------------------------------------------------------------------------

INTEGRATOR_NODES = ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]
OUTPUT_NODES = ["v(dout0)", "v(dout1)", "v(dout2)"]


def sample(data, times, node):
    return np.interp(times, data["time"], data[node])


def integrator_outputs(data, period, first, last, start=0.0):
    """v1 and v2 at the end of each hold phase (CLK high) of clocks first to last - 1."""
    times = start + (np.arange(first, last) + 0.45) * period
    v1 = sample(data, times, "v(xdut.v1p)") - sample(data, times, "v(xdut.v1n)")
    v2 = sample(data, times, "v(xdut.v2p)") - sample(data, times, "v(xdut.v2n)")
    return v1, v2
