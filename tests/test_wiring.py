# ==============================================================================
# test_wiring.py -- extracted wiring of the held outputs
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wiring  # noqa: E402

EXTRACTED = """
.subckt dewrx_squarer vdd vss in_p in_n out_p out_n bp bn
Cw0 out_p vss 9f
.ends dewrx_squarer
.subckt dewrx_integrator vdd vss in_p in_n out_p out_n win dump bp bn
X64 out_n vss cap_cmim l=8u w=4u
Cw0 out_p vss 30f
Cw1 out_p win 1.5e-15
Cw2 out_n vss 28f
Cw3 out_p out_n 2f
Cw4 bn d1 1.6e-15
.ends dewrx_integrator
"""


def test_each_output_sums_its_own_capacitors():
    totals = wiring.wiring(EXTRACTED)
    assert totals["out_p"] == pytest.approx(33.5e-15)
    assert totals["out_n"] == pytest.approx(30e-15)


def test_mismatch_is_against_the_smaller_in_either_order():
    assert wiring.mismatch_pct(33.5, 30.0) == pytest.approx(100 * 3.5 / 30)
    assert wiring.mismatch_pct(30.0, 33.5) == pytest.approx(100 * 3.5 / 30)
    assert wiring.mismatch_pct(30.0, 30.0) == 0


def test_a_schematic_is_no_extraction():
    schematic = (ROOT / "ip" / "dewrx_integrator.spice").read_text()
    with pytest.raises(wiring.WiringError, match="not an extraction"):
        wiring.wiring(schematic)


def test_a_missing_cell_or_garbled_value_fails():
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.wiring(EXTRACTED.replace("dewrx_integrator", "other"))
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.wiring(EXTRACTED.replace("28f", "28q"))
    with pytest.raises(wiring.WiringError, match="no wiring capacitance on out_n"):
        wiring.wiring(EXTRACTED.replace("Cw2 out_n vss 28f", "").replace("Cw3 out_p out_n 2f", ""))


def test_main_fails_without_a_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wiring.main() == 1
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert wiring.main() == 0
