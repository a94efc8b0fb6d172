"""Waveform tables, edge times and code arithmetic for the TDC bench."""

import math
from bisect import bisect_left


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """(names, columns) from a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        columns = [[] for _ in header]
        for number, line in enumerate(stream, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(header)} vectors")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if any(not math.isfinite(value) for column in columns for value in column):
        raise MeasureError(f"{path}: a value is not finite")
    names = [name.lower() for name in header]
    return names, dict(zip(names, columns))


def crossings(times, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, by linear interpolation."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(times[index] + (times[index + 1] - times[index]) * before / (before - after))
    return found


def first_after(events, moment):
    """The first event at or after moment."""
    index = bisect_left(events, moment)
    if index == len(events):
        raise MeasureError(f"no event after {moment * 1e9:.3f} ns")
    return events[index]


def value_at(times, values, moment):
    """values at moment, by linear interpolation; the table must cover moment."""
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the table")
    index = min(max(bisect_left(times, moment), 1), len(times) - 1)
    span = times[index] - times[index - 1]
    share = (moment - times[index - 1]) / span if span else 0.0
    return values[index - 1] + share * (values[index] - values[index - 1])


def settled(times, values, start, end, low, high):
    """The last moment between start and end at which values lay between low and high (start if never)."""
    last = start
    for index in range(bisect_left(times, start), bisect_left(times, end)):
        if low < values[index] < high:
            last = times[min(index + 1, len(times) - 1)]
    return last


def rest_state(prefix="xtdc.xarbiter", stages=56, launchers=True):
    """Levels of the TDC's nodes that no source sets at time zero: every decision latch at a stored 0 and,
    with launchers, every launcher's dynamic qb high, as its last reset leaves it."""
    levels = [f"v({prefix}{stage}.high)=0 v({prefix}{stage}.low)={{vdd}}" for stage in range(stages)]
    if launchers:
        levels += [f"v(xtdc.xlaunch_{name}.qb)={{vdd}}" for name in ("ref", "twin", "first", "second")]
    return levels


def rest_cards(prefix="xtdc.xarbiter", stages=56, launchers=True, per_card=20):
    """The rest state as .ic cards of per_card levels each. Stepping drops nodesets, so the decks hold these nodes
    with .ic for the operating point."""
    levels = rest_state(prefix, stages, launchers)
    return "\n".join(".ic " + " ".join(levels[first:first + per_card]) for first in range(0, len(levels), per_card))


def held_level(times, values, start, end, vdd):
    """1 or 0 for values that stay within 10% of vdd or of ground from start to end, at every point of the
    table and at both ends, and None for values that leave that rail or sit between."""
    ends = [value_at(times, values, start), value_at(times, values, end)]
    level = int(ends[0] > vdd / 2)
    inside = values[bisect_left(times, start):bisect_left(times, end)]
    if all(abs(value - level * vdd) < 0.1 * vdd for value in ends + inside):
        return level
    return None


def energy(times, current, supply, start, end):
    """Energy drawn from a source of the given voltage between start and end. ngspice gives a source's
    current into its positive node, so a supply delivering power reads negative."""
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError("the energy window must lie inside the table and end after it starts")
    total = 0.0
    for index in range(max(bisect_left(times, start) - 1, 0), len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], end)
        if right > left:
            total += (right - left) * value_at(times, current, (left + right) / 2)
        if times[index + 1] >= end:
            break
    return -supply * total


# codes

def code_widths(thresholds):
    """Widths of the codes between adjacent thresholds, in the thresholds' unit."""
    if len(thresholds) < 2:
        raise MeasureError("fewer than two thresholds")
    return [upper - lower for lower, upper in zip(thresholds, thresholds[1:])]


def usable_range(thresholds, limit):
    """(range, widest code) over the longest run of adjacent codes that are all positive and under limit."""
    widths = code_widths(thresholds)
    best, widest, start = 0.0, None, 0
    for end in range(len(widths) + 1):
        if end == len(widths) or not 0 < widths[end] < limit:
            span = thresholds[end] - thresholds[start]
            if end > start and span > best:
                best, widest = span, max(widths[start:end])
            start = end + 1
    if widest is None:
        raise MeasureError("no code is positive and under the limit")
    return best, widest


def thermometer(bits):
    """The stage of the first 1 of a clean thermometer snapshot 0...0 1...1 (len(bits) for all zeros), or
    None when the snapshot is not one."""
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("a snapshot holds something other than 0 and 1")
    code = bits.index(1) if 1 in bits else len(bits)
    return code if all(bits[code:]) else None


def expected_code(thresholds, delay):
    """The stage k with threshold k-1 below delay and threshold k above it, as thermometer() reads it."""
    if any(upper <= lower for lower, upper in zip(thresholds, thresholds[1:])):
        raise MeasureError("the thresholds do not rise from stage to stage")
    return bisect_left(thresholds, delay)


def conversion_ok(bits, thresholds, delay, margin):
    """(code read, code expected, whether they agree). Within margin of a threshold either neighbour is
    right, because the thresholds come from a separate measurement."""
    if len(bits) != len(thresholds):
        raise MeasureError("a conversion needs exactly one level for every threshold")
    code = thermometer(bits)
    expected = expected_code(thresholds, delay)
    allowed = {expected} | {index + (0 if threshold < delay else 1)
                            for index, threshold in enumerate(thresholds) if abs(threshold - delay) < margin}
    return code, expected, code is not None and code in allowed


def largest_shift(first, second):
    """The largest difference between two measurements of the same thresholds."""
    if len(first) != len(second) or not first:
        raise MeasureError("the two sets of thresholds differ in length")
    return max(abs(one - other) for one, other in zip(first, second))


# bisection

def halve(brackets, reads):
    """The brackets (low, high) halved on the reads at their middles. A stage reads 1 while the stop edge
    leads, so a middle that reads 1 becomes the new low end."""
    if len(brackets) != len(reads):
        raise MeasureError("one read is needed for every bracket")
    found = []
    for (low, high), read in zip(brackets, reads):
        middle = (low + high) / 2
        found.append((middle, high) if read else (low, middle))
    return found


def flip(bracket, outer, resolution):
    """The middle of a halved bracket, which must have left both ends of the outer bracket it came from."""
    low, high = bracket
    if low - outer[0] < resolution or outer[1] - high < resolution:
        raise MeasureError(f"no flip inside {outer[0] * 1e12:.1f} to {outer[1] * 1e12:.1f} ps")
    return (low + high) / 2


# threshold file for the model

def write_thresholds(path, thresholds):
    with open(path, "w") as stream:
        for threshold in thresholds:
            stream.write(f"{threshold:.6e}\n")


def read_thresholds(path, stages):
    """Thresholds in seconds, one line a stage, rising from stage to stage."""
    with open(path) as stream:
        words = [line.strip() for line in stream if line.strip()]
    if len(words) != stages:
        raise MeasureError(f"{path}: {len(words)} thresholds for {stages} stages")
    try:
        found = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: a threshold is not a number") from None
    if any(not math.isfinite(value) for value in found):
        raise MeasureError(f"{path}: a threshold is not finite")
    expected_code(found, 0.0)
    return found
