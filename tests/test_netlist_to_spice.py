# ==============================================================================
# test_netlist_to_spice.py -- known-answer tests of the netlist converter
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import netlist_to_spice as converter  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = ["vdd", "vss", "clk", "q"]


@pytest.fixture(scope="module")
def cells():
    return converter.read_cells(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / converter.KIT_CELLS)


@pytest.fixture(scope="module")
def tiny():
    return (CASES / "seq_tiny.v").read_text()


def convert(text, cells, ports=PORTS):
    return converter.convert(text, cells, ports, title="seq_tiny.spice")


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_kit_pin_order(cells):
    assert cells["sg13g2_dfrbp_1"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


def test_tiny_netlist(cells, tiny):
    assert convert(tiny, cells) == (CASES / "seq_tiny.spice").read_text()


def test_port_order_follows_the_request(cells, tiny):
    text = convert(tiny, cells, ["clk", "q", "vss", "vdd"])
    assert ".subckt seq_tiny clk q vss vdd\n" in text


def test_command_line(tmp_path, cells):
    output = tmp_path / "seq_tiny.spice"
    assert converter.main([str(CASES / "seq_tiny.v"), str(output), "--ports", " ".join(PORTS)]) == 0
    assert output.read_text() == (CASES / "seq_tiny.spice").read_text()


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_missing_cell(cells, tiny):
    with pytest.raises(converter.NetlistError, match="not in the kit"):
        convert(tiny.replace("sg13g2_inv_1", "sg13g2_inv_3"), cells)


@pytest.mark.parametrize("old, new", [
    (".A(\\state[0] ));", ".A(\\state[0] );"),                  # unbalanced parenthesis
    ("    .D(next),\n", "    .D(next)\n"),                      # missing comma
    (" sg13g2_tiehi _2_ (.L_HI(one));", " sg13g2_tiehi _2_ (.L_HI(one))"),
    (" wire next;", " wire [1:0] next;"),                       # bus
    (" wire one;", " wire one;\n assign q = one;"),
    (".L_HI(one)", ".L_HI(1'b1)"),                              # constant
    (".RESET_B(one)", ".RESET_B(onw)"),                         # undeclared net
    ("    .D(next),\n", ""),                                    # unconnected input
    (".Y(next)", ".Z(next)"),                                   # pin the cell lacks
    ("endmodule", ""),
    (" output q;", " output q;\n output r;"),
])
def test_garbled_netlist(cells, tiny, old, new):
    assert old in tiny
    with pytest.raises(converter.NetlistError):
        convert(tiny.replace(old, new), cells)


def test_ports_must_match(cells, tiny):
    with pytest.raises(converter.NetlistError, match="ports"):
        convert(tiny, cells, ["vdd", "vss", "clk"])


def test_case_folding_collision(cells, tiny):
    text = tiny.replace(" wire one;", " wire one;\n wire NEXT;").replace(".L_HI(one)", ".L_HI(NEXT)")
    text = text.replace(".RESET_B(one)", ".RESET_B(NEXT)")
    with pytest.raises(converter.NetlistError, match="both become"):
        convert(text, cells)


def test_failure_writes_nothing(tmp_path):
    netlist = tmp_path / "bad.v"
    netlist.write_text((CASES / "seq_tiny.v").read_text().replace("sg13g2_buf_1", "sg13g2_buf_3"))
    output = tmp_path / "bad.spice"
    assert converter.main([str(netlist), str(output), "--ports", " ".join(PORTS)]) == 1
    assert not output.exists()
