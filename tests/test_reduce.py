# ==============================================================================
# test_reduce.py -- known-answer tests of the finger merge
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

NETLIST = """* test
.subckt core vdd vss a b g
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=4u l=1u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=88p ps=400u w=4u l=0.3u pre_layout=0
X4 a vss vss rppd l=24u w=2u b=0
Cw0 a g 1.5e-15
.ends core
"""


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {words[0]: words for words in lines}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_swapped_fingers_merge_with_their_areas_turned():
    text, fingers, count, dummies = reduce.reduce(NETLIST)
    merged = parameters(devices(text)["X0"])
    assert float(merged["w"]) == pytest.approx(8e-6)
    assert merged["ng"] == "2" and merged["l"] == "1u" and merged["pre_layout"] == "0"
    # X1 runs from vss to a, so its source area is X0's drain side.
    assert float(merged["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(merged["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(merged["pd"]) == pytest.approx(4e-6 + 9e-6)
    assert (fingers, count, dummies) == (4, 2, 1)


def test_other_gate_dummy_and_passives():
    text, _, _, _ = reduce.reduce(NETLIST)
    found = devices(text)
    assert "X1" not in found and "X3" not in found
    assert found["X2"][1:5] == ["a", "b", "vss", "vss"]
    assert "X4 a vss vss rppd l=24u w=2u b=0" in text and "Cw0 a g 1.5e-15" in text
    assert text.index("X2") < text.index(".ends core")


def test_differing_finger_parameters_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace("X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=4u l=1u pre_layout=0",
                                      "X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=9u w=4u l=1u pre_layout=1"))


def test_garbled_value_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace("w=4u l=1u pre_layout=0\nX1", "w=4x l=1u pre_layout=0\nX1"))


def test_missing_netlist_fails(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
