# ==============================================================================
# test_plots.py -- known-answer tests of the datasheet plot script
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402

VDD = 1.2
STEP = 0.05e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def lna_rows(gain=lambda f: 14.0, s11=lambda f: -20.0, start=2e9, stop=6e9, count=161):
    frequencies = [start + k * (stop - start) / (count - 1) for k in range(count)]
    return [(f, gain(f), f, s11(f)) for f in frequencies]


def write_lna(folder, rows, corner="tt"):
    path = folder / "spec" / "lna" / corner / "lna.dat"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    (path.parent / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    return path


def control_levels(local):
    """win and dump of the sequencer, local time from the symbol's clock edge."""
    win = VDD if 15e-9 <= local < 20e-9 else 0.0
    dump = VDD if local < 10e-9 or local >= 25e-9 else 0.0
    return win, dump


def wave_rows(held=(0.25, -0.04), start=162e-9, stop=243e-9):
    """The integrator output ramps in each window to its held value and holds it to dump."""
    rows = []
    for n in range(int(round((stop - start) / STEP)) + 1):
        t = start + n * STEP
        symbol = int((t - plots.SYMBOL_T0) // plots.SYMBOL_PERIOD)
        local = t - plots.SYMBOL_T0 - symbol * plots.SYMBOL_PERIOD
        win, dump = control_levels(local)
        level = dict(zip((plots.FIRST_SYMBOL, plots.FIRST_SYMBOL + 1), held)).get(symbol, 0.0)
        if dump:
            output = 0.0
        elif local < 15e-9:
            output = 0.0
        elif local < 20e-9:
            output = level * (local - 15e-9) / 5e-9
        else:
            output = level
        square = 0.1 if 16e-9 <= local < 17e-9 and level > 0 else 0.0
        rows.append((t, 0.6 + square / 2, 0.6 - square / 2, 0.4 + output / 2, 0.4 - output / 2, win, dump))
    return rows


def write_waves(folder, rows, corner="tt", names=plots.WAVE_COLUMNS):
    path = folder / "spec" / "waves" / corner / "waves.dat"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def test_value_at_interpolates():
    assert plots.value_at([0.0, 1.0, 3.0], [0.0, 10.0, 30.0], 2.0) == pytest.approx(20.0)
    assert plots.value_at([0.0, 1.0, 3.0], [0.0, 10.0, 30.0], 3.0) == pytest.approx(30.0)


def test_value_at_outside_fails():
    with pytest.raises(plots.PlotError, match="outside"):
        plots.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_band_worst_interpolates_the_edges():
    # 10 dB at 3 GHz rising 1 dB per GHz: 10.2 dB at the lower edge 3.2 GHz
    frequency = [3e9, 4e9, 5e9]
    gain = [10.0, 11.0, 12.0]
    assert plots.band_worst(frequency, gain, (3.2e9, 4.6e9), min) == pytest.approx(10.2)
    assert plots.band_worst(frequency, gain, (3.2e9, 4.6e9), max) == pytest.approx(11.6)


@pytest.mark.parametrize("values, least, greatest", [([5.0, 1.0, 3.0], 1.0, 5.0), ([3.0, 1.0, 5.0], 1.0, 5.0)])
def test_band_worst_in_both_orders(values, least, greatest):
    frequency = [3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9]
    ys = [values[0]] * 2 + [values[1]] + [values[2]] * 2
    # the edges at 3.2 and 4.6 GHz sit on the flat ends
    assert plots.band_worst(frequency, ys, (3.2e9, 4.6e9), min) == pytest.approx(least)
    assert plots.band_worst(frequency, ys, (3.2e9, 4.6e9), max) == pytest.approx(greatest)


def test_band_worst_needs_the_whole_band():
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.band_worst([3.3e9, 4.6e9], [12.0, 12.0], (3.2e9, 4.6e9), min)


def test_held_outputs_in_both_orders(tmp_path):
    table = plots.read_waves(write_waves(tmp_path, wave_rows(held=(0.25, -0.04))))
    assert plots.held_outputs(table) == pytest.approx((0.25, -0.04), abs=1e-9)
    table = plots.read_waves(write_waves(tmp_path, wave_rows(held=(-0.04, 0.25))))
    assert plots.held_outputs(table) == pytest.approx((-0.04, 0.25), abs=1e-9)


@pytest.mark.parametrize("shift, control", [(-1e-9, "dump"), (6e-9, "win")])
def test_held_read_outside_the_hold_fails(tmp_path, shift, control):
    # controls 1 ns early put the read at 24.5 ns in dump, 6 ns late in the window
    rows = []
    for row in wave_rows():
        t = row[0] - shift
        symbol = int((t - plots.SYMBOL_T0) // plots.SYMBOL_PERIOD)
        rows.append(row[:5] + control_levels(t - plots.SYMBOL_T0 - symbol * plots.SYMBOL_PERIOD))
    table = plots.read_waves(write_waves(tmp_path, rows))
    with pytest.raises(plots.PlotError, match=f"{control}\\) is high"):
        plots.held_outputs(table)


def test_spans():
    assert plots.spans([0, 1, 2, 3, 4, 5], [0, 1, 1, 0, 1, 1], 0.5) == [(1, 3), (4, 5)]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_lna_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no data file"):
        plots.read_lna(tmp_path / "lna.dat")


def test_garbled_lna_file_fails(tmp_path):
    path = write_lna(tmp_path, lna_rows())
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:5] + ["3.3e9 12.0 3.3e9 nonsense"] + text[5:]) + "\n")
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_lna(path)


