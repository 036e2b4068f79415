# ==============================================================================
# cmp_delay.py -- decision delay on the held integrator output
# ==============================================================================
"""The integrator holds its own result, fed and loaded as in the receiver.

The pulses of the two small symbols are sized from runs of the same deck,
because the held value follows the corner's V_TH and gain.
"""

import os
import sys
from pathlib import Path

from model import (BIAS, DECISION, LNA_STANDIN, SQUARER_SOURCE, SQUARER_STANDIN, BenchError, integrator_circuit,
                   preamble, read_table, run_deck)

OVERDRIVE = 10e-3           # V, held past the threshold
TOLERANCE = 1.5e-3          # V, held value against the overdrive
LARGE_ONE = 0.25            # V, equivalent peak at the pins
LARGE_ZERO = -0.08          # V, a negative pulse, held below -V_TH
LARGE_HELD = 80e-3          # V, least held magnitude of the large symbols
GUESSES = [(0.03, 0.06), (0.06, 0.09)]   # V, peaks of the small 0 and 1 in the first two runs
RUNS = 5
SOURCE_LEVEL = 0.9          # V, squarer output level
SETTLE = 1e-9               # s, from the window's closing edge to the held reading
T0 = 10e-9
PERIOD = 40e-9

# offsets in a symbol, as the sequencer drives win and dump
RELEASE = 10e-9
OPEN = 15e-9
CLOSE = 20e-9
SAMPLE = 25e-9
PEAK = 16.5e-9

# Slow triangle for the trip points: -20 mV to +20 mV and back, 1.5 us each way.
TRIANGLE = [(0.0, 0.0), (100e-9, -20e-3), (1.6e-6, 20e-3), (3.1e-6, -20e-3)]
TURN = 1.6e-6


def start(k):
    return T0 + k * PERIOD


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def held_deck(header, netlist, peaks):
    """One squared pulse of each equivalent peak, a symbol each."""
    drive = " + ".join(f"{peak:.6g} * bell((time - {ns(start(k) + PEAK)}) / 1n) ** 2"
                       for k, peak in enumerate(peaks))
    window = " + ".join(f"box(time, {ns(start(k) + OPEN)}, {ns(start(k) + CLOSE)})" for k in range(len(peaks)))
    release = " + ".join(f"box(time, {ns(start(k) + RELEASE)}, {ns(start(k) + SAMPLE)})"
                         for k in range(len(peaks)))
    return integrator_circuit(header, netlist, "cmp_delay held -- decisions on the held integrator output",
                              SOURCE_LEVEL, drive, window, release) + f"""Vclk    clk    0 0
Xff     q qn clk cmp vbench vbench 0 sg13g2_dfrbp_1
.control
save v(vdd) v(win) v(cmp) v(int_p) v(int_n)
tran 2p {ns(start(len(peaks)))} 0 10p
let half = 0.5 * v(vdd)[0]
echo "half = $&half"
let vout = v(int_p) - v(int_n)
set wr_singlescale
wrdata held.dat v(win) v(cmp) vout
.endc
.end
"""


def pwl(points, scale=1.0):
    return " ".join(f"{time:.6g} {value * scale:.6g}" for time, value in points)


