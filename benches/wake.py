# ==============================================================================
# wake.py -- wake bench over release phases and bursts
# ==============================================================================
"""Run wake.sp for the earliest and latest first valid window, with bursts
opening on a 1 and on a 0, and report the worst case.

pd falls while clk is low. Released in the clock period from 5 to 7.5 ns, the
sequencer opens its first valid window at 137.5 ns (symbol 3), the earliest
that the wake count allows; released from 10 to 12.5 ns it has just missed
that window and opens at 177.5 ns (symbol 4), the latest. The cold cases
release pd 4 to 9 ns after the supplies ramp up. settled_one starts from the
operating point in power-down, where the squarer's and integrator's bias
nodes have fallen to their power-down levels, and sends 1 0 1 1 into the
earliest window. Names given on the command line run those cases alone.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import rxmeasure

CASES = [
    ("early_one", 6.25, 3, "tests/cases/burst_one.spice", 0),
    ("early_zero", 6.25, 3, "tests/cases/burst_zero.spice", 0),
    ("late_one", 11.25, 4, "tests/cases/burst_one.spice", 0),
    ("late_zero", 11.25, 4, "tests/cases/burst_zero.spice", 0),
    ("settled_one", 6.25, 3, "tests/cases/burst_one.spice", 1),
]
STOP_NS = 315.0
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def case_deck(template, root, name, release_ns, first, pattern, settled):
    deck = template.replace("$ROOT", str(root))
    deck = re.sub(r"^\.include \S+/tests/cases/\S+$", f".include {root / pattern}", deck, flags=re.M)
    deck = re.sub(r"^\.param pd_release\s*=.*$", f".param pd_release   = {release_ns}n", deck, flags=re.M)
    deck = re.sub(r"^\.param pat_first\s*=.*$", f".param pat_first    = {first}", deck, flags=re.M)
    deck = re.sub(r"^\.param pd_settled\s*=.*$", f".param pd_settled   = {settled}", deck, flags=re.M)
    deck = re.sub(r"^wrdata wake\.dat", f"wrdata {name}.dat", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}"


def selected(names):
    """The cases named, in the table's order, or every case when none is named."""
    known = {case[0] for case in CASES}
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"wake: no case named {', '.join(unknown)}", file=sys.stderr)
        return None
    return [case for case in CASES if not names or case[0] in names]


def main():
    # The harness includes the top level through $ROOT, which ngspice reads
    # from the environment in a deck that signoff has not expanded.
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    template = (root / "benches" / "wake.sp").read_text()
    chosen = selected(sys.argv[1:])
    if chosen is None:
        return 2
    for name, release_ns, first, pattern, settled in chosen:
        deck = folder / f"{name}.sp"
        deck.write_text(case_deck(template, root, name, release_ns, first, pattern, settled))
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(root)))
        text = (folder / f"{name}.log").read_text(errors="replace")
        failed = re.search(r"^Error|interrupted|aborted|doAnalyses", text, flags=re.M | re.I)
        if done.returncode != 0 or failed or not (folder / f"{name}.dat").is_file():
            print(f"wake: ngspice failed on {name}; see {folder / (name + '.log')}", file=sys.stderr)
            return 1

    args = ["wake", "--stop-ns", str(STOP_NS)]
    for name, release_ns, first, pattern, _ in chosen:
        args += ["--table", f"{name}.dat", "--pattern", str(root / pattern),
                 "--release-ns", str(release_ns), "--first", str(first)]
    return rxmeasure.main(args)


if __name__ == "__main__":
    sys.exit(main())