def test_lna_file_with_a_missing_column_fails(tmp_path):
    path = write_lna(tmp_path, [row[:3] for row in lna_rows()])
    with pytest.raises(plots.PlotError, match="expected 4"):
        plots.read_lna(path)


def test_lna_file_with_unequal_scales_fails(tmp_path):
    rows = lna_rows()
    rows[7] = (rows[7][0], rows[7][1], rows[8][0], rows[7][3])
    with pytest.raises(plots.PlotError, match="two different frequencies"):
        plots.read_lna(write_lna(tmp_path, rows))


def test_waves_file_without_a_column_fails(tmp_path):
    rows = [row[:6] for row in wave_rows()]
    path = write_waves(tmp_path, rows, names=plots.WAVE_COLUMNS[:5])
    with pytest.raises(plots.PlotError, match="lacks v\\(xdut.dump\\)"):
        plots.read_waves(path)


def test_truncated_waves_file_fails(tmp_path):
    path = write_waves(tmp_path, wave_rows())
    path.write_text(path.read_text() + "2.43e-07 0.6 0.6\n")
    with pytest.raises(plots.PlotError, match="expected 7"):
        plots.read_waves(path)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
def test_script_writes_both_pictures(tmp_path, capsys):
    run = tmp_path / "run"
    write_lna(run, lna_rows(gain=lambda f: 14.0 - abs(f - 3.9e9) / 1e9, s11=lambda f: -12.0))
    write_waves(run, wave_rows())
    doc = tmp_path / "doc"
    assert plots.main([str(run), "--doc", str(doc), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert "gain_min_db = 13.300" in out
    assert "s11_max_db = -12.000" in out
    assert "one_mv = 250.0, zero_mv = -40.0" in out
    for name in ("lna_gain_s11.png", "one_zero.png"):
        data = (doc / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 100_000


def test_script_fails_on_a_missing_corner(tmp_path, capsys):
    run = tmp_path / "run"
    write_lna(run, lna_rows())
    write_waves(run, wave_rows())
    assert plots.main([str(run), "--doc", str(tmp_path / "doc"), "--corners", "tt,slow"]) == 1
    assert "no lna.dat for bench lna at slow" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "lna_gain_s11.png").exists()
