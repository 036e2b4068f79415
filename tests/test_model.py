# ==============================================================================
# test_model.py -- known answers of the receiver model and its bench
# ==============================================================================
import cmath
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dewrx_model  # noqa: E402
import model as bench  # noqa: E402

NOISELESS = dewrx_model.Parameters(
    corner="test", lna_gain=5.0, lna_noise_psd=0.0, lna_noise_var=0.0,
    squarer_k0=40.0, squarer_kappa=0.0, integrator_gain=1e9, integrator_beta=0.0,
    leak_tau=1e9, v_th=0.040, baseband_noise_var=0.0, sampled_noise_var=0.0,
    offset_sigma=0.0, hysteresis=0.0, temperature=300.0)


# ------------------------------------------------------------------------------
# Signal
# ------------------------------------------------------------------------------
def test_noiseless_chain_by_hand():
    # 20 mV at a gain of 5 is 100 mV; 40 / V * 0.01 V^2 * 0.753 ns * 1 / ns = 301.2 mV
    assert dewrx_model.signal(NOISELESS, 0.020) == pytest.approx(0.3012, rel=1e-3)
    assert dewrx_model.held_output(NOISELESS, 0.020) == pytest.approx(0.2612, rel=1e-3)
    assert dewrx_model.held_output(NOISELESS, 0.0) == pytest.approx(-0.040)


def test_signal_goes_with_the_square_of_the_input():
    ratio = dewrx_model.signal(NOISELESS, 0.020) / dewrx_model.signal(NOISELESS, 0.010)
    assert ratio == pytest.approx(4.0)


def test_leak_and_compression_lower_the_signal():
    leaky = replace(NOISELESS, leak_tau=3.5e-9)
    assert dewrx_model.signal(leaky, 0.02) == pytest.approx(dewrx_model.signal(NOISELESS, 0.02) / math.e, rel=1e-3)
    compressed = replace(NOISELESS, integrator_beta=1e9)
    area = dewrx_model.pulse_area(NOISELESS, 0.02)
    assert dewrx_model.signal(compressed, 0.02) == pytest.approx(0.3012 * (1 - 1e9 * area), rel=1e-3)


def test_offset_adds_with_its_sign():
    assert dewrx_model.held_output(NOISELESS, 0.0, 0.005) == pytest.approx(-0.035)
    assert dewrx_model.held_output(NOISELESS, 0.0, -0.005) == pytest.approx(-0.045)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
