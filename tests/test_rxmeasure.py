# ==============================================================================
# test_rxmeasure.py -- known-answer tests of the receiver measurements
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rxmeasure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 0.1e-9
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1]


def waveform(decided, stop=700e-9, amps=-5e-3, valid_delay=25.3e-9, volts=VDD, held=None):
    """A table where symbol j shows decided[j] on data from its valid edge on.

    The integrator output of symbol j is held[j] (default +0.2 V for a 1 and
    -0.04 V for a 0) from the window end at 20 ns to dump at 25 ns.
    """
    held = held or {}
    rows = []
    count = int(round(stop / STEP))
    for n in range(count + 1):
        t = n * STEP
        index = int((t - rxmeasure.SYMBOL_T0) // rxmeasure.SYMBOL_PERIOD)
        local = t - rxmeasure.SYMBOL_T0 - index * rxmeasure.SYMBOL_PERIOD
        valid = 0.0
        data_index = index if local >= valid_delay else index - 1
        if index in decided and valid_delay <= local < valid_delay + 5e-9:
            valid = VDD
        data = VDD * decided.get(data_index, 0)
        current = amps(t) if callable(amps) else amps
        level = held.get(index, 0.2 if decided.get(index, 0) else -0.04)
        output = level if 20e-9 <= local < 25e-9 else 0.0
        rows.append((t, valid, data, volts, current, 0.3 + output / 2, 0.3 - output / 2))
    return rows


def write_table(path, rows):
    lines = ["time v(valid) v(data) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def decode(tmp_path, capsys, decided, *extra, pattern="pattern12.spice", **kw):
    write_table(tmp_path / "run.dat", waveform(decided, **kw))
    code = rxmeasure.main(["decode", "--pattern", str(CASES / pattern),
                           "--table", str(tmp_path / "run.dat"), "--first", "4", *extra])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures


def perfect(first=4, copies=1):
    return {first + k: bit for k, bit in enumerate(PATTERN * copies)}


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------
def test_pattern_file_matches_its_comment():
    bits, fill = rxmeasure.read_pattern(CASES / "pattern12.spice")
    assert bits == PATTERN and fill == 0


def test_long_pattern_takes_its_upper_word():
    bits, fill = rxmeasure.read_pattern(CASES / "pattern64.spice")
    comment = "0000001000001100001010001111001000101100111010100111110100001110"
    assert bits == [int(bit) for bit in comment] and fill == 0


def test_upper_word_of_a_short_pattern_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".param pat_len = 12\n.param pat_word = 5\n.param pat_word_hi = 1\n")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.read_pattern(path)


def test_all_correct(tmp_path, capsys):
    code, figures = decode(tmp_path, capsys, perfect())
    assert code == 0
    assert figures["correct"] == "12" and figures["errors"] == "0" and figures["valid_seen"] == "12"


def test_one_wrong_bit(tmp_path, capsys):
    decided = perfect()
    decided[5] = 1
    code, figures = decode(tmp_path, capsys, decided)
    assert figures["correct"] == "11" and figures["errors"] == "1"


def test_data_read_after_the_valid_edge(tmp_path, capsys):
    # Data changes at the valid edge; reading it before the edge would give the
    # previous symbol, which differs in this pattern at 8 of 12 places.
    code, figures = decode(tmp_path, capsys, perfect())
    assert figures["correct"] == "12"


def test_missing_valid_counts_and_hides_power(tmp_path, capsys):
    decided = perfect()
    del decided[9]
    code, figures = decode(tmp_path, capsys, decided, "--power")
    assert figures["correct"] == "11" and figures["valid_seen"] == "11"
    assert "power_mw" not in figures


def test_symbol_outside_the_pattern_is_an_error(tmp_path, capsys):
    decided = perfect()
    decided[3] = 1
    code, figures = decode(tmp_path, capsys, decided)
    assert figures["correct"] == "12" and figures["errors"] == "1"


def test_fewest_copy_either_order(tmp_path, capsys):
    for wrong in (4, 16 + 2):
        decided = perfect(copies=2)
        decided[wrong] = 1 - decided[wrong]
        code, figures = decode(tmp_path, capsys, decided, "--copies", "2", stop=1120e-9)
        assert figures["correct"] == "11"


def test_noinput_zeros(tmp_path, capsys):
    decided = {4 + k: 0 for k in range(12)}
    decided[7] = 1
    code, figures = decode(tmp_path, capsys, decided, "--figure", "zeros", pattern="zeros12.spice")
    assert figures["zeros"] == "11"


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_known_answer(tmp_path, capsys):
    code, figures = decode(tmp_path, capsys, perfect(), "--power", amps=-5e-3)
    assert float(figures["power_mw"]) == pytest.approx(6.0, rel=1e-3)


def test_power_uses_the_pattern_window(tmp_path, capsys):
    start = rxmeasure.SYMBOL_T0 + 4 * rxmeasure.SYMBOL_PERIOD
    stop = start + 12 * rxmeasure.SYMBOL_PERIOD

    def amps(t):
        return -10e-3 if start <= t <= stop else 0.0

    code, figures = decode(tmp_path, capsys, perfect(), "--power", amps=amps)
    assert float(figures["power_mw"]) == pytest.approx(12.0, rel=2e-3)


def test_mean_over_is_time_weighted():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 2.0]
    assert rxmeasure.mean_over(time, values, 0.0, 3.0) == pytest.approx(5.0 / 3.0)


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
def wake(tmp_path, capsys, cases):
    args = ["wake", "--stop-ns", "315"]
    for name, decided, release_ns, first, pattern in cases:
        write_table(tmp_path / f"{name}.dat", waveform(decided, stop=320e-9))
        args += ["--table", str(tmp_path / f"{name}.dat"), "--pattern", str(CASES / pattern),
                 "--release-ns", str(release_ns), "--first", str(first)]
    code = rxmeasure.main(args)
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_wake_known_answer(tmp_path, capsys):
    burst = {3: 1, 4: 0, 5: 1, 6: 1}
    code, figures = wake(tmp_path, capsys, [("a", burst, 6.25, 3, "burst_one.spice")])
    assert code == 0
    assert figures["correct"] == "4"
    expected = rxmeasure.SYMBOL_T0 * 1e9 + 3 * 40 + 25.3 - 6.25
    assert float(figures["first_ns"]) == pytest.approx(expected, abs=0.1)


