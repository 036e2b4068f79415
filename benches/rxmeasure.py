# ==============================================================================
# rxmeasure.py -- symbol decoding and supply power from receiver transients
# ==============================================================================
"""Turn a receiver transient written by ngspice's wrdata into bench figures.

Symbol j starts at the clock edge t0 + j * period. The sequencer raises valid
25 ns after that edge and holds data for the whole symbol, so a valid edge is
given to the symbol it falls in, and data is read half a clock later.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SYMBOL_T0 = 2.5e-9
SYMBOL_PERIOD = 40e-9
DATA_DELAY = 2.5e-9
HOLD_READ = 24.5e-9
CLOSE_READ = 2e-9


class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no simulation output at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} has time running backwards")
    return columns


def column(table, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name} in the table")


def read_pattern(path):
    """Bits of a pattern file (.param pat_len, pat_word, pat_word_hi, pat_fill)."""
    text = Path(path).read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, flags=re.MULTILINE))
    try:
        length = int(params["pat_len"])
        low = int(params["pat_word"])
        high = int(params.get("pat_word_hi", "0"))
        fill = int(params.get("pat_fill", "0"))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} lacks a readable pat_len or pat_word") from error
    if not 0 <= low < 2 ** 32 or (high and length <= 32) or high < 0:
        raise MeasureError(f"{path} holds an impossible pattern")
    word = low + (high << 32)
    if length <= 0 or word >= 2 ** length or fill not in (0, 1):
        raise MeasureError(f"{path} holds an impossible pattern")
    return [(word >> k) & 1 for k in range(length)], fill


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the simulated time")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean_over(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging interval lies outside the simulated time")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------
@dataclass
class Symbol:
    index: int
    valid_time: float
    data: int


def logic_level(volts, vdd):
    """1 or 0 for a clear rail, None for the mid-level the bridge gives an unknown."""
    if volts > 0.75 * vdd:
        return 1
    if volts < 0.25 * vdd:
        return 0
    return None


def decoded_symbols(table, vdd):
    """Every valid symbol in the run, in time order.

    valid must cross three quarters of vdd, so an unknown from the logic (mid
    supply at the bridge) never counts as a symbol.
    """
    time = column(table, "time")
    valid = column(table, "valid")
    data = column(table, "data")
    symbols = []
    for edge in crossings(time, valid, 0.75 * vdd, rising=True):
        index = math.floor((edge - SYMBOL_T0) / SYMBOL_PERIOD)
        if symbols and symbols[-1].index == index:
            raise MeasureError(f"two valid pulses in symbol {index}")
        level = logic_level(value_at(time, data, edge + DATA_DELAY), vdd)
        symbols.append(Symbol(index, edge, level))
    return symbols


@dataclass
class Sent:
    """What the bench sends: fill before the first symbol, then copies of bits."""

    bits: list
    fill: int
    first: int
    copies: int = 1

    def bit(self, index):
        if index < self.first:
            return self.fill
        offset = index - self.first
        if offset < len(self.bits) * self.copies:
            return self.bits[offset % len(self.bits)]
        return 0

    def pattern_indices(self, copy):
        start = self.first + copy * len(self.bits)
        return range(start, start + len(self.bits))


def count_correct(symbols, sent, copy=0):
    """Symbols of one copy of the pattern that came out valid and right."""
    by_index = {symbol.index: symbol for symbol in symbols}
    return sum(
        1
        for index in sent.pattern_indices(copy)
        if index in by_index and by_index[index].data == sent.bit(index)
    )


def count_seen(symbols, sent, copy=0):
    indices = set(sent.pattern_indices(copy))
    return sum(1 for symbol in symbols if symbol.index in indices)


def count_errors(symbols, sent):
    """Valid symbols anywhere in the run that disagree with what was sent."""
    return sum(1 for symbol in symbols if symbol.data != sent.bit(symbol.index))


def supply_power(table, start, stop):
    """Mean power into the macro's vdd from its supply source."""
    time = column(table, "time")
    volts = column(table, "vdd")
    amps = column(table, "vdd_src")
    power = [-v * i for v, i in zip(volts, amps)]
    return mean_over(time, power, start, stop)


def held_outputs(table, indices):
    """Integrator output (int_p - int_n) at the end of the hold of each symbol."""
    time = column(table, "time")
    plus = column(table, "xdut.int_p")
    minus = column(table, "xdut.int_n")
    held = {}
    for index in indices:
        instant = SYMBOL_T0 + index * SYMBOL_PERIOD + HOLD_READ
        held[index] = value_at(time, plus, instant) - value_at(time, minus, instant)
    return held


