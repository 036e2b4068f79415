# ==============================================================================
# plots.py -- datasheet plots from the lna and waves runs
# ==============================================================================
"""Draw doc/lna_gain_s11.png and doc/one_zero.png from signoff sim run folders.

Each RUN is a folder given to `signoff sim --out`; a bench's file at a corner
is read from RUN/spec/BENCH/CORNER/. The first RUN that holds it is used.
"""

import argparse
import math
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}

# LNA rows of the specification
GAIN_BAND_HZ = (3.2e9, 4.6e9)
S11_BAND_HZ = (3.3e9, 4.5e9)
GAIN_LIMIT_DB = 10.0
S11_LIMIT_DB = -8.0

# waves.sp timing: symbols 4 (a 1) and 5 (a 0), clock edges 2.5 ns + k * 40 ns
SYMBOL_T0 = 2.5e-9
SYMBOL_PERIOD = 40e-9
FIRST_SYMBOL = 4
HOLD_READ = 24.5e-9
WAVE_COLUMNS = ("v(xdut.sq_p)", "v(xdut.sq_n)", "v(xdut.int_p)", "v(xdut.int_n)",
                "v(xdut.win)", "v(xdut.dump)")

WIDTH_IN = 8.0
HEIGHT_IN = 5.0
DPI = 100