def test_wake_worst_either_order(tmp_path, capsys):
    good = ("good", {3: 1, 4: 0, 5: 1, 6: 1}, 6.25, 3, "burst_one.spice")
    late = ("late", {4: 1, 5: 0, 6: 1, 7: 0}, 11.25, 4, "burst_one.spice")
    for cases in ([good, late], [late, good]):
        code, figures = wake(tmp_path, capsys, cases)
        assert figures["correct"] == "3"
        assert float(figures["first_ns"]) == pytest.approx(2.5 + 160 + 25.3 - 11.25, abs=0.1)


def test_wake_first_wrong_symbol_delays_first_correct(tmp_path, capsys):
    burst = {3: 0, 4: 0, 5: 1, 6: 1}
    code, figures = wake(tmp_path, capsys, [("a", burst, 6.25, 3, "burst_one.spice")])
    assert figures["correct"] == "3"
    assert float(figures["first_ns"]) == pytest.approx(2.5 + 160 + 25.3 - 6.25, abs=0.1)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_table_fails(tmp_path, capsys):
    code = rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"),
                           "--table", str(tmp_path / "none.dat"), "--first", "4"])
    assert code == 1
    assert "correct" not in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    path = write_table(tmp_path / "run.dat", waveform(perfect()))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    code = rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"),
                           "--table", str(path), "--first", "4"])
    assert code == 1
    assert "correct" not in capsys.readouterr().out


def test_short_row_fails(tmp_path):
    path = write_table(tmp_path / "run.dat", waveform(perfect()))
    path.write_text(path.read_text() + "1.0 2.0\n")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(valid)\n0 0\n1e-9 0\n2e-9 1.2\n")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.decoded_symbols(rxmeasure.read_table(path), VDD)


def test_unreadable_pattern_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".param pat_len = 12\n")
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.read_pattern(path)


