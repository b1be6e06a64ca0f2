# ---------------------------------------------------------------------------
# ngspice.py
# Batch ngspice runs and their data files
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import time

import numpy as np

ERROR_PATTERN = re.compile(r"(?im)^.*(error|simulation interrupted|timestep too small|could not find).*$")


class SimulationError(RuntimeError):
    pass


def start(deck, log):
    """Start one single-threaded ngspice batch run; the caller waits for it."""
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                               cwd=os.path.dirname(str(deck)) or ".")
    process.log_handle = handle
    process.started = time.time()
    return process


def start_command(arguments, log, folder):
    """Start a helper command beside the ngspice runs; wait() takes it too."""
    handle = open(log, "w")
    process = subprocess.Popen(arguments, stdout=handle, stderr=subprocess.STDOUT, cwd=str(folder))
    process.log_handle = handle
    process.started = time.time()
    return process


def wait(processes):
    """Wait for every run; return CPU seconds by pid, and raise on any failed run."""
    cpu = {}
    pending = {process.pid: process for process in processes}
    while pending:
        pid, status, usage = os.wait4(-1, 0)
        process = pending.pop(pid, None)
        if process is None:
            continue
        process.log_handle.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[pid] = usage.ru_utime + usage.ru_stime
    for process in processes:
        text = open(process.log_handle.name, errors="replace").read()
        found = ERROR_PATTERN.search(text)
        if process.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {process.returncode}"
            raise SimulationError(f"{process.log_handle.name}: {reason}")
    return cpu


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: no data or a garbled header")
    return {name: rows[:, index] for index, name in enumerate(names)}