def test_q_function_known_values():
    assert dewrx_model.q_function(0.0) == pytest.approx(0.5)
    assert dewrx_model.q_function(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert dewrx_model.q_function(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_threshold_at_the_mean_gives_one_half():
    # the held 1 lands exactly on the decision level: half the 1s are missed
    noisy = replace(NOISELESS, baseband_noise_var=1e-6)
    v_in = math.sqrt(0.040 / 0.3012) * 0.020
    miss, false = dewrx_model.error_rates(noisy, v_in)
    assert miss == pytest.approx(0.5, abs=1e-6)
    assert false == pytest.approx(dewrx_model.q_function(0.040 / 1e-3), abs=1e-12)


def test_hysteresis_counts_against_both_symbols():
    noisy = replace(NOISELESS, baseband_noise_var=1e-4, hysteresis=0.010)
    miss, false = dewrx_model.error_rates(noisy, 0.0)
    assert false == pytest.approx(dewrx_model.q_function(0.030 / 0.010))
    assert miss == pytest.approx(dewrx_model.q_function(-0.050 / 0.010))


def test_worst_offset_takes_the_harmful_sign_in_either_case():
    # near the sensitivity the 1s suffer more from a negative offset, and a
    # threshold barely above zero makes the 0s suffer more from a positive one
    weak_one = replace(NOISELESS, baseband_noise_var=1e-6, offset_sigma=0.002)
    assert dewrx_model.worst_offset(weak_one, 0.008) == pytest.approx(-0.006)
    weak_zero = replace(weak_one, v_th=0.004)
    assert dewrx_model.worst_offset(weak_zero, 0.020) == pytest.approx(0.006)


def test_sensitivity_by_hand():
    # sigma 1 mV, no offset or hysteresis: BER = Q(S - V_TH)/2 + Q(V_TH)/2
    noisy = replace(NOISELESS, baseband_noise_var=1e-6)
    found = dewrx_model.sensitivity(noisy, target=1e-3, sigmas=0)
    margin = 1e-3 * 2.878   # Q(2.878) = 2e-3
    expected = 0.020 * math.sqrt((0.040 + margin) / 0.3012)
    assert found == pytest.approx(expected, rel=2e-3)


def test_noise_terms_by_hand():
    noisy = replace(NOISELESS, lna_noise_psd=1e-17, lna_noise_var=1e-8)
    terms = dewrx_model.noise_terms(noisy, 0.02)
    g_k = 1e9 * 40.0
    assert terms["lna_x_signal"] == pytest.approx(4 * g_k ** 2 * 0.1 ** 2 * 1e-17 * 0.753e-9)
    assert terms["lna_x_lna"] == pytest.approx(4 * g_k ** 2 * 5e-9 * 1e-16 / 1e9)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    dewrx_model.save_parameters(NOISELESS, path)
    assert dewrx_model.load_parameters(path) == NOISELESS


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(dewrx_model.ModelError, match="no parameter file"):
        dewrx_model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "lna_gain": ')
    with pytest.raises(dewrx_model.ModelError, match="not JSON"):
        dewrx_model.load_parameters(path)


def test_missing_parameter_fails(tmp_path):
    data = dict(NOISELESS.__dict__)
    del data["v_th"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dewrx_model.ModelError, match="lacks v_th"):
        dewrx_model.load_parameters(path)


@pytest.mark.parametrize("name, value", [("lna_gain", "5"), ("v_th", float("nan")), ("leak_tau", -1.0)])
def test_bad_parameter_value_fails(tmp_path, name, value):
    data = dict(NOISELESS.__dict__, **{name: value})
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(dewrx_model.ModelError, match=name):
        dewrx_model.load_parameters(path)


# ------------------------------------------------------------------------------
# Bench arithmetic
# ------------------------------------------------------------------------------
def test_square_law_through_two_points():
    def area(a, k0=38.0, kappa=-12.0):
        return k0 * (1 + kappa * a * a) * a * a * dewrx_model.E_PULSE
    k0, kappa = bench.square_law([0.1, 0.05], [area(0.1), area(0.05)])
    assert k0 == pytest.approx(38.0)
    assert kappa == pytest.approx(-12.0)
    with pytest.raises(bench.BenchError):
        bench.square_law([0.1, 0.1], [area(0.1), area(0.1)])


def test_leak_time_known_decay():
    assert bench.leak_time(0.1, 0.1 * math.exp(-12 / 30), 12e-9) == pytest.approx(30e-9)
    # swapped points are a growth, not a leak
    with pytest.raises(bench.BenchError):
        bench.leak_time(0.05, 0.1, 12e-9)


def test_line_fit_known_line():
    slope, intercept = bench.line_fit([1.0, 2.0, 4.0], [3.0, 5.0, 9.0])
    assert (slope, intercept) == (pytest.approx(2.0), pytest.approx(1.0))


def test_offset_sigma_refers_the_preamp_back():
    draws = [(0.001, 0.0), (-0.001, 0.0), (0.0, 0.02), (0.0, -0.02)]
    # offsets 1, -1, 2, -2 mV about the nominal
    assert bench.offset_sigma((0.0, 0.0), draws, 10.0) == pytest.approx(math.sqrt(10 / 3) * 1e-3)


def test_agreement_in_both_orders():
    assert bench.agreement_pct(0.276, 0.240) == pytest.approx(15.0)
    assert bench.agreement_pct(0.204, 0.240) == pytest.approx(15.0)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct(0.1, 0.0)


def test_window_weight_without_a_sample_is_the_window():
    t = dewrx_model.T_WINDOW
    assert abs(bench.sampled_window(1.0, 0)) == pytest.approx(t, rel=1e-6)
    assert abs(bench.sampled_window(1 / t, 0)) == pytest.approx(0, abs=1e-18)
    # a full sample at low frequency cancels the integration
    assert abs(bench.sampled_window(1.0, 1)) == pytest.approx(0, abs=1e-15)


def test_trapezoid_and_interpolation():
    assert bench.trapezoid([0, 1, 2], [0, 1, 2]) == pytest.approx(2.0)
    assert bench.interpolate([1, 2, 3], [10, 20, 40], 2.5) == pytest.approx(30)
    with pytest.raises(bench.BenchError):
        bench.interpolate([1, 2, 3], [10, 20, 40], 4)


def test_tables_must_be_whole(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1e6 1.0 2.0\n 2e6 3.0 4.0\n")
    freqs, (values,) = bench.read_complex(good, 1)
    assert values == [1 + 2j, 3 + 4j]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1e6 1.0 2.0\n 2e6 3.0\n")
    with pytest.raises(bench.BenchError):
        bench.read_complex(garbled, 1)
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.dat", 1)


def test_figures_must_be_printed():
    figures = bench.read_figures("gain = 5.2\nnoise = 1e-9\n")
    assert figures == {"gain": 5.2, "noise": 1e-9}
    with pytest.raises(bench.BenchError):
        bench.need(figures, ["gain", "v_th"], "test")
    with pytest.raises(bench.BenchError):
        bench.read_figures("gain = 5.2.1\n")


def test_mismatch_header_needs_every_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
                      ".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n"
                      ".lib /kit/cornerHBT.lib hbt_typ\n.lib /kit/cornerDIO.lib dio_tt\n"
                      ".option seed=1 reltol=1e-4\n")
    text = bench.mismatch_header(header, tmp_path, 107).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert ".option seed=107 reltol=1e-4" in text
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, tmp_path, 107)


def test_hold_nodes_needs_the_integrator():
    with pytest.raises(bench.BenchError):
        bench.hold_nodes(".subckt other a b\n.ends\n", {})


# ------------------------------------------------------------------------------
# Held 0: noise terms and false alarm
# ------------------------------------------------------------------------------
FINE = [10 ** (3 + 9 * k / 40000) for k in range(40001)]


def test_white_noise_through_the_window_alone():
    # one-sided Parseval: the integral of |W|^2 over f >= 0 is T / 2
    terms = dewrx_model.held_charge_terms(FINE, [1e-24] * len(FINE), [2e-24] * len(FINE), [0.0] * len(FINE))
    t = dewrx_model.T_WINDOW
    assert terms["squarer_window"] == pytest.approx(1e-24 * t / 2, rel=1e-2)
    assert terms["squarer"] == pytest.approx(terms["squarer_window"], rel=1e-9)
    assert terms["integrator"] == pytest.approx(2e-24 * t / 2, rel=1e-2)
    assert terms["clamp_sample"] == 0


def test_stored_sample_of_a_one_pole_clamp():
    # T^2 / (1 + (w tau)^2) integrates to T^2 / (4 tau)
    tau = 5e-9
    low_pass = [1 / (1 + 2j * math.pi * f * tau) for f in FINE]
    terms = dewrx_model.held_charge_terms(FINE, [1e-24] * len(FINE), [0.0] * len(FINE), low_pass)
    t = dewrx_model.T_WINDOW
    assert terms["clamp_sample"] == pytest.approx(1e-24 * t ** 2 / (4 * tau), rel=1e-2)
    # white noise in the window is independent of the sample taken before it
    assert terms["squarer"] == pytest.approx(terms["squarer_window"] + terms["clamp_sample"], rel=1e-2)


def test_held_charge_terms_need_whole_sweeps():
    with pytest.raises(dewrx_model.ModelError):
        dewrx_model.held_charge_terms([1e6, 2e6], [1e-24], [0.0, 0.0], [0.0, 0.0])
    with pytest.raises(dewrx_model.ModelError):
        dewrx_model.held_charge_terms([2e6, 1e6], [1e-24] * 2, [0.0] * 2, [0.0] * 2)


def test_sampled_terms_by_hand():
    terms = dewrx_model.sampled_terms(kt=4e-21, c_out=500e-15, gain=1e9, coupling=0.5, c_gate=1e-12,
                                      gm_sink=2e-3, c_sink=2e-12)
    assert terms["ktc_sink"] == pytest.approx(2 * 20 ** 2 * 2e-9)
    assert terms["ktc_gate"] == pytest.approx(2 * 10 ** 2 * 4e-9)
    assert terms["ktc_out"] == pytest.approx(1.6e-8)
    with pytest.raises(dewrx_model.ModelError):
        dewrx_model.sampled_terms(4e-21, 0.0, 1e9, 0.5, 1e-12, 2e-3, 2e-12)


def test_false_alarm_known_answer():
    # 38 mV threshold less 3 x 2 mV offset, 3 mV hysteresis and 5 mV shift is 24 mV, six 4 mV sigmas
    die = replace(NOISELESS, v_th=0.038, offset_sigma=0.002, hysteresis=0.003, baseband_noise_var=16e-6)
    assert dewrx_model.false_alarm_log10(die, 0.005) == pytest.approx(math.log10(9.8659e-10), abs=2e-4)
    assert dewrx_model.false_alarm_log10(die, 0.0) == pytest.approx(math.log10(dewrx_model.q_function(7.25)))
    with pytest.raises(dewrx_model.ModelError):
        dewrx_model.false_alarm_log10(die, -0.005)
    with pytest.raises(dewrx_model.ModelError):
        dewrx_model.false_alarm_log10(NOISELESS, 0.005)


def test_log10_q_joins_its_tail():
    assert dewrx_model.log10_q(6.0) == pytest.approx(math.log10(9.8659e-10), abs=2e-4)
    assert dewrx_model.log10_q(30.0) == pytest.approx(math.log10(dewrx_model.q_function(30.0)), abs=1e-3)
    # Q(40) is 3.6559e-350
    assert dewrx_model.log10_q(40.0) == pytest.approx(-349.437, abs=2e-3)


HELD_TERMS = {"squarer_window": 9e-6, "clamp_sample": 4e-6, "squarer": 16e-6, "integrator": 1e-6,
              "ktc_sink": 4e-6, "ktc_gate": 0.0, "ktc_out": 0.0}


def test_held_zero_lines_add_up():
    die = replace(NOISELESS, baseband_noise_var=17e-6, sampled_noise_var=4e-6)
    lines = dict(line.split(" = ") for line in bench.held_zero_lines(die, HELD_TERMS))
    assert float(lines["noise_zero_mv"]) == pytest.approx(math.sqrt(21), rel=1e-4)
    assert float(lines["noise_zero_squarer_window_mv"]) == pytest.approx(3.0, rel=1e-4)
    assert float(lines["noise_zero_ktc_sink_mv"]) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.held_zero_lines(replace(die, sampled_noise_var=1e-6), HELD_TERMS)


def test_unreached_sensitivity_fails_rather_than_printing():
    blind = replace(NOISELESS, v_th=100.0, baseband_noise_var=1e-6)
    with pytest.raises(bench.BenchError):
        bench.report(blind, -0.04, 0.26, {}, HELD_TERMS)


# ------------------------------------------------------------------------------
# Range of the fitted law
# ------------------------------------------------------------------------------
def test_rising_limit_stops_where_the_fitted_squarer_turns_over():
    # K = K0 (1 - 25 a^2) with a = 5 v_in: the signal K a^2 peaks at a^2 = 1/50, v_in = 28.3 mV
    curved = replace(NOISELESS, squarer_kappa=-25.0)
    assert dewrx_model.rising_limit(curved) == pytest.approx(0.0283, rel=0.03)
    assert dewrx_model.rising_limit(NOISELESS) == pytest.approx(0.200)


def test_sensitivity_is_found_below_a_turned_over_law():
    curved = replace(NOISELESS, squarer_kappa=-25.0, baseband_noise_var=(2e-3) ** 2)
    found = dewrx_model.sensitivity(curved)
    assert math.isfinite(found)
    assert found < dewrx_model.rising_limit(curved)
