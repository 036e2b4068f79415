# ==============================================================================
# test_cmp_delay.py -- known answers of the decision delay bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cmp_delay  # noqa: E402
from model import BenchError, read_table  # noqa: E402

HALF = 0.6
STEP = 10e-12


def grid(first, last, step=STEP):
    count = round((last - first) / step)
    return [first + k * step for k in range(count + 1)]


def edge(time, at, low, high, rising, width=80e-12):
    """A ramp between low and high centred on at."""
    share = min(max((time - at) / width + 0.5, 0.0), 1.0)
    if not rising:
        share = 1 - share
    return low + share * (high - low)


# ------------------------------------------------------------------------------
# Crossings and averages
# ------------------------------------------------------------------------------
def test_crossing_of_a_ramp_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert cmp_delay.crossings(times, values, 0.25, True, -1, 4) == pytest.approx([0.25, 2.25])
    assert cmp_delay.crossings(times, values, 0.25, False, -1, 4) == pytest.approx([1.75])
    assert cmp_delay.crossings(times, values, 0.25, True, 1.0, 4) == pytest.approx([2.25])
    assert cmp_delay.crossings(times, values, 2.0, True, -1, 4) == []


def test_value_and_mean_of_a_ramp():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 1.0, 3.0]
    assert cmp_delay.value_at(times, values, 2.5) == pytest.approx(2.5)
    assert cmp_delay.mean_between(times, values, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(BenchError):
        cmp_delay.value_at(times, values, 4.0)
    with pytest.raises(BenchError):
        cmp_delay.mean_between(times, values, 2.0, 1.0)


# ------------------------------------------------------------------------------
# Pulse sizing
# ------------------------------------------------------------------------------
def test_secant_finds_the_peak_of_a_line_from_either_order():
    # held = 0.8 * peak - 44 mV, so -10 mV needs 42.5 mV and +10 mV needs 67.5 mV
    points = [(peak, 0.8 * peak - 0.044) for peak in (0.03, 0.06)]
    assert cmp_delay.secant(points, -0.010) == pytest.approx(0.0425)
    assert cmp_delay.secant(points[::-1], -0.010) == pytest.approx(0.0425)
    assert cmp_delay.secant(points, 0.010) == pytest.approx(0.0675)


def test_secant_uses_the_two_points_nearest_the_target():
    points = [(0.0, -0.044), (0.2, 0.5), (0.04, -0.012), (0.05, -0.004)]
    assert cmp_delay.secant(points, -0.010) == pytest.approx(0.0425)


def test_secant_refuses_a_falling_or_flat_response():
    with pytest.raises(BenchError):
        cmp_delay.secant([(0.03, -0.01), (0.06, -0.02)], 0.0)
    with pytest.raises(BenchError):
        cmp_delay.secant([(0.03, -0.01), (0.03, -0.02)], 0.0)
    with pytest.raises(BenchError):
        cmp_delay.secant([(0.03, -0.01)], 0.0)


# ------------------------------------------------------------------------------
# Held values and delay
# ------------------------------------------------------------------------------
def symbol_run(k, close_at, held, cmp_at, one):
    """One symbol: the window closes at close_at, cmp switches to one at cmp_at."""
    begin = cmp_delay.start(k)
    times = grid(begin, begin + 30e-9)
    win = [edge(t, begin + 15e-9, 0, 1.2, True) if t < begin + 17e-9 else edge(t, close_at, 0, 1.2, False)
           for t in times]
    vout = [held if t > close_at else -held for t in times]
    cmp = [edge(t, cmp_at, 0, 1.2, one) for t in times]
    return times, win, cmp, vout


def test_held_value_and_delay_of_a_late_decision():
    begin = cmp_delay.start(1)
    times, win, cmp, vout = symbol_run(1, begin + 20.2e-9, -0.010, begin + 21.5e-9, False)
    close = cmp_delay.crossings(times, win, HALF, False, begin + 19e-9, begin + 25e-9)[0]
    assert close == pytest.approx(begin + 20.2e-9, abs=2e-12)
    held = cmp_delay.mean_between(times, vout, close + cmp_delay.SETTLE, begin + cmp_delay.SAMPLE)
    assert held == pytest.approx(-0.010)
    delay = cmp_delay.decision_delay(times, cmp, HALF, 1, close, False)
    assert delay == pytest.approx(1.3e-9, abs=2e-12)


def test_delay_is_negative_for_a_decision_inside_the_window():
    begin = cmp_delay.start(3)
    times, win, cmp, vout = symbol_run(3, begin + 20.2e-9, 0.010, begin + 18.0e-9, True)
    delay = cmp_delay.decision_delay(times, cmp, HALF, 3, begin + 20.2e-9, True)
    assert delay == pytest.approx(-2.2e-9, abs=2e-12)


def test_delay_takes_the_last_crossing():
    begin = cmp_delay.start(1)
    times = grid(begin, begin + 30e-9)
    cmp = [1.2 if t < begin + 16e-9 or begin + 17e-9 < t < begin + 19e-9 else 0.0 for t in times]
    delay = cmp_delay.decision_delay(times, cmp, HALF, 1, begin + 20e-9, False)
    assert delay == pytest.approx(-1e-9, abs=2 * STEP)


def test_wrong_or_missing_decision_fails():
    begin = cmp_delay.start(1)
    times, win, cmp, vout = symbol_run(1, begin + 20.2e-9, -0.010, begin + 21.5e-9, True)
    with pytest.raises(BenchError, match="decided wrong"):
        cmp_delay.decision_delay(times, cmp, HALF, 1, begin + 20.2e-9, False)
    low = [0.0] * len(times)
    with pytest.raises(BenchError, match="does not switch"):
        cmp_delay.decision_delay(times, low, HALF, 1, begin + 20.2e-9, False)


def test_held_values_of_four_symbols():
    times = grid(0, cmp_delay.start(4), 20e-12)
    closes_at = [cmp_delay.start(k) + 20.2e-9 for k in range(4)]
    levels = [0.15, -0.010, -0.10, 0.010]

    def symbol(t):
        return min(max(int((t - cmp_delay.T0) // cmp_delay.PERIOD), 0), 3)

    win = [edge(t, cmp_delay.start(symbol(t)) + 15e-9, 0, 1.2, True) if t < cmp_delay.start(symbol(t)) + 17e-9
           else edge(t, closes_at[symbol(t)], 0, 1.2, False) for t in times]
    vout = [levels[symbol(t)] for t in times]
    closes, helds = cmp_delay.held_values(times, win, vout, HALF, 4)
    assert closes == pytest.approx(closes_at, abs=2e-12)
    assert helds == pytest.approx(levels)


def test_a_window_that_never_closes_fails():
    times = grid(0, cmp_delay.start(1), 20e-12)
    with pytest.raises(BenchError, match="does not close"):
        cmp_delay.held_values(times, [1.2] * len(times), [0.0] * len(times), HALF, 1)


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------
def triangle(times):
    corners = [time for time, _ in cmp_delay.TRIANGLE]
    levels = [level for _, level in cmp_delay.TRIANGLE]
    return [cmp_delay.value_at(corners, levels, min(t, corners[-1])) for t in times]


def test_trip_points_of_a_known_hysteresis():
    times = grid(0, 3.1e-6, 1e-9)
    vin = triangle(times)
    state, cmp = 0.0, []
    for t, v in zip(times, vin):
        if v > 0.002:
            state = 1.2
        elif v < -0.0015:
            state = 0.0
        cmp.append(state)
    trip_up, trip_down = cmp_delay.trip_points(times, cmp, vin, HALF)
    assert trip_up == pytest.approx(0.002, abs=3e-5)
    assert trip_down == pytest.approx(-0.0015, abs=3e-5)


def test_reversed_or_missing_trip_points_fail():
    times = grid(0, 3.1e-6, 1e-9)
    vin = triangle(times)
    # switching late on each ramp puts the falling trip above the rising one
    cmp = [1.2 if (t < cmp_delay.TURN and v > -0.002) or (t > cmp_delay.TURN and v > 0.015) else 0.0
           for t, v in zip(times, vin)]
    cmp = [0.0 if t < 200e-9 else c for t, c in zip(times, cmp)]
    with pytest.raises(BenchError, match="reversed"):
        cmp_delay.trip_points(times, cmp, vin, HALF)
    with pytest.raises(BenchError, match="both ramps"):
        cmp_delay.trip_points(times, [0.0] * len(times), vin, HALF)


# ------------------------------------------------------------------------------
# Tables and the command
# ------------------------------------------------------------------------------
def test_table_with_garbled_or_missing_data_fails(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 0 0.0 1.2\n 1e-9 0.1 1.2\n 2e-9 0.2 0.0\n")
    times, (first, second) = cmp_delay.columns(read_table(good, 2), 2)
    assert times == [0, 1e-9, 2e-9] and second == [1.2, 1.2, 0.0]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 0 0.0 1.2\n 1e-9 0.1x 1.2\n")
    with pytest.raises(BenchError):
        read_table(garbled, 2)
    short = tmp_path / "short.dat"
    short.write_text(" 0 0.0 1.2\n 1e-9 0.1\n")
    with pytest.raises(BenchError):
        read_table(short, 2)
    with pytest.raises(BenchError):
        read_table(tmp_path / "missing.dat", 2)
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" 1e-9 0.0 1.2\n 0 0.1 1.2\n")
    with pytest.raises(BenchError, match="does not rise"):
        cmp_delay.columns(read_table(backwards, 2), 2)


def test_held_deck_follows_the_receiver_timing():
    deck = cmp_delay.held_deck("header.spice", "cells.spice", [0.25, 0.04, -0.08, 0.07])
    assert "box(time, 25.0000n, 30.0000n)" in deck          # window 15 to 20 ns of symbol 0
    assert "box(time, 20.0000n, 35.0000n)" in deck          # dump low 10 to 25 ns of symbol 0
    assert "0.04 * bell((time - 66.5000n) / 1n) ** 2" in deck
    assert "tran 2p 170.0000n" in deck


def test_supply_level_must_be_printed():
    assert cmp_delay.half_supply({"half": 0.6}, "trip") == 0.6
    with pytest.raises(BenchError, match="supply level"):
        cmp_delay.half_supply({}, "trip")
    with pytest.raises(BenchError, match="supply level"):
        cmp_delay.half_supply({"half": 0.0}, "trip")


def test_command_without_its_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cmp_delay.main() == 1


# ------------------------------------------------------------------------------
# Sizing loop on a stand-in integrator
# ------------------------------------------------------------------------------
def stand_in(response):
    """held_run for an integrator whose held output is response(peak)."""
    times = grid(0, cmp_delay.start(4), 50e-12)
    switch = [(cmp_delay.start(0) + 17e-9, True), (cmp_delay.start(1) + 16e-9, False),
              (cmp_delay.start(3) + 18e-9, True)]

    def level(t):
        high = False
        for at, rising in switch:
            if t >= at:
                high = rising
        return 1.2 if high else 0.0

    cmp = [level(t) for t in times]
    closes = [cmp_delay.start(k) + 20.2e-9 for k in range(4)]

    def held_run(folder, header, netlist, number, peaks):
        return times, cmp, HALF, closes, [response(peak) for peak in peaks]
    return held_run


def trip_stand_in(folder, name, text):
    times = grid(0, 3.1e-6, 5e-9)
    rows = []
    state = 0.0
    for t, v in zip(times, triangle(times)):
        state = 1.2 if v > 0.002 else 0.0 if v < -0.002 else state
        rows.append(f" {t:.6e} {state:.3f} {v:.6e}")
    (folder / "trip.dat").write_text("\n".join(rows) + "\n")
    return {"half": HALF}


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_sizing_loop_meets_the_overdrive(tmp_path, monkeypatch):
    monkeypatch.setattr(cmp_delay, "held_run", stand_in(lambda peak: 0.8 * peak - 0.044 - 0.5 * peak ** 2))
    monkeypatch.setattr(cmp_delay, "run_deck", trip_stand_in)
    figures = figures_of(cmp_delay.measure(tmp_path, "header.spice", "cells.spice"))
    assert abs(figures["held_fall_mv"] + 10) <= 1.5 and abs(figures["held_rise_mv"] - 10) <= 1.5
    assert figures["runs"] == 3
    assert figures["delay_fall_ns"] == pytest.approx(-4.2, abs=0.06)
    assert figures["delay_rise_ns"] == pytest.approx(-2.2, abs=0.06)
    assert figures["delay_ns"] == pytest.approx(-2.2, abs=0.06)
    assert figures["hyst_mv"] == pytest.approx(2.0, abs=0.1)


def test_sizing_loop_fails_without_a_response(tmp_path, monkeypatch):
    monkeypatch.setattr(cmp_delay, "held_run", stand_in(lambda peak: -0.044))
    monkeypatch.setattr(cmp_delay, "run_deck", trip_stand_in)
    with pytest.raises(BenchError):
        cmp_delay.measure(tmp_path, "header.spice", "cells.spice")


def test_weak_large_symbols_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(cmp_delay, "held_run", stand_in(lambda peak: 0.2 * peak - 0.012))
    monkeypatch.setattr(cmp_delay, "run_deck", trip_stand_in)
    with pytest.raises(BenchError, match="large symbols"):
        cmp_delay.measure(tmp_path, "header.spice", "cells.spice")
