# ---------------------------------------------------------------------------
# test_tap_decoder.py
# Tap decoder bench in Icarus, RTL and gate netlist
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT     = pathlib.Path(__file__).resolve().parents[2]
BENCH    = ROOT / "tests" / "logic" / "tap_decoder_tb.sv"
RTL      = ROOT / "rtl" / "tap_decoder.sv"
NETLIST  = ROOT / "build" / "logic" / "tap_decoder.v"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS    = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TIMEOUT  = 300

FIGURES = ("checks", "failures", "unknown_after_reset")

# Each entry plants one slip in a copy of the RTL
FAULTS = {
    "register on the falling edge":  ("posedge CLK", "negedge CLK"),
    "reset does not clear":          ("DOUT <= '0;", "DOUT <= DOUT;"),
    "bubble gives a second select":  ("& ~level[k + 1] & upper_clear", "& upper_clear"),
    "select one tap low":            ("level[k - 1] & level[k] & ~level[k + 1]",
                                      "level[k] & level[k + 1] & ~level[k + 2]"),
    "code one level low":            ("code |= 3'(k);", "code |= 3'(k - 1);"),
    "synchroniser of one stage":     ("RST_SYNC_N  = reset_stage[1];", "RST_SYNC_N  = reset_stage[0];"),
    "reset leaves RST_SYNC_N high":  ("reset_stage <= '0;", "reset_stage <= '1;"),
    "HOLD released with RST_SYNC_N": ("HOLD_SYNC_N = reset_stage[3];", "HOLD_SYNC_N = reset_stage[1];"),
    "HOLD released one edge early":  ("HOLD_SYNC_N = reset_stage[3];", "HOLD_SYNC_N = reset_stage[2];"),
    "DOUT cleared by RST_N":         ("negedge HOLD_SYNC_N) begin\n        if (!HOLD_SYNC_N)",
                                      "negedge RST_N) begin\n        if (!RST_N)"),
    "DOUT cleared by RST_SYNC_N":    ("negedge HOLD_SYNC_N) begin\n        if (!HOLD_SYNC_N)",
                                      "negedge RST_SYNC_N) begin\n        if (!RST_SYNC_N)"),
}


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the path")
    return path


def simulate(sources, work, defines=()):
    image = work / "bench.vvp"
    command = [tool("iverilog"), "-g2012", *defines, "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT, cwd=work)
    if ran.returncode != 0:
        pytest.fail(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return read_log(ran.stdout)


def read_log(log):
    figures = {name: int(value) for name, value in
               re.findall(r"^(\w+) = (\d+)$", log, re.MULTILINE) if name in FIGURES}
    if set(figures) != set(FIGURES):
        raise ValueError(f"bench log lacks {sorted(set(FIGURES) - set(figures))}")
    vectors = [(int(pattern, 2), int(select, 2), int(code)) for pattern, select, code in
               re.findall(r"^vector ([01]{7}) ([01]{8}) ([0-7])$", log, re.MULTILINE)]
    return figures, vectors


# ---------------------------------------------------------------------------
# Truth table, checked apart from the bench's own reference
# ---------------------------------------------------------------------------

def table_errors(vectors):
    errors = []
    patterns = sorted(pattern for pattern, _, _ in vectors)
    if patterns != list(range(128)):
        errors.append(f"{len(set(patterns))} of 128 patterns with known outputs")

    for pattern, select, code in vectors:
        ones = bin(pattern).count("1")
        if bin(select).count("1") > 1:
            errors.append(f"T={pattern:07b}: selects {select:08b}")
        if pattern == (1 << ones) - 1 and select != 1 << ones:
            errors.append(f"T={pattern:07b}: thermometer {ones} selects {select:08b}")
        if 1 << code != select:
            errors.append(f"T={pattern:07b}: DOUT {code} with select {select:08b}")
    return errors


def select_rule(pattern):
    level = [1] + [(pattern >> bit) & 1 for bit in range(7)] + [0]
    for k in range(7, 0, -1):
        if level[k] and level[k - 1]:
            return 1 << k
    return 1


def test_table_check_catches_each_kind_of_error():
    good = [(pattern, select_rule(pattern), select_rule(pattern).bit_length() - 1)
            for pattern in range(128)]
    assert table_errors(good) == []

    def altered(pattern, select, code):
        return [(pattern, select, code) if row[0] == pattern else row for row in good]

    assert table_errors(good[:-1])
    assert table_errors(altered(0b0000011, 0b00001100, 2))
    assert table_errors(altered(0b0000011, 0b00000010, 1))
    assert table_errors(altered(0b0000011, 0b00000100, 1))
    assert table_errors(altered(0b0000011, 0b00000100, 3))
    assert table_errors(altered(0b0000101, 0b00000000, 0))
    assert table_errors(altered(0b1111111, 0b10000000, 6))


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        read_log("checks = 12\nfailures = 0\n")


# ---------------------------------------------------------------------------
# RTL
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rtl_run(tmp_path_factory):
    return simulate([RTL, BENCH], tmp_path_factory.mktemp("rtl"))


def test_rtl_passes_the_bench(rtl_run):
    figures, vectors = rtl_run
    assert figures["failures"] == 0
    assert figures["unknown_after_reset"] == 0
    assert figures["checks"] >= 7 * 128


def test_rtl_truth_table(rtl_run):
    _, vectors = rtl_run
    assert table_errors(vectors) == []


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_planted_fault(fault, tmp_path):
    original, planted = FAULTS[fault]
    text = RTL.read_text()
    assert original in text, f"fault '{fault}' no longer applies to the RTL"
    copy = tmp_path / "tap_decoder.sv"
    copy.write_text(f"// Deliberate test bug: {fault}. This copy exists only to test the bench.\n"
                    + text.replace(original, planted))

    figures, _ = simulate([copy, BENCH], tmp_path)
    assert figures["failures"] + figures["unknown_after_reset"] > 0


# ---------------------------------------------------------------------------
# Gate netlist with the kit's cell models
# ---------------------------------------------------------------------------

def test_gate_netlist_passes_the_bench(tmp_path):
    built = subprocess.run(["make", "-f", "mk/logic.mk", str(NETLIST.relative_to(ROOT))],
                           cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    if built.returncode != 0:
        pytest.fail(f"netlist build failed:\n{built.stdout}{built.stderr}")

    models = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    figures, vectors = simulate([*models, NETLIST, BENCH], tmp_path, defines)
    assert figures["failures"] == 0
    assert figures["unknown_after_reset"] == 0
    assert table_errors(vectors) == []
