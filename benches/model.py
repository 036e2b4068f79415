# ==============================================================================
# model.py -- model parameters from block runs, and the chain to compare
# ==============================================================================
"""Each model parameter comes from its own short block run at this corner.

The drawn blocks are the extracted ones that signoff gives, and the chain run
on transistors is the figure that the model is held to.
"""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import dewrx_model  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUT = 20e-3               # V, incident-wave peak of the compared 1
SQUARER_SOURCE = 12.5e3     # ohm per side, the squarer's load resistors
OFFSET_SEEDS = range(101, 113)
PULSE_PEAKS = [0.0, 0.05, 0.15, 0.25, 0.35]   # V, equivalent peaks at the pins
NOISE_LOW = 1e6             # Hz, the clamp and auto-zero renew below this
# The ripple bench holds the shift of a held 0 to this budget; benches share
# no results, so the false-alarm figure takes the budget, not a measurement.
RIPPLE_SHIFT = 5e-3         # V
HELD_ZERO_TERMS = ("squarer_window", "clamp_sample", "squarer", "integrator",
                   "ktc_sink", "ktc_gate", "ktc_out", "lna")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FAILED = re.compile(r"^\s*(Error|Fatal)\b|error:|aborted|doAnalyses|interrupted|Timestep too small|"
                    r"no such command|Undefined parameter|Unable to open|meas\S*\s+\w+\s+\S+.*failed", re.M | re.I)


class BenchError(Exception):
    """A run that failed or printed no usable figure."""


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------
def run_deck(folder, name, text):
    """Write and run one deck; return its printed figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    output = log.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(output):
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    return read_figures(output, log)


def read_figures(text, source="log"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{source}: {line.strip()} is not a number") from error
    return figures


def need(figures, names, run):
    """The named figures, each finite; a missing one stops the bench."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"run {run} printed no {name}")
        values.append(value)
    return values


def read_table(path, columns, per_column=1):
    """Rows of a single-scale wrdata file: the scale, then each column's values."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no simulation output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 1 + per_column * columns:
            raise BenchError(f"{path}:{number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number} is not numeric") from error
    if len(rows) < 2:
        raise BenchError(f"{path} holds no sweep")
    return rows


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------
def preamble(title, header, netlist, stdcells=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    if stdcells:
        lines.append(f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}")
    return "\n".join(lines) + "\n"


# The other blocks' bias ports end in diodes of their own input sizes.
BIAS = """
Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}
Xbias  vdd 0 0 vdd ib_lna bp_sq bn_sq bp_int bn_int bp_pre bp_cmp dewrx_bias
Cwbsq  bp_sq  0 20f
Cwnsq  bn_sq  0 20f
Cwbint bp_int 0 20f
Cwnint bn_int 0 20f
Cwbpre bp_pre 0 20f
Cwbcmp bp_cmp 0 20f
"""
LNA_STANDIN = """XMlna1 ib_lna ib_lna lna_s 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
XMlna2 lna_s  ib_lna 0     0 sg13_lv_nmos w=0.75u l=0.13u ng=1
"""
SQUARER_STANDIN = """XMsq   bp_sq  bp_sq  vdd   vdd sg13_lv_pmos w=2u    l=0.5u  ng=1
XMsqn  bn_sq  bn_sq  0     0   sg13_lv_nmos w=2.4u  l=0.2u  ng=1
"""
DECISION = """Xpre   vdd 0 int_p int_n pre_p pre_n bp_pre dewrx_preamp
Xcmp   vdd 0 pre_p pre_n cmp bp_cmp dewrx_comparator
Cwip   int_p 0 8f
Cwin   int_n 0 8f
Cwpp   pre_p 0 8f
Cwpn   pre_n 0 8f
Cwcmp  cmp   0 10f
"""

# win and dump through kit buffers from the bench supply, as in the receiver
WINDOW_DRIVE = """.func ramp(x) {{ min(max(x / 80p, 0), 1) }}
.func box(t, a, b) {{ ramp(t - a) - ramp(t - b) }}
.func bell(x) {{ exp(-2.7726 * x * x) }}
Bwin_s  win_s  0 V = {{vdd}} * ({window})
Bdump_s dump_s 0 V = {{vdd}} * (1 - ({release}))
Xwbuf   win   win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump  dump_s vbench 0 sg13g2_buf_2
Cwwin   win   0 20f
Cwdump  dump  0 30f
"""

# Symbol k starts at t0 + k * 40 ns: dump to 10 ns, release, window from 15 to
# 20 ns (to 45 ns for a long window), dump again from 25 ns.
TIMING = """.param t0 = 10n
.func start(k) {{ t0 + k * 40n }}
""" + WINDOW_DRIVE


def timing(symbols, long_from=None):
    """win and dump for the given number of symbols; long windows from long_from."""
    window, release = [], []
    for k in range(symbols):
        long = long_from is not None and k >= long_from
        window.append(f"box(time, start({k}) + 15n, start({k}) + {45 if long else 20}n)")
        release.append(f"box(time, start({k}) + 10n, start({k}) + {50 if long else 25}n)")
    return TIMING.format(window=" + ".join(window), release=" + ".join(release))


def symbol_start(k, long_from=None, t0=10e-9):
    """Start time of symbol k; long symbols take 80 ns."""
    if long_from is None or k <= long_from:
        return t0 + k * 40e-9
    return t0 + long_from * 40e-9 + (k - long_from) * 80e-9


# ------------------------------------------------------------------------------
# LNA: gain at the carrier and output noise
# ------------------------------------------------------------------------------
def lna_deck(header, netlist):
    return preamble("model lna -- gain and output noise at the squarer input", header, netlist) + BIAS + """
