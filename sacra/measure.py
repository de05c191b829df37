"""Ramp time, fractional Hamming distance, readout and supply current from ngspice output files."""

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD = 50e-9                                    # 20 MHz clock
REGULATED = 1.44                                  # least domain voltage of vpuf_final


class MeasureError(ValueError):
    """An input that cannot give a figure."""


# READING

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not finite")
    table = {}
    for index, name in enumerate(names):
        if name in table and not np.array_equal(table[name], rows[:, index]):
            raise MeasureError(f"{path}: two different columns named {name}")
        table[name] = rows[:, index]
    return table


def column(table, name):
    """A column by name; a node voltage v(n) is also found under its bare name n, as wrdata all writes it."""
    name = name.lower()
    bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    for key in (name, bare):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name!r}; have {sorted(table)[:8]}")


def check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise through at least two points")


# RAMP TIME

def crossing(time, value, level):
    """First time a rising waveform reaches level, by linear interpolation."""
    above = np.nonzero(value >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"waveform never reaches {level:.4g}")
    index = above[0]
    if index == 0:
        raise MeasureError(f"waveform starts at or above {level:.4g}")
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, value, level):
    """Every time a waveform rises through level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_value(time, value, tail=0.05, tolerance=0.01):
    """Mean of the last share of the record, which must be flat within tolerance of it."""
    start = time[-1] - tail * (time[-1] - time[0])
    window = value[time >= start]
    final = float(np.mean(window))
    if final <= 0:
        raise MeasureError(f"settled value {final:.4g} is not positive")
    if np.ptp(window) > tolerance * final:
        raise MeasureError(f"waveform not settled: last {tail:.0%} of the record moves {np.ptp(window):.4g}")
    return final


def ramp_time(time, value, low=0.1, high=0.9, final=None):
    """low-to-high rise time of a waveform that starts near 0 and settles at final."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    check_time(time)
    if not 0 <= low < high <= 1:
        raise MeasureError(f"levels {low}, {high} must satisfy 0 <= low < high <= 1")
    final = settled_value(time, value) if final is None else final
    start = crossing(time, value, low * final)
    later = np.nonzero(time > start)[0][0] - 1
    return crossing(time[later:], value[later:], high * final) - start


# HAMMING DISTANCE

def bits(values):
    array = np.asarray(values)
    if array.ndim != 1 or len(array) == 0:
        raise MeasureError("a bit vector must be one-dimensional and not empty")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError("a bit vector holds only 0 and 1")
    return array.astype(int)


def hamming(first, second):
    first, second = bits(first), bits(second)
    if len(first) != len(second):
        raise MeasureError(f"bit vectors of {len(first)} and {len(second)} bits")
    return int(np.sum(first != second))


def fhd(first, second):
    return hamming(first, second) / len(bits(first))


def threshold_bits(volts, supply):
    """Logic levels of node voltages: 1 above 70% of supply, 0 below 30%, else an error."""
    volts = np.asarray(volts, float)
    high, low = volts > 0.7 * supply, volts < 0.3 * supply
    if not np.all(high | low):
        bad = np.nonzero(~(high | low))[0]
        raise MeasureError(f"{len(bad)} nodes between logic levels, first at index {bad[0]}: {volts[bad[0]]:.3f} V")
    return high.astype(int)


# READOUT

def strobes(table, period=PERIOD, valid="v(dout_valid)"):
    """Sampling times of the data words: half a clock period into each cycle in which valid is high.
    Words and valid change together, so the middle of each cycle is as far from both edges as can be."""
    time = column(table, "time")
    check_time(time)
    flag = column(table, valid)
    supply = float(np.max(flag))
    if supply <= 0:
        return np.array([]), 0.0
    times = []
    for rise in edges(time, flag, supply / 2):
        moment = rise + period / 2
        while moment <= time[-1] and np.interp(moment, time, flag) > supply / 2:
            times.append(moment)
            moment += period
    return np.array(times), supply


def sample_words(table, period=PERIOD, data=("v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)")):
    """The data words of every cycle in which dout_valid is high, as rows of bits."""
    times, supply = strobes(table, period)
    time = column(table, "time")
    if len(times) == 0:
        return np.zeros((0, len(data)), int)
    return np.array([threshold_bits(np.interp(times, time, column(table, name)), supply) for name in data]).T


def probe_time(table, period=PERIOD, cycles=4):
    """A time just before the readout begins: some clock cycles ahead of the first valid word."""
    times, _ = strobes(table, period)
    if len(times) == 0:
        raise MeasureError("no valid word to place the cell probe by")
    return times[0] - cycles * period


