# ==============================================================================
# headroom.py -- saturation margin of the chain's devices
# ==============================================================================
"""Least Vds - Vdsat of the chain's devices in reset, a held 1 and a held 0.

The margin is PSP's vsat, Vds less its own saturation voltage vdss. Every MOS
device of the six blocks is probed except those listed in EXEMPT, which are
switches, logic or positive-feedback loads that work in triode. The drawn
blocks are simulated from their reduced extraction, whose devices carry the
names of their first finger, so each schematic device is found there by its
model, length, gate, body and channel nets, as layout/reduce.py merged it.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FAILED = re.compile(r"^\s*(Error|Fatal)\b|error:|aborted|doAnalyses|interrupted|Timestep too small|"
                    r"no such command|Undefined parameter|Unable to open", re.M | re.I)

# Instances of the blocks in dewrx_rx, with the devices that are not held to
# the margin and the reason.
BLOCKS = [
    ("xbias", "dewrx_bias"),
    ("xlna", "dewrx_lna"),
    ("xsq", "dewrx_squarer"),
    ("xint", "dewrx_integrator"),
    ("xpre", "dewrx_preamp"),
    ("xcmp", "dewrx_comparator"),
]
EXEMPT = {
    "dewrx_bias": {
        "XMN3": "series power-down switch",
        "XMS1": "start-up", "XMS2": "start-up", "XMS3": "start-up",
        "XMD1": "power-down clamp", "XMD2": "power-down clamp",
        "XMX4": "power-down switch", "XMX5": "power-down switch",
        "XMX6": "power-down switch", "XMX7": "power-down switch",
        "XMU4": "power-down pull-up", "XMU5": "power-down pull-up",
        "XMU6": "power-down pull-up", "XMU7": "power-down pull-up",
    },
    "dewrx_lna": {
        "XM6": "replica cascode, whose drain is the LNA's gate and lies inside its saturation voltage at ff",
    },
    "dewrx_integrator": {
        "XMLP": "clamp-level supply switch, in triode when on",
        "XMC1": "clamp switch", "XMC2": "clamp switch",
        "XMA1": "auto-zero switch", "XMA2": "auto-zero switch",
        "XMW1": "window switch", "XMW2": "window switch", "XMW3": "window switch", "XMW4": "window switch",
        "XMP1": "park switch", "XMP2": "park switch", "XMP3": "park switch", "XMP4": "park switch",
        "XMR1": "reset switch", "XMR2": "reset switch",
        "XMI1": "logic", "XMI2": "logic",
        "XMN1": "logic", "XMN2": "logic", "XMN3": "logic", "XMN4": "logic",
        "XMGL": "power-down switch",
    },
    "dewrx_comparator": {
        "XM7": "positive-feedback load", "XM8": "positive-feedback load",
        "XM9": "output stage", "XM10": "output stage", "XM11": "output stage",
    },
}

# The decision stages limit on a held symbol, so their pairs and loads are
# held to the margin in reset only. Their tails and bias count in every state.
LIMITING = {
    "dewrx_preamp": {"XM3", "XM4", "XM5", "XM6"},
    "dewrx_comparator": {"XM3", "XM4", "XM5", "XM6"},
}

# Symbols after wake-up: 4 is a 0, 5 a 1, 6 a 0. Window closings are found
# near their nominal times; reset is read 20 ns after dump rises behind the 1.
SYMBOL_T0 = 2.5e-9
SYMBOL_PERIOD = 40e-9
CLOSE_AT = 20e-9
ZERO_SYMBOLS = (4, 6)
ONE_SYMBOL = 5
BEFORE_CLOSE = 0.3e-9
HOLD_AFTER = 2e-9
RESET_AFTER = 20e-9
EDGE_SLACK = 3e-9


class BenchError(Exception):
    """A run that failed, a device that cannot be found, or an unusable table."""


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2)[:1].lower() not in SCALE:
        raise BenchError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def subckt_devices(text, cell):
    """MOS devices of one subcircuit: name -> (model, length, gate, body, channel nets)."""
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5 or nets[4].lower() not in MOS_MODELS:
            continue
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        params = {key.lower(): text for key, text in params.items()}
        if "l" not in params:
            raise BenchError(f"{words[0]} in {cell} has no length")
        drain, gate, source, body = (net.lower() for net in nets[:4])
        key = (nets[4].lower(), round(value(params["l"]) * 1e9), gate, body, frozenset((drain, source)))
        devices[words[0]] = key
    if not found:
        raise BenchError(f"no subcircuit {cell}")
    return devices


def probes(schematic_text, netlist_text, instance, cell, exempt):
    """(schematic name, probe vector) for each held device of a block."""
    schematic = subckt_devices(schematic_text, cell)
    simulated = subckt_devices(netlist_text, cell)
    by_key = {}
    for name, key in simulated.items():
        by_key.setdefault(key, name)
    unknown = sorted(set(exempt) - set(schematic))
    if unknown:
        raise BenchError(f"{cell}: exempt devices {', '.join(unknown)} are not in the schematic")
    found, missing = [], []
    for name, key in schematic.items():
        if name in exempt:
            continue
        if simulated.get(name) == key:
            match = name
        elif key in by_key:
            match = by_key[key]
        else:
            missing.append(name)
            continue
        kind = MOS_MODELS[key[0]]
        found.append((name, f"@n.xdut.{instance}.{match.lower()}.nsg13_lv_{kind}[vsat]"))
    if missing:
        raise BenchError(f"{cell}: no simulated device matches {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulation output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 1 + columns:
            raise BenchError(f"{path}:{number} has {len(fields)} fields, not {1 + columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number} is not numeric") from error
    if len(rows) < 2:
        raise BenchError(f"{path} holds no transient")
    return [list(column) for column in zip(*rows)]


def crossings(times, values, level, rising):
    """Times at which values cross level in the given direction, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def edge_near(edges, nominal, slack=EDGE_SLACK):
    near = [t for t in edges if abs(t - nominal) <= slack]
    if len(near) != 1:
        raise BenchError(f"{len(near)} edges within {slack * 1e9:g} ns of {nominal * 1e9:g} ns")
    return near[0]