XMbn_int  bn_int  bn_int  0    0    sg13_lv_nmos w=2u l=1u ng=1
XMbp_int  bp_int  bp_int  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1
XMbp_pre  bp_pre  bp_pre  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1
XMbp_cmp  bp_cmp  bp_cmp  vdd  vdd  sg13_lv_pmos w=4u l=1u ng=1
Vsrc      emf     0        dc 0 ac 1
Esrc_p    emf_p   0        emf 0 0.5
Esrc_n    emf_n   0        emf 0 -0.5
Rsrc_p    emf_p    rf_p     50
Rsrc_n    emf_n    rf_n     50
Cpad_p    rf_p     0        100f
Cpad_n    rf_n     0        100f
Xlna      vdd 0 rf_p rf_n lna_p lna_n ib_lna dewrx_lna
Cw_lna_p  lna_p    0        15f
Cw_lna_n  lna_n    0        15f
Xsq       vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cw_sq_p   sq_p     0        10f
Cw_sq_n   sq_n     0        10f
.control
set wr_singlescale
ac lin 1 3.9g 3.9g
let lna_gain = abs(v(lna_p) - v(lna_n)) / 0.5
echo "lna_gain = $&lna_gain"
noise v(lna_p, lna_n) vsrc lin 221 1g 12g
setplot previous
wrdata lna_noise.dat onoise_spectrum
.endc
.end
"""


def lna_figures(folder, header, netlist):
    figures = run_deck(folder, "lna", lna_deck(header, netlist))
    gain, = need(figures, ["lna_gain"], "lna")
    rows = read_table(folder / "lna_noise.dat", 1)
    freqs = [row[0] for row in rows]
    # onoise_spectrum is in V/sqrt(Hz)
    psd = [row[1] ** 2 for row in rows]
    at_carrier = interpolate(freqs, psd, 3.9e9)
    variance = trapezoid(freqs, psd)
    return gain, at_carrier, variance


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise BenchError(f"{x:g} lies outside the sweep")


def trapezoid(xs, ys):
    return sum(0.5 * (ys[k] + ys[k - 1]) * (xs[k] - xs[k - 1]) for k in range(1, len(xs)))


# ------------------------------------------------------------------------------
# Squarer: conversion at two RF levels
# ------------------------------------------------------------------------------
def squarer_deck(header, netlist, peaks):
    """Symbols 0, 1, 2 carry RF peaks 0, peaks[0], peaks[1] at the squarer pins."""
    level = " + ".join(f"(sym_of(t) == {k + 1}) * {peak}" for k, peak in enumerate(peaks))
    return preamble("model squarer -- squared-pulse area at two RF levels", header, netlist, True) + BIAS \
        + LNA_STANDIN + timing(3) + f"""
