# ==============================================================================
# test_headroom.py -- device matching and sampling of the headroom bench
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402

SCHEMATIC = """
.subckt blk vdd vss a b
XMT  tail bp   vdd  vdd  sg13_lv_pmos w=40u l=0.5u ng=20  ; tail
XMS  d1   g    vss  vss  sg13_lv_nmos w=8u  l=1u   ng=2
XSW  d1   en   out  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XR   a    b    vss       rppd         w=1u  l=5u   b=0
.ends blk
"""

# As layout/reduce.py writes it: first-finger names, channel ends swapped, metres.
EXTRACTED = """
.subckt blk vdd vss a b
X7 vdd bp tail vdd sg13_lv_pmos w=4e-05 l=5e-07 ng=20
X12 d1 g vss vss sg13_lv_nmos w=8e-06
+ l=1u ng=2
X30 out en d1 vss sg13_lv_nmos w=1e-06 l=0.13u ng=1
.ends blk
"""


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_devices_are_found_by_their_nets_in_the_extraction():
    found = dict(headroom.probes(SCHEMATIC, EXTRACTED, "xint", "blk", {"XSW": "switch"}))
    assert found == {"XMT": "@n.xdut.xint.x7.nsg13_lv_pmos[vsat]",
                     "XMS": "@n.xdut.xint.x12.nsg13_lv_nmos[vsat]"}


def test_a_schematic_cell_keeps_its_names():
    found = dict(headroom.probes(SCHEMATIC, SCHEMATIC, "xsq", "blk", {}))
    assert found["XSW"] == "@n.xdut.xsq.xsw.nsg13_lv_nmos[vsat]"
    assert len(found) == 3


def test_a_device_with_another_gate_is_no_match():
    moved = EXTRACTED.replace("X12 d1 g vss", "X12 d1 h vss")
    with pytest.raises(headroom.BenchError, match="XMS"):
        headroom.probes(SCHEMATIC, moved, "xint", "blk", {"XSW": "switch"})


def test_a_device_with_another_length_is_no_match():
    longer = EXTRACTED.replace("l=5e-07", "l=1e-06")
    with pytest.raises(headroom.BenchError, match="XMT"):
        headroom.probes(SCHEMATIC, longer, "xint", "blk", {"XSW": "switch"})


def test_an_exempt_device_must_exist():
    with pytest.raises(headroom.BenchError, match="XGONE"):
        headroom.probes(SCHEMATIC, SCHEMATIC, "xint", "blk", {"XGONE": "switch"})


def test_a_missing_subcircuit_fails():
    with pytest.raises(headroom.BenchError, match="no subcircuit"):
        headroom.subckt_devices(SCHEMATIC, "other")


def test_every_exempt_device_is_in_its_schematic():
    for cell, exempt in headroom.EXEMPT.items():
        devices = headroom.subckt_devices((ROOT / "ip" / f"{cell}.spice").read_text(), cell)
        assert set(exempt) <= set(devices), cell
    for cell, limiting in headroom.LIMITING.items():
        devices = headroom.subckt_devices((ROOT / "ip" / f"{cell}.spice").read_text(), cell)
        assert limiting <= set(devices), cell


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def test_crossings_interpolate_and_keep_their_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert headroom.crossings(times, values, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert headroom.crossings(times, values, 0.25, rising=False) == pytest.approx([1.75])


def test_at_interpolates_and_refuses_outside():
    assert headroom.at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(headroom.BenchError):
        headroom.at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_edge_near_wants_exactly_one():
    assert headroom.edge_near([1e-9, 50e-9], 2e-9) == 1e-9
    with pytest.raises(headroom.BenchError):
        headroom.edge_near([1e-9, 50e-9], 25e-9)
    with pytest.raises(headroom.BenchError):
        headroom.edge_near([1e-9, 2e-9], 1.5e-9)


def square(times, spans, vdd):
    return [vdd if any(a <= t < b for a, b in spans) else 0.0 for t in times]


def sequencer_waves(vdd=1.2):
    """win high 15 to 20 ns into each symbol, dump low 10 to 25 ns, 10 ps grid."""
    times = [k * 10e-12 for k in range(30001)]
    starts = [headroom.SYMBOL_T0 + k * headroom.SYMBOL_PERIOD for k in range(8)]
    win = square(times, [(s + 15e-9, s + 20e-9) for s in starts], vdd)
    dump = [vdd - v for v in square(times, [(s + 10e-9, s + 25e-9) for s in starts], vdd)]
    return times, win, dump


def test_states_are_read_at_the_window_closings_and_in_dump():
    times, win, dump = sequencer_waves()
    instants = headroom.sample_times(times, win, dump, 1.2)
    one_close = headroom.SYMBOL_T0 + 5 * headroom.SYMBOL_PERIOD + 20e-9
    assert instants["one"] == pytest.approx([one_close - 0.3e-9, one_close + 2e-9], abs=20e-12)
    assert instants["zero"][0] == pytest.approx(one_close - 40e-9 - 0.3e-9, abs=20e-12)
    assert instants["zero"][2] == pytest.approx(one_close + 40e-9 - 0.3e-9, abs=20e-12)
    assert instants["reset"] == pytest.approx([one_close + 5e-9 + 20e-9], abs=20e-12)


def test_states_fail_without_a_window():
    times, win, dump = sequencer_waves()
    with pytest.raises(headroom.BenchError):
        headroom.sample_times(times, [0.0] * len(times), dump, 1.2)


def test_read_table_refuses_garbled_or_missing_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 2\n1e-9 3 4\n")
    assert headroom.read_table(good, 2) == [[0.0, 1e-9], [1.0, 3.0], [2.0, 4.0]]
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1e-9 3\n")
    with pytest.raises(headroom.BenchError):
        headroom.read_table(short, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 2\n1e-9 x 4\n")
    with pytest.raises(headroom.BenchError):
        headroom.read_table(garbled, 2)
    with pytest.raises(headroom.BenchError):
        headroom.read_table(tmp_path / "none.dat", 2)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_least_picks_the_smaller_in_either_order():
    assert headroom.least({"a": 0.08, "b": 0.03}) == (0.03, "b")
    assert headroom.least({"b": 0.03, "a": 0.08}) == (0.03, "b")
    assert headroom.least({"a": -0.02, "b": 0.01}) == (-0.02, "a")
    with pytest.raises(headroom.BenchError):
        headroom.least({"a": math.nan})
    with pytest.raises(headroom.BenchError):
        headroom.least({})


def test_limiting_devices_count_in_reset_alone():
    pair = "dewrx_preamp XM3"
    tail = "dewrx_preamp XM2"
    states = {"reset": {pair: 0.10, tail: 0.09}, "one": {pair: -0.2, tail: 0.07}, "zero": {pair: -0.1, tail: 0.06}}
    lines, table = headroom.report(states)
    assert "one_margin_mv = 70.00" in lines
    assert "zero_margin_mv = 60.00" in lines
    assert "reset_margin_mv = 90.00" in lines
    assert "min_margin_mv = 60.00" in lines
    assert any(line.startswith(pair) and "-200.00" in line for line in table)


def test_the_worst_state_sets_the_least_margin_in_either_order():
    device = "dewrx_integrator XMK1"
    first = {"reset": {device: 0.02}, "one": {device: 0.09}, "zero": {device: 0.08}}
    second = {"reset": {device: 0.09}, "one": {device: 0.08}, "zero": {device: 0.02}}
    assert "min_margin_mv = 20.00" in headroom.report(first)[0]
    assert "min_margin_mv = 20.00" in headroom.report(second)[0]
