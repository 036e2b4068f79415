# ==============================================================================
# reduce.py -- fingers of the extracted core merged into devices
# ==============================================================================
"""Merge the parallel fingers of Magic's extraction and drop shorted dummies.

Magic writes every gate finger as its own transistor, which multiplies the
core's device count by about six and the receiver's simulation time with it.
Fingers with the same model, length, gate, body and the same pair of
source/drain nets are one device with w and ng summed, as the schematic
writes them. A finger with all four terminals on one net is a tied-off
dummy and carries no current. Every capacitor and resistor is kept.

    python3 layout/reduce.py build/extracted/CELL.spice build/reduced/CELL.spice
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ReduceError(Exception):
    """An extracted netlist that cannot be reduced safely."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ReduceError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(words):
    """Terminals, model and parameters of a MOS line, or None for another element."""
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5 or nets[4].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"{words[0]} has no {key}")
    return nets[:4], nets[4].lower(), params


def reduce(text):
    """The reduced netlist and the counts of fingers in, devices out and dummies dropped."""
    out, groups, order = [], {}, []
    fingers = dummies = devices = 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0][0] in "*." or words[0][0].lower() != "x":
            if words and words[0].lower() == ".ends":
                out += [emit(groups[key]) for key in order]
                devices += len(order)
                groups, order = {}, []
            out.append(line)
            continue
        mos = parse_mos(words)
        if mos is None:
            out.append(line)
            continue
        (drain, gate, source, body), model, params = mos
        fingers += 1
        if drain == gate == source == body:
            dummies += 1
            continue
        key = (model, value(params["l"]), gate, body, frozenset((drain, source)))
        others = {name: text for name, text in params.items() if name not in SUMMED + ("l", "ng")}
        if key not in groups:
            groups[key] = {"name": words[0], "nets": [drain, gate, source, body], "model": model,
                           "l": params["l"], "ng": 0, "others": others, **{name: 0.0 for name in SUMMED}}
            order.append(key)
        group = groups[key]
        if others != group["others"]:
            raise ReduceError(f"{words[0]} differs from {group['name']} in {others} against {group['others']}")
        swapped = drain != group["nets"][0]
        for name in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            if source_name in params:
                group[name] += value(params[source_name])
        group["ng"] += int(value(params.get("ng", "1")))
    if order:
        raise ReduceError("devices after the last .ends")
    return "\n".join(out) + "\n", fingers, devices, dummies


def emit(group):
    sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
    others = "".join(f" {name}={text}" for name, text in group["others"].items())
    return f"{group['name']} {' '.join(group['nets'])} {group['model']} {sizes} l={group['l']} ng={group['ng']}{others}"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: reduce.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    source, target = Path(args[0]), Path(args[1])
    try:
        if not source.is_file():
            raise ReduceError(f"no extracted netlist at {source}")
        text, fingers, devices, dummies = reduce(source.read_text())
    except ReduceError as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by layout/reduce.py from {source}: {fingers} fingers, {devices} devices, {dummies} dummies dropped\n"
    target.write_text(header + text)
    print(f"reduce: {target.name}: {fingers} fingers into {devices} devices, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