def response(words):
    """Bit i of the response is cell (row, column) = divmod(i, 16): word a carries column 4k + a % 4 of row a // 4 on bit k."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape != (64, 4):
        raise MeasureError(f"a readout has 64 words of 4 bits, not {len(words)} words")
    result = np.zeros(256, int)
    for address, word in enumerate(words):
        for bit, value in enumerate(word):
            result[16 * (address // 4) + 4 * bit + address % 4] = value
    return result


def pattern_words(name):
    """Memory-port words of a written pattern: the checkerboard has cell (row, column) = (row + column) % 2."""
    if name not in ("checker", "inverse"):
        raise MeasureError(f"unknown pattern {name!r}")
    words = np.array([[(address // 4 + address % 4) % 2] * 4 for address in range(64)])
    return words if name == "checker" else 1 - words


def pattern_blocks(words, blocks):
    """Pairs of (read words, expected words) for each block of 64 words that names a pattern; skip passes a block over."""
    words = np.asarray(words)
    if len(words) != 64 * len(blocks):
        raise MeasureError(f"expected {64 * len(blocks)} valid words for blocks {blocks}, read {len(words)}")
    return [(words[64 * index:64 * index + 64], pattern_words(name)) for index, name in enumerate(blocks) if name != "skip"]


def strobe_splits(readout, sense, blocks, strobe="v(xcore.sae)", inputs="v(xcore.xanalog.xcol.{side}{group})",
                  period=PERIOD):
    """Sense-amplifier input split at each strobe of the compared blocks, signed so that a split towards the
    expected bit is positive. A word is captured half a clock after the strobe that decided it and is sampled
    half a clock after that, so its strobe is the rise of sae about one period ahead of the sample."""
    times, _ = strobes(readout, period)
    if len(times) != 64 * len(blocks):
        raise MeasureError(f"expected {64 * len(blocks)} valid words for blocks {blocks}, read {len(times)}")
    time = column(sense, "time")
    check_time(time)
    sae = column(sense, strobe)
    rises = edges(time, sae, np.max(sae) / 2)
    differences = [column(sense, inputs.format(side="dbl", group=group)) - column(sense, inputs.format(side="dblb", group=group))
                   for group in range(4)]
    splits = []
    for index, name in enumerate(blocks):
        if name == "skip":
            continue
        expected = pattern_words(name)
        for address in range(64):
            sample = times[64 * index + address]
            near = rises[(rises > sample - 1.25 * period) & (rises < sample - 0.75 * period)]
            if len(near) != 1:
                raise MeasureError(f"{len(near)} strobes ahead of the word sampled at {sample:.6g} s")
            for group, bit in enumerate(expected[address]):
                split = np.interp(near[0], time, differences[group])
                splits.append(split if bit else -split)
    return np.array(splits)


def probed_cells(table, prefix, supply, at):
    """Cell states from the q nodes of a cells table at a time, in response order."""
    time = column(table, "time")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"probe time {at:.4g} s lies outside the cells record")
    names = [f"v({prefix}.xr{index // 16}c{index % 16}.q)" for index in range(256)]
    return threshold_bits([np.interp(at, time, column(table, name)) for name in names], supply)


# DECK HEALTH

def runs(mask):
    """First and last index of each stretch of consecutive true points."""
    mask = np.asarray(mask, bool)
    padded = np.concatenate([[False], mask, [False]])
    change = np.flatnonzero(padded[1:] != padded[:-1])
    return list(zip(change[::2], change[1::2] - 1))


def regulated_span(domain, level=REGULATED):
    """Points at which the domain is regulated: from its rise to level until it falls below half of that.
    Writes pull the domain a few tens of millivolts under level at ff_hot, and such a dip is still regulated."""
    domain = np.asarray(domain, float)
    span = np.zeros(len(domain), bool)
    inside = False
    for index, value in enumerate(domain):
        inside = value >= level or (inside and value >= level / 2)
        span[index] = inside
    return span


def accesses(time, wordlines, domain, regulated=REGULATED):
    """Wordline pulses of the regulated domain during which no other wordline rose, as (row, first, last)
    point indices. An erase raises every wordline together, so its pulses are not accesses."""
    time = np.asarray(time, float)
    check_time(time)
    high = np.array([np.asarray(line, float) > np.asarray(domain, float) / 2 for line in wordlines])
    if high.shape[1] != len(time):
        raise MeasureError("wordline and time records differ in length")
    steady = regulated_span(domain, regulated)
    found = []
    for row, line in enumerate(high):
        others = np.any(np.delete(high, row, axis=0), axis=0)
        for first, last in runs(line):
            if not np.any(others[first:last + 1]) and np.all(steady[first:last + 1]):
                found.append((row, first, last))
    return sorted(found, key=lambda access: access[1])


def select_faults(time, wordlines, selects, domain, supply, regulated=REGULATED):
    """Accesses without exactly one column select. A select counts for an access when it is above half its
    supply halfway through the wordline pulse, and no other select may pass half its supply during the pulse."""
    if supply <= 0:
        raise MeasureError(f"select supply {supply:.4g} V is not positive")
    time = np.asarray(time, float)
    selects = np.array([np.asarray(line, float) for line in selects])
    found = accesses(time, wordlines, domain, regulated)
    faults = 0
    for _, first, last in found:
        middle = (time[first] + time[last]) / 2
        held = [np.interp(middle, time, line) > supply / 2 for line in selects]
        touched = np.max(selects[:, first:last + 1], axis=1) > supply / 2
        faults += int(sum(held) != 1 or np.sum(touched) != 1)
    return faults, len(found)


def cell_flips(time, cells, wordlines, domain, regulated=REGULATED):
    """Cells whose state changed while their wordline was low in the regulated domain. cells holds the
    storage node of each cell row by row, the same count in every row. A node between 30% and 70%
    of the domain holds no state, so a cell only flips from one of those levels to the other."""
    time = np.asarray(time, float)
    check_time(time)
    domain = np.asarray(domain, float)
    cells = np.array([np.asarray(node, float) for node in cells])
    wordlines = np.array([np.asarray(line, float) for line in wordlines])
    if len(cells) == 0 or len(cells) % len(wordlines):
        raise MeasureError(f"{len(cells)} cells do not fill {len(wordlines)} rows")
    steady = regulated_span(domain, regulated)
    if not np.any(steady):
        raise MeasureError(f"the domain never reaches {regulated} V")
    width = len(cells) // len(wordlines)
    flipped = 0
    for index, node in enumerate(cells):
        quiet = steady & (wordlines[index // width] < domain / 2)
        stretch = np.cumsum(np.concatenate([[True], quiet[1:] != quiet[:-1]]))
        state = np.where(node > 0.7 * domain, 1, np.where(node < 0.3 * domain, -1, 0))
        known = np.flatnonzero(quiet & (state != 0))
        same = stretch[known][1:] == stretch[known][:-1]
        flipped += bool(np.any(same & (state[known][1:] != state[known][:-1])))
    return flipped


# SUPPLY CURRENT

def peak_mean(time, current, window=1e-6):
    """Largest mean of current over any window of the given length, from the trapezoidal integral."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    check_time(time)
    if window <= 0 or time[-1] - time[0] < window:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {window:.4g} s window")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    starts = time[time <= time[-1] - window]
    ends = np.interp(starts + window, time, charge)
    return float(np.max((ends - np.interp(starts, time, charge)) / window))


