# ==============================================================================
# ber.py -- bit error rate against input level, every corner
# ==============================================================================
"""Reads the model bench's parameter files and draws the error-rate curves.

    python3 model/ber.py RUN_FOLDER PNG

RUN_FOLDER is a `signoff sim ... model --out` folder, whose spec/model/CORNER/
subfolders each hold a parameters.json. The table for the README goes to
standard output.
"""

import argparse
import math
import sys
from pathlib import Path

import dewrx_model

CORNERS = ["tt", "slow", "fast"]
LEVELS_MV = [2 + 0.25 * k for k in range(113)]
TABLE_MV = [6, 8, 10, 12, 15, 20]
FLOOR = 1e-12


def read_corners(run):
    parameters = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "parameters.json"
        parameters[corner] = dewrx_model.load_parameters(path)
    return parameters


def table(parameters):
    """README table: sensitivity and the rate of the 3-sigma die at a few levels."""
    heads = ["Corner", "Noise at 20 mV (mV rms)", "Offset sigma (mV)", "Sensitivity, centred die (mV)",
             "Sensitivity, 3-sigma die (mV)"] + [f"BER at {level} mV" for level in TABLE_MV]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for corner, p in parameters.items():
        cells = [corner, f"{1e3 * dewrx_model.noise_sigma(p, 0.020):.2f}", f"{1e3 * p.offset_sigma:.2f}",
                 f"{1e3 * dewrx_model.sensitivity(p, sigmas=0):.2f}", f"{1e3 * dewrx_model.sensitivity(p):.2f}"]
        for level in TABLE_MV:
            v_in = level * 1e-3
            rate = dewrx_model.bit_error_rate(p, v_in, dewrx_model.worst_offset(p, v_in))
            cells.append("< 1e-12" if rate < FLOOR else f"{rate:.1e}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(parameters, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner, p in parameters.items():
        curve = dewrx_model.ber_curve(p, [level * 1e-3 for level in LEVELS_MV])
        centred = [max(rate, FLOOR) for _, rate, _ in curve]
        worst = [max(rate, FLOOR) for _, _, rate in curve]
        axes.semilogy(LEVELS_MV, centred, color=colours[corner], linestyle="--",
                      label=f"{corner}, centred die")
        axes.semilogy(LEVELS_MV, worst, color=colours[corner], label=f"{corner}, 3-sigma offset")
    axes.axhline(1e-3, color="grey", linewidth=0.8)
    axes.axvline(10, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(FLOOR, 1)
    axes.set_xlim(LEVELS_MV[0], LEVELS_MV[-1])
    axes.set_xlabel("input peak, incident wave (mV)")
    axes.set_ylabel("bit error rate")
    axes.set_title("dewrx model: bit error rate against input (noise estimated from .noise and kT/C)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit error rate curves of the dewrx model")
    parser.add_argument("run", help="signoff sim output folder of the model bench")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args(argv)
    try:
        parameters = read_corners(args.run)
    except dewrx_model.ModelError as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1
    plot(parameters, args.png)
    print(table(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
