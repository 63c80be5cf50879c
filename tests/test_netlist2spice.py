"""Known-answer tests of the gate-level netlist conversion"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist2spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "routed_ctrl.v"


@pytest.fixture
def library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert path.is_file(), f"no kit cell library at {path}"
    return str(path)


def convert(text, library):
    spice, count = netlist2spice.convert(text, library, "routed_ctrl.v")
    return spice.splitlines(), count


def test_routed_netlist(library):
    print("netlist2spice: routed netlist with physical cells, escaped registers and port buffers")
    lines, count = convert(CASE.read_text(), library)
    assert count == 10
    assert ".subckt routed_ctrl vdd vss done clk rst_n count0 count1" in lines
    assert "xcount_q1__DFF_PN0_ net2 count_q0 rst_n vss vss vdd vdd count_q1 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xoutput1 count_q0 vss vss vdd vdd count0 sky130_fd_sc_hd__buf_1" in lines
    assert "xoutput3 count_q0 count_q1 vss vss vdd vdd done sky130_fd_sc_hd__and2_1" in lines


def test_physical_cells_keep_power_pins_only(library):
    print("netlist2spice: tap, decap and fill cells stay, tied to vdd and vss")
    lines, _ = convert(CASE.read_text(), library)
    assert "xTAP_TAPCELL_ROW_0_0 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert "xFILLER_0_3 vss vss vdd vdd sky130_fd_sc_hd__decap_4" in lines
    assert "xFILLER_0_7 vss vss vdd vdd sky130_fd_sc_hd__fill_1" in lines


def test_plain_names_are_unchanged(library):
    print("netlist2spice: a Yosys instance name and a dotted name map as before")
    text = CASE.read_text().replace(" _3_ ", " \\u1.inv ")
    lines, _ = convert(text, library)
    assert "xu1_inv count_q0 vss vss vdd vdd net1 sky130_fd_sc_hd__inv_1" in lines
    lines, _ = convert(CASE.read_text(), library)
    assert "x_3_ count_q0 vss vss vdd vdd net1 sky130_fd_sc_hd__inv_1" in lines


@pytest.mark.parametrize("old, new, message", [
    ("\\count_q[1]$_DFF_PN0_ ", "\\count_q0$_DFF_PN0_ ", "same SPICE name"),
    ("sky130_fd_sc_hd__decap_4", "sky130_ef_sc_hd__decap_12", "not kit cells"),
    (".D(\\count_q[0] ),", "", "leaves input D open"),
    ("endmodule", "", "no module"),
])
def test_garbled_netlists_fail(library, old, new, message):
    print(f"netlist2spice: a garbled netlist fails ({message})")
    text = CASE.read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        convert(text.replace(old, new), library)
