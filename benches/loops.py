# ==============================================================================
# loops.py -- phase margin of the macro's local feedback loops
# ==============================================================================
"""Open each feedback loop at one gate, inject there and print its phase margin.

The receiver's analog chain is built from the top level's own lines, with the
window low and dump high, so that the auto-zero loop is closed, and every
other block loads the opened one as in the receiver. Each loop is opened by
moving the gates of the named devices to a new net and joining the two nets
through a zero-volt probe, so the operating point does not move.

The squarer's common-mode loop runs in two states every symbol: with the
integrator's couplings clamped (dump high) and with the clamp open (dump low,
15 of every 40 ns), where the couplings reach only the pair gates in series.
It is measured in both. With dump low the integrator's pair gates, sink
gates and outputs float, so they are held at their levels with dump high
through 1e9 H, which is open from 1 kHz up.

Two AC runs per loop (Middlebrook's double injection) give the return ratio
whatever the impedances on either side of the probe:

    Tv = -v(driver) / v(gates)      series voltage injected
    Ti = -i(driver) / i(gates)      current injected at the junction
    T  = (Tv * Ti - 1) / (Tv + Ti + 2)
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# name, subcircuit, net whose MOS gates are moved to the far side of the
# probe, dump level (1 high: couplings clamped, 0 low: clamp open)
LOOPS = [
    ("squarer_cm",      "dewrx_squarer",    "cm",  1),
    ("squarer_cm_open", "dewrx_squarer",    "cm",  0),
    ("preamp_cm",       "dewrx_preamp",     "cm",  1),
    ("autozero",        "dewrx_integrator", "sg1", 1),
    ("threshold",       "dewrx_integrator", "tx",  1),
    ("lna_replica",     "dewrx_lna",        "ib",  1),
]
# nodes that float with win and dump low, held at their levels with dump high
HELD = ["int_p", "int_n", "xint.g_p", "xint.g_n", "xint.sg1", "xint.sg2"]
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
INSTANCES = {"dewrx_bias": "xbias", "dewrx_lna": "xlna", "dewrx_squarer": "xsq",
             "dewrx_integrator": "xint", "dewrx_preamp": "xpre", "dewrx_comparator": "xcmp"}


class LoopError(Exception):
    """A loop that cannot be opened or measured."""


# ------------------------------------------------------------------------------
# Netlist surgery
# ------------------------------------------------------------------------------
def joined_lines(text):
    """Netlist lines with their '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(netlist, subckt, net):
    """Move the MOS gates on net in subckt to net_brk and add the probe."""
    lines = joined_lines(netlist)
    inside, moved, done = False, 0, False
    result = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif inside and head == ".ends":
            if moved == 0:
                raise LoopError(f"no MOS gate on {net} in {subckt}")
            result += [f"Vbrk_d {net} {net}_j dc 0 ac {{inj_v}}",
                       f"Vbrk_l {net}_j {net}_brk dc 0",
                       f"Ibrk 0 {net}_j dc 0 ac {{inj_i}}"]
            inside, done = False, True
        elif inside and head[:1] in ("x", "m") and len(words) > 5:
            models = [word.lower() for word in words[5:] if "=" not in word]
            if models and models[0] in MOS_MODELS and words[2].lower() == net:
                words[2] = f"{net}_brk"
                line = " ".join(words)
                moved += 1
        result.append(line)
    if not done:
        raise LoopError(f"no subcircuit {subckt} in the netlist")
    return "\n".join(result) + "\n"


def receiver_chain(top_level):
    """The analog chain and wire loads of the top level, as top-level lines."""
    text = Path(top_level).read_text()
    start = text.find("Xbias ")
    stop = text.find(".ends dewrx_rx")
    if start < 0 or stop < 0:
        raise LoopError(f"{top_level} has no analog chain to copy")
    return text[start:stop]