class PlotError(Exception):
    """A run folder or data file that cannot be plotted."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def find_data(runs, bench, corner, name):
    tried = []
    for run in runs:
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path
        tried.append(str(path))
    raise PlotError(f"no {name} for bench {bench} at {corner}; looked for " + ", ".join(tried))


def numeric_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no data file at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if rows:
                raise PlotError(f"{path}:{number} is not numeric") from None
            rows.append(fields)
            continue
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    return rows


def read_lna(path):
    """Frequency, gain (dB) and S11 (dB) from `wrdata lna.dat gain_db s11_db`.

    Without wr_singlescale every vector brings its own scale, so a row reads
    frequency, gain, frequency, S11.
    """
    rows = numeric_rows(path)
    if len(rows) < 2 or isinstance(rows[0][0], str):
        raise PlotError(f"{path} holds no frequency sweep")
    frequency, gain, s11 = [], [], []
    for number, row in enumerate(rows, start=1):
        if len(row) != 4:
            raise PlotError(f"{path}:{number} has {len(row)} fields, expected 4")
        if not math.isclose(row[0], row[2], rel_tol=1e-9):
            raise PlotError(f"{path}:{number} has two different frequencies")
        frequency.append(row[0])
        gain.append(row[1])
        s11.append(row[3])
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise PlotError(f"{path} has frequencies out of order")
    return frequency, gain, s11


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    rows = numeric_rows(path)
    if len(rows) < 3 or not isinstance(rows[0][0], str):
        raise PlotError(f"{path} holds no named waveform")
    names = rows[0]
    if names[0] != "time":
        raise PlotError(f"{path} does not start with a time column")
    missing = [name for name in WAVE_COLUMNS if name not in names]
    if missing:
        raise PlotError(f"{path} lacks " + ", ".join(missing))
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise PlotError(f"{path}:{number} has {len(row)} fields, expected {len(names)}")
        for name, value in zip(names, row):
            table[name].append(value)
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path} has time running backwards")
    return table


def corner_label(folder, corner):
    """'slow (ss, 1.08 V, 0 C)' from the first line of the run's deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        return corner
    first = deck.read_text().splitlines()[:1]
    if not first or not first[0].startswith("* run at "):
        return corner
    fields = [field.strip() for field in first[0][len("* run at "):].split(",")][:3]
    if fields and fields[0] == corner:
        fields = fields[1:]
    return f"{corner} ({', '.join(fields)})"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def value_at(xs, ys, x):
    """Linear interpolation of ys at x inside the span of xs."""
    if not xs or x < xs[0] or x > xs[-1]:
        raise PlotError(f"{x:g} lies outside the data ({xs[0]:g} to {xs[-1]:g})" if xs
                        else "no data to interpolate")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def band_worst(xs, ys, band, worst):
    """Least (worst=min) or greatest (worst=max) of ys over band, edges included."""
    low, high = band
    if not xs or xs[0] > low or xs[-1] < high:
        raise PlotError(f"the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = [y for x, y in zip(xs, ys) if low < x < high]
    return worst(inside + [value_at(xs, ys, low), value_at(xs, ys, high)])


def held_outputs(table):
    """Integrator output (V) held from the 1 and from the 0, read as the benches do.

    The read must fall in the hold, with win and dump both low, or the timing of
    waves.sp and of this script no longer agree.
    """
    time = table["time"]
    output = [p - n for p, n in zip(table["v(xdut.int_p)"], table["v(xdut.int_n)"])]
    high = 0.5 * max(max(table["v(xdut.win)"]), max(table["v(xdut.dump)"]))
    held = []
    for symbol in (FIRST_SYMBOL, FIRST_SYMBOL + 1):
        moment = SYMBOL_T0 + symbol * SYMBOL_PERIOD + HOLD_READ
        for control in ("v(xdut.win)", "v(xdut.dump)"):
            if value_at(time, table[control], moment) > high:
                raise PlotError(f"{control} is high at the read of symbol {symbol} ({moment * 1e9:g} ns)")
        held.append(value_at(time, output, moment))
    return tuple(held)


def spans(time, signal, threshold):
    """Start and end times of the stretches where signal is above threshold."""
    found, start = [], None
    for t, value in zip(time, signal):
        if value > threshold and start is None:
            start = t
        elif value <= threshold and start is not None:
            found.append((start, t))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_lna(curves, path):
    plt = pyplot()
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    gain_axes.axvspan(*(f / 1e9 for f in GAIN_BAND_HZ), color="tab:green", alpha=0.12, lw=0)
    s11_axes.axvspan(*(f / 1e9 for f in S11_BAND_HZ), color="tab:green", alpha=0.12, lw=0)
    gain_axes.hlines(GAIN_LIMIT_DB, *(f / 1e9 for f in GAIN_BAND_HZ), colors="tab:green", linestyles="--",
                     label=f"limit {GAIN_LIMIT_DB:g} dB, 3.2 to 4.6 GHz")
    s11_axes.hlines(S11_LIMIT_DB, *(f / 1e9 for f in S11_BAND_HZ), colors="tab:green", linestyles="--",
                    label=f"limit {S11_LIMIT_DB:g} dB, 3.3 to 4.5 GHz")

    for corner, curve in curves.items():
        ghz = [f / 1e9 for f in curve["frequency"]]
        colour = COLOURS.get(corner)
        gain_axes.plot(ghz, curve["gain"], color=colour, lw=1.4,
                       label=f"{curve['label']}: least {curve['gain_min_db']:.1f} dB")
        s11_axes.plot(ghz, curve["s11"], color=colour, lw=1.4,
                      label=f"{curve['label']}: highest {curve['s11_max_db']:.1f} dB")

    low = min(min(curve["frequency"]) for curve in curves.values()) / 1e9
    high = max(max(curve["frequency"]) for curve in curves.values()) / 1e9
    s11_axes.set_xlim(low, high)
    floor = min(GAIN_LIMIT_DB, min(min(curve["gain"]) for curve in curves.values()))
    gain_axes.set_ylim(bottom=floor - 3)
    gain_axes.set_title("LNA voltage gain and differential S11, schematic, squarer load from extracted layout",
                        fontsize=10)
    gain_axes.set_ylabel("Gain (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("Frequency (GHz)")
    gain_axes.legend(fontsize=7, loc="lower right")
    s11_axes.legend(fontsize=7, loc="upper right")
    for axes in (gain_axes, s11_axes):
        axes.grid(True, lw=0.4, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def plot_waves(curves, path):
    plt = pyplot()
    figure, (square_axes, integrate_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                                         dpi=DPI)
    origin = SYMBOL_T0 + FIRST_SYMBOL * SYMBOL_PERIOD

    # win and dump of the first corner; the clock sets them alike at every corner
    first = next(iter(curves.values()))
    time = first["time"]
    threshold = 0.5 * max(max(first["win"]), max(first["dump"]))
    for name, colour in (("win", "tab:orange"), ("dump", "tab:gray")):
        for number, (start, end) in enumerate(spans(time, first[name], threshold)):
            for axes in (square_axes, integrate_axes):
                axes.axvspan((start - origin) * 1e9, (end - origin) * 1e9, color=colour, alpha=0.18, lw=0,
                             label=name if number == 0 and axes is integrate_axes else None)

    for corner, curve in curves.items():
        ns = [(t - origin) * 1e9 for t in curve["time"]]
        colour = COLOURS.get(corner)
        square_axes.plot(ns, [1e3 * v for v in curve["square"]], color=colour, lw=0.6, label=curve["label"])
        integrate_axes.plot(ns, [1e3 * v for v in curve["integral"]], color=colour, lw=1.2,
                            label=f"{corner}: 1 held {1e3 * curve['one']:.0f} mV, 0 held {1e3 * curve['zero']:.0f} mV")
        reads = [(HOLD_READ + k * SYMBOL_PERIOD) * 1e9 for k in (0, 1)]
        integrate_axes.plot(reads, [1e3 * curve["one"], 1e3 * curve["zero"]], "o", color=colour, ms=4)

    square_axes.set_title("A 1 then a 0 at 20 mV peak, squarer and integrator from extracted layout (C only)",
                          fontsize=10)
    square_axes.set_ylabel("Squarer out, diff. (mV)")
    integrate_axes.set_ylabel("Integrator out, diff. (mV)")
    integrate_axes.set_xlabel("Time from the clock edge of the 1 (ns)")
    integrate_axes.set_xlim(0, 2 * SYMBOL_PERIOD * 1e9)
    for axes in (square_axes, integrate_axes):
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def lna_curves(runs, corners):
    curves = {}
    for corner in corners:
        path = find_data(runs, "lna", corner, "lna.dat")
        frequency, gain, s11 = read_lna(path)
        curves[corner] = {
            "label": corner_label(path.parent, corner),
            "frequency": frequency,
            "gain": gain,
            "s11": s11,
            "gain_min_db": band_worst(frequency, gain, GAIN_BAND_HZ, min),
            "s11_max_db": band_worst(frequency, s11, S11_BAND_HZ, max),
        }
    return curves


def wave_curves(runs, corners):
    curves = {}
    for corner in corners:
        path = find_data(runs, "waves", corner, "waves.dat")
        table = read_waves(path)
        one, zero = held_outputs(table)
        curves[corner] = {
            "label": corner_label(path.parent, corner),
            "time": table["time"],
            "square": [p - n for p, n in zip(table["v(xdut.sq_p)"], table["v(xdut.sq_n)"])],
            "integral": [p - n for p, n in zip(table["v(xdut.int_p)"], table["v(xdut.int_n)"])],
            "win": table["v(xdut.win)"],
            "dump": table["v(xdut.dump)"],
            "one": one,
            "zero": zero,
        }
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim run folders")
    parser.add_argument("runs", nargs="+", help="folders given to signoff sim --out")
    parser.add_argument("--doc", default=str(Path(__file__).resolve().parent), help="folder for the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        lna = lna_curves(args.runs, corners)
        waves = wave_curves(args.runs, corners)
        doc = Path(args.doc)
        doc.mkdir(parents=True, exist_ok=True)
        plot_lna(lna, doc / "lna_gain_s11.png")
        plot_waves(waves, doc / "one_zero.png")
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        print(f"lna {corner}: gain_min_db = {lna[corner]['gain_min_db']:.3f}, "
              f"s11_max_db = {lna[corner]['s11_max_db']:.3f}")
    for corner in corners:
        print(f"waves {corner}: one_mv = {1e3 * waves[corner]['one']:.1f}, "
              f"zero_mv = {1e3 * waves[corner]['zero']:.1f}")
    for name in ("lna_gain_s11.png", "one_zero.png"):
        print(f"wrote {doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