def summed(tables, name, sign=1.0):
    """One column of several records added on the union of their time points, over the span that they share."""
    times = [column(table, "time") for table in tables]
    for time in times:
        check_time(time)
    begin, end = max(time[0] for time in times), min(time[-1] for time in times)
    if begin >= end:
        raise MeasureError("the records share no span of time")
    grid = np.unique(np.concatenate(times))
    grid = grid[(grid >= begin) & (grid <= end)]
    return grid, sum(sign * np.interp(grid, time, column(table, name)) for table, time in zip(tables, times))


def window(table, start=None, stop=None):
    """From the first rise of start to the first rise of stop after it, each at half its top level."""
    time = column(table, "time")
    begin, end = time[0], time[-1]
    if start:
        value = column(table, start)
        rises = edges(time, value, np.max(value) / 2)
        if len(rises) == 0:
            raise MeasureError(f"{start} never rises")
        begin = rises[0]
    if stop:
        value = column(table, stop)
        rises = edges(time, value, np.max(value) / 2)
        rises = rises[rises > begin]
        if len(rises) == 0:
            raise MeasureError(f"{stop} never rises after the window opens")
        end = rises[0]
    return begin, end


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sacra.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("ramp", help="10-90%% rise time of a column, printed in us")
    ramp.add_argument("file")
    ramp.add_argument("--node", default="v(vpuf)")
    ramp.add_argument("--name", default="ramp_us")
    current = commands.add_parser("current", help="largest 1 us mean of a supply current, printed in uA")
    current.add_argument("file")
    current.add_argument("more", nargs="*", help="records of other supplies through the same sequence, added in")
    current.add_argument("--node", required=True)
    current.add_argument("--name", default="ramp_ua")
    current.add_argument("--window", type=float, default=1e-6)
    current.add_argument("--sign", type=float, default=1.0, help="-1 for the current of a source that supplies")
    current.add_argument("--start", help="node of the first record whose first rise opens the window")
    current.add_argument("--stop", help="node of the first record whose first rise after the start closes the window")
    readout = commands.add_parser("readout", help="readout cycles, and bits that differ from the probed cell nodes")
    readout.add_argument("file")
    readout.add_argument("cells")
    readout.add_argument("--prefix", required=True, help="instance path of the array, such as xmacro.xanalog.xarr")
    written = commands.add_parser("pattern", help="bit errors, or distance, of memory-port reads against written patterns")
    written.add_argument("file")
    written.add_argument("--blocks", required=True, help="one entry a block of 64 words: checker, inverse, or skip")
    written.add_argument("--figure", choices=("errors", "fhd"), default="errors")
    written.add_argument("--sense", help="record of sae and the sense-amplifier inputs: prints the smallest split "
                         "towards the written bit at the strobe, in mV")
    written.add_argument("--pair", action="store_true",
                         help="also print pair_bits, the bits in which the first two compared blocks differ")
    distance = commands.add_parser("cells", help="fractional Hamming distance between the probed cells of two arrays")
    distance.add_argument("file")
    distance.add_argument("--arrays", nargs=2, required=True, metavar="PREFIX", help="instance paths of the two arrays")
    distance.add_argument("--supplies", nargs=2, required=True, metavar="NODE", help="domain node of each array")
    distance.add_argument("--name", default="fhd")
    health = commands.add_parser("health", help="accesses without exactly one column select, and cells that "
                                 "changed state with their wordline low in the regulated domain")
    health.add_argument("file")
    health.add_argument("--array", required=True, help="instance path of the array, such as xcore.xanalog.xarr")
    health.add_argument("--column", required=True, help="instance path of the column periphery")
    health.add_argument("--domain", default="v(vpuf)")
    health.add_argument("--vdd", type=float, required=True, help="supply of the column selects, in V")
    health.add_argument("--accesses", type=int, required=True, help="accesses that the bench makes")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.file)
        time = column(table, "time")
        if args.command == "health":
            domain = column(table, args.domain)
            wordlines = [column(table, f"v({args.array}.wl{row})") for row in range(16)]
            selects = [column(table, f"v({args.column}.sel{group})") for group in range(4)]
            faults, count = select_faults(time, wordlines, selects, domain, args.vdd)
            if count != args.accesses:
                raise MeasureError(f"found {count} accesses where the bench makes {args.accesses}")
            cells = [column(table, f"v({args.array}.xr{index // 16}c{index % 16}.q)") for index in range(256)]
            print(f"select_faults = {faults}")
            print(f"cell_flips = {cell_flips(time, cells, wordlines, domain)}")
        elif args.command == "cells":
            first, second = (probed_cells(table, prefix, column(table, node)[-1], time[-1])
                             for prefix, node in zip(args.arrays, args.supplies))
            print(f"{args.name} = {fhd(first, second):.6g}")
        elif args.command == "ramp":
            print(f"{args.name} = {ramp_time(time, column(table, args.node)) * 1e6:.6g}")
        elif args.command == "current":
            begin, end = window(table, args.start, args.stop)
            grid, total = summed([table] + [read_table(path) for path in args.more], args.node, args.sign)
            if grid[0] > begin or grid[-1] < end:
                raise MeasureError("a record does not cover the whole window")
            inside = (grid >= begin) & (grid <= end)
            print(f"{args.name} = {peak_mean(grid[inside], total[inside], args.window) * 1e6:.6g}")
        elif args.command == "readout":
            words = sample_words(table)
            print(f"readout_cycles = {len(words)}")
            cells = probed_cells(read_table(args.cells), args.prefix, strobes(table)[1], probe_time(table))
            print(f"mismatches = {hamming(response(words), cells)}")
        else:
            pairs = pattern_blocks(sample_words(table), args.blocks.split(","))
            if args.figure == "errors":
                print(f"errors = {sum(hamming(read.ravel(), expected.ravel()) for read, expected in pairs)}")
            else:
                for read, expected in pairs:
                    print(f"pattern_fhd = {fhd(response(read), response(expected)):.6g}")
            if args.sense:
                splits = strobe_splits(table, read_table(args.sense), args.blocks.split(","))
                print(f"strobe_split_mv = {np.min(splits) * 1e3:.6g}")
            if args.pair:
                if len(pairs) < 2:
                    raise MeasureError("pair_bits needs two compared blocks")
                print(f"pair_bits = {hamming(response(pairs[0][0]), response(pairs[1][0]))}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