.param divider = 1
.func sym_of(t) {{ floor((t - t0) / 40n) }}
.func level(t) {{ {level} }}
.func envelope(t) {{ level(t) * bell((t - start(sym_of(t)) - 16.5n) / 1n) }}
Brf_p  src_p 0 V = {{vdd}} + envelope(time) / (2 * {{divider}}) * sin(6.283185 * 3.9g * time)
Brf_n  src_n 0 V = {{vdd}} - envelope(time) / (2 * {{divider}}) * sin(6.283185 * 3.9g * time)
Vac_p  src_p srcx_p dc 0 ac 0.5
Vac_n  src_n srcx_n dc 0 ac 0.5 180
Rlp    srcx_p lna_p 100
Rln    srcx_n lna_n 100
Cwlp   lna_p 0 15f
Cwln   lna_n 0 15f
Xsq    vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cwsp   sq_p 0 10f
Cwsn   sq_n 0 10f
Xint   vdd 0 sq_p sq_n int_p int_n win dump bp_int bn_int dewrx_integrator
""" + DECISION + """
.control
ac lin 1 3.9g 3.9g
let divider = abs(v(lna_p) - v(lna_n))
echo "divider = $&divider"
alterparam divider = $&divider
reset
save v(sq_p) v(sq_n)
tran 5p 130n 0 10p
let vsq = v(sq_p) - v(sq_n)
let vcm = (v(sq_p) + v(sq_n)) / 2
meas tran sq_cm avg vcm from=20n to=24n
echo "sq_cm = $&sq_cm"
""" + "".join(f"""meas tran base{k} avg vsq from={10 + 40 * k + 11.5}n to={10 + 40 * k + 13.5}n
let vsig{k} = vsq - base{k}
meas tran area{k} integ vsig{k} from={10 + 40 * k + 13.5}n to={10 + 40 * k + 24.5}n
echo "area{k} = $&area{k}"
""" for k in range(3)) + """.endc
.end
"""


def squarer_figures(folder, header, netlist, peaks):
    figures = run_deck(folder, "squarer", squarer_deck(header, netlist, peaks))
    cm, area0, area1, area2 = need(figures, ["sq_cm", "area0", "area1", "area2"], "squarer")
    return (cm, *square_law(peaks, [area1 - area0, area2 - area0]))


def square_law(peaks, areas):
    """K0 and kappa of K = K0 (1 + kappa a^2) through two RF peaks and their areas."""
    (high, low), (area_high, area_low) = peaks, areas
    if high <= 0 or low <= 0 or high == low:
        raise BenchError(f"the squarer needs two different positive RF levels, not {peaks}")
    k_high = area_high / (dewrx_model.E_PULSE * high ** 2)
    k_low = area_low / (dewrx_model.E_PULSE * low ** 2)
    kappa = (k_high - k_low) / (k_low * high ** 2 - k_high * low ** 2)
    return k_low / (1 + kappa * low ** 2), kappa


# ------------------------------------------------------------------------------
# Integrator: pulse sweep at its pins, threshold and leak
# ------------------------------------------------------------------------------
def integrator_deck(header, netlist, title, cm, peaks, long_from=None):
    """Symbol k carries an equivalent peak peaks[k] from the squarer's output resistance."""
    symbols = len(peaks)
    terms = []
    for k, peak in enumerate(peaks):
        if peak:
            centre = symbol_start(k, long_from) * 1e9 + 16.5
            terms.append(f"{peak} * bell((time - {centre:.4f}n) / 1n) ** 2")
    drive = " + ".join(terms) or "0"
    stop = symbol_start(symbols, long_from) * 1e9
    window, release = [], []
    for k in range(symbols):
        begin = symbol_start(k, long_from) * 1e9
        long = long_from is not None and k >= long_from
        window.append(f"box(time, {begin + 15:.4f}n, {begin + (45 if long else 20):.4f}n)")
        release.append(f"box(time, {begin + 10:.4f}n, {begin + (50 if long else 25):.4f}n)")
    return integrator_circuit(header, netlist, title, cm, drive, " + ".join(window), " + ".join(release)) + f"""
.control
save v(sq_p) v(sq_n) v(int_p) v(int_n) v(pre_p) v(pre_n)
tran 10p {stop:.4f}n 0 20p
let vin = v(sq_p) - v(sq_n)
let vout = v(int_p) - v(int_n)
let vpre = v(pre_p) - v(pre_n)
"""


def integrator_circuit(header, netlist, title, level, drive, window, release):
    """The integrator fed with drive from the squarer's output resistance, win and dump as given."""
    return preamble(title, header, netlist, True) + BIAS + LNA_STANDIN + SQUARER_STANDIN + "\n" \
        + WINDOW_DRIVE.format(window=window, release=release) + f"""Bsrc_p  src_p 0 V = {level} + ({drive}) / 2
Bsrc_n  src_n 0 V = {level} - ({drive}) / 2
Rsp     src_p sq_p {SQUARER_SOURCE}
Rsn     src_n sq_n {SQUARER_SOURCE}
Cwsp    sq_p 0 10f
Cwsn    sq_n 0 10f
Xint    vdd 0 sq_p sq_n int_p int_n win dump bp_int bn_int dewrx_integrator
""" + DECISION


