# ==============================================================================
# netlist_to_spice.py -- gate-level Verilog to a SPICE subcircuit
# ==============================================================================
"""Write a flat gate-level Verilog netlist as one SPICE subcircuit of kit cells.

Each instance becomes an X line whose nodes follow the pin order of the cell's
subcircuit in the kit's SPICE library, with the cell's VDD and VSS pins on the
subcircuit's supplies. Only what a flow writes is read: one module, scalar
ports and wires, and instances with named connections. Anything else stops the
conversion, as does a cell that the kit's library lacks.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "power", "VSS": "ground"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bodhBODH][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    """A netlist or a cell library that cannot be converted."""


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def read_cells(path):
    """Pin order of every subcircuit in a SPICE library, by lower-case name."""
    cells = {}
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path} holds no subcircuit")
    return cells


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
def tokens(text):
    """(token, line) pairs of a Verilog text without its comments."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        found += [(match.group(), number) for match in TOKEN.finditer(line)]
    return found


def statements(text):
    """Token lists of the statements between semicolons, with their first line."""
    found, current = [], []
    for token, line in tokens(text):
        if token == "endmodule":
            if current:
                raise NetlistError(f"line {line}: statement runs into endmodule")
            found.append(([token], line))
            continue
        current.append((token, line))
        if token == ";":
            found.append(([word for word, _ in current[:-1]], current[0][1]))
            current = []
    if current:
        raise NetlistError(f"line {current[0][1]}: statement without a semicolon")
    return found


def name(token, line):
    if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token):
        raise NetlistError(f"line {line}: {token!r} is not a name")
    return token[1:] if token.startswith("\\") else token


def names(words, line):
    """Comma-separated scalar names."""
    if "[" in words:
        raise NetlistError(f"line {line}: buses are not read; flatten the netlist's ports and wires")
    if not words or len(words) % 2 == 0 or any(word != "," for word in words[1::2]):
        raise NetlistError(f"line {line}: malformed list of names")
    return [name(word, line) for word in words[0::2]]


def instance(words, line):
    """Cell, instance name and {pin: net or None} of one instance statement."""
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"line {line}: not an instance with named connections")
    cell, inst = name(words[0], line), name(words[1], line)
    body, pins = words[3:-1], {}
    position = 0
    while position < len(body):
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise NetlistError(f"line {line}: malformed connection in {inst}")
        pin = name(body[position + 1], line)
        if position + 3 < len(body) and body[position + 3] == ")":
            net, position = None, position + 4
        elif position + 4 < len(body) and body[position + 4] == ")":
            net, position = name(body[position + 3], line), position + 5
        else:
            raise NetlistError(f"line {line}: malformed connection {pin} in {inst}")
        if pin in pins:
            raise NetlistError(f"line {line}: pin {pin} of {inst} connected twice")
        pins[pin] = net
        if position < len(body):
            if body[position] != "," or position + 1 == len(body):
                raise NetlistError(f"line {line}: malformed list of connections in {inst}")
            position += 1
    return cell, inst, pins


def read_netlist(text):
    """Module name, ports, wires and instances of a flat gate-level netlist."""
    module, ports, declared, wires, instances = None, None, set(), set(), []
    ended = False
    for words, line in statements(text):
        head = words[0]
        if ended:
            raise NetlistError(f"line {line}: text after endmodule")
        if head == "module":
            if module is not None:
                raise NetlistError(f"line {line}: more than one module")
            if len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError(f"line {line}: malformed module header")
            module, ports = name(words[1], line), names(words[3:-1], line)
        elif module is None:
            raise NetlistError(f"line {line}: statement before the module")
        elif head in ("input", "output"):
            declared.update(names(words[1:], line))
        elif head == "wire":
            wires.update(names(words[1:], line))
        elif head == "endmodule":
            ended = True
        elif head in ("inout", "assign", "supply0", "supply1", "reg", "parameter", "always"):
            raise NetlistError(f"line {line}: '{head}' is not read in a gate-level netlist")
        else:
            instances.append(instance(words, line))
    if module is None or not ended:
        raise NetlistError("no complete module in the netlist")
    if set(ports) != declared:
        raise NetlistError(f"ports and directions differ: {sorted(set(ports) ^ declared)}")
    return module, ports, wires, instances


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------
def node(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def unique(mapping, what):
    """Fail if two names fold onto one, since ngspice ignores case."""
    seen = {}
    for original, spice in mapping.items():
        key = spice.lower()
        if key in seen and seen[key] != original:
            raise NetlistError(f"{what} {seen[key]!r} and {original!r} both become {spice!r}")
        seen[key] = original


def convert(text, cells, ports, power="vdd", ground="vss", title=None):
    """SPICE text of the netlist as a subcircuit with the given port order."""
    module, module_ports, wires, instances = read_netlist(text)
    supplies = {"power": power, "ground": ground}
    if sorted(ports) != sorted(module_ports + [power, ground]):
        raise NetlistError(f"ports {ports} are not the module's {module_ports} and the supplies")
    if not instances:
        raise NetlistError(f"module {module} holds no instance")

    nets = {net: node(net) for net in set(module_ports) | wires}
    for supply in (power, ground):
        if supply.lower() in {net.lower() for net in nets.values()}:
            raise NetlistError(f"the netlist has a net named {supply}, which is a supply")
    unique(nets, "nets")
    unique({inst: "X" + node(inst) for _, inst, _ in instances}, "instances")

    lines = []
    for cell, inst, pins in sorted(instances, key=lambda entry: node(entry[1]).lower()):
        order = cells.get(cell.lower())
        if order is None:
            raise NetlistError(f"cell {cell} of {inst} is not in the kit's library")
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{inst} connects {sorted(extra)}, which {cell} lacks")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(supplies[SUPPLY_PINS[pin]])
            elif pin not in pins:
                raise NetlistError(f"pin {pin} of {inst} ({cell}) is not connected")
            elif pins[pin] is None:
                nodes.append(node(f"{inst}_{pin}_open"))
            elif pins[pin] not in nets:
                raise NetlistError(f"net {pins[pin]} of {inst} is not declared")
            else:
                nodes.append(nets[pins[pin]])
        lines.append(" ".join(["X" + node(inst)] + nodes + [cell]))

    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {title or module} -- gate-level {module} on the kit's cells",
        rule,
        f"* Generated by flow/netlist_to_spice.py from the flow's final netlist, {len(instances)} cells.",
        "",
        f".subckt {module} {' '.join(ports)}",
        *lines,
        f".ends {module}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies included")
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--cells", help="kit SPICE library (default: the kit's under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        library = args.cells or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        text = convert(Path(args.netlist).read_text(), read_cells(library), args.ports.split(),
                       args.power, args.ground, Path(args.output).name)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