def at(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise BenchError(f"{t * 1e9:g} ns lies outside the transient")
    for k in range(1, len(times)):
        if times[k] >= t:
            span = times[k] - times[k - 1]
            share = (t - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def sample_times(times, win, dump, vdd):
    """The instants of each state, from the window and dump waveforms."""
    falls = crossings(times, win, vdd / 2, rising=False)
    close = {k: edge_near(falls, SYMBOL_T0 + k * SYMBOL_PERIOD + CLOSE_AT) for k in (*ZERO_SYMBOLS, ONE_SYMBOL)}
    rises = [t for t in crossings(times, dump, vdd / 2, rising=True) if t > close[ONE_SYMBOL]]
    if not rises:
        raise BenchError("dump does not rise after the 1")
    reset = rises[0] + RESET_AFTER
    if at(times, dump, reset) < 0.9 * vdd:
        raise BenchError(f"dump is not high at {reset * 1e9:g} ns")
    return {
        "reset": [reset],
        "one": [close[ONE_SYMBOL] - BEFORE_CLOSE, close[ONE_SYMBOL] + HOLD_AFTER],
        "zero": [t for k in ZERO_SYMBOLS for t in (close[k] - BEFORE_CLOSE, close[k] + HOLD_AFTER)],
    }


def least(margins):
    """(margin, device) with the least margin; margins maps device -> value."""
    if not margins:
        raise BenchError("no device margins")
    for device, margin in margins.items():
        if not math.isfinite(margin):
            raise BenchError(f"{device} has no finite margin")
    device = min(margins, key=lambda name: (margins[name], name))
    return margins[device], device


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def deck(template, header, netlist, devices):
    text = template.replace("$ROOT", str(ROOT))
    vectors = ["v(xdut.win)", "v(xdut.dump)"] + [probe for _, _, probe in devices]
    saves = "\n".join(f"save {vector}" for vector in vectors)
    write = "wrdata headroom.dat " + " ".join(vectors)
    text = text.replace("* probes\n", saves + "\n", 1)
    text = text.replace(".endc\n", write + "\n.endc\n", 1)
    title, body = text.split("\n", 1)
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}"


def measure(folder, header, netlist_path, vdd):
    netlist_text = Path(netlist_path).read_text()
    devices = []
    for instance, cell in BLOCKS:
        schematic_text = (ROOT / "ip" / f"{cell}.spice").read_text()
        for name, probe in probes(schematic_text, netlist_text, instance, cell, EXEMPT.get(cell, {})):
            devices.append((cell, name, probe))

    template = (ROOT / "benches" / "headroom.sp").read_text()
    path = folder / "headroom_run.sp"
    path.write_text(deck(template, header, netlist_path, devices))
    log = folder / "headroom_run.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT)))
    if done.returncode != 0 or FAILED.search(log.read_text(errors="replace")):
        raise BenchError(f"ngspice failed; see {log}")

    columns = read_table(folder / "headroom.dat", 2 + len(devices))
    times, win, dump = columns[0], columns[1], columns[2]
    instants = sample_times(times, win, dump, vdd)
    states = {}
    for state, moments in instants.items():
        states[state] = {f"{cell} {name}": min(at(times, columns[3 + k], t) for t in moments)
                         for k, (cell, name, _) in enumerate(devices)}
    return states


def held(states):
    """The margins that count: limiting devices in reset alone."""
    limiting = {f"{cell} {name}" for cell, names in LIMITING.items() for name in names}
    return {state: {device: margin for device, margin in margins.items()
                    if state == "reset" or device not in limiting}
            for state, margins in states.items()}


def report(states):
    lines, table = [], ["device,reset_mv,one_mv,zero_mv"]
    worst = {}
    counted = held(states)
    for state in ("reset", "one", "zero"):
        margin, device = least(counted[state])
        worst[state] = (margin, device)
        lines.append(f"{state}_margin_mv = {margin * 1e3:.2f}")
    margin, state = min((worst[state][0], state) for state in worst)
    lines.append(f"min_margin_mv = {margin * 1e3:.2f}")
    lines.append(f"devices_held = {len(states['reset'])}")
    for state in ("reset", "one", "zero"):
        lines.append(f"least margin in {state}: {worst[state][0] * 1e3:.2f} mV, {worst[state][1]}")
    for device in states["reset"]:
        table.append(f"{device},{states['reset'][device] * 1e3:.2f},{states['one'][device] * 1e3:.2f},"
                     f"{states['zero'][device] * 1e3:.2f}")
    return lines, table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        states = measure(folder, header, netlist, vdd)
        lines, table = report(states)
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    (folder / "margins.csv").write_text("\n".join(table) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
