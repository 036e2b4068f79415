# ==============================================================================
# core.py -- squarer and integrator layouts from kit device cells
# ==============================================================================
# Run with $PYTHON_EXE layout/core.py build/layout, KLAYOUT_PATH set to the
# kit's klayout folder (or klayout -zz -r layout/core.py).

import os
import re
import sys

import pya

# ------------------------------------------------------------------------------
# Placement, bottom row first
# ------------------------------------------------------------------------------
# "XM1.a" is one of several parallel (MOS) or series (rppd) parts of XM1,
# "~" draws the slot mirrored, "dummy.XM1" is a tied-off finger of XM1's size.
# An empty row leaves the next one facing down onto its own channel.
PLACEMENT = {
    "dewrx_squarer": [
        ["XMC", "XMK1", "XMS1", "XMQ1", "XMQ2", "~XMQ3", "~XMQ4", "~XMS2", "~XMK2", "XMB2", "XMR", "XRC", "XRR.a", "XRR.b"],
        [f"XRL1.{k}" for k in "abcd"]
        + ["XCB1", "XMPL1", "XMB1", "XMB4", "XMB3", "XMP1", "XMT", "~XMP2", "XMTC", "~XMPL2", "XCB2"]
        + [f"XRL2.{k}" for k in "abcd"],
        [],
        ["XC3", "XC1", "XRG1", "XRG3", "XRG4", "XRG2", "XC2", "XC4"],
    ],
    "dewrx_integrator": [
        ["XMS1", "XMK1", "XMA1", "XMC1", "XMR1", "XMP1", "XMW1", "XMB2", "XRV.a", "XRV.b", "XRV.c", "XRV.d",
         "XMG1", "XCG"] + [f"XRG.{k}" for k in "abcde"]
        + ["XMI2", "XMN1", "XMN2", "XMW3", "XMP3", "~XMW2", "~XMP2", "~XMP4", "~XMW4", "~XMR2", "~XMC2", "~XMA2", "~XMK2", "~XMS2"],
        ["XMLP", "XRT", "XMV", "XRL.a", "XRL.b", "XMB1", "XMB6", "XMGI", "XMGD", "XMTH", "XMC3", "XMT1",
         "dummy.XM1", "XM1.a", "XM2.a", "XM2.b", "XM1.b", "dummy.XM2", "XMT2", "~XMC4", "XMI1", "XMN3", "XMN4",
         "XMV2", "XMV3", "XMG2", "XMB7", "XRPK", "XMGL"],
        [],
        ["XCBP", "XCC1", "XCS1", "XCI1A", "XCI2A", "XRS", "XCI2B", "XCI1B", "XCS2", "XCC2"],
    ],
}

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0),
}
STACKS = {"m1": ["via1", "via2"], "m2": ["via2"], "m5": ["via4", "via3"]}

TRACK_PITCH = {"dewrx_squarer": 0.8, "dewrx_integrator": 0.5}
TRACK_WIDTH = 0.24
SUPPLY_WIDTH = 0.8
SUPPLIES = ("vdd", "vss")
SHIELD = ["vss"]
# The squarer runs at 3.9 GHz and gets wider track spacing. The integrator
# holds charge next to switching lines, so its held nets get vss shields.
SHIELDED = {"dewrx_integrator": {"out_p", "out_n", "d1", "d2", "sg1", "sg2", "g_p", "g_n", "e1", "e2", "c1", "c2"}}
DROP_WIDTH = 0.3
COLUMN_PITCH = 0.6
RISER_SPACE = 4.0
QUIET_SPACE = 1.5
GAP = 0.8
WELL_GAP = 1.2
ACTIVE_Y = 2.1

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


def microns(text):
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text).groups()
    return float(number) * SCALE[suffix[:1].lower()]


def read_schematic(path, cell):
    devices = {}
    inside = False
    for line in open(path):
        line = line.split(";")[0].strip()
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == cell:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            name = line.split()[0]
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[name] = {"model": nodes[-1], "nodes": nodes[:-1], "params": params}
    if not devices:
        sys.exit(f"core.py: no subcircuit {cell} in {path}")
    return devices


