# ==============================================================================
# test_loops.py -- known-answer tests of the loop-gain measurement
# ==============================================================================
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loops  # noqa: E402


def sweep(ratio, start=1e3, stop=1e11, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    freqs = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    return freqs, [ratio(f) for f in freqs]


# ------------------------------------------------------------------------------
# Return ratio
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gain, source, load", [(-40, 2e3, 1e5), (-3, 5e4, 2e3), (-100, 1e3 - 5e2j, 1e3 - 8e3j)])
def test_double_injection_recovers_the_return_ratio(gain, source, load):
    # Driver H * v_gates behind Zs, gates ZL to ground: T = -H ZL / (Zs + ZL).
    tv = -gain + source / load
    ti = (1 - gain) * load / source
    assert loops.return_ratio(tv, ti) == pytest.approx(-gain * load / (source + load))


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
def test_single_pole_margin():
    freqs, ratios = sweep(lambda f: 1000 / (1 + 1j * f / 1e6))
    crossing, margin = loops.phase_margin(freqs, ratios)
    assert crossing == pytest.approx(1e9, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.3)


def test_two_pole_margin_at_45_degrees():
    # Unity gain lands on the second pole, so the margin is 45 degrees.
    second = 1e8
    first = math.sqrt(2) * second / 1e5
    freqs, ratios = sweep(lambda f: 1e5 / ((1 + 1j * f / first) * (1 + 1j * f / second)))
    crossing, margin = loops.phase_margin(freqs, ratios)
    assert crossing == pytest.approx(second, rel=0.02)
    assert margin == pytest.approx(45.0, abs=0.5)


def test_three_pole_margin_goes_negative():
    pole = 1e6
    freqs, ratios = sweep(lambda f: 1000 / (1 + 1j * f / pole) ** 3)
    crossing, margin = loops.phase_margin(freqs, ratios)
    # |T| = 1 where (f / pole)^2 + 1 = 100, phase -3 atan(sqrt(99))
    assert crossing == pytest.approx(pole * math.sqrt(99), rel=0.02)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.5)


def test_positive_feedback_fails():
    freqs, ratios = sweep(lambda f: -1000 / (1 + 1j * f / 1e6))
    with pytest.raises(loops.LoopError):
        loops.phase_margin(freqs, ratios)


def test_no_loop_fails():
    freqs, ratios = sweep(lambda f: 0.5 / (1 + 1j * f / 1e6))
    with pytest.raises(loops.LoopError):
        loops.phase_margin(freqs, ratios)


def test_no_crossing_fails():
    freqs, ratios = sweep(lambda f: 1000 / (1 + 1j * f / 1e6), stop=1e8)
    with pytest.raises(loops.LoopError):
        loops.phase_margin(freqs, ratios)


def test_least_margin_either_order():
    for margins in ([("a", 1e8, 62.0), ("b", 2e8, 47.5)], [("b", 2e8, 47.5), ("a", 1e8, 62.0)]):
        lines = loops.report(margins)
        assert lines[-1] == "pm_min_deg = 47.50"
        assert "a_fu_mhz = 100.000" in lines


# ------------------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------------------
NETLIST = """* test
.subckt other a b cm
XM1 a cm b b sg13_lv_nmos w=1u l=1u
.ends other
.subckt dewrx_squarer vdd vss out_p out_n
XMPL1 out_p cm vdd vdd sg13_lv_pmos w=60u
+ l=0.3u ng=8
XMPL2 out_n cm vdd vdd sg13_lv_pmos w=60u l=0.3u ng=8
XR1 cm out_p vss rppd w=1u l=100u b=0
XC1 cm vss cap_cmim w=5u l=5u
.ends dewrx_squarer
"""


def test_open_loop_moves_only_the_gates_in_the_subcircuit():
    text = loops.open_loop(NETLIST, "dewrx_squarer", "cm")
    assert "XM1 a cm b b sg13_lv_nmos" in text
    assert "XMPL1 out_p cm_brk vdd vdd sg13_lv_pmos w=60u l=0.3u ng=8" in text
    assert "XMPL2 out_n cm_brk vdd vdd" in text
    assert "XR1 cm out_p vss rppd" in text
    assert text.index("Vbrk_d cm cm_j") < text.index(".ends dewrx_squarer")


def test_open_loop_fails_without_the_net_or_the_subcircuit():
    with pytest.raises(loops.LoopError):
        loops.open_loop(NETLIST, "dewrx_squarer", "nonet")
    with pytest.raises(loops.LoopError):
        loops.open_loop(NETLIST, "dewrx_preamp", "cm")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(loops.LoopError):
        loops.read_ac(tmp_path / "none.dat", 4)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency a b\n1e3 1 2 1e3 3 4\n1e4 1 2 1x4 3 4\n")
    with pytest.raises(loops.LoopError):
        loops.read_ac(path, 2)


def test_sweep_reads_complex_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" frequency a b\n1e3 1 2 1e3 3 4\n1e4 5 6 1e4 7 8\n")
    freqs, (first, second) = loops.read_ac(path, 2)
    assert freqs == [1e3, 1e4]
    assert first == [1 + 2j, 5 + 6j] and second == [3 + 4j, 7 + 8j]