def symbol_measures(k, begin, long):
    """Pin area, held output 2 ns after the window, and for long windows the decay."""
    text = f"""meas tran pbase{k} avg vin from={begin + 11.5:.4f}n to={begin + 13.5:.4f}n
let psig{k} = vin - pbase{k}
meas tran parea{k} integ psig{k} from={begin + 13.5:.4f}n to={begin + 24.5:.4f}n
meas tran held{k} find vout at={begin + 22:.4f}n
echo "parea{k} = $&parea{k}"
echo "held{k} = $&held{k}"
"""
    if long:
        text += f"""meas tran early{k} find vout at={begin + 22:.4f}n
meas tran late{k} find vout at={begin + 34:.4f}n
echo "early{k} = $&early{k}"
echo "late{k} = $&late{k}"
"""
    return text


def integrator_figures(folder, header, netlist, cm):
    # Symbols 0 to 4: the pulse sweep; 5 and 6: a 1 and a 0 with long windows.
    peaks = PULSE_PEAKS + [0.15, 0.0]
    long_from = 5
    deck = integrator_deck(header, netlist, "model integrator -- pulse sweep, threshold and leak",
                           cm, peaks, long_from)
    for k in range(len(peaks)):
        deck += symbol_measures(k, symbol_start(k, long_from) * 1e9, k >= long_from)
    deck += """meas tran park find v(int_p) at=5n
echo "park = $&park"
.endc
.end
"""
    figures = run_deck(folder, "integrator", deck)
    park, = need(figures, ["park"], "integrator")

    v_th = -need(figures, ["held0"], "integrator")[0]
    early_one, late_one, early_zero, late_zero = need(figures, ["early5", "late5", "early6", "late6"],
                                                      "integrator")
    tau = leak_time(early_one - early_zero, late_one - late_zero, 12e-9)

    # Held signal against pin area: G x (1 - beta x), by least squares.
    # The clamp's release moves the pins a little without a pulse, so the
    # first symbol's area is taken off the others.
    base_area, = need(figures, ["parea0"], "integrator")
    areas, gains = [], []
    for k in range(1, len(PULSE_PEAKS)):
        area, held = need(figures, [f"parea{k}", f"held{k}"], "integrator")
        area -= base_area
        areas.append(area)
        gains.append((held + v_th) / area)
    slope, intercept = line_fit(areas, gains)
    gain = intercept * math.exp(dewrx_model.T_DECAY / tau)
    beta = -slope / intercept
    return v_th, tau, gain, beta, park


def leak_time(first, second, gap):
    """Time constant of a decay from first to second over gap."""
    if first <= 0 or second <= 0 or second >= first:
        raise BenchError(f"the long windows show no decay ({first:.4g} V, then {second:.4g} V)")
    return gap / math.log(first / second)


def line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("the pulse sweep has a single area")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# ------------------------------------------------------------------------------
# Noise in the window state
# ------------------------------------------------------------------------------
# Inductors hold the floating nodes at their sampled DC level and let AC pass,
# since the window state has no DC path of its own.
HOLDS = ("sg1", "sg2", "g_p", "g_n")


def hold_nodes(netlist_text, levels):
    """The integrator subcircuit with DC holds and injection points added."""
    lines, inside, done = [], False, False
    for line in netlist_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "dewrx_integrator":
            inside = True
        elif inside and head == ".ends":
            for node in HOLDS:
                lines.append(f"Lhold_{node} {node} hold_{node} 1e9")
                lines.append(f"Vhold_{node} hold_{node} vss dc {levels[node]}")
            lines.append("Iinj_sg1 vss sg1 dc 0 ac {inj_sg}")
            lines.append("Iinj_g vss g_p dc 0 ac {inj_g}")
            inside, done = False, True
        lines.append(line)
    if not done:
        raise BenchError("no dewrx_integrator in the netlist")
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, dump):
    """Squarer-fed integrator, outputs held at the park level."""
    return preamble("model noise -- window state", header, netlist) + BIAS + LNA_STANDIN + f"""
.param inj_pin = 0 inj_sg = 0 inj_g = 0
Vlp    lna_p 0 {{vdd}}
Vln    lna_n 0 {{vdd}}
Xsq    vdd 0 lna_p lna_n sq_p sq_n bp_sq bn_sq dewrx_squarer
Cwsp   sq_p 0 10f
Cwsn   sq_n 0 10f
Vinj_p sq_p pin_p dc 0 ac {{inj_pin / 2}}
Vinj_n sq_n pin_n dc 0 ac {{inj_pin / 2}} 180
Vwin   win  0 {0 if dump else '{vdd}'}
Vdump  dump 0 {'{vdd}' if dump else 0}
Xint   vdd 0 pin_p pin_n int_p int_n win dump bp_int bn_int dewrx_integrator
Eop    held_p 0 xint.park 0 1
Eon    held_n 0 xint.park 0 1
Vsp    held_p int_p 0
Vsn    held_n int_n 0
Bdiff  idiff 0 V = i(Vsp) - i(Vsn)
"""