def trip_deck(header, netlist):
    """The triangle on the preamp inputs through series sources, the integrator in dump."""
    return preamble("cmp_delay trip -- trip points at the preamp input", header, netlist, True) \
        + BIAS + LNA_STANDIN + SQUARER_STANDIN + f"""
Vsq     sq     0 {SOURCE_LEVEL}
Rsp     sq     sq_p {SQUARER_SOURCE}
Rsn     sq     sq_n {SQUARER_SOURCE}
Cwsp    sq_p   0 10f
Cwsn    sq_n   0 10f
Vwin_s  win_s  0 0
Vdump_s dump_s 0 {{vdd}}
Xwbuf   win    win_s  vbench 0 sg13g2_buf_2
Xdbuf   dump   dump_s vbench 0 sg13g2_buf_2
Cwwin   win    0 20f
Cwdump  dump   0 30f
Xint    vdd 0 sq_p sq_n park_p park_n win dump bp_int bn_int dewrx_integrator
Vdp     int_p  park_p pwl({pwl(TRIANGLE, 0.5)})
Vdn     int_n  park_n pwl({pwl(TRIANGLE, -0.5)})
""" + DECISION + """Vclk    clk    0 0
Xff     q qn clk cmp vbench vbench 0 sg13g2_dfrbp_1
.control
save v(vdd) v(cmp) v(int_p) v(int_n)
tran 100p 3.1u 0 1n
let half = 0.5 * v(vdd)[0]
echo "half = $&half"
let vin = v(int_p) - v(int_n)
set wr_singlescale
wrdata trip.dat v(cmp) vin
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def columns(rows, count):
    """Time and count columns of a table, time strictly rising."""
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the table's time does not rise")
    return times, [[row[k + 1] for row in rows] for k in range(count)]


def crossings(times, values, level, rising, after, before):
    """Interpolated times in (after, before) at which values cross level."""
    found = []
    for k in range(1, len(times)):
        first, second = values[k - 1], values[k]
        if (rising and first < level <= second) or (not rising and first > level >= second):
            time = times[k - 1] + (level - first) * (times[k] - times[k - 1]) / (second - first)
            if after < time < before:
                found.append(time)
    return found


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time * 1e9:.3f} ns lies outside the run")
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def mean_between(times, values, first, last):
    """Time average of values from first to last, trapezoids on the run's own steps."""
    if not times[0] <= first < last <= times[-1]:
        raise BenchError(f"{first * 1e9:.3f} to {last * 1e9:.3f} ns lies outside the run")
    points = [(first, value_at(times, values, first))]
    points += [(time, value) for time, value in zip(times, values) if first < time < last]
    points.append((last, value_at(times, values, last)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (last - first)


def held_values(times, win, vout, half, symbols):
    """Window closing edge and held output of each symbol.

    The held value is the mean from 1 ns after the closing edge to the
    sample, because the window switches' charge rings for about 1 ns.
    """
    closes, helds = [], []
    for k in range(symbols):
        edges = crossings(times, win, half, False, start(k) + CLOSE - 1e-9, start(k) + SAMPLE)
        if not edges:
            raise BenchError(f"the window of symbol {k} does not close")
        closes.append(edges[0])
        helds.append(mean_between(times, vout, edges[0] + SETTLE, start(k) + SAMPLE))
    return closes, helds


def decision_delay(times, cmp, half, k, close, one):
    """From the window's closing edge to cmp's last crossing before the sample.

    The comparator follows the integrator through the window, so the delay is
    negative when it has decided before the window closes.
    """
    if (value_at(times, cmp, start(k) + SAMPLE) > half) != one:
        raise BenchError(f"symbol {k} is decided wrong at the sample")
    edges = crossings(times, cmp, half, one, start(k) + OPEN, start(k) + SAMPLE)
    if not edges:
        raise BenchError(f"cmp does not switch in the window of symbol {k}")
    return edges[-1] - close


def secant(points, target):
    """Peak for the target held value, through the two points nearest to it."""
    if len(points) < 2:
        raise BenchError("the sizing needs two runs")
    (peak_a, held_a), (peak_b, held_b) = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    if peak_a == peak_b or (held_b - held_a) / (peak_b - peak_a) <= 0:
        raise BenchError(f"the held output does not rise with the pulse ({points})")
    return peak_a + (target - held_a) * (peak_b - peak_a) / (held_b - held_a)


def trip_points(times, cmp, vin, half):
    """Input at cmp's first rise on the rising ramp and first fall on the falling one."""
    rise = crossings(times, cmp, half, True, TRIANGLE[1][0], TURN)
    fall = crossings(times, cmp, half, False, TURN, TRIANGLE[-1][0])
    if not rise or not fall:
        raise BenchError("cmp does not switch on both ramps")
    trip_up, trip_down = value_at(times, vin, rise[0]), value_at(times, vin, fall[0])
    if trip_up < trip_down:
        raise BenchError(f"the trip points are reversed ({trip_up:.4g} V up, {trip_down:.4g} V down)")
    return trip_up, trip_down


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def half_supply(figures, run):
    half = figures.get("half")
    if half is None or not 0.4 < half < 0.8:
        raise BenchError(f"run {run} printed no usable supply level")
    return half


def held_run(folder, header, netlist, number, peaks):
    name = f"held_{number}"
    table = folder / "held.dat"
    if table.exists():
        table.unlink()
    half = half_supply(run_deck(folder, name, held_deck(header, netlist, peaks)), name)
    table = table.rename(folder / f"{name}.dat")
    times, (win, cmp, vout) = columns(read_table(table, 3), 3)
    closes, helds = held_values(times, win, vout, half, len(peaks))
    return times, cmp, half, closes, helds


def measure(folder, header, netlist):
    zeros, ones, lines = [], [], []
    for number in range(RUNS):
        if number < len(GUESSES):
            zero_peak, one_peak = GUESSES[number]
        else:
            zero_peak, one_peak = secant(zeros, -OVERDRIVE), secant(ones, OVERDRIVE)
        peaks = [LARGE_ONE, zero_peak, LARGE_ZERO, one_peak]
        times, cmp, half, closes, helds = held_run(folder, header, netlist, number, peaks)
        zeros.append((zero_peak, helds[1]))
        ones.append((one_peak, helds[3]))
        within = abs(helds[1] + OVERDRIVE) <= TOLERANCE and abs(helds[3] - OVERDRIVE) <= TOLERANCE
        if within and number >= len(GUESSES) - 1:
            break
    else:
        raise BenchError(f"the held values missed 10 +/- 1.5 mV in {RUNS} runs: "
                         f"{helds[1] * 1e3:.2f} mV and {helds[3] * 1e3:.2f} mV")

    if helds[0] < LARGE_HELD or helds[2] > -LARGE_HELD:
        raise BenchError(f"the large symbols hold only {helds[0] * 1e3:.1f} mV and {helds[2] * 1e3:.1f} mV")
    delay_fall = decision_delay(times, cmp, half, 1, closes[1], False)
    delay_rise = decision_delay(times, cmp, half, 3, closes[3], True)

    # V_TH and gain of the last two runs, from the small 1s
    (peak_a, held_a), (peak_b, held_b) = ones[-2:]
    gain = (held_b - held_a) / (peak_b - peak_a)

    lines += [
        f"delay_fall_ns = {delay_fall * 1e9:.4f}",
        f"delay_rise_ns = {delay_rise * 1e9:.4f}",
        f"delay_ns = {max(delay_fall, delay_rise) * 1e9:.4f}",
        f"held_fall_mv = {helds[1] * 1e3:.3f}",
        f"held_rise_mv = {helds[3] * 1e3:.3f}",
        f"held_one_mv = {helds[0] * 1e3:.2f}",
        f"held_zero_mv = {helds[2] * 1e3:.2f}",
        f"peak_fall_mv = {zeros[-1][0] * 1e3:.3f}",
        f"peak_rise_mv = {ones[-1][0] * 1e3:.3f}",
        f"sizing_gain = {gain:.4f}",
        f"sizing_vth_mv = {(gain * peak_a - held_a) * 1e3:.3f}",
        f"runs = {number + 1}",
    ]

    half = half_supply(run_deck(folder, "trip", trip_deck(header, netlist)), "trip")
    times, (cmp, vin) = columns(read_table(folder / "trip.dat", 2), 2)
    trip_up, trip_down = trip_points(times, cmp, vin, half)
    lines += [
        f"trip_up = {trip_up:.6g}",
        f"trip_down = {trip_down:.6g}",
        f"hyst_mv = {(trip_up - trip_down) / 2 * 1e3:.4f}",
    ]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        lines = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (BenchError, KeyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"cmp_delay: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
