# ==============================================================================
# test_wake.py -- case choice of the wake bench
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wake  # noqa: E402


def test_no_name_runs_every_case():
    assert [case[0] for case in wake.selected([])] == [case[0] for case in wake.CASES]


def test_named_cases_keep_the_table_order():
    assert [case[0] for case in wake.selected(["settled_one", "early_one"])] == ["early_one", "settled_one"]


def test_settled_case_starts_settled_and_cold_cases_do_not():
    settled = {case[0]: case[4] for case in wake.CASES}
    assert settled["settled_one"] == 1 and settled["early_one"] == 0


def test_unknown_name_fails(capsys):
    assert wake.selected(["settled_zero"]) is None
    assert "settled_zero" in capsys.readouterr().err
