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


# ------------------------------------------------------------------------------
# Held levels with the clamp open
# ------------------------------------------------------------------------------
HELD_LOG = """Circuit: loops -- levels with dump high
held int_p 0.424573
held int_n 0.41
held xint.g_p 0.398498
held xint.g_n 0.398
held xint.sg1 0.363899
held xint.sg2 0.36
"""


def test_held_levels_are_read_per_node():
    levels = loops.parse_held(HELD_LOG)
    assert levels["int_p"] == pytest.approx(0.424573)
    assert levels["int_n"] == pytest.approx(0.41)
    assert levels["xint.g_n"] == pytest.approx(0.398)
    assert levels["xint.sg2"] == pytest.approx(0.36)


@pytest.mark.parametrize("log", [
    HELD_LOG.replace("held xint.sg2 0.36\n", ""),        # a node missing
    HELD_LOG.replace("0.398498", "0.39x"),              # a garbled level
    HELD_LOG.replace("held int_n 0.41", "held int_n"),   # a level missing
    HELD_LOG + "held int_p 0.5\n",                      # a node twice
    "",                                                  # no log
])
def test_bad_held_levels_fail(log):
    with pytest.raises(loops.LoopError):
        loops.parse_held(log)


def test_clamp_open_deck_holds_the_nodes_and_drops_dump():
    held = {"int_p": 0.42, "xint.g_p": 0.39}
    deck = loops.loop_deck("h.spice", "n.net", "Xint x\n", "squarer_cm_open", "dewrx_squarer",
                           "cm", "v", dump=0, held=held)
    assert "Vdump dump_l 0 0\n" in deck
    assert "Lheld0 int_p held0_l 1e9" in deck and "Vheld0 held0_v 0 0.42" in deck
    assert "Lheld1 xint.g_p held1_l 1e9" in deck and "Vheld1 held1_v 0 0.39" in deck
    assert ".param inj_v = 1" in deck and ".param inj_i = 0" in deck


def test_clamped_deck_has_dump_high_and_no_holds():
    deck = loops.loop_deck("h.spice", "n.net", "Xint x\n", "squarer_cm", "dewrx_squarer", "cm", "i")
    assert "Vdump dump_l 0 {vdd}" in deck
    assert "Lheld" not in deck
    assert ".param inj_v = 0" in deck and ".param inj_i = 1" in deck


def test_squarer_loop_is_measured_in_both_states():
    states = {(subckt, net): set() for _, subckt, net, _ in loops.LOOPS}
    for _, subckt, net, dump in loops.LOOPS:
        states[(subckt, net)].add(dump)
    assert states[("dewrx_squarer", "cm")] == {0, 1}