def test_crossing_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert rxmeasure.crossings(time, values, 0.5, rising=True) == [0.5]
    assert rxmeasure.crossings(time, values, 0.5, rising=False) == [2.5]


# ------------------------------------------------------------------------------
# Unknown logic levels
# ------------------------------------------------------------------------------
def test_unknown_valid_is_no_symbol(tmp_path, capsys):
    rows = waveform(perfect())
    rows = [(t, VDD / 2 if valid > 0 and 200e-9 < t < 240e-9 else valid, data, *rest)
            for t, valid, data, *rest in rows]
    write_table(tmp_path / "run.dat", rows)
    rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"),
                    "--table", str(tmp_path / "run.dat"), "--first", "4"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["valid_seen"] == "11" and figures["correct"] == "11"


def test_unknown_data_is_wrong(tmp_path, capsys):
    rows = waveform(perfect())
    rows = [(t, valid, VDD / 2 if 300e-9 < t < 340e-9 else data, *rest)
            for t, valid, data, *rest in rows]
    write_table(tmp_path / "run.dat", rows)
    rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"),
                    "--table", str(tmp_path / "run.dat"), "--first", "4"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["correct"] == "11" and figures["errors"] == "1"


# ------------------------------------------------------------------------------
# Held integrator output
# ------------------------------------------------------------------------------
def test_margins_known_answer(tmp_path, capsys):
    code, figures = decode(tmp_path, capsys, perfect())
    assert float(figures["one_margin_mv"]) == pytest.approx(200.0, abs=0.5)
    assert float(figures["zero_margin_mv"]) == pytest.approx(40.0, abs=0.5)


def test_margins_pick_the_worst_either_order(tmp_path, capsys):
    # Symbols 4 and 6 are 1s, symbols 5 and 8 are 0s in the pattern.
    for weak_one, strong_one in ((4, 6), (6, 4)):
        held = {weak_one: 0.120, strong_one: 0.250, 5: -0.060, 8: -0.015}
        code, figures = decode(tmp_path, capsys, perfect(), held=held)
        assert float(figures["one_margin_mv"]) == pytest.approx(120.0, abs=0.5)
        assert float(figures["zero_margin_mv"]) == pytest.approx(15.0, abs=0.5)
    held = {5: -0.015, 8: -0.060}
    code, figures = decode(tmp_path, capsys, perfect(), held=held)
    assert float(figures["zero_margin_mv"]) == pytest.approx(15.0, abs=0.5)


def test_wrong_sign_margin_is_negative(tmp_path, capsys):
    code, figures = decode(tmp_path, capsys, perfect(), held={7: -0.030})
    assert float(figures["one_margin_mv"]) == pytest.approx(-30.0, abs=0.5)


# ------------------------------------------------------------------------------
# Settled levels and the first 1
# ------------------------------------------------------------------------------
def test_levels_known_answer(tmp_path, capsys):
    # Pattern symbols 4..15; the second half is 10..15 with 1s at 10, 13, 14, 15
    # and 0s at 11, 12. The first 1 (symbol 4) holds 0.16 against 0.2 settled.
    held = {4: 0.160, 11: -0.030, 12: -0.050}
    code, figures = decode(tmp_path, capsys, perfect(), "--levels", held=held)
    assert code == 0
    assert float(figures["vth_mv"]) == pytest.approx(40.0, abs=0.05)
    assert float(figures["s_mv"]) == pytest.approx(240.0, abs=0.05)
    assert float(figures["first_one_pct"]) == pytest.approx(80.0, abs=0.05)


def test_levels_ignore_the_first_half(tmp_path, capsys):
    # A weak 0 and a strong 1 early in the pattern must not move the settled levels.
    held = {5: -0.001, 6: 0.400}
    code, figures = decode(tmp_path, capsys, perfect(), "--levels", held=held)
    assert float(figures["vth_mv"]) == pytest.approx(40.0, abs=0.05)
    assert float(figures["s_mv"]) == pytest.approx(240.0, abs=0.05)
    assert float(figures["first_one_pct"]) == pytest.approx(100.0, abs=0.05)


