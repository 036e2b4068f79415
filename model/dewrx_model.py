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
import cmath
import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

E_PULSE = 0.753e-9      # s, squared 1 ns FWHM Gaussian envelope of unit peak
T_WINDOW = 5e-9         # s
T_DECAY = 3.5e-9        # s, pulse peak to window close
T_OPEN = 5e-9           # s, dump release to window open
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


def window_weight(freq, low_pass, t_open=T_OPEN):
    """H(f) in seconds: integration over the window less T times the stored sample.

    The clamp lets go t_open before the window opens, and low_pass is its
    transfer from the pins to the stored level at freq.
    """
    omega = 2 * math.pi * freq
    if omega == 0:
        return T_WINDOW * (1 - low_pass)
    window = cmath.exp(1j * omega * t_open) * (cmath.exp(1j * omega * T_WINDOW) - 1) / (1j * omega)
    return window - T_WINDOW * low_pass


def held_charge_terms(freqs, pin_psd, own_psd, low_pass):
    """Charge variances (A^2 s^2) on the outputs from one-sided current PSDs.

    pin_psd is the pins' noise through the pair, own_psd the integrator's own
    devices. Returns the pins' noise through the window alone, its stored
    sample alone, the two together, and the integrator's own noise.
    """
    if not len(freqs) == len(pin_psd) == len(own_psd) == len(low_pass) or len(freqs) < 2:
        raise ModelError("the noise spectra differ in length or hold no sweep")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise ModelError("the noise sweep does not rise in frequency")
    window, stored, pins, own = [], [], [], []
    for freq, pin, device, lp in zip(freqs, pin_psd, own_psd, low_pass):
        open_only = window_weight(freq, 0.0)
        window.append(pin * abs(open_only) ** 2)
        stored.append(pin * (T_WINDOW * abs(lp)) ** 2)
        pins.append(pin * abs(window_weight(freq, lp)) ** 2)
        own.append(device * abs(open_only) ** 2)

    def integral(values):
        return sum(0.5 * (values[k] + values[k - 1]) * (freqs[k] - freqs[k - 1]) for k in range(1, len(freqs)))

    return {"squarer_window": integral(window), "clamp_sample": integral(stored),
            "squarer": integral(pins), "integrator": integral(own)}


def sampled_terms(kt, c_out, gain, coupling, c_gate, gm_sink, c_sink):
    """kT/C variances (V^2) at the output held from dump release, by node.

    Each pair of nodes is differential, so every term counts twice. The sink
    gates' error is integrated as a current through the window, the pair
    gates' through the integrator's gain referred to the gates.
    """
    for name, value in (("c_out", c_out), ("gain", gain), ("coupling", coupling), ("c_gate", c_gate),
                        ("c_sink", c_sink), ("kt", kt)):
        if not value > 0:
            raise ModelError(f"{name} must be positive for the kT/C terms")
    return {"ktc_sink": 2 * (gm_sink * T_WINDOW / c_out) ** 2 * kt / c_sink,
            "ktc_gate": 2 * (gain * T_WINDOW / coupling) ** 2 * kt / c_gate,
            "ktc_out": 2 * kt / c_out}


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


def log10_q(x):
    """log10 of the unit normal's tail beyond x, past where erfc underflows."""
    if x < 30:
        return math.log10(q_function(x))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / (x * x))) / math.log(10)


def false_alarm_log10(p, shift, sigmas=3.0):
    """log10 P(0 read as 1) for the die at sigmas of offset, the sign that lifts the 0.

    shift is the supply ripple's shift of the held 0, taken toward the
    decision level; the hysteresis counts against the 0, as after a 1.
    """
    if shift < 0 or sigmas < 0:
        raise ModelError("the ripple shift and the offset sigmas are magnitudes")
    sigma_zero = noise_sigma(p, 0.0)
    if sigma_zero <= 0:
        raise ModelError("a held 0 without noise has no false-alarm rate")
    mean_zero = held_output(p, 0.0, sigmas * p.offset_sigma) + shift
    return log10_q((-mean_zero - p.hysteresis) / sigma_zero)


def bit_error_rate(p, v_in, offset=0.0):
    miss, false = error_rates(p, v_in, offset)
    return 0.5 * (miss + false)


def worst_offset(p, v_in, sigmas=3.0):
    """Die offset at sigmas standard deviations, of the sign that hurts."""
    return min((sigmas * p.offset_sigma, -sigmas * p.offset_sigma),
               key=lambda offset: -bit_error_rate(p, v_in, offset))


def rising_limit(p, low=0.1e-3, high=200e-3, steps=400):
    """Highest input up to high at which the signal still rises with the input.

    The squarer's curvature and the integrator's compression are fitted near
    the compared input, and past the signal's peak the fitted law turns over,
    so inputs above this limit lie outside the model.
    """
    ratio = (high / low) ** (1 / steps)
    previous, v_in = signal(p, low), low
    for _ in range(steps):
        following = v_in * ratio
        value = signal(p, following)
        if value <= previous:
            return v_in
        previous, v_in = value, following
    return high


def sensitivity(p, target=1e-3, sigmas=3.0, low=0.1e-3, high=200e-3):
    """Least input peak whose rate is at most target for the die at sigmas.

    The search stays below rising_limit. Returns math.inf where even the
    highest input searched misses the target.
    """
    def rate(v_in):
        return bit_error_rate(p, v_in, worst_offset(p, v_in, sigmas))

    high = rising_limit(p, low, high)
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