def noise_figures(folder, header, netlist_path):
    """Noise charge on the outputs over one window, and the kT/C nodes.

    Noise from the pins (the squarer's) meets the coupling twice: it is
    integrated in the window, and its low-passed value was stored on the
    coupling when the clamp let go, 5 ns before the window opens:

        H(f) = e^(jw t1) (e^(jwT) - 1) / (jw) - T L(f)

    with L the clamp's low-pass, one minus the dump state's transfer from the
    pins to the pair gates. The integrator's own noise sees the window alone.
    """
    netlist_text = Path(netlist_path).read_text()
    sweep = f"dec 20 {NOISE_LOW:g} 20g"

    # dump state: sampled levels and the clamp's transfer
    deck = noise_deck(header, netlist_path, True) + f"""
.control
set wr_singlescale
op
{chr(10).join(f'let lvl_{node} = v(xint.{node})' for node in HOLDS)}
{chr(10).join(f'echo "lvl_{node} = $&lvl_{node}"' for node in HOLDS)}
alterparam inj_pin = 1
reset
ac {sweep}
wrdata clamp_ac.dat v(xint.g_p) - v(xint.g_n) v(pin_p) - v(pin_n)
.endc
.end
"""
    figures = run_deck(folder, "noise_levels", deck)
    levels = dict(zip(HOLDS, need(figures, [f"lvl_{node}" for node in HOLDS], "noise_levels")))
    freqs, (gates, pins) = read_complex(folder / "clamp_ac.dat", 2)
    low_pass = [1 - gate / pin for gate, pin in zip(gates, pins)]

    held = folder / "noise_held.net"
    held.write_text(hold_nodes(netlist_text, levels))
    probe = "1e7"
    deck = noise_deck(header, held.name, False) + f"""
.control
set wr_singlescale
alterparam inj_pin = 1
reset
ac lin 1 {probe} {probe}
let gm_pin = abs(v(idiff)) / abs(v(pin_p) - v(pin_n))
let coupling = abs(v(xint.g_p) - v(xint.g_n)) / abs(v(pin_p) - v(pin_n))
echo "gm_pin = $&gm_pin"
echo "coupling = $&coupling"
ac {sweep}
wrdata gm_ac.dat v(idiff) / (v(pin_p) - v(pin_n))
alterparam inj_pin = 0
alterparam inj_sg = 1
reset
ac lin 1 {probe} {probe}
let c_sg = 1 / (2 * pi * {probe} * abs(v(xint.sg1)))
let gm_sink = abs(i(vsn)) / abs(v(xint.sg1))
echo "c_sg = $&c_sg"
echo "gm_sink = $&gm_sink"
alterparam inj_sg = 0
alterparam inj_g = 1
reset
ac lin 1 {probe} {probe}
let c_g = 1 / (2 * pi * {probe} * abs(v(xint.g_p)))
echo "c_g = $&c_g"
alterparam inj_g = 0
alterparam inj_pin = 1
reset
noise v(idiff) vinj_p {sweep}
setplot previous
wrdata held_noise.dat onoise_spectrum
noise v(pin_p, pin_n) vinj_p {sweep}
setplot previous
wrdata pin_noise.dat onoise_spectrum
.endc
.end
"""
    figures = run_deck(folder, "noise", deck)
    gm_pin, coupling, c_sg, gm_sink, c_g = need(figures, ["gm_pin", "coupling", "c_sg", "gm_sink", "c_g"],
                                                "noise")
    gm_freqs, (gm,) = read_complex(folder / "gm_ac.dat", 1)
    total = read_table(folder / "held_noise.dat", 1)
    pins = read_table(folder / "pin_noise.dat", 1)
    if not (len(gm_freqs) == len(freqs) == len(total) == len(pins)):
        raise BenchError("the noise sweeps differ in length")
    pin_psd = [row_pin[1] ** 2 * abs(g) ** 2 for g, row_pin in zip(gm, pins)]
    own_psd = [max(row_total[1] ** 2 - from_pins, 0.0) for row_total, from_pins in zip(total, pin_psd)]
    charges = dewrx_model.held_charge_terms(freqs, pin_psd, own_psd, low_pass)
    return gm_pin, coupling, c_sg, gm_sink, c_g, charges


