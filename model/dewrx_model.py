# ==============================================================================
# dewrx_model.py -- signal, noise and bit error rate of the receiver
# ==============================================================================
"""Behavioural model of the dewrx energy detector.

The held integrator output at the end of the window, for an input pulse of
peak v_in (incident wave, differential):

    a     = A_lna * v_in                            RF peak at the squarer
    x     = K_sq(a) * a^2 * E_pulse                 squared-pulse area at the integrator pins
    K_sq  = K_0 * (1 + kappa * a^2)
    S     = G_int * x * (1 - beta * x) * exp(-t_decay / tau_leak)
    v_out = S - V_TH + v_os

E_pulse = 0.753 ns is the area of the squared envelope of unit peak, G_int
the integrator's Gm/C referred to its pins, beta its compression from the
large-signal pulse sweep, t_decay the time from the pulse peak to the end
of the window.

Noise at the output, every term an estimate (ngspice's devices are silent in
transient, so each comes from .noise or from kT/C):

    LNA noise x signal    var = 4 G^2 K^2 a^2 N_0 E_pulse
    LNA noise x itself    var = 4 G^2 K^2 T sigma_n^4 / W
    squarer and integrator, from .noise in the window state
    sampled on the sink gates, pair gates and outputs (kT/C)

with N_0 the one-sided PSD of the LNA output at the carrier, sigma_n^2 its
integral and W = sigma_n^4 / integral(N^2) its noise bandwidth. The decision
is the usual energy detector's, with Gaussian statistics, the comparator's
hysteresis against each symbol, and the offset of one die.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

E_PULSE = 0.753e-9      # s, squared 1 ns FWHM Gaussian envelope of unit peak
T_WINDOW = 5e-9         # s
T_DECAY = 3.5e-9        # s, pulse peak to window close
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A parameter set that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    lna_gain: float             # V/V, incident wave to squarer input, at 3.9 GHz
    lna_noise_psd: float        # V^2/Hz, one-sided, differential, at 3.9 GHz
    lna_noise_var: float        # V^2, differential, over the band
    squarer_k0: float           # 1/V, squared-pulse peak per RF peak squared
    squarer_kappa: float        # 1/V^2
    integrator_gain: float      # 1/s, output per volt-second at the pins
    integrator_beta: float      # 1/(V s)
    leak_tau: float             # s
    v_th: float                 # V
    baseband_noise_var: float   # V^2 at the output, squarer and integrator
    sampled_noise_var: float    # V^2 at the output, kT/C of the switched nodes
    offset_sigma: float         # V, decision path referred to the output
    hysteresis: float           # V, half width referred to the output
    temperature: float          # K

    def __post_init__(self):
        for item in fields(self):
            if item.name == "corner":
                continue
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is not a finite number: {value!r}")
        for name in ("lna_gain", "squarer_k0", "integrator_gain", "leak_tau", "v_th", "temperature"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("lna_noise_psd", "lna_noise_var", "baseband_noise_var", "sampled_noise_var",
                     "offset_sigma", "hysteresis"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")

    @property
    def lna_noise_bandwidth(self):
        """W in Hz from sigma_n^2 = N_0 W; a flat band is assumed."""
        return self.lna_noise_var / self.lna_noise_psd if self.lna_noise_psd > 0 else math.inf


def load_parameters(path):
    """Parameters from a JSON file, with a clear error for a bad one."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ModelError(f"no parameter file {path}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path} holds no parameter table")
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - data.keys())
    unknown = sorted(data.keys() - names)
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{path} has unknown parameters {', '.join(unknown)}")
    return Parameters(**data)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters.__dict__, indent=2) + "\n")


# ------------------------------------------------------------------------------
# Signal
# ------------------------------------------------------------------------------
def rf_peak(p, v_in):
    return p.lna_gain * v_in


def pulse_area(p, v_in):
    """Squared-pulse area at the integrator pins, V s."""
    a = rf_peak(p, v_in)
    return p.squarer_k0 * (1 + p.squarer_kappa * a * a) * a * a * E_PULSE