def held_margins(table, sent, copy=0):
    """Worst integrator output at the end of the hold, for the 1s and the 0s.

    The first figure is the lowest held output of a 1, the second the lowest
    distance below zero of the held output of a 0; both are positive when the
    decision is right. A pattern with no 1 (or no 0) gives None for it.
    """
    held = held_outputs(table, sent.pattern_indices(copy))
    ones = [held[i] for i in held if sent.bit(i) == 1]
    zeros = [held[i] for i in held if sent.bit(i) == 0]
    return (min(ones) if ones else None), (-max(zeros) if zeros else None)


def settled_levels(table, sent, copy=None):
    """S, V_TH and the first 1's share of the settled 1.

    The settled levels are the means of the held 1s and 0s in the second half
    of the given copy (the last by default), where the DC restorer and the
    threshold have long settled. V_TH is minus the settled 0, S the settled 1
    plus V_TH.
    """
    last = sent.pattern_indices(sent.copies - 1 if copy is None else copy)
    later = list(last)[len(last) // 2:]
    held = held_outputs(table, later)
    ones = [held[i] for i in later if sent.bit(i) == 1]
    zeros = [held[i] for i in later if sent.bit(i) == 0]
    if not ones or not zeros:
        raise MeasureError("the pattern's second half needs a 1 and a 0 for the settled levels")
    one = sum(ones) / len(ones)
    threshold = -sum(zeros) / len(zeros)
    if one <= 0:
        raise MeasureError("the settled 1 is not above zero, so no share can be given")
    first = next(i for i in sent.pattern_indices(0) if sent.bit(i) == 1)
    first_one = held_outputs(table, [first])[first]
    return one + threshold, threshold, 100 * first_one / one


def window_close(table, index, vdd):
    """Time at which win falls within symbol index."""
    time = column(table, "time")
    win = column(table, "xdut.win")
    start = SYMBOL_T0 + index * SYMBOL_PERIOD
    edges = [edge for edge in crossings(time, win, 0.5 * vdd, rising=False)
             if start <= edge < start + SYMBOL_PERIOD]
    if len(edges) != 1:
        raise MeasureError(f"symbol {index} has {len(edges)} window closings, not one")
    return edges[0]


def held_after_close(table, indices, vdd):
    """Integrator output (int_p - int_n) CLOSE_READ after each symbol's window closes."""
    time = column(table, "time")
    plus = column(table, "xdut.int_p")
    minus = column(table, "xdut.int_n")
    held = {}
    for index in indices:
        instant = window_close(table, index, vdd) + CLOSE_READ
        held[index] = value_at(time, plus, instant) - value_at(time, minus, instant)
    return held


def zero_shifts(table, sent, reference, vdd):
    """Shift of every held 0 in the other copies against the same position in the reference copy.

    The result maps each symbol index to its held 0 less the reference's, in volts.
    """
    if not 0 <= reference < sent.copies:
        raise MeasureError(f"reference copy {reference + 1} is not among the {sent.copies} sent")
    positions = [k for k, bit in enumerate(sent.bits) if bit == 0]
    if not positions:
        raise MeasureError("the pattern holds no 0 to compare")
    start = sent.first + reference * len(sent.bits)
    base = held_after_close(table, [start + k for k in positions], vdd)
    shifts = {}
    for copy in range(sent.copies):
        if copy == reference:
            continue
        first = sent.first + copy * len(sent.bits)
        held = held_after_close(table, [first + k for k in positions], vdd)
        for k in positions:
            shifts[first + k] = held[first + k] - base[start + k]
    if not shifts:
        raise MeasureError("no copy besides the reference")
    return shifts


def largest_shift(shifts):
    """Symbol index and shift of the largest shift in magnitude."""
    if not shifts:
        raise MeasureError("no shift to rank")
    index = max(shifts, key=lambda key: abs(shifts[key]))
    return index, shifts[index]


def first_one_share(table, sent):
    """The first 1 of a burst as a share of the burst's last 1.

    A last 1 that holds at or below zero was lost, and the share is then
    given as zero, the worst it can be.
    """
    ones = [i for i in sent.pattern_indices(0) if sent.bit(i) == 1]
    if len(ones) < 2:
        raise MeasureError("a burst needs two 1s to compare the first with")
    held = held_outputs(table, [ones[0], ones[-1]])
    if held[ones[-1]] <= 0:
        return 0.0
    return 100 * held[ones[0]] / held[ones[-1]]


def wake_result(symbols, release, sent, burst=4):
    """Correct symbols among the first burst valid ones, and release to the first correct."""
    right = [s for s in symbols[:burst] if s.data == sent.bit(s.index)]
    first_ns = (right[0].valid_time - release) * 1e9 if right else None
    return len(right), first_ns


def fewest(values):
    return min(values)


def longest(values):
    return max(values)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def in_run_folder(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return Path(folder) / name


def command_decode(args):
    bits, fill = read_pattern(args.pattern)
    sent = Sent(bits, fill, args.first, args.copies)
    reference = None if args.reference_copy is None else args.reference_copy - 1
    if reference is not None and not 0 <= reference < args.copies:
        raise MeasureError(f"reference copy {args.reference_copy} is not among the {args.copies} sent")
    counted = [copy for copy in range(args.copies) if copy != reference]
    if not counted:
        raise MeasureError("every copy is the reference, so none is counted")
    table = read_table(in_run_folder(args.table))
    symbols = decoded_symbols(table, args.vdd)
    scores = [count_correct(symbols, sent, copy) for copy in counted]
    seen = min(count_seen(symbols, sent, copy) for copy in counted)
    if args.show:
        by_index = {symbol.index: symbol.data for symbol in symbols}
        for copy in range(args.copies):
            indices = sent.pattern_indices(copy)
            print("sent    " + "".join(str(sent.bit(index)) for index in indices))
            shown = {None: "x"}
            print("decoded " + "".join(shown.get(by_index.get(index, "-"), str(by_index.get(index, "-")))
                                       for index in indices))
    print(f"valid_seen = {seen}")
    print(f"errors = {count_errors(symbols, sent)}")
    print(f"{args.figure} = {fewest(scores)}")
    for copy in range(args.copies):
        one, zero = held_margins(table, sent, copy)
        suffix = f"_{copy + 1}" if args.copies > 1 else ""
        if one is not None:
            print(f"one_margin{suffix}_mv = {one * 1e3:.2f}")
        if zero is not None:
            print(f"zero_margin{suffix}_mv = {zero * 1e3:.2f}")
    if reference is not None:
        print(f"reference_correct = {count_correct(symbols, sent, reference)}")
        index, shift = largest_shift(zero_shifts(table, sent, reference, args.vdd))
        print(f"zero_shift_symbol = {index}")
        print(f"zero_shift_mv = {abs(shift) * 1e3:.2f}")
        print(f"zero_shift_signed_mv = {shift * 1e3:.2f}")
    if args.levels:
        signal, threshold, share = settled_levels(table, sent, counted[-1])
        print(f"s_mv = {signal * 1e3:.2f}")
        print(f"vth_mv = {threshold * 1e3:.2f}")
        print(f"first_one_pct = {share:.2f}")
    if args.power and seen == len(bits):
        start = SYMBOL_T0 + args.first * SYMBOL_PERIOD
        stop = start + len(bits) * SYMBOL_PERIOD
        print(f"power_mw = {supply_power(table, start, stop) * 1e3:.4f}")


def command_wake(args):
    if len({len(args.table), len(args.pattern), len(args.release_ns), len(args.first)}) != 1:
        raise MeasureError("each wake case needs a table, a pattern, a release time and a first symbol")
    cases = zip(args.table, args.pattern, args.release_ns, args.first)
    counts, delays, shares = [], [], []
    for table_name, pattern, release_ns, first in cases:
        bits, fill = read_pattern(pattern)
        table = read_table(in_run_folder(table_name))
        symbols = decoded_symbols(table, args.vdd)
        sent = Sent(bits, fill, first)
        count, first_ns = wake_result(symbols, release_ns * 1e-9, sent)
        share = first_one_share(table, sent)
        if first_ns is None:
            first_ns = args.stop_ns - release_ns
        name = Path(table_name).stem
        print(f"{name}_correct = {count}")
        print(f"{name}_first_ns = {first_ns:.2f}")
        print(f"{name}_first_one_pct = {share:.2f}")
        counts.append(count)
        delays.append(first_ns)
        shares.append(share)
    print(f"correct = {fewest(counts)}")
    print(f"first_ns = {longest(delays):.2f}")
    print(f"first_one_pct = {fewest(shares):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)

    decode = sub.add_parser("decode", help="count a pattern decoded on valid")
    decode.add_argument("--pattern", required=True)
    decode.add_argument("--table", default="decode.dat")
    decode.add_argument("--first", type=int, required=True, help="symbol index of the pattern's start")
    decode.add_argument("--copies", type=int, default=1, help="copies of the pattern sent back to back")
    decode.add_argument("--reference-copy", type=int,
                        help="copy (from 1) sent without ripple; the held 0s of the others are compared with it")
    decode.add_argument("--figure", default="correct")
    decode.add_argument("--power", action="store_true")
    decode.add_argument("--levels", action="store_true", help="print S, V_TH and the first 1's share")
    decode.add_argument("--show", action="store_true", help="print the sent and decoded symbols")
    decode.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    decode.set_defaults(run=command_decode)

    wake = sub.add_parser("wake", help="first valid symbols after each release")
    wake.add_argument("--table", action="append", required=True)
    wake.add_argument("--pattern", action="append", required=True)
    wake.add_argument("--release-ns", type=float, action="append", required=True)
    wake.add_argument("--first", type=int, action="append", required=True)
    wake.add_argument("--stop-ns", type=float, required=True)
    wake.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    wake.set_defaults(run=command_wake)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"rxmeasure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
