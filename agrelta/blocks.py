# ---------------------------------------------------------------------------
# blocks.py
# Block runs that set the model's parameters at a corner
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from agrelta import deck, model, ngspice

BENCHES = deck.ROOT / "benches"
SAMPLES = 40
MODES = {"fast": 0, "low_power": 1}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
GAIN = re.compile(r"^mode (\d) stage (\d) clock \d+: vout (\S+) vin \S+ gain (\S+) dB", re.M)
SETTLING = re.compile(r"^settling mode (\d) step (\S+) error (\S+)", re.M)
TAP = re.compile(r"^tap (\d+) (\S+)", re.M)
TRIP = re.compile(r"^trip mode (\d) comparator (\d) (\S+)", re.M)
# The quantizer deck pauses its transient with stop, which ngspice reports as
# an interrupted simulation, so only error lines and failed steps count here.
FAILURE = re.compile(r"(?im)^(\s*error\b.*|.*\berror:.*|.*timestep too small.*|.*could not find.*)$")
# The model reads the trip points and summer gain at the VDD/2 input common
# mode alone
QUANTIZER_SETTINGS = {"common_modes": "( 1 )"}
INCLUDE = re.compile(r"^\.include\s+\.\./spice/(\w+)\.spice\s*$", re.M)

LADDER_NOISE = """\
* ladder noise at the DAC taps
.include {header}
.include {netlist}
VRP  vrp_source 0 {{vrefp}}
RRP  vrp_source vrefp 10
VRN  vrn_source 0 {{vrefn}}
RRN  vrn_source vrefn 10
VAC  vac 0 dc 0 ac 1
XLAD vrefp vrefn n4 n8 n11 n12 n13 n14 n15 n16 n17 n20 n24 0 ladder
.control
set num_threads=1
noise v(n16, n12) vac dec 20 20 {band}
print onoise_total
noise v(n20, n8) vac dec 20 20 {band}
print onoise_total
noise v(n24, n4) vac dec 20 20 {band}
print onoise_total
.endc
.end
"""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def listed_cells(netlist):
    text = open(netlist).read()
    return set(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text))


def prepare(values, bench, name, header=None, settings=None):
    """Copy of a project bench with the corner's header and cells. A listed
    cell's schematic include is dropped, so that the netlist's copy counts.
    settings replaces the value of each named `set` line of the control
    section, which must be there."""
    text = (BENCHES / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    listed = listed_cells(values["netlist"])

    def include(match):
        cell = match.group(1)
        return "" if cell.lower() in listed else f".include {deck.ROOT / 'spice' / (cell + '.spice')}"

    body = INCLUDE.sub(include, body)
    for variable, value in (settings or {}).items():
        body, count = re.subn(rf"(?m)^set {variable} = .*$", f"set {variable} = {value}", body)
        if count != 1:
            raise ngspice.SimulationError(f"{bench}: {count} lines set {variable}, one was expected")
    path = values["folder"] / f"{name}.sp"
    path.write_text(f"{title}\n.include {header or values['header']}\n.include {values['netlist']}\n{body}")
    return path


def sample_header(values, seed):
    """The corner's header with the kit's mismatch on and a fixed seed."""
    text = open(values["header"]).read()
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
    text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if ".param MC_MM_SWITCH=1" not in text or f"seed={seed}" not in text:
        raise ngspice.SimulationError("the corner header has no mismatch switch or seed to set")
    path = values["folder"] / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def run_one(path):
    """One batch run of a deck; returns its log's text and its CPU seconds."""
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                   cwd=path.parent)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {code}"
        raise ngspice.SimulationError(f"{log}: {reason}")
    return text, usage.ru_utime + usage.ru_stime