def signal(p, v_in):
    """S: the pulse's share of the held output, V."""
    x = pulse_area(p, v_in)
    return p.integrator_gain * x * (1 - p.integrator_beta * x) * math.exp(-T_DECAY / p.leak_tau)


def held_output(p, v_in, offset=0.0):
    """Held differential output at the end of the window, V."""
    return signal(p, v_in) - p.v_th + offset


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_terms(p, v_in):
    """Output noise variances in V^2, by source."""
    g_k = p.integrator_gain * p.squarer_k0
    a = rf_peak(p, v_in)
    cross = 4 * g_k ** 2 * a * a * p.lna_noise_psd * E_PULSE
    if p.lna_noise_psd > 0:
        self_term = 4 * g_k ** 2 * T_WINDOW * p.lna_noise_var ** 2 / p.lna_noise_bandwidth
    else:
        self_term = 0.0
    return {"lna_x_signal": cross, "lna_x_lna": self_term,
            "baseband": p.baseband_noise_var, "sampled": p.sampled_noise_var}


def noise_sigma(p, v_in):
    return math.sqrt(sum(noise_terms(p, v_in).values()))


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------
def q_function(x):
    """Tail of the unit normal beyond x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def error_rates(p, v_in, offset=0.0):
    """P(1 read as 0), P(0 read as 1) for one die.

    The comparator's hysteresis counts against each symbol, as after a
    symbol of the other value.
    """
    sigma_one = noise_sigma(p, v_in)
    sigma_zero = noise_sigma(p, 0.0)
    mean_one = held_output(p, v_in, offset)
    mean_zero = held_output(p, 0.0, offset)
    miss = q_function((mean_one - p.hysteresis) / sigma_one) if sigma_one > 0 else float(mean_one <= p.hysteresis)
    false = q_function((-mean_zero - p.hysteresis) / sigma_zero) if sigma_zero > 0 else float(-mean_zero <= p.hysteresis)
    return miss, false


def bit_error_rate(p, v_in, offset=0.0):
    miss, false = error_rates(p, v_in, offset)
    return 0.5 * (miss + false)


def worst_offset(p, v_in, sigmas=3.0):
    """Die offset at sigmas standard deviations, of the sign that hurts."""
    return min((sigmas * p.offset_sigma, -sigmas * p.offset_sigma),
               key=lambda offset: -bit_error_rate(p, v_in, offset))


def sensitivity(p, target=1e-3, sigmas=3.0, low=0.1e-3, high=200e-3):
    """Least input peak whose rate is at most target for the die at sigmas.

    Returns math.inf where even the highest input misses the target.
    """
    def rate(v_in):
        return bit_error_rate(p, v_in, worst_offset(p, v_in, sigmas))

    if rate(high) > target:
        return math.inf
    if rate(low) <= target:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if rate(middle) > target:
            low = middle
        else:
            high = middle
    return high


def ber_curve(p, levels, sigmas=3.0):
    """(input peak, rate for a centred die, rate for the die at sigmas)."""
    return [(v_in, bit_error_rate(p, v_in), bit_error_rate(p, v_in, worst_offset(p, v_in, sigmas)))
            for v_in in levels]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="dewrx receiver model")
    parser.add_argument("parameters", help="JSON parameter file written by the model bench")
    parser.add_argument("--input-mv", type=float, default=20.0)
    args = parser.parse_args(argv)
    try:
        p = load_parameters(args.parameters)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    v_in = args.input_mv * 1e-3
    print(f"held_output_mv = {1e3 * held_output(p, v_in):.3f}")
    print(f"signal_mv = {1e3 * signal(p, v_in):.3f}")
    print(f"noise_rms_mv = {1e3 * noise_sigma(p, v_in):.4f}")
    print(f"ber = {bit_error_rate(p, v_in, worst_offset(p, v_in)):.3e}")
    print(f"sensitivity_mv = {1e3 * sensitivity(p):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
