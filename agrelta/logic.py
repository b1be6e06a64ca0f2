# ---------------------------------------------------------------------------
# logic.py
# Tap decoder bench in Icarus
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tap_decoder.sv", ROOT / "tests" / "logic" / "tap_decoder_tb.sv"]
FIGURES = ("failures", "unknown_after_reset")
TIMEOUT = 300


class BenchError(RuntimeError):
    pass


def read_figures(log):
    """The bench's figures by name; each must be printed exactly once."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE):
        if name in FIGURES:
            if name in figures:
                raise BenchError(f"{name} is printed twice")
            figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"bench log lacks {', '.join(missing)}")
    return figures


def run(work, sources=SOURCES):
    """Compile and run the bench in work; return its figures."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            raise BenchError(f"{name} is not on the path")

    work.mkdir(parents=True, exist_ok=True)
    image = work / "tap_decoder_tb.vvp"
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT, cwd=work)
    (work / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return read_figures(ran.stdout)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    try:
        figures = run(work)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