def expand(cell, devices):
    """Every placed part with its kind, sizes and nets, checked against the schematic."""
    rows = PLACEMENT[cell]
    names = [entry.lstrip("~") for row in rows for entry in row]
    parts = {}
    for name in names:
        if not name.startswith("dummy."):
            base = name.split(".")[0]
            parts.setdefault(base, []).append(name)
    missing = sorted(set(devices) - set(parts))
    unknown = sorted(set(parts) - set(devices))
    if missing or unknown:
        sys.exit(f"core.py: {cell}: schematic devices with no place: {missing or 'none'}; "
                 f"placed devices not in the schematic: {unknown or 'none'}")

    placed = {}
    for name in names:
        base = name.split(".")[-1] if name.startswith("dummy.") else name.split(".")[0]
        device = devices[base]
        model, nodes, params = device["model"], device["nodes"], device["params"]
        count = len(parts[base]) if not name.startswith("dummy.") else 1
        index = parts[base].index(name) if not name.startswith("dummy.") else 0
        w, l = microns(params["w"]), microns(params["l"])
        if float(params.get("m", "1")) != 1:
            sys.exit(f"core.py: {cell}: {base} has m, which this placement does not draw")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            ng = int(params.get("ng", "1"))
            if name.startswith("dummy."):
                w, ng = w / ng, 1
                supply = "vdd" if model.endswith("pmos") else "vss"
                nodes = [supply] * 4
            elif ng % count:
                sys.exit(f"core.py: {cell}: {base} has ng={ng}, which {count} parts cannot share")
            else:
                w, ng = w / count, ng // count
            if round(w / ng * 1000) % 10:
                print(f"core.py: {cell}: warning: {base} finger width {w / ng:.4f} um is no multiple of 10 nm")
            if model.endswith("nmos") and nodes[3] != "vss":
                sys.exit(f"core.py: {cell}: {base} has its body on {nodes[3]}, but every ptap here is vss")
            part = {"kind": model[-4:], "w": w, "l": l, "ng": ng,
                    "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3]}
        elif model == "rppd":
            ends = [nodes[0]] + [f"{base}.{k}" for k in range(1, count)] + [nodes[1]]
            part = {"kind": "rppd", "w": w, "l": l / count, "a": ends[index], "b": ends[index + 1],
                    "turned": index % 2 == 1}
        elif model == "cap_cmim":
            if count > 1:
                sys.exit(f"core.py: {cell}: {base} cannot be split, LVS compares each MIM's perimeter")
            part = {"kind": "cmim", "w": w, "l": l, "top": nodes[0], "bottom": nodes[1]}
        else:
            sys.exit(f"core.py: {cell}: {base} has model {model}, which has no slot here")
        placed[name] = part
    return placed


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


class Slot:
    """One device in local coordinates: shapes, kit cells and terminals."""

    def __init__(self):
        self.shapes = []
        self.cells = []
        self.terminals = []
        self.width = self.height = 0.0

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, pya.DBox(*(snap(v) for v in (x1, y1, x2, y2)))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def terminal(self, net, x, y, layer):
        self.terminals.append((net, snap(x), snap(y), layer))


def kit_library():
    # The klayout module skips the kit's autorun macro, so import its PCells here.
    if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
        for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
            python = os.path.join(folder, "python")
            if os.path.isdir(os.path.join(python, "sg13g2_pycell_lib")):
                sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
                import sg13g2_pycell_lib  # noqa: F401
                break
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        sys.exit("core.py: library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")
    return library


class Builder:
    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(cell)
        self.library = kit_library()
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def kit_cell(self, name, **params):
        declaration = self.library.layout().pcell_id(name)
        return self.layout.cell(self.layout.add_pcell_variant(self.library, declaration, params))

    def shapes_of(self, cell, layer):
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not iterator.at_end():
            found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
            iterator.next()
        return found

    def draw(self, layer, box):
        self.top.shapes(self.index[layer]).insert(box)

    # device slots
    def mos(self, part):
        slot = Slot()
        finger = part["w"] / part["ng"]
        if finger < 0.5:
            sys.exit("core.py: fingers under 0.5 um leave no room for the source strap")
        device = self.kit_cell(part["kind"], w=um(part["w"]), l=um(part["l"]), ng=str(part["ng"]))
        active = max(self.shapes_of(device, "activ"), key=lambda b: b.area())
        stripes = sorted({round(b.center().x, 3) for b in self.shapes_of(device, "m1")
                          if abs(b.height() - finger) < 1e-3})
        fingers = sorted({(round(b.left, 3), round(b.right, 3)) for b in self.shapes_of(device, "poly")})
        x0 = 0.6 - active.left
        slot.cells.append((device, pya.DTrans(x0, ACTIVE_Y - active.bottom)))
        width = max(active.width() + 1.2, 4 * COLUMN_PITCH + 1.2)
        top = ACTIVE_Y + finger

        # body tie and gate strap
        tap = self.kit_cell("ptap1" if part["kind"] == "nmos" else "ntap1", w=um(width - 0.8), l="1u")
        slot.cells.append((tap, pya.DTrans(0.4, 0.4)))
        slot.box("poly", x0 + fingers[0][0] - 0.1, ACTIVE_Y - 0.48, x0 + fingers[-1][1] + 0.1, ACTIVE_Y - 0.18)
        for left, right in fingers:
            slot.square("cont", x0 + (left + right) / 2, ACTIVE_Y - 0.33, 0.16)
        slot.box("m1", 0.4, ACTIVE_Y - 0.46, width - 0.4, ACTIVE_Y - 0.2)

        # drains on Metal1 above, sources on Metal2 across
        middle = ACTIVE_Y + finger / 2
        for k, x in enumerate(stripes):
            x += x0
            if k % 2:
                slot.box("m1", x - 0.08, top, x + 0.08, top + 0.4)
            else:
                slot.box("m1", x - 0.145, middle - 0.105, x + 0.145, middle + 0.105)
                slot.square("via1", x, middle, 0.19)
        slot.box("m1", 0.4, top + 0.3, width - 0.4, top + 0.56)
        slot.box("m2", 0.4, middle - 0.15, width - 0.4, middle + 0.15)

        columns = [0.9 + COLUMN_PITCH * k for k in range(4)]
        # the body drop sits between the gate's and the channel's
        slot.terminal(part["g"], columns[0], ACTIVE_Y - 0.33, "m1")
        slot.terminal(part["b"], columns[1], 0.9, "m1")
        slot.terminal(part["s"], columns[2], middle, "m2")
        slot.terminal(part["d"], columns[3], top + 0.43, "m1")
        if part["kind"] == "pmos":
            slot.box("nwell", 0, 0, width, top + 0.5)
        slot.width, slot.height = width, top + 0.8
        return slot

    def rppd(self, part):
        slot = Slot()
        w, l = part["w"], part["l"]
        device = self.kit_cell("rppd", w=um(w), l=um(l), b="0")
        x, y = 0.7, 1.0
        slot.cells.append((device, pya.DTrans(x, y)))
        slot.box("m1", x - 0.69, y - 0.43, x + w - 0.02, y - 0.13)
        slot.terminal(part["a"], x - 0.5, y - 0.28, "m1")
        slot.terminal(part["b"], x + w / 2, y + l + 0.28, "m1")
        slot.width, slot.height = x + w + 0.3, y + l + 1.0
        return slot

    def cmim(self, part):
        slot = Slot()
        w, l = part["w"], part["l"]
        device = self.kit_cell("cmim", w=um(w), l=um(l))
        x, y = 0.6, 2.5
        slot.cells.append((device, pya.DTrans(x, y)))
        bottom, top = x + 0.5, x + 2.5

        # bottom plate tab on Metal5
        slot.box("m5", bottom - 0.5, y - 2.2, bottom + 0.5, y - 0.5)
        slot.terminal(part["bottom"], bottom, y - 1.8, "m5")

        # top plate tab on TopMetal1, down to a Metal5 island clear of the plate
        slot.box("tm1", top - 0.82, y - 2.3, top + 0.82, y + 0.7)
        slot.square("topvia1", top, y - 1.65, 0.42)
        slot.box("m5", top - 0.45, y - 2.1, top + 0.45, y - 1.2)
        slot.terminal(part["top"], top, y - 1.65, "m5")
        slot.width, slot.height = x + w + 0.6, y + l + 0.6
        return slot

    # placement and wiring
    def place(self, slot, x0, y0, mirrored, turned, flipped, height, draw):
        trans = pya.DTrans(x0, y0 + height) * pya.DTrans(pya.DTrans.M0) if flipped else pya.DTrans(x0, y0)
        if mirrored:
            trans = trans * pya.DTrans(slot.width, 0) * pya.DTrans(pya.DTrans.M90)
        if turned:
            trans = trans * pya.DTrans(0, slot.height) * pya.DTrans(pya.DTrans.M0)
        if draw:
            for layer, box in slot.shapes:
                self.draw(layer, box.transformed(trans))
            for cell, local in slot.cells:
                self.top.insert(pya.DCellInstArray(cell.cell_index(), trans * local))
        return [(net, trans * pya.DPoint(x, y), layer) for net, x, y, layer in slot.terminals]

    def stack(self, point, layer):
        for via in STACKS[layer]:
            self.draw(via, pya.DBox(point, point).enlarged(0.095, 0.095))
            if via == "via1" or via == "via4":
                self.draw("m2" if via == "via1" else "m4", pya.DBox(point, point).enlarged(0.19, 0.19))

    def via2(self, x, y):
        self.draw("via2", pya.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    def slots(self, entries, placed):
        found = []
        for entry in entries:
            part = placed[entry.lstrip("~")]
            kind = part["kind"] if part["kind"] in ("rppd", "cmim") else "mos"
            found.append((entry, part, getattr(self, kind)(part)))
        return found

    def row(self, slots, x, y, flipped, draw):
        height = max(slot.height for _, _, slot in slots)
        terminals = []
        for k, (entry, part, slot) in enumerate(slots):
            if k:
                x += spacing(slots[k - 1][1], part)
            terminals += self.place(slot, x, y, entry.startswith("~"), part.get("turned"), flipped, height, draw)
            x += slot.width

        # series parts of a resistor side by side meet on Metal1
        inner = {}
        for net, point, layer in terminals:
            if "." in net:
                inner.setdefault(net, []).append(point)
        joined = {net for net, points in inner.items() if len(points) == 2}
        for net in joined if draw else ():
            first, second = inner[net]
            if abs(first.y - second.y) > 1e-3:
                sys.exit(f"core.py: {self.top.name}: the parts at {net} do not end at the same height")
            self.draw("m1", pya.DBox(min(first.x, second.x) - 0.15, first.y - 0.15,
                                     max(first.x, second.x) + 0.15, first.y + 0.15))
        return [terminal for terminal in terminals if terminal[0] not in joined], height

    def build(self, placed):
        # Rows face each other in pairs across a channel; each row has its own
        # half of the channel, so no drop crosses another. An empty lower row
        # leaves the upper one facing down unflipped.
        rows = [self.slots(entries, placed) if entries else None for entries in PLACEMENT[self.top.name]]
        widths = [sum(slot.width for _, _, slot in row) + sum(spacing(a[1], b[1]) for a, b in zip(row, row[1:]))
                  if row else 0.0 for row in rows]
        axis = max(widths) / 2
        print(f"{self.top.name}: row widths " + ", ".join(f"{w:.1f}" for w in widths if w))
        halves = [k for k, row in enumerate(rows) if row]
        flipped = {k: k % 2 == 1 and rows[k - 1] is not None for k in halves}
        terminals = {k: self.row(rows[k], axis - widths[k] / 2, 0.0, flipped[k], False)[0] for k in halves}

        # Metal3 risers join a net's tracks in different halves, away from every drop
        taken = [(pya.DPoint(point.x, 0), DROP_WIDTH / 2) for k in halves for _, point, _ in terminals[k]]
        shielded = self.top.name in SHIELDED
        spine = min(axis - width / 2 for width in widths if width) - 1.5
        if shielded:
            taken.append((pya.DPoint(spine, 0), SUPPLY_WIDTH / 2))
        found = {}
        for k in halves:
            for net, point, _ in terminals[k]:
                found.setdefault(net, {}).setdefault(k, []).append(point.x)
        risers = []
        for net in sorted(found, key=lambda n: (n not in SUPPLIES, n)):
            order = sorted(found[net])
            for low, high in zip(order, order[1:]):
                xs = found[net][low] + found[net][high]
                half = width_of(net) / 2 if net in SUPPLIES else DROP_WIDTH / 2
                clear = QUIET_SPACE if net in SHIELDED.get(self.top.name, ()) else 0.26
                x = free_place(sum(xs) / len(xs), half, low, high, axis, taken, risers, clear)
                risers.append((net, x, half, low, high))

        # track levels, mirrored nets sharing one
        spans = {}
        for k in halves:
            for net, xs in ((net, places[k]) for net, places in found.items() if k in places):
                spans[(net, k)] = list(xs)
        for net, x, _, low, high in risers:
            spans[(net, low)].append(x)
            spans[(net, high)].append(x)
        levels = {k: pack({net: (min(xs), max(xs)) for (net, half), xs in spans.items() if half == k}, axis,
                          k % 2 == 0) for k in halves}

        # heights, then the rows and tracks where they fall
        y = 0.0
        track = {}
        shields = []
        for pair in range(0, len(rows), 2):
            lower, upper = [k for k in (pair, pair + 1) if k < len(rows) and rows[k]], None
            if len(lower) == 2 or (lower and lower[0] % 2):
                upper = lower.pop()
            if lower:
                terminals[lower[0]], height = self.row(rows[lower[0]], axis - widths[lower[0]] / 2, y, False, True)
                y += height + 0.6
            for k in lower + ([upper] if upper is not None else []):
                sequence = levels[k]
                if shielded:
                    sequence = interleave(sequence, k in lower, SHIELDED[self.top.name])
                right = max(max(xs) for (net, half), xs in spans.items() if half == k) + 0.3
                for level in sequence:
                    size = max(width_of(net) for net in level)
                    for net in level:
                        if level is SHIELD:
                            shields.append((snap(y + size / 2), right))
                        else:
                            track[(net, k)] = snap(y + size / 2)
                    y += size + TRACK_PITCH[self.top.name] - TRACK_WIDTH
                y += 0.4
            if upper is not None:
                terminals[upper], height = self.row(rows[upper], axis - widths[upper] / 2, y - 0.2,
                                                    flipped[upper], True)
                y += height - 0.2
            y += WELL_GAP
        self.wire(terminals, track, risers)

        # Metal2 vss shields beside the held nets' tracks, fed from a spine on the left
        if shielded:
            for key in [key for key in spans if key[0] == "vss"]:
                spans[key].append(spine)
            levels = [level for level, _ in shields] + [track[key] for key in spans if key[0] == "vss"]
            self.draw("m3", pya.DBox(spine - SUPPLY_WIDTH / 2, min(levels) - 0.15,
                                     spine + SUPPLY_WIDTH / 2, max(levels) + 0.15))
            for level in levels:
                self.via2(spine, level)
            for level, right in shields:
                self.draw("m2", pya.DBox(spine - 0.3, level - TRACK_WIDTH / 2, right, level + TRACK_WIDTH / 2))
        return spans, track

    def wire(self, terminals, track, risers):
        for k, found in terminals.items():
            for net, point, layer in found:
                self.stack(point, layer)
                level = track[(net, k)]
                low, high = sorted((point.y, level))
                self.draw("m3", pya.DBox(point.x - DROP_WIDTH / 2, low - 0.15, point.x + DROP_WIDTH / 2, high + 0.15))
                self.via2(point.x, level)
        for net, x, half, low, high in risers:
            bottom, top = track[(net, low)], track[(net, high)]
            self.draw("m3", pya.DBox(x - half, bottom - 0.15, x + half, top + 0.15))
            self.via2(x, bottom)
            self.via2(x, top)

    def tracks(self, spans, track):
        for (net, k), xs in spans.items():
            level, half = track[(net, k)], width_of(net) / 2
            self.draw("m2", pya.DBox(min(xs) - 0.3, level - half, max(xs) + 0.3, level + half))

    def label(self, ports, spans, track):
        for port in ports:
            key = min((key for key in spans if key[0] == port), key=lambda key: track[key])
            point = pya.DPoint(min(spans[key]), track[key])
            self.draw("m2pin", pya.DBox(point, point).enlarged(0.1, 0.1))
            self.top.shapes(self.index["m2pin"]).insert(pya.DText(port, pya.DTrans(point)))


def interleave(levels, lower, quiet):
    """A shield beside each level that holds a quiet net, unless a supply is there already."""
    sequence = []
    for level in levels:
        if sequence and {*sequence[-1], *level} & quiet and not {*sequence[-1], *level} & set(SUPPLIES):
            sequence.append(SHIELD)
        sequence.append(level)
    if lower and levels and set(levels[-1]) & quiet:
        sequence.append(SHIELD)
    return sequence


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH


def spacing(first, second):
    # The kit's ntap draws nBuLay, which wants 3.2 um to another net's and 1.5 um to its own.
    if first["kind"] == second["kind"] == "pmos":
        return WELL_GAP if first["b"] == second["b"] else 3.0
    return GAP


def free_place(target, half, low, high, axis, taken, risers, clear):
    """The x nearest target clear of every drop by clear, and far from the risers beside this one."""
    blocked = [(point.x - width - half - clear, point.x + width + half + clear) for point, width in taken]
    blocked += [(x - width - half - RISER_SPACE, x + width + half + RISER_SPACE) for _, x, width, first, last in risers
                if first <= high and last >= low]
    candidates = [target] + [edge for left, right in blocked for edge in (left - 0.01, right + 0.01)]
    for x in sorted(candidates, key=lambda c: (round(abs(c - target), 3), -abs(c - axis))):
        x = snap(x)
        if all(not (left <= x <= right) for left, right in blocked):
            return x


def pack(spans, axis, outwards):
    """Levels of nets whose tracks do not overlap.

    A net and its mirror image share a level. Those levels lie next to the
    row and to each other, and the supplies part them from the unpaired nets,
    so both halves of a differential net see the same neighbours.
    """
    rest = sorted((net for net in spans if net not in SUPPLIES), key=lambda net: (spans[net][0], net))
    units, placed = [], set()
    for net in rest:
        if net in placed:
            continue
        left, right = spans[net]
        unit = [net] + [other for other in rest if other not in placed and other != net
                        and abs(spans[other][0] - (2 * axis - right)) < 0.02
                        and abs(spans[other][1] - (2 * axis - left)) < 0.02
                        and (spans[other][0] > right + 0.9 or spans[other][1] < left - 0.9)][:1]
        units.append(unit)
        placed.update(unit)

    def fill(chosen):
        levels, used = [], []
        for unit in chosen:
            for index, intervals in enumerate(used):
                if all(spans[m][0] > r + 0.9 or spans[m][1] < l - 0.9 for m in unit for l, r in intervals):
                    break
            else:
                index = len(used)
                used.append([])
                levels.append([])
            used[index] += [spans[member] for member in unit]
            levels[index] += unit
        return levels

    ordered = fill([u for u in units if len(u) == 2]) + [[n] for n in SUPPLIES if n in spans] \
        + fill([u for u in units if len(u) == 1])
    return ordered if outwards else ordered[::-1]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def ports_of(path, cell):
    for line in open(path):
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == cell:
            return words[2:]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(folder, exist_ok=True)
    for cell in PLACEMENT:
        schematic = os.path.join(root, "ip", f"{cell}.spice")
        builder = Builder(cell)
        spans, track = builder.build(expand(cell, read_schematic(schematic, cell)))
        builder.tracks(spans, track)
        builder.label(ports_of(schematic, cell), spans, track)
        path = os.path.join(folder, f"{cell}.gds")
        builder.layout.write(path)
        box = builder.top.dbbox()
        print(f"{cell}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2 -> {path}")


main()
