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


def rising_edges(bits):
    """Indices k with bits[k - 1] = 0 and bits[k] = 1."""
    return [index for index in range(1, len(bits)) if not bits[index - 1] and bits[index]]


def expected_edges(thresholds, delays):
    """Where rising ckv edges at the given delays after fref should show, as in rising_edges."""
    found = []
    for delay in delays:
        if thresholds[0] < delay < thresholds[-1]:
            found.append(next(index for index, threshold in enumerate(thresholds) if threshold > delay))
    return found


def conversion_matches(bits, thresholds, delays):
    """True when every rising edge shows within one code of where the thresholds put it, and nothing else shows.
    Within one code of either end an edge may go unseen, because it can fall outside the line."""
    if len(bits) != len(thresholds):
        raise MeasureError("a conversion needs exactly one level for every threshold")
    return first_mismatch(bits, thresholds, delays) == len(thresholds)


def _times(events, what):
    if events is None:
        raise MeasureError(f"no {what}")
    events = list(events)
    if not all(isinstance(event, (int, float)) and math.isfinite(event) for event in events):
        raise MeasureError(f"a time in the {what} is not a finite number")
    if any(later < earlier for earlier, later in zip(events, events[1:])):
        raise MeasureError(f"the {what} are not in time order")
    return events


def _period(period):
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasureError("the period must be a positive number")


def follow_edge(crossing, edge, period):
    """(delays, lost): the delay from edge to its crossing at each stage in turn, and the first stage where
    it was lost (None when it reached the end).

    crossing holds every crossing of each stage's node. An edge is lost where the next crossing comes more
    than a period after the previous stage's (half a period from stage 1 on), because that crossing belongs
    to a later edge.
    """
    _period(period)
    edge = _times([edge], "edge")[0]
    if crossing is None or not len(crossing):
        raise MeasureError("no stage crossings")
    stages = [_times(events, f"crossings of stage {index}") for index, events in enumerate(crossing)]
    moment = edge
    delays = []
    for index, events in enumerate(stages):
        found = bisect_left(events, moment - 5e-12)
        if found == len(events) or events[found] - moment > (period if index == 0 else period / 2):
            return delays, index
        moment = events[found]
        delays.append(moment - edge)
    return delays, None


def high_skew(rising, falling, start, end, period):
    """Median high time of a node between start and end, less half the period."""
    rising, falling = _times(rising, "rising crossings"), _times(falling, "falling crossings")
    if not (math.isfinite(start) and math.isfinite(end) and end > start):
        raise MeasureError("the window must have a finite start before its end")
    _period(period)
    highs = []
    for moment in rising:
        if not start <= moment <= end:
            continue
        index = bisect_left(falling, moment)
        if index < len(falling) and falling[index] <= end:
            highs.append(falling[index] - moment)
    if not highs:
        raise MeasureError("no whole high pulse in the window")
    highs.sort()
    middle = len(highs) // 2
    median = highs[middle] if len(highs) % 2 else (highs[middle - 1] + highs[middle]) / 2
    return median - period / 2


def stuck_from(reads):
    """(stage, level): the first stage from which every later stage reads level in every conversion.

    reads holds one list of stage levels (0 or 1) per conversion. With no such stage the answer is
    (stages, None).
    """
    if not reads:
        raise MeasureError("no conversions")
    stages = len(reads[0])
    if stages == 0 or any(len(bits) != stages for bits in reads):
        raise MeasureError("the conversions do not all hold the same number of stages")
    if any(bit not in (0, 1) for bits in reads for bit in bits):
        raise MeasureError("a stage reads something other than 0 or 1")
    level = reads[0][-1]
    if any(bits[-1] != level for bits in reads):
        return stages, None
    first = stages - 1
    while first > 0 and all(bits[first - 1] == level for bits in reads):
        first -= 1
    return first, int(level)


def first_mismatch(bits, thresholds, delays):
    """The first stage at which a conversion's rising edge shows more than one code away from where the
    thresholds put it, or len(thresholds) when every edge matches. Stages past the thresholds are not read,
    and within one code of either end an edge may go unseen, as in conversion_matches."""
    stages = len(thresholds)
    if stages < 2 or len(bits) < stages:
        raise MeasureError("a conversion needs a level for every threshold, and at least two")
    actual = rising_edges(list(bits)[:stages])
    unmatched = list(actual)
    worst = stages
    for index in expected_edges(thresholds, delays):
        near = [found for found in unmatched if abs(found - index) <= 1]
        if near:
            unmatched.remove(near[0])
        elif 1 < index < stages - 2:
            worst = min(worst, index)
    for found in unmatched:
        if 1 < found < stages - 2:
            worst = min(worst, found)
    return worst
