# ==============================================================================
# wiring.py -- extracted wiring capacitance of the held outputs
# ==============================================================================
"""Sum of the extracted wiring capacitors on out_p and out_n of the integrator.

Run as the post script of int_charge. The netlist is the run's own
($SIGNOFF_NETLIST, or cells.spice in $SIGNOFF_DIR). Magic's wiring
capacitors are the C elements of the extracted subcircuit, each counted on
both of its nets, so a coupling between the outputs counts on each.
"""

import os
import re
import sys
from pathlib import Path

CELL = "dewrx_integrator"
NETS = ("out_p", "out_n")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WiringError(Exception):
    """A netlist without an extracted integrator, or an unreadable capacitor."""


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2)[:1].lower() not in SCALE:
        raise WiringError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def wiring(text, cell=CELL, nets=NETS):
    """Wiring capacitance on each net of the cell, in farads."""
    totals = {net: 0.0 for net in nets}
    inside = found = False
    capacitors = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise WiringError(f"capacitor line without a value: {line.strip()}")
            value = farads(words[3])
            capacitors += 1
            for net in {words[1].lower(), words[2].lower()}:
                if net in totals:
                    totals[net] += value
    if not found:
        raise WiringError(f"no subcircuit {cell} in the netlist")
    if capacitors == 0:
        raise WiringError(f"{cell} holds no wiring capacitors, so it is not an extraction")
    for net, total in totals.items():
        if total <= 0:
            raise WiringError(f"no wiring capacitance on {net}")
    return totals


def mismatch_pct(first, second):
    """Difference of two wirings against the smaller."""
    return 100 * abs(first - second) / min(first, second)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        folder = os.environ.get("SIGNOFF_DIR")
        netlist = str(Path(folder) / "cells.spice") if folder else ""
    try:
        if not netlist or not Path(netlist).is_file():
            raise WiringError(f"no netlist at '{netlist}'")
        totals = wiring(Path(netlist).read_text())
    except (WiringError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring_out_p_ff = {totals['out_p'] * 1e15:.2f}")
    print(f"wiring_out_n_ff = {totals['out_n'] * 1e15:.2f}")
    print(f"wiring_mismatch_pct = {mismatch_pct(totals['out_p'], totals['out_n']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
