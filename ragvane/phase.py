"""fref positions, snapshot reads, the settling position and the count-fraction join for the phase bench."""

import numpy as np

from ragvane.waveform import MeasurementError

MODULUS = 32
PHASE_UNIT = 256


def _sorted(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: at least {minimum} values needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a NaN or an infinite value")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} are not in increasing order")
    return array


def positions(fref, rising):
    """(index of the last rising ckv edge at or before each fref edge, fref's delay after it, that ckv period).

    Every fref edge needs a rising ckv edge before it and one after it.
    """
    fref = _sorted(fref, "fref edges")
    rising = _sorted(rising, "rising ckv edges", 2)
    last = np.searchsorted(rising, fref, side="right") - 1
    if np.any(last < 0) or np.any(last + 1 >= rising.size):
        raise MeasurementError("an fref edge has no rising ckv edge before or after it")
    period = rising[last + 1] - rising[last]
    return last, fref - rising[last], period


def line_events(fref, arrivals, closings, stop):
    """(start edge, next reset) at one start line node for each conversion.

    Every conversion sends one reset pulse down the line. Its arrival at the node moves the node one way and
    its end, the start edge, moves it back, so the k-th arrival and the k-th closing belong to the k-th fref edge.
    The last conversion's next reset is stop, the end of the run. A node that missed or gained a crossing raises.
    """
    fref = _sorted(fref, "fref edges")
    arrivals = np.asarray(arrivals, dtype=float)
    closings = np.asarray(closings, dtype=float)
    if arrivals.size != fref.size or closings.size != fref.size:
        raise MeasurementError(f"{arrivals.size} reset pulses and {closings.size} start edges at a line node "
                               f"for {fref.size} fref edges")
    if np.any(arrivals <= fref) or np.any(closings <= arrivals):
        raise MeasurementError("a line node's crossings are out of order with the fref edges")
    if np.any(arrivals[1:] <= closings[:-1]) or stop <= closings[-1]:
        raise MeasurementError("a reset pulse reached a line node before the last start edge had passed it")
    return closings, np.append(arrivals[1:], stop)


def stage_times(nodes, times, stages=64):
    """Times at every stage from times at some stage indices, by straight lines between them.

    nodes are the stage indices, increasing; times[k] is an array with one time per conversion at nodes[k].
    """
    nodes = list(nodes)
    if len(nodes) < 2 or any(b <= a for a, b in zip(nodes, nodes[1:])):
        raise MeasurementError("at least two increasing line nodes are needed")
    if nodes[0] > 0 or nodes[-1] < stages - 1:
        raise MeasurementError(f"line nodes {nodes[0]} to {nodes[-1]} do not span stages 0 to {stages - 1}")
    table = np.array([np.asarray(column, dtype=float) for column in times])
    if table.shape[0] != len(nodes) or not np.all(np.isfinite(table)):
        raise MeasurementError("one row of finite times is needed per line node")
    return np.array([[np.interp(stage, nodes, table[:, number]) for stage in range(stages)]
                     for number in range(table.shape[1])])


def expected_phase(counts, last, delay, period):
    """Oscillator phase at each fref edge in cycles, modulo MODULUS: the count after the next rising ckv edge
    less the fraction of a cycle from fref to that edge. counts[k] is the count after rising edge k."""
    counts = np.asarray(counts)
    last = np.asarray(last)
    if np.any(last + 1 >= counts.size) or np.any(last < 0):
        raise MeasurementError("a count after a rising ckv edge is missing")
    following = counts[last + 1]
    if np.any(following < 0) or np.any(following >= MODULUS):
        raise MeasurementError("a count read is unknown or outside the counter's range")
    fraction = 1 - np.asarray(delay, dtype=float) / np.asarray(period, dtype=float)
    if np.any(fraction < 0) or np.any(fraction > 1):
        raise MeasurementError("an fref delay lies outside its ckv period")
    return np.mod(following - fraction, MODULUS)