def test_levels_fail_without_a_settled_one(tmp_path, capsys):
    held = {10: -0.02, 13: -0.02, 14: -0.02, 15: -0.02}
    code, figures = decode(tmp_path, capsys, perfect(), "--levels", held=held)
    assert code == 1 and "s_mv" not in figures


def test_wake_first_one_share_worst_either_order(tmp_path, capsys):
    burst = {3: 1, 4: 0, 5: 1, 6: 1}

    def case(name, first_held):
        rows = waveform(burst, stop=320e-9, held={3: first_held, 6: 0.2})
        write_table(tmp_path / f"{name}.dat", rows)
        return ["--table", str(tmp_path / f"{name}.dat"), "--pattern", str(CASES / "burst_one.spice"),
                "--release-ns", "6.25", "--first", "3"]

    for order in (("weak", "strong"), ("strong", "weak")):
        args = ["wake", "--stop-ns", "315"]
        for name in order:
            args += case(name, 0.15 if name == "weak" else 0.19)
        assert rxmeasure.main(args) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["first_one_pct"]) == pytest.approx(75.0, abs=0.05)
        assert float(figures["weak_first_one_pct"]) == pytest.approx(75.0, abs=0.05)


def test_wake_lost_last_one_gives_zero_share(tmp_path, capsys):
    burst = {3: 1, 4: 0, 5: 1, 6: 0}
    code, figures = wake(tmp_path, capsys, [("a", burst, 6.25, 3, "burst_one.spice")])
    assert float(figures["first_one_pct"]) == 0.0


# ------------------------------------------------------------------------------
# Shift of a held 0 against a copy without ripple
# ------------------------------------------------------------------------------
CLOSE = 20.5e-9


def windowed(levels, copies=3, drift=0.0, stop=None):
    """Symbol j opens its window at 15 ns and closes it at CLOSE, ramping to levels[j].

    After the close the output moves by drift (V/s) until dump at 25 ns.
    Symbols not in levels hold the pattern's 1 (+0.2 V) or 0 (-0.04 V).
    """
    sent = rxmeasure.Sent(PATTERN, 0, 4, copies)
    stop = stop or rxmeasure.SYMBOL_T0 + (4 + 12 * copies) * rxmeasure.SYMBOL_PERIOD
    rows = []
    for n in range(int(round(stop / STEP)) + 1):
        t = n * STEP
        index = int((t - rxmeasure.SYMBOL_T0) // rxmeasure.SYMBOL_PERIOD)
        local = t - rxmeasure.SYMBOL_T0 - index * rxmeasure.SYMBOL_PERIOD
        level = levels.get(index, 0.2 if sent.bit(index) else -0.04)
        win = VDD if 15e-9 <= local < CLOSE else 0.0
        if 15e-9 <= local < CLOSE:
            output = level * (local - 15e-9) / (CLOSE - 15e-9)
        elif CLOSE <= local < 25e-9:
            output = level + drift * (local - CLOSE)
        else:
            output = 0.0
        rows.append((t, 0.0, 0.0, VDD, -5e-3, 0.3 + output / 2, 0.3 - output / 2, win))
    return rows


def write_windowed(path, rows, names="time v(valid) v(data) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n) v(xdut.win)"):
    lines = [names] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def shift_of(tmp_path, capsys, levels, *extra, **kw):
    write_windowed(tmp_path / "ripple.dat", windowed(levels, **kw))
    code = rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"), "--table",
                           str(tmp_path / "ripple.dat"), "--first", "4", "--copies", "3", *extra])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def zero_index(copy, nth=0):
    return 4 + 12 * copy + [k for k, bit in enumerate(PATTERN) if bit == 0][nth]


