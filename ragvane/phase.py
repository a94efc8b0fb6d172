"""fref positions, composed TDC snapshots, the settling position, the static error and the count-fraction join."""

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


def delays(fref, rising):
    """Each fref edge against the rising ckv edges: {'last': index of the last edge at or before it, 'position':
    fref's delay after that edge, 'period': that ckv period, 'delay': the delay D from fref to the next edge, which
    a normal conversion measures, and 'following': the period after that edge, which a span conversion measures}."""
    last, position, period = positions(fref, rising)
    rising = np.asarray(rising, dtype=float)
    if np.any(last + 2 >= rising.size):
        raise MeasurementError("an fref edge has no second rising ckv edge after it")
    return {"last": last, "position": position, "period": period, "delay": period - position,
            "following": rising[last + 2] - rising[last + 1]}


def snapshot(thresholds, delay, stages=56):
    """The TDC outputs (stage 0 first) for a delay D from fref to the ckv edge on the stop line: 1 at every stage
    whose threshold lies above D. A D beyond the last threshold leaves no edge for the logic to find and raises."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (stages,) or not np.all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise MeasurementError(f"{stages} finite thresholds rising from stage to stage are needed")
    if not np.isfinite(delay):
        raise MeasurementError("a snapshot needs a finite delay")
    if delay >= thresholds[-1]:
        raise MeasurementError(f"a delay of {delay * 1e12:.2f} ps lies beyond the last threshold "
                               f"({thresholds[-1] * 1e12:.2f} ps), so the snapshot holds no edge")
    return [int(threshold > delay) for threshold in thresholds]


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


def _splits(where, error):
    """Positions and errors in position order, the wrong-side count of the best split and every best split."""
    where = np.asarray(where, dtype=float)
    error = np.asarray(error, dtype=float)
    if where.shape != error.shape or where.ndim != 1 or where.size < 2:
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
    return where, order, best, splits


def settle_position(where, error):
    """Where the loop settles: the fref position at which the logic's phase error turns from positive
    (ckv late, the loop speeds up and fref moves later against ckv) to negative as the position grows.

    The split between the two sides is the one that leaves the fewest positions on the wrong side, and
    ties are averaged. Zero errors sit on the lock point and count on either side. A sweep whose errors
    never change sign has no crossing and raises.
    """
    where, _, best, splits = _splits(where, error)
    return float(np.mean([(where[split - 1] + where[split]) / 2 for split in splits])), best


def bracket(where, error):
    """The two neighbouring positions about the settling position of a coarse sweep."""
    settle, _ = settle_position(where, error)
    where = np.sort(np.asarray(where, dtype=float))
    below = where[where < settle]
    above = where[where > settle]
    return float(below[-1]), float(above[0])


def static_error(where, error, edges, half):
    """The static error as the worse end of the bracket about the crossing.

    The bracket runs from the last position before the best split to the first one after it (over every
    split that ties). Its end farther from half, half a ckv period, less half is the error. edges are the
    logic's first edges in half steps at the same positions, and a split across which the first edge moves
    by more than one code (two half steps) raises, because the crossing could lie anywhere in the gap.
    """
    edges = np.asarray(edges)
    if edges.shape != np.shape(where) or not np.issubdtype(edges.dtype, np.integer):
        raise MeasurementError("one integer first edge is needed per position")
    if not np.isfinite(half) or half <= 0:
        raise MeasurementError("half a period must be a positive number")
    ordered, order, best, splits = _splits(where, error)
    edges = edges[order]
    for split in splits:
        if abs(int(edges[split]) - int(edges[split - 1])) > 2:
            raise MeasurementError(f"the first edge skips a code across the split, from {edges[split - 1]} at "
                                   f"{ordered[split - 1]:.4e} to {edges[split]} at {ordered[split]:.4e}")
    below = float(ordered[min(splits) - 1])
    above = float(ordered[max(splits)])
    worse = below if abs(below - half) > abs(above - half) else above
    return {"error": worse - half, "below": below, "above": above, "misplaced": best}


def worst(values):
    """The value of largest magnitude, with its sign."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError("at least one finite value is needed")
    return float(array[np.argmax(np.abs(array))])


def hex_snapshot(bits, stages=56):
    """The TDC outputs (stage 0 first, 0 or 1) as the hex word the decode harness reads."""
    bits = list(bits)
    if len(bits) != stages or any(not isinstance(bit, (int, np.integer)) or bit not in (0, 1) for bit in bits):
        raise MeasurementError(f"a snapshot is {stages} levels of 0 or 1")
    return f"{sum(int(bit) << stage for stage, bit in enumerate(bits)):0{(stages + 3) // 4}x}"