def join_offsets(decoded, expected):
    """Whole cycles by which each decoded oscillator phase (in 1/256 cycle, modulo 32 cycles) misses the
    expected one (in cycles), and the fractional misses in cycles."""
    decoded = np.asarray(decoded, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if decoded.shape != expected.shape or decoded.size == 0:
        raise MeasurementError(f"{decoded.size} decoded phases against {expected.size} expected")
    if np.any(decoded < 0) or np.any(decoded >= MODULUS * PHASE_UNIT) or not np.all(np.isfinite(expected)):
        raise MeasurementError("a decoded phase lies outside the logic's 13 bits")
    miss = np.mod(decoded / PHASE_UNIT - expected + MODULUS / 2, MODULUS) - MODULUS / 2
    whole = np.round(miss).astype(int)
    return whole, miss - whole


def wrap_errors(decoded, expected):
    """Positions whose decoded phase is a whole cycle or more off."""
    whole, _ = join_offsets(decoded, expected)
    return int(np.count_nonzero(whole))


def lock_error(phe_raw):
    """The logic's phase error from the lock point with whole cycles removed, in cycles, from phe_raw."""
    values = np.asarray(phe_raw)
    if values.size == 0 or not np.issubdtype(values.dtype, np.integer):
        raise MeasurementError("phe_raw must be integers")
    if np.any(values < -(1 << 12)) or np.any(values >= 1 << 12):
        raise MeasurementError("a phe_raw lies outside 13 signed bits")
    return (np.mod(values + PHASE_UNIT // 2, PHASE_UNIT) - PHASE_UNIT // 2) / PHASE_UNIT


def settle_position(where, error):
    """Where the loop settles: the fref position at which the logic's phase error turns from positive
    (ckv late, the loop speeds up and fref moves later against ckv) to negative as the position grows.

    The split between the two sides is the one that leaves the fewest positions on the wrong side, and
    ties are averaged. Zero errors sit on the lock point and count on either side. A sweep whose errors
    never change sign has no crossing and raises.
    """
    where = np.asarray(where, dtype=float)
    error = np.asarray(error, dtype=float)
    if where.shape != error.shape or where.size < 2:
        raise MeasurementError(f"{where.size} positions against {error.size} errors, at least two needed")
    if not np.all(np.isfinite(where)) or not np.all(np.isfinite(error)):
        raise MeasurementError("a position or an error is not a number")
    order = np.argsort(where, kind="stable")
    where, error = where[order], error[order]
    if np.any(np.diff(where) == 0):
        raise MeasurementError("two positions are the same")
    if not np.any(error > 0) or not np.any(error < 0):
        raise MeasurementError("the phase error never changes sign over the positions")

    # wrong before the split: negative; wrong after it: positive
    wrong = [int(np.count_nonzero(error[:split] < 0) + np.count_nonzero(error[split:] > 0))
             for split in range(1, where.size)]
    best = min(wrong)
    if best > where.size // 4:
        raise MeasurementError(f"no single crossing from positive to negative: the best split leaves {best} of "
                               f"{where.size} positions on the wrong side")
    splits = [split for split, count in zip(range(1, where.size), wrong) if count == best]
    return float(np.mean([(where[split - 1] + where[split]) / 2 for split in splits])), best


def bracket(where, error):
    """The two neighbouring positions about the settling position of a coarse sweep."""
    settle, _ = settle_position(where, error)
    where = np.sort(np.asarray(where, dtype=float))
    below = where[where < settle]
    above = where[where > settle]
    return float(below[-1]), float(above[0])


def hex_snapshot(bits):
    """The 64 TDC outputs (stage 0 first, 0 or 1) as the hex word the decode harness reads."""
    bits = list(bits)
    if len(bits) != 64 or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("a snapshot is 64 levels of 0 or 1")
    return f"{sum(bit << stage for stage, bit in enumerate(bits)):016x}"

