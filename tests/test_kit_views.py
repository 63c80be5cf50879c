"""Tests of the block views with extracted kit cells"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import kit_views  # noqa: E402


def test_kit_cells_of_a_netlist():
    print("kit_views: cells read past comments, parameters and continuation lines, each once")
    text = "\n".join([
        "* a21oi_4 in a comment: sky130_fd_sc_hd__a21oi_4",
        ".subckt top a y vdd vss",
        "x1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1 $ sky130_fd_sc_hd__buf_2 in a remark",
        "x2 n1 a vss vss vdd vdd",
        "+ y sky130_fd_sc_hd__nand2_1",
        "x3 a y vss sky130_fd_pr__res_high_po w=0.35 l=14",
        "x4 y vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1",
        ".ends top",
    ])
    assert kit_views.kit_cells(text) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]


def test_view_puts_extracted_cells_first(tmp_path):
    print("kit_views: the extracted cell comes ahead of the block")
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    block = tmp_path / "top.spice"
    block.write_text(".subckt top a y vdd vss\nx1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends top\n")
    text, cells = kit_views.view(block, tmp_path)
    assert cells == ["sky130_fd_sc_hd__inv_1"]
    assert text.index(".subckt sky130_fd_sc_hd__inv_1") < text.index(".subckt top")


def test_view_without_an_extracted_cell_fails(tmp_path):
    print("kit_views: a kit cell with no extracted netlist stops the view")
    block = tmp_path / "top.spice"
    block.write_text(".subckt top a y vdd vss\nx1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends top\n")
    with pytest.raises(SystemExit):
        kit_views.view(block, tmp_path)


def test_every_kit_cell_of_the_channel_is_extracted():
    print("kit_views: the kit cells in the blocks, the logic and the benches are the extracted entries")
    config = tomllib.loads((ROOT / "signoff" / "nepramp.toml").read_text())
    extracted = {cell["name"] for cell in config.get("cell", []) if cell.get("parasitics") == "c"}
    logic = ROOT / "build" / "ctrl" / "nepramp_ctrl.spice"
    assert logic.is_file(), "make ctrl builds the logic's netlist"
    sources = [logic, *(ROOT / "circuits").glob("*.spice"), *(ROOT / "benches").glob("*.sp"),
               *(ROOT / "benches").glob("*.spice")]
    used = set()
    for source in sources:
        used |= set(kit_views.kit_cells(source.read_text()))
    assert used, "no kit cell found"
    assert sorted(used - extracted) == []
    assert sorted(extracted - used) == []