# ------------------------------------------------------------------------------
# Return ratio and phase margin
# ------------------------------------------------------------------------------
def return_ratio(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freqs, ratios):
    """Unity-gain frequency and phase margin of a return ratio.

    The loop must have gain above one and a positive return ratio at the
    lowest frequency, or it is not the negative-feedback loop meant.
    """
    if len(freqs) != len(ratios) or len(freqs) < 2:
        raise LoopError("the sweep holds too few points")
    first = ratios[0]
    if abs(first) <= 1:
        raise LoopError(f"loop gain {abs(first):.3g} at the lowest frequency; the break holds no loop")
    if first.real <= 0:
        raise LoopError("the return ratio is negative at the lowest frequency; not negative feedback")
    phase = [math.degrees(cmath.phase(first))]
    for ratio in ratios[1:]:
        step = math.degrees(cmath.phase(ratio)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for k in range(1, len(freqs)):
        high, low = abs(ratios[k - 1]), abs(ratios[k])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return crossing, 180 + angle
    raise LoopError("the loop gain never falls to one within the sweep")


def read_ac(path, count):
    """Frequencies and count complex columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no simulation output at {path}")
    freqs, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 3 * count:
            raise LoopError(f"{path}:{number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopError(f"{path}:{number} is not numeric") from error
        freqs.append(values[0])
        for k in range(count):
            columns[k].append(complex(values[3 * k + 1], values[3 * k + 2]))
    if len(freqs) < 2:
        raise LoopError(f"{path} holds no sweep")
    return freqs, columns


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
SOURCES = """
Vss   vss   0 0
Vdd   vdd   0 {{vdd}}
Vpd   pd    0 0
Vpdb  pd_b  0 {{vdd}}
Vwin  win_l  0 0
Vdump dump_l 0 {dump}
Rwin  win_l  win  100
Rdump dump_l dump 100
Rsp   rf_p  0 50
Rsn   rf_n  0 50
Cpp   rf_p  0 100f
Cpn   rf_n  0 100f
"""


def receiver_deck(title, header, netlist, chain, dump, held, control, params=""):
    """The chain with its pins set, the held nodes tied through 1e9 H."""
    holds = []
    for k, (node, level) in enumerate(held.items()):
        holds += [f"Lheld{k} {node} held{k}_l 1e9",
                  f"Rheld{k} held{k}_l held{k}_v 1",
                  f"Vheld{k} held{k}_v 0 {level:.6g}"]
    sources = SOURCES.format(dump="{vdd}" if dump else "0")
    return (f"{title}\n.include {header}\n.include {netlist}\n{params}{sources}"
            + "\n".join(holds) + f"\n\n{chain}\n.control\n{control}\n.endc\n.end\n")


def run_deck(folder, deck):
    """Run one deck in folder and return its log, or raise on any failure."""
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^Error|aborted|doAnalyses", text, re.M | re.I):
        raise LoopError(f"ngspice failed on {Path(deck).name}; see {log}")
    return text


def parse_held(text):
    """The 'held NODE VALUE' lines of a log: every HELD node once, numeric."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["held"]:
            continue
        if len(words) != 3 or words[1] not in HELD or words[1] in levels:
            raise LoopError(f"unreadable held level: {line.strip()}")
        try:
            levels[words[1]] = float(words[2])
        except ValueError as error:
            raise LoopError(f"unreadable held level: {line.strip()}") from error
    missing = [node for node in HELD if node not in levels]
    if missing:
        raise LoopError(f"no held level for {' '.join(missing)}")
    return levels


def held_levels(folder, header, netlist, chain):
    """Levels of the HELD nodes with dump high, from one operating point."""
    control = ["op"] + [f"let held{k} = v({node})" for k, node in enumerate(HELD)]
    control += [f'echo "held {node} $&held{k}"' for k, node in enumerate(HELD)]
    deck = folder / "held_op.sp"
    deck.write_text(receiver_deck("loops -- levels with dump high", header, netlist, chain,
                                  1, {}, "\n".join(control)))
    return parse_held(run_deck(folder, deck))


def loop_deck(header, netlist, chain, name, subckt, net, injection, dump=1, held=None):
    instance = INSTANCES[subckt]
    inj_v, inj_i = (1, 0) if injection == "v" else (0, 1)
    probes = (f"v({instance}.{net}_j) v({instance}.{net}_brk) "
              f"i(v.{instance}.vbrk_d) i(v.{instance}.vbrk_l)")
    control = f"set wr_vecnames\nac dec 20 1k 100g\nwrdata {name}_{injection}.dat {probes}"
    params = f".param inj_v = {inj_v}\n.param inj_i = {inj_i}\n"
    return receiver_deck(f"loops -- {name}, {injection} injection", header, netlist, chain,
                         dump, held or {}, control, params)


def run_loop(folder, header, netlist_text, chain, name, subckt, net, dump=1, held=None):
    netlist = folder / f"{name}.net"
    netlist.write_text(open_loop(netlist_text, subckt, net))
    for injection in ("v", "i"):
        deck = folder / f"{name}_{injection}.sp"
        deck.write_text(loop_deck(header, netlist.name, chain, name, subckt, net, injection,
                                  dump, held))
        run_deck(folder, deck)
    # A port's own net has no inner name, so the driver side is read as the
    # junction plus the one volt injected across the probe.
    freqs, (junction, gates, _, _) = read_ac(folder / f"{name}_v.dat", 4)
    tv = [-(j + 1) / g for j, g in zip(junction, gates)]
    freqs_i, (_, _, i_driver, i_gates) = read_ac(folder / f"{name}_i.dat", 4)
    if freqs_i != freqs:
        raise LoopError(f"the two sweeps of {name} differ")
    ti = [-d / g for d, g in zip(i_driver, i_gates)]
    return phase_margin(freqs, [return_ratio(v, i) for v, i in zip(tv, ti)])


def report(margins):
    """Lines to print for (name, unity-gain frequency, margin) triples."""
    lines = []
    for name, crossing, margin in margins:
        lines.append(f"{name}_fu_mhz = {crossing / 1e6:.3f}")
        lines.append(f"{name}_pm_deg = {margin:.2f}")
    lines.append(f"pm_min_deg = {min(margin for _, _, margin in margins):.2f}")
    return lines


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        chain = receiver_chain(root / "ip" / "dewrx_rx.spice")
        held = held_levels(folder, header, os.environ["SIGNOFF_NETLIST"], chain)
        margins = []
        for name, subckt, net, dump in LOOPS:
            crossing, margin = run_loop(folder, header, netlist_text, chain, name, subckt, net,
                                        dump, None if dump else held)
            margins.append((name, crossing, margin))
    except (LoopError, KeyError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(margins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