def sampled_window(freq, low_pass):
    """H(f) in seconds: integration over the window less T times the stored sample."""
    return dewrx_model.window_weight(freq, low_pass)


def read_complex(path, count):
    """Frequencies and count complex columns of a wrdata file."""
    rows = read_table(path, count, per_column=2)
    freqs = [row[0] for row in rows]
    return freqs, [[complex(row[2 * k + 1], row[2 * k + 2]) for row in rows] for k in range(count)]


# ------------------------------------------------------------------------------
# Decision path: preamp gain and hysteresis
# ------------------------------------------------------------------------------
def decision_deck(header, netlist, vcm):
    return preamble("model decision -- preamp gain and trip points", header, netlist, True) + BIAS + LNA_STANDIN \
        + SQUARER_STANDIN + f"""
XDint  bn_int bn_int 0   0   sg13_lv_nmos w=4u l=0.5u ng=1
XDpint bp_int bp_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
Vdif   dif 0 dc 0 ac 1 pwl(0 0 20n 0 40n -20m 1.54u 20m 3.04u -20m)
Bsp    src_p 0 V = {vcm} + v(dif) / 2
Bsn    src_n 0 V = {vcm} - v(dif) / 2
Rsp    src_p int_p 50
Rsn    src_n int_n 50
Chp    int_p 0 0.1p
Chn    int_n 0 0.1p
""" + DECISION + """
Xff    q qn 0 cmp vbench vbench 0 sg13g2_dfrbp_1
.control
op
ac lin 1 1k 1k
let pre_gain = abs(v(pre_p) - v(pre_n))
echo "pre_gain = $&pre_gain"
tran 1n 3.04u 0 2n
let vhalf = 0.5 * v(vdd)[0]
set vhalf = "$&vhalf"
meas tran t_up when v(cmp)=$vhalf rise=1 from=40n
meas tran t_down when v(cmp)=$vhalf fall=1 from=1.54u
let trip_up = -20m + 40m * (t_up - 40n) / 1.5u
let trip_down = 20m - 40m * (t_down - 1.54u) / 1.5u
echo "trip_up = $&trip_up"
echo "trip_down = $&trip_down"
.endc
.end
"""


def decision_figures(folder, header, netlist, vcm):
    figures = run_deck(folder, "decision", decision_deck(header, netlist, vcm))
    gain, trip_up, trip_down = need(figures, ["pre_gain", "trip_up", "trip_down"], "decision")
    if trip_up < trip_down:
        raise BenchError(f"the trip points are reversed ({trip_up:.4g} V up, {trip_down:.4g} V down)")
    return gain, (trip_up - trip_down) / 2, (trip_up + trip_down) / 2


# ------------------------------------------------------------------------------
# Offset of the decision path, from mismatch draws
# ------------------------------------------------------------------------------
def mismatch_header(header_path, folder, seed):
    """The corner's header with the kit's mismatch sections and a seed."""
    text = Path(header_path).read_text()
    text, count = re.subn(r"^(\.lib \S+ (?:mos|res|cap|hbt)_\w+?)$",
                          lambda match: match.group(1) if match.group(1).endswith("_mismatch")
                          else match.group(1) + "_mismatch", text, flags=re.M)
    if count < 4:
        raise BenchError(f"{header_path} has {count} of the four sections that carry mismatch")
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if not seeded:
        text += f".option seed={seed}\n"
    path = folder / f"header_{seed}.spice"
    path.write_text(text)
    return path


