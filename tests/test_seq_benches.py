# ==============================================================================
# test_seq_benches.py -- sequencer bench and reset test scripts
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "logic_sample_edge.patch"
SOURCES = ["rtl/dewrx_seq.sv", "verif/dewrx_seq_ref.sv", "verif/dewrx_seq_tb.sv",
           "verif/dewrx_seq_reset_tb.sv", "benches/seq_bench.sh", "benches/seq_reset.sh"]

pytestmark = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                reason="Icarus Verilog is not installed")


def run(script, root, folder):
    folder.mkdir(exist_ok=True)
    done = subprocess.run(["bash", script], cwd=root, env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    return done.returncode, figures


def copy_sources(target, skip=()):
    for name in SOURCES:
        if name not in skip:
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, target / name)
    return target


# ------------------------------------------------------------------------------
# RTL as committed
# ------------------------------------------------------------------------------
def test_bench_finds_no_failure(tmp_path):
    status, figures = run("benches/seq_bench.sh", ROOT, tmp_path / "bench")
    assert status == 0
    assert figures["failures"] == 0
    assert figures["checked"] >= 1000


def test_reset_leaves_no_unknown_output(tmp_path):
    status, figures = run("benches/seq_reset.sh", ROOT, tmp_path / "reset")
    assert status == 0
    assert figures["unknown"] == 0


# ------------------------------------------------------------------------------
# Planted sample-edge fault
# ------------------------------------------------------------------------------
def test_bench_catches_the_sample_edge_fault(tmp_path):
    copy = copy_sources(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)

    # The fault must show as a figure, not as a crashed bench.
    status, figures = run("benches/seq_bench.sh", copy, tmp_path / "bench")
    assert status == 0
    assert figures["failures"] > 0


# ------------------------------------------------------------------------------
# Missing RTL
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("script", ["benches/seq_bench.sh", "benches/seq_reset.sh"])
def test_missing_rtl_fails_the_script(tmp_path, script):
    copy = copy_sources(tmp_path / "copy", skip=["rtl/dewrx_seq.sv"])
    status, figures = run(script, copy, tmp_path / "out")
    assert status != 0
    assert not figures
