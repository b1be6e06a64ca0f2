# ---------------------------------------------------------------------------
# test_blocks.py
# Readings of the model's block runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from agrelta import blocks, ngspice


def gain_log(mode_gains):
    lines = []
    for mode, gains in mode_gains.items():
        for stage in (0, 1):
            for index, gain in enumerate(gains):
                vout = -0.3 + 0.1 * index
                lines.append(f"mode {mode} stage {stage} clock {7 + 2 * index}: vout {vout:.4f} vin 1e-4 "
                             f"gain {gain + stage:.3f} dB")
    return "\n".join(lines)


def sample_log(offset=0.0, taps=True, trips=True):
    lines = []
    if taps:
        lines += [f"tap {node} {0.4 + node / 28:.6f}" for node in range(0, 29, 4)]
    if trips:
        lines += [f"trip mode {mode} comparator {j} {(j - 4) / 16 + offset:.6f}" for mode in (0, 1) for j in range(1, 8)]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

def test_gain_table_takes_the_lower_stage_and_mid_steps():
    output, gain, extent = blocks.gain_table(gain_log({0: [60, 62, 64, 66, 64, 62, 60]}), 0, "test")
    assert extent == pytest.approx(0.3)
    assert np.allclose(20 * np.log10(gain), [60, 62, 64, 66, 64, 62, 60])
    assert output[0] == pytest.approx(-0.3)
    assert output[1] == pytest.approx(-0.25)


def test_gain_table_of_the_other_mode_is_its_own():
    text = gain_log({0: [60, 60, 60, 60], 1: [50, 51, 52, 53]})
    _, gain, _ = blocks.gain_table(text, 1, "test")
    assert 20 * np.log10(gain[0]) == pytest.approx(50)


def test_missing_gain_mode_fails():
    with pytest.raises(ngspice.SimulationError, match="incomplete"):
        blocks.gain_table(gain_log({0: [60, 61, 62, 63]}), 1, "test")


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

def test_sample_levels_are_tap_differences():
    levels, trips = blocks.sample_readings(sample_log(), "test")
    assert levels[0] == pytest.approx(-1.0, abs=1e-6)
    assert levels[7] == pytest.approx(1.0, abs=1e-6)
    assert np.allclose(np.diff(levels), 2 / 7, atol=1e-5)
    assert trips[0][0] == pytest.approx(-3 / 16)


@pytest.mark.parametrize("missing", ["taps", "trips"])
def test_incomplete_sample_fails(missing):
    with pytest.raises(ngspice.SimulationError, match="incomplete"):
        blocks.sample_readings(sample_log(**{missing: False}), "test")


# ---------------------------------------------------------------------------
# Figures and headers
# ---------------------------------------------------------------------------

def test_figures_take_numbers_only():
    found = blocks.figures("fast_uv = 11.5\nlow_power_uv = 10.25\nnote = text\n")
    assert found == {"fast_uv": 11.5, "low_power_uv": 10.25}
    with pytest.raises(ngspice.SimulationError, match="printed no summer_gain"):
        blocks.need(found, "summer_gain", "quantizer")


def test_failure_lines_and_paused_transients():
    assert blocks.FAILURE.search("error: no reading at clock 7")
    assert blocks.FAILURE.search("Error: unknown subckt ota9")
    assert not blocks.FAILURE.search("tran simulation interrupted\ntrip_error_mv = 0.4\n"
                                     "settling mode 0 step 0.1 error 1e-7")


def test_sample_header_turns_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    path = blocks.sample_header({"header": header, "folder": tmp_path}, 17)
    text = path.read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17" in text


def test_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(ngspice.SimulationError, match="mismatch switch"):
        blocks.sample_header({"header": header, "folder": tmp_path}, 3)


# ---------------------------------------------------------------------------
# Deck copies
# ---------------------------------------------------------------------------

def copy_values(tmp_path, monkeypatch, control):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "bench.sp").write_text("* bench: title\n.include ../spice/ladder.spice\n.control\n" + control + ".endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ladder a b\n.ends\n")
    monkeypatch.setattr(blocks, "BENCHES", benches)
    return {"netlist": str(netlist), "header": str(tmp_path / "header.spice"), "folder": tmp_path}


def test_prepare_sets_a_control_variable(tmp_path, monkeypatch):
    values = copy_values(tmp_path, monkeypatch, "set common_modes = ( 1 2 3 )\nforeach b $common_modes\nend\n")
    text = blocks.prepare(values, "bench", "copy", settings={"common_modes": "( 1 )"}).read_text()
    assert "set common_modes = ( 1 )\n" in text
    assert "( 1 2 3 )" not in text
    assert text.startswith("* bench: title\n.include")
    assert "ladder.spice" not in text


def test_prepare_fails_without_the_variable(tmp_path, monkeypatch):
    values = copy_values(tmp_path, monkeypatch, "echo nothing\n")
    with pytest.raises(ngspice.SimulationError):
        blocks.prepare(values, "bench", "copy", settings={"common_modes": "( 1 )"})