def run_all(decks, workers):
    """Run decks, at most workers at a time; return each log's text and each run's CPU seconds."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_one, decks))
    return [text for text, _ in results], [cpu for _, cpu in results]


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log) if _is_number(value)}


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def need(found, name, source):
    if name not in found:
        raise ngspice.SimulationError(f"{source} printed no {name}")
    return found[name]


def gain_table(log, mode, source):
    """Lower of the two input common modes' gains, at the middle of each output
    step, and the widest output that the walk reached."""
    readings = {}
    for found_mode, stage, output, gain_db in GAIN.findall(log):
        if int(found_mode) == mode:
            readings.setdefault(int(stage), []).append((float(output), float(gain_db)))
    if sorted(readings) != [0, 1] or len(readings[0]) != len(readings[1]) or len(readings[0]) < 4:
        raise ngspice.SimulationError(f"{source}: gain readings of mode {mode} are incomplete")
    outputs, gains = [], []
    for stage in (0, 1):
        steps = readings[stage]
        outputs.append([0.5 * (steps[index][0] + steps[index - 1][0]) if index else steps[0][0]
                        for index in range(len(steps))])
        gains.append([gain for _, gain in steps])
    output = np.mean(outputs, axis=0)
    gain_db = np.min(gains, axis=0)
    order = np.argsort(output)
    extent = max(abs(reading) for steps in readings.values() for reading, _ in steps)
    return output[order], 10 ** (gain_db[order] / 20), extent


def settling_table(log, mode, source):
    rows = sorted((float(step), float(error)) for found, step, error in SETTLING.findall(log) if int(found) == mode)
    if len(rows) < 4:
        raise ngspice.SimulationError(f"{source}: settling readings of mode {mode} are incomplete")
    steps, errors = np.array(rows).T
    return steps, errors


def sample_readings(log, source):
    """DAC tap differences of the eight codes, and the trip points at U of each mode."""
    taps = {int(node): float(volts) for node, volts in TAP.findall(log)}
    if sorted(taps) != [0, 4, 8, 12, 16, 20, 24, 28]:
        raise ngspice.SimulationError(f"{source}: ladder taps are incomplete")
    levels = np.array([taps[4 * code] - taps[28 - 4 * code] for code in range(model.CODES)])
    trips = {}
    for mode, comparator, volts in TRIP.findall(log):
        trips[(int(mode), int(comparator))] = float(volts)
    if len(trips) != 2 * model.COMPARATORS:
        raise ngspice.SimulationError(f"{source}: trip points are incomplete")
    at_u = {mode: np.array([trips[(mode, j)] for j in range(1, model.COMPARATORS + 1)]) for mode in (0, 1)}
    return levels, at_u


def ladder_noise(log, source):
    values = [float(value) for value in re.findall(r"^onoise_total\s*=\s*(\S+)", log, re.M)]
    if len(values) != 3:
        raise ngspice.SimulationError(f"{source}: ladder noise readings are incomplete")
    return max(values)


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------

def characterise(values, samples=SAMPLES, workers=4, noise=True):
    """Block runs of the corner; returns the logs by run and their CPU seconds in all.
    Without noise, only the runs that a DC input reads. Each run's CPU seconds
    go to block_cpu.json in the run folder."""
    decks = {name: prepare(values, name, name) for name in ("ota1_gain", "ota2_gain", "ota1_settling", "dac_levels")}
    decks["quantizer"] = prepare(values, "quantizer", "quantizer", settings=QUANTIZER_SETTINGS)
    if noise:
        for name in ("ota1_noise", "ota2_noise"):
            decks[name] = prepare(values, name, name)
        for mode, frequency in deck.MODES.items():
            path = values["folder"] / f"ladder_noise_{mode}.sp"
            path.write_text(LADDER_NOISE.format(header=values["header"], netlist=values["netlist"],
                                                band=frequency / (2 * model.OSR)))
            decks[f"ladder_noise_{mode}"] = path
    decks["sample_nominal"] = prepare(values, "quantizer_sample", "sample_nominal")
    for seed in range(1, samples + 1):
        decks[f"sample_{seed}"] = prepare(values, "quantizer_sample", f"sample_{seed}",
                                          header=sample_header(values, seed))

    # Long runs first, so that the pool ends together
    order = sorted(decks, key=lambda name: name not in ("quantizer", "dac_levels", "ota1_gain"))
    logs, cpu = run_all([decks[name] for name in order], workers)
    (values["folder"] / "block_cpu.json").write_text(json.dumps(dict(zip(order, cpu)), indent=1))
    return dict(zip(order, logs)), sum(cpu)


def loops(values, log, samples=SAMPLES, noise=True):
    """The model's loops of each mode, from the corner's block runs.

    Returns, for each mode, the nominal loop with the schematic trip points
    and DAC levels, the comparator samples that move only the trip points,
    the ladder samples that move both, and the noise figures. Without noise
    the loops are noiseless and no noise run is read.
    """
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27))
    quantizer = figures(log["quantizer"])
    levels_found = figures(log["dac_levels"])
    summer_gain = need(quantizer, "summer_gain", "quantizer")
    thresholds = np.array([need(quantizer, f"trip{j}_mv", "quantizer") for j in range(1, 8)]) / 1e3
    dac_levels = np.array([need(levels_found, f"level{k}_mv", "dac_levels") for k in range(8)]) / 1e3
    nominal_taps, nominal_u = sample_readings(log["sample_nominal"], "sample_nominal")
    drawn = [sample_readings(log[f"sample_{seed}"], f"sample_{seed}") for seed in range(1, samples + 1)]
    ladder_error = np.array([taps - nominal_taps for taps, _ in drawn])
    result = {}
    for mode, index in MODES.items():
        input_noise = second_noise = 0.0
        figures_uv = {}
        if noise:
            ota1_uv = need(figures(log["ota1_noise"]), f"{mode}_uv", "ota1_noise")
            ota2_uv = need(figures(log["ota2_noise"]), f"{mode}_uv", "ota2_noise")
            ladder_v = ladder_noise(log[f"ladder_noise_{mode}"], f"ladder_noise_{mode}")
            input_noise = np.sqrt(model.sampled_ktc(model.CS1, temperature)
                                  + model.white_equivalent(ota1_uv * 1e-6) + model.white_equivalent(ladder_v))
            second_noise = np.sqrt(model.sampled_ktc(model.CS2, temperature)
                                   + model.white_equivalent(ota2_uv * 1e-6))
            figures_uv = {"ota1_uv": ota1_uv, "ota2_uv": ota2_uv, "ladder_uv": 1e6 * ladder_v,
                          "input_rms_uv": 1e6 * float(input_noise)}

        # The gain walk ends at the swing that the gain rows hold, so the first
        # integrator clips there, although the OTA itself swings further.
        output, gain, extent = gain_table(log["ota1_gain"], index, "ota1_gain")
        steps, errors = settling_table(log["ota1_settling"], index, "ota1_settling")
        first = model.Integrator(output, gain, model.PARASITIC1, extent, steps, errors)
        output, gain, extent = gain_table(log["ota2_gain"], index, "ota2_gain")
        second_integrator = model.Integrator(output, gain, model.PARASITIC2, extent)

        # Quantizer trip points are read in fast mode; each mode's samples
        # move them by their own offset at U against the fast-mode nominal.
        offsets = np.array([(u[index] - nominal_u[0]) / summer_gain for _, u in drawn])
        mode_shift = (nominal_u[index] - nominal_u[0]) / summer_gain

        def loop(trips, levels):
            return model.Loop(np.atleast_2d(trips), np.atleast_2d(levels), first, second_integrator,
                              float(input_noise), float(second_noise))

        result[mode] = {"nominal": loop(thresholds + mode_shift, dac_levels),
                        "comparators": loop(thresholds + offsets, np.tile(dac_levels, (samples, 1))) if samples else None,
                        "ladder": loop(thresholds + offsets, dac_levels + ladder_error) if samples else None,
                        "noise": figures_uv,
                        "summer_gain": summer_gain}
    return result


# ---------------------------------------------------------------------------
# Nominal loops for the modulator bench
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="noiseless nominal model loops of a corner for a DC input")
    parser.add_argument("record", help="JSON file of the loops")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    values = deck.corner()
    log, cpu = characterise(values, samples=0, workers=options.workers, noise=False)
    found = loops(values, log, samples=0, noise=False)
    record = {mode: model.loop_record(found[mode]["nominal"]) for mode in MODES}
    record["cpu_s"] = cpu
    pathlib.Path(options.record).write_text(json.dumps(record))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"blocks: {failure}", file=sys.stderr)
        sys.exit(1)
