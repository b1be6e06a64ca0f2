# ---------------------------------------------------------------------------
# test_logic.py
# Logic bench command and its log reader
# ---------------------------------------------------------------------------
import pytest

from agrelta import logic

LOG = """\
vector 0000000 00000001 0
checks = 16400
failures = 3
unknown_after_reset = 2
"""


def test_figures_are_read():
    assert logic.read_figures(LOG) == {"failures": 3, "unknown_after_reset": 2}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figures("checks = 12\nfailures = 0\n")


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figures("failures = none\nunknown_after_reset = 0\n")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figures(LOG + "failures = 0\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path / "work")


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (;\nendmodule\n")
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path / "work", [broken])


def test_command_exits_non_zero_without_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out