def test_zero_shift_known_answer(tmp_path, capsys):
    # first 0 of copy 1 lifted by 4 mV toward the threshold, one of copy 2 lowered by 2 mV
    levels = {zero_index(0): -0.036, zero_index(1, 2): -0.042}
    code, figures = shift_of(tmp_path, capsys, levels, "--reference-copy", "3")
    assert code == 0
    assert float(figures["zero_shift_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["zero_shift_signed_mv"]) == pytest.approx(4.0, abs=0.01)
    assert int(figures["zero_shift_symbol"]) == zero_index(0)


def test_zero_shift_is_against_the_reference_copy(tmp_path, capsys):
    # the same 0 moved in the reference copy: the others read as shifted the other way
    code, figures = shift_of(tmp_path, capsys, {zero_index(2, 1): -0.045}, "--reference-copy", "3")
    assert code == 0
    assert float(figures["zero_shift_signed_mv"]) == pytest.approx(5.0, abs=0.01)
    assert int(figures["zero_shift_symbol"]) in (zero_index(0, 1), zero_index(1, 1))


@pytest.mark.parametrize("first, second", [(-0.003, 0.006), (0.006, -0.003), (0.003, 0.005), (0.005, 0.003)])
def test_zero_shift_takes_the_largest_either_order(tmp_path, capsys, first, second):
    levels = {zero_index(0, 3): -0.04 + first, zero_index(1, 4): -0.04 + second}
    code, figures = shift_of(tmp_path, capsys, levels, "--reference-copy", "3")
    largest = max((first, second), key=abs)
    assert code == 0
    assert float(figures["zero_shift_mv"]) == pytest.approx(abs(largest) * 1e3, abs=0.01)
    assert float(figures["zero_shift_signed_mv"]) == pytest.approx(largest * 1e3, abs=0.01)


def test_zero_shift_reads_two_ns_after_the_falling_edge(tmp_path):
    # 1 mV/ns of drift after the close: read at the close plus 2 ns gives 2 mV more
    path = write_windowed(tmp_path / "ripple.dat", windowed({}, copies=1, drift=1e6))
    table = rxmeasure.read_table(path)
    index = zero_index(0)
    held = rxmeasure.held_after_close(table, [index], VDD)[index]
    assert held == pytest.approx(-0.040 + 0.002, abs=1e-4)
    assert rxmeasure.window_close(table, index, VDD) == pytest.approx(
        rxmeasure.SYMBOL_T0 + index * rxmeasure.SYMBOL_PERIOD + CLOSE, abs=STEP)


def test_reference_copy_is_not_counted_as_correct(tmp_path, capsys):
    code, figures = shift_of(tmp_path, capsys, {}, "--reference-copy", "3")
    assert code == 0
    assert "reference_correct" in figures and "correct" in figures


@pytest.mark.parametrize("reference", ["0", "4"])
def test_reference_copy_outside_the_run_fails(tmp_path, capsys, reference):
    code, figures = shift_of(tmp_path, capsys, {}, "--reference-copy", reference)
    assert code != 0 and "zero_shift_mv" not in figures


def test_zero_shift_without_the_window_fails(tmp_path, capsys):
    rows = [row[:7] for row in windowed({})]
    write_windowed(tmp_path / "ripple.dat", rows,
                   "time v(valid) v(data) v(vdd) i(vdd_src) v(xdut.int_p) v(xdut.int_n)")
    code = rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"), "--table",
                           str(tmp_path / "ripple.dat"), "--first", "4", "--copies", "3", "--reference-copy", "3"])
    assert code != 0
    assert "zero_shift_mv" not in capsys.readouterr().out


def test_zero_shift_with_a_stuck_window_fails(tmp_path):
    rows = [(*row[:7], VDD) for row in windowed({})]
    table = rxmeasure.read_table(write_windowed(tmp_path / "ripple.dat", rows))
    sent = rxmeasure.Sent(PATTERN, 0, 4, 3)
    with pytest.raises(rxmeasure.MeasureError):
        rxmeasure.zero_shifts(table, sent, 2, VDD)


def test_zero_shift_with_a_garbled_table_fails(tmp_path, capsys):
    path = write_windowed(tmp_path / "ripple.dat", windowed({}))
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    code = rxmeasure.main(["decode", "--pattern", str(CASES / "pattern12.spice"), "--table", str(path),
                           "--first", "4", "--copies", "3", "--reference-copy", "3"])
    assert code != 0
    assert "zero_shift_mv" not in capsys.readouterr().out