def offset_figures(folder, header, netlist, cm, park, pre_gain):
    """Sigma of the decision offset referred to the integrator output.

    The integrator's share is its held output against the draw-free run. The
    preamp's share comes from a second preamp and comparator in the same
    deck, whose inputs sit together at the park level, because the first
    preamp's gain at the held level of a 0 is no longer its small-signal gain.
    """
    second = f"""Rtp    park_src tp_p 50
Rtn    park_src tp_n 50
Vpark  park_src 0 {park}
Xpre2  vdd 0 tp_p tp_n tpre_p tpre_n bp_pre dewrx_preamp
Xcmp2  vdd 0 tpre_p tpre_n tcmp bp_cmp dewrx_comparator
"""
    measures = """save v(tpre_p) v(tpre_n)
meas tran held find vout at=72n
meas tran pre find vpre2 at=72n
echo "held = $&held"
echo "pre = $&pre"
.endc
.end
"""
    results = []
    for seed in [None, *OFFSET_SEEDS]:
        path = header if seed is None else mismatch_header(header, folder, seed)
        name = "offset_nominal" if seed is None else f"offset_{seed}"
        deck = integrator_deck(path, netlist, f"model offset -- seed {seed}", cm, [0.0, 0.0])
        deck = deck.replace(".control\n", second + ".control\n", 1)
        deck = deck.replace("let vpre = v(pre_p) - v(pre_n)\n",
                            "let vpre = v(pre_p) - v(pre_n)\nlet vpre2 = v(tpre_p) - v(tpre_n)\n")
        deck = deck.replace("save v(sq_p)", "save v(tpre_p) v(tpre_n) v(sq_p)")
        results.append(need(run_deck(folder, name, deck + measures.replace("save v(tpre_p) v(tpre_n)\n", "")),
                            ["held", "pre"], name))
    return offset_sigma(results[0], results[1:], pre_gain)


def offset_sigma(nominal, draws, pre_gain):
    """Sigma of (held - held0) + (preamp - preamp0) / gain over the draws."""
    if len(draws) < 2:
        raise BenchError("the offset needs at least two draws")
    held_nominal, pre_nominal = nominal
    return statistics.stdev([(held - held_nominal) + (pre - pre_nominal) / pre_gain for held, pre in draws])


# ------------------------------------------------------------------------------
# Chain on transistors
# ------------------------------------------------------------------------------
CHAIN = """model chain -- a 0 then a 1 at 20 mV after wake-up
.include $ROOT/benches/rx_harness.spice
.include $ROOT/ip/dewrx_seq_cosim.spice

.param pat_len      = 2
.param pat_word     = 2
.param pat_fill     = 0
.param rf_emf       = {emf}
.param pat_first    = 4
.param pat_copies   = 1
.param pd_release   = 11.25n
.param pd_assert    = 1
.param ripple_pp    = 0
.param ripple_phase = 0
.param ripple_split = 1

.model dewrx_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dewrx_seq.vvp"] delay=150p

.control
save v(xdut.int_p) v(xdut.int_n) v(xdut.win)
tran 50p 230n 0 10p
let vout = v(xdut.int_p) - v(xdut.int_n)
meas tran close0 when v(xdut.win)=0.6 fall=1 from=175n
meas tran close1 when v(xdut.win)=0.6 fall=1 from=215n
let at0 = close0 + 2n
let at1 = close1 + 2n
meas tran held0 find vout at=at0
meas tran held1 find vout at=at1
echo "held0 = $&held0"
echo "held1 = $&held1"
.endc
.end
"""


