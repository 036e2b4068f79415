# ==============================================================================
# test_seq_cosim.py -- sequencer reset under d_cosim's power-on
# ==============================================================================
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "seq_cosim_tb.sv"


def simulate(tmp_path, *defines):
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "rtl" / "dewrx_seq.sv", ROOT / "verif" / "dewrx_seq_cosim.sv", BENCH]
    subprocess.run(["iverilog", "-g2012", *defines, "-s", "seq_cosim_tb", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=60)
    lines = {line.split()[0]: dict(re.findall(r"(\w+)=([01xz])", line)) for line in done.stdout.splitlines()
             if line.startswith(("in_reset", "after_release"))}
    assert set(lines) == {"in_reset", "after_release"}, done.stdout
    return lines


def test_wrapper_resets_from_pd_held_at_time_zero(tmp_path):
    seen = simulate(tmp_path)["in_reset"]
    assert (seen["win"], seen["dump"], seen["valid"], seen["ready"]) == ("0", "1", "0", "0")


def test_ready_rises_after_release(tmp_path):
    assert simulate(tmp_path)["after_release"]["ready"] == "1"


def test_bare_rtl_stays_unknown_without_the_wrapper(tmp_path):
    seen = simulate(tmp_path, "-DBARE")["in_reset"]
    assert seen["ready"] == "x" and seen["dump"] == "x"
