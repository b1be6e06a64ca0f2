# ---------------------------------------------------------------------------
# flow.py
# Stock OpenROAD flow of the tap decoder
# ---------------------------------------------------------------------------
# LVS is left out, because the flow's own `make lvs` stops as installed in
# KLayout's reading of the merged CDL (a pin count mismatch).
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT      = pathlib.Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "flow" / "config.mk"
STA       = ROOT / "flow" / "sta.tcl"
WORK      = ROOT / "build" / "flow"
STAGE     = pathlib.PurePath("sky130hd", "tap_decoder", "base")
CORNERS   = ("slow", "fast")
TIMEOUT   = 1800
FLOW_DIRS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def routing_markers(text):
    """Markers in a detailed router DRC report; each has a type and a box."""
    types = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox\s*=", text, re.MULTILINE))
    if types != boxes:
        raise FlowError(f"DRC report has {types} violation types but {boxes} boxes")
    if types == 0 and text.strip():
        raise FlowError("DRC report holds text but no violation")
    return types


def antenna_markers(text):
    """Net and pin violations of the last antenna check in a route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


def worst_slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        raise FlowError(f"timing log is not of the {corner} corner")
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.MULTILINE):
        if kind in found:
            raise FlowError(f"timing log of {corner} gives two {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"timing log of {corner}: unparsed slack '{value}'") from None
    if set(found) != {"max", "min"}:
        raise FlowError(f"timing log of {corner} lacks a worst slack")
    for kind, value in found.items():
        if not abs(value) < 1e6:
            raise FlowError(f"timing log of {corner}: {kind} slack {value} is unconstrained")
    return found["max"], found["min"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def make(flow_home, *arguments, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"PROJECT_ROOT={ROOT}", *arguments]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(arguments) or 'flow'} failed, see {log}")


def report(kind, name):
    path = WORK / kind / STAGE / name
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(flow_home):
    for name in FLOW_DIRS:
        shutil.rmtree(WORK / name, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    make(flow_home, log=WORK / "flow.log")
    for corner in CORNERS:
        make(flow_home, "run", f"RUN_SCRIPT={STA}", f"RUN_LOG_NAME_STEM=7_sta_{corner}",
             f"STA_CORNER={corner}", log=WORK / f"sta_{corner}.log")

    nets, pins = antenna_markers(report("logs", "5_2_route.log"))
    figures = {"violations": routing_markers(report("reports", "5_route_drc.rpt")) + nets + pins}
    for corner in CORNERS:
        setup, hold = worst_slacks(report("logs", f"7_sta_{corner}.log"), corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the stock flow", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        figures = run(flow_home)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
