# ---------------------------------------------------------------------------
# test_transistor_liberty.py
# Liberty areas replaced by MOSFET counts
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

TOOL = pathlib.Path(__file__).resolve().parents[2] / "tools" / "transistor_liberty.py"
SPEC = importlib.util.spec_from_file_location("transistor_liberty", TOOL)
transistor_liberty = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(transistor_liberty)

KIT = """\
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt cell_tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt cell_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B net VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 net A Y VNB sky130_fd_pr__special_nfet_01v8 w=650000u l=150000u
.ends
"""

LIBERTY = """\
library ("kit") {
    cell ("cell_nand") {
        area : 3.7536;
        cell_rise ("delay_template") { }
    }
    cell ("cell_inv") {
        area : 3.7536;
    }
    cell ("cell_tie") {
        area : 3.7536;
    }
}
"""


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return path


def test_counts_only_mosfets(kit):
    counts = transistor_liberty.transistor_counts(kit)
    assert counts == {"cell_inv": 2, "cell_tie": 0, "cell_nand": 4}


def test_areas_become_counts_in_their_own_cells(kit):
    text, replaced = transistor_liberty.rewrite(LIBERTY, transistor_liberty.transistor_counts(kit))
    areas = [line.split(":")[1].strip() for line in text.splitlines() if "area" in line]
    assert areas == ["4;", "2;", "0;"]
    assert replaced == {"cell_inv", "cell_tie", "cell_nand"}
    assert "cell_rise" in text


def test_cell_missing_from_the_kit_fails(kit):
    with pytest.raises(SystemExit):
        transistor_liberty.rewrite(LIBERTY.replace("cell_tie", "cell_other"),
                                   transistor_liberty.transistor_counts(kit))


def test_empty_kit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        transistor_liberty.transistor_counts(empty)


def test_cell_without_area_fails(kit, tmp_path, monkeypatch):
    liberty = tmp_path / "kit.lib"
    liberty.write_text(LIBERTY.replace("        area : 3.7536;\n    }\n    cell (\"cell_tie\")",
                                       "    }\n    cell (\"cell_tie\")", 1))
    monkeypatch.setattr("sys.argv", ["transistor_liberty.py", str(liberty), str(kit),
                                     str(tmp_path / "out.lib")])
    with pytest.raises(SystemExit):
        transistor_liberty.main()
    assert not (tmp_path / "out.lib").exists()