def chain_figures(folder, header, netlist):
    # ngspice lowercases the deck, so the paths are written out here.
    text = CHAIN.format(emf=2 * INPUT).replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    deck = f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{body}"
    return need(run_deck(folder, "chain", deck), ["held0", "held1"], "chain")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def measure(folder, header, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    kt = dewrx_model.BOLTZMANN * temperature

    lna_gain, lna_psd, lna_var = lna_figures(folder, header, netlist)
    levels = [lna_gain * INPUT, lna_gain * INPUT / 2]
    sq_cm, k0, kappa = squarer_figures(folder, header, netlist, levels)
    v_th, tau, gain, beta, park = integrator_figures(folder, header, netlist, sq_cm)
    gm_pin, coupling, c_sg, gm_sink, c_g, charges = noise_figures(folder, header, netlist)
    pre_gain, hysteresis, _ = decision_figures(folder, header, netlist, park)
    offset_sigma = offset_figures(folder, header, netlist, sq_cm, park, pre_gain)

    # output capacitance from Gm over Gm/C
    c_out = gm_pin / gain
    sampled = dewrx_model.sampled_terms(kt, c_out, gain, coupling, c_g, gm_sink, c_sg)
    held_terms = {name: charge / c_out ** 2 for name, charge in charges.items()}
    held_terms.update(sampled)
    parameters = dewrx_model.Parameters(
        corner=corner, lna_gain=lna_gain, lna_noise_psd=lna_psd, lna_noise_var=lna_var,
        squarer_k0=k0, squarer_kappa=kappa, integrator_gain=gain, integrator_beta=beta,
        leak_tau=tau, v_th=v_th, baseband_noise_var=held_terms["squarer"] + held_terms["integrator"],
        sampled_noise_var=sum(sampled.values()), offset_sigma=offset_sigma,
        hysteresis=hysteresis, temperature=temperature)
    extra = {"c_out_ff": c_out * 1e15, "gm_pin_us": gm_pin * 1e6, "gm_sink_us": gm_sink * 1e6,
             "c_sg_ff": c_sg * 1e15, "c_g_ff": c_g * 1e15, "coupling": coupling, "pre_gain": pre_gain}
    return parameters, extra, held_terms


def agreement_pct(model, transistors):
    """Model against transistors, as a share of the transistors' figure."""
    if transistors == 0:
        raise BenchError("the transistors' held output is zero")
    return 100 * abs(model - transistors) / abs(transistors)


def held_zero_lines(p, held_terms):
    """The estimated noise of a held 0 and its terms, as printed lines."""
    terms = dict(held_terms)
    terms["lna"] = dewrx_model.noise_terms(p, 0.0)["lna_x_lna"]
    lines = [f"noise_zero_{name}_mv = {math.sqrt(terms[name]) * 1e3:.4f}" for name in HELD_ZERO_TERMS]
    together = terms["squarer"] + terms["integrator"] + terms["lna"] \
        + terms["ktc_sink"] + terms["ktc_gate"] + terms["ktc_out"]
    total = dewrx_model.noise_sigma(p, 0.0)
    if not math.isclose(math.sqrt(together), total, rel_tol=1e-6):
        raise BenchError(f"the held-0 terms give {math.sqrt(together) * 1e3:.4f} mV, the model {total * 1e3:.4f} mV")
    return lines + [f"noise_zero_mv = {total * 1e3:.4f}"]


def report(p, held_zero, held_one, extra, held_terms):
    model_one = dewrx_model.held_output(p, INPUT)
    agreement = agreement_pct(model_one, held_one)
    sensitivity = dewrx_model.sensitivity(p)
    if not math.isfinite(sensitivity):
        raise BenchError("the model reaches no bit error rate of 1e-3 below 200 mV, so it has no sensitivity")
    false_alarm = dewrx_model.false_alarm_log10(p, RIPPLE_SHIFT)
    terms = dewrx_model.noise_terms(p, INPUT)
    lines = [
        f"lna_gain_db = {20 * math.log10(p.lna_gain):.3f}",
        f"squarer_k0 = {p.squarer_k0:.4f}",
        f"squarer_kappa = {p.squarer_kappa:.3f}",
        f"gm_over_c_per_ns = {p.integrator_gain * 1e-9:.4f}",
        f"compression_per_vns = {p.integrator_beta * 1e-9:.4f}",
        f"leak_tau_ns = {p.leak_tau * 1e9:.3f}",
        f"vth_mv = {p.v_th * 1e3:.3f}",
        f"offset_sigma_mv = {p.offset_sigma * 1e3:.3f}",
        f"hysteresis_mv = {p.hysteresis * 1e3:.3f}",
    ]
    lines += [f"{name} = {value:.4g}" for name, value in extra.items()]
    lines += ["# noise figures are estimates from .noise and kT/C; devices are silent in transient"]
    lines += [f"noise_{name}_mv = {math.sqrt(value) * 1e3:.4f}" for name, value in terms.items()]
    lines += [f"noise_rms_mv = {dewrx_model.noise_sigma(p, INPUT) * 1e3:.4f}"]
    lines += held_zero_lines(p, held_terms)
    lines += [
        f"# false alarm: 3-sigma die, ripple shift of a held 0 taken at its {RIPPLE_SHIFT * 1e3:g} mV budget,"
        " not measured here",
        f"ripple_shift_mv = {RIPPLE_SHIFT * 1e3:.3f}",
        f"false_alarm_log10 = {false_alarm:.3f}",
        f"chain_zero_mv = {held_zero * 1e3:.3f}",
        f"chain_one_mv = {held_one * 1e3:.3f}",
        f"model_zero_mv = {dewrx_model.held_output(p, 0.0) * 1e3:.3f}",
        f"model_one_mv = {model_one * 1e3:.3f}",
        f"agreement_pct = {agreement:.3f}",
        f"sensitivity_mv = {sensitivity * 1e3:.3f}",
    ]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        parameters, extra, held_terms = measure(folder, header, netlist)
        held_zero, held_one = chain_figures(folder, header, netlist)
        dewrx_model.save_parameters(parameters, folder / "parameters.json")
        lines = report(parameters, held_zero, held_one, extra, held_terms)
    except (BenchError, dewrx_model.ModelError, KeyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
