"""Edge, phase, count and power measurements on ngspice transient waveforms."""

from pathlib import Path

import numpy as np

UNKNOWN = -1


class MeasurementError(RuntimeError):
    pass


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a NaN or an infinite value")
    return array


def _time(time):
    time = _array(time, "time")
    if time.size < 2:
        raise MeasurementError("fewer than two time points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time


def _trace(time, values, name):
    values = _array(values, name)
    if values.size != time.size:
        raise MeasurementError(f"{name} has {values.size} points against {time.size} in time")
    return values


def _edges(times, name, minimum=2):
    times = _array(times, name)
    if times.size < minimum:
        raise MeasurementError(f"{name}: {times.size} edges, at least {minimum} needed")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} are not in increasing order")
    return times


def _regular(times, name, tolerance=0.25):
    """Raise where one period strays from the median, as a skipped or extra edge does."""
    periods = np.diff(times)
    median = np.median(periods)
    stray = np.flatnonzero(np.abs(periods / median - 1) > tolerance)
    if stray.size:
        k = stray[0]
        raise MeasurementError(f"{name}: period {k} from {times[k]:.6e} s is {periods[k] / median:.2f} of the median "
                               f"({stray.size} such), an edge is missing or extra")


# ngspice output

def read_wrdata(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, words) for number, words in enumerate(lines, 1) if words]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = [word.lower() for word in lines[0][1]]
    if header[0] != "time" or "time" in header[1:]:
        raise MeasurementError(f"{path}: header {' '.join(header[:4])} ... is not one time column and vectors "
                               f"(wr_singlescale and wr_vecnames must both be set)")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: a vector name appears twice in the header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {' '.join(header[1:])})")

    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    for number, words in rows:
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values against {len(header)} names")
    try:
        data = np.array([words for _, words in rows], dtype=float)
    except ValueError:
        number = next(number for number, words in rows if not _numeric(words))
        raise MeasurementError(f"{path}:{number}: not a number") from None
    if not np.all(np.isfinite(data)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])][0]
        raise MeasurementError(f"{path}:{number}: NaN or infinite value")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        number = rows[int(np.flatnonzero(np.diff(time) <= 0)[0]) + 1][0]
        raise MeasurementError(f"{path}:{number}: time does not increase")
    return time, {name: data[:, header.index(name.lower())] for name in names}


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


# Edges and frequency

def edges(time, signal, level, hysteresis, falling=False):
    """Times where signal crosses level, linearly interpolated.

    An edge counts only once the signal has gone from beyond level - hysteresis/2 to beyond
    level + hysteresis/2 (mirrored for falling), so ringing about the level gives one edge. Its
    time is the last crossing of the level before the far band edge is reached.
    """
    time = _time(time)
    signal = _trace(time, signal, "signal")
    if not np.isfinite(level) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise MeasurementError(f"level {level} or hysteresis {hysteresis} is not usable")
    if falling:
        signal, level = -signal, -level

    # Schmitt states, -1 below the band and +1 above it, carried through the band
    state = np.where(signal >= level + hysteresis / 2, 1, np.where(signal < level - hysteresis / 2, -1, 0))
    known = np.flatnonzero(state)
    if known.size == 0:
        return np.empty(0)
    held = state[known]
    arrivals = known[1:][(held[1:] == 1) & (held[:-1] == -1)]

    index = np.arange(signal.size)
    last_below = np.maximum.accumulate(np.where(signal < level, index, -1))
    i = last_below[arrivals]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def differential_edges(time, positive, negative, hysteresis, falling=False):
    """Times where positive - negative crosses zero."""
    time = _time(time)
    difference = _trace(time, positive, "positive") - _trace(time, negative, "negative")
    return edges(time, difference, 0.0, hysteresis, falling)


def _window(times, start, stop):
    if start is None:
        start = -np.inf
    if stop is None:
        stop = np.inf
    if not start < stop:
        raise MeasurementError(f"empty window from {start} to {stop}")
    return times[(times >= start) & (times <= stop)]


def period(edge_times, start=None, stop=None):
    """Mean period in seconds of the edges inside [start, stop]."""
    inside = _edges(_window(_array(edge_times, "edges"), start, stop), "edges in the window")
    return (inside[-1] - inside[0]) / (inside.size - 1)


def frequency(edge_times, start=None, stop=None):
    """Mean frequency in hertz of the edges inside [start, stop]."""
    return 1.0 / period(edge_times, start, stop)


# Phase against the reference

def phase_errors(fref_edges, ckv_edges, fcw, base=None):
    """Time in ps from each fref rising edge n to ckv rising edge base + fcw*n.

    base defaults to the first ckv edge at or after the first fref edge. Only the change of the
    result is phase error, and a later ckv edge reads higher. Both edge trains must be regular over
    the span used, because one skipped or extra edge would shift every later pairing by a cycle.
    """
    fref = _edges(fref_edges, "fref edges")
    ckv = _edges(ckv_edges, "ckv edges")
    if not float(fcw).is_integer() or fcw < 1:
        raise MeasurementError(f"FCW {fcw} is not a positive whole number")
    fcw = int(fcw)
    if base is None:
        base = int(np.searchsorted(ckv, fref[0], side="left"))
    if base >= ckv.size or base < 0:
        raise MeasurementError(f"ckv edge {base} does not exist")

    last = base + fcw * (fref.size - 1)
    if last >= ckv.size:
        raise MeasurementError(f"{fref.size} fref edges need ckv edge {last} but the waveform has {ckv.size}, "
                               f"so run past the last fref edge or pass fewer")
    _regular(fref, "fref")
    _regular(ckv[base:last + 1], "ckv")
    return (ckv[base + fcw * np.arange(fref.size)] - fref) * 1e12


def wander(errors, cycles=10):
    """Peak-to-peak phase error over the last cycles reference cycles."""
    errors = _array(errors, "phase errors")
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} phase errors, {cycles} needed")
    tail = errors[-cycles:]
    return float(tail.max() - tail.min())


def start_error(errors, cycles=10):
    """Distance of the first phase error from the mean of the last cycles ones (the lock point)."""
    errors = _array(errors, "phase errors")
    if errors.size < cycles + 1:
        raise MeasurementError(f"{errors.size} phase errors, {cycles + 1} needed")
    return float(abs(errors[0] - errors[-cycles:].mean()))


def slope(errors, cycles=10):
    """Least-squares slope of the phase error over the last cycles reference cycles, in its unit per cycle."""
    errors = _array(errors, "phase errors")
    if errors.size < cycles or cycles < 2:
        raise MeasurementError(f"{errors.size} phase errors, {max(cycles, 2)} needed")
    return float(np.polyfit(np.arange(cycles), errors[-cycles:], 1)[0])


# TDC snapshots

def first_rising(snapshot):
    """Index of the first stage that sees ckv high again after a low, as the logic decodes it.

    snapshot holds the stage levels (0 or 1) in stage order. A three-tap majority vote removes single bubbles
    first, as in the logic. Returns None where the snapshot holds no rising edge.
    """
    bits = np.asarray(snapshot)
    if bits.ndim != 1 or bits.size < 3 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("a TDC snapshot must be a row of at least three 0 or 1 levels")
    smooth = bits.copy()
    smooth[1:-1] = (bits[:-2] + bits[1:-1] + bits[2:]) >= 2
    rising = np.flatnonzero((smooth[:-1] == 0) & (smooth[1:] == 1))
    return int(rising[0]) + 1 if rising.size else None


def tdc_step(delays, codes):
    """Mean TDC step in the unit of delays, from the straight line of delays against first-edge codes.

    Each delay is the time from an fref edge to the next rising ckv edge, and each code the snapshot's first
    rising edge at that fref edge (None where it had none, which is skipped). At least three distinct codes
    must be seen, so that a line through them means something.
    """
    delays, codes = list(delays), list(codes)
    if len(delays) != len(codes):
        raise MeasurementError(f"{len(delays)} delays against {len(codes)} codes")
    pairs = [(float(delay), code) for delay, code in zip(delays, codes) if code is not None]
    if len({code for _, code in pairs}) < 3:
        raise MeasurementError(f"{len({code for _, code in pairs})} distinct TDC codes, at least 3 needed for a step")
    delay, code = np.array(pairs).T
    if not np.all(np.isfinite(delay)):
        raise MeasurementError("a delay is NaN or infinite")
    step = float(np.polyfit(code, delay, 1)[0])
    if step <= 0:
        raise MeasurementError(f"the TDC codes fall as the delay grows (step {step:.4g}), a reversed line")
    return step


# Counter samples

def read_bus(time, bits, instants, vdd):
    """Integers from node voltages at the given instants, bits LSB first.

    A bit between 30% and 70% of vdd reads as unknown and makes the whole word UNKNOWN.
    """
    time = _time(time)
    instants = _array(instants, "instants")
    if instants.size == 0:
        raise MeasurementError("no instants to read the bus at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("an instant lies outside the waveform")
    if len(bits) == 0 or not vdd > 0:
        raise MeasurementError(f"an empty bus or a supply of {vdd} V")

    words = np.zeros(instants.size, dtype=int)
    unknown = np.zeros(instants.size, dtype=bool)
    for weight, bit in enumerate(bits):
        level = np.interp(instants, time, _trace(time, bit, f"bit {weight}")) / vdd
        unknown |= (level > 0.3) & (level < 0.7)
        words |= (level >= 0.5).astype(int) << weight
    words[unknown] = UNKNOWN
    return words


def count_errors(ckv_edges, instants, samples, modulus=32):
    """Reference cycles whose count sample disagrees with the ckv edges counted up to its instant.

    Both are taken relative to the first cycle, modulo modulus. An UNKNOWN sample never matches. The
    instants must lie a fixed number of ckv cycles after the edge on which the circuit took its
    sample, or a cycle of drift in between reads as a count error.
    """
    ckv = _edges(ckv_edges, "ckv edges")
    instants = _edges(instants, "instants", minimum=1)
    samples = np.asarray(samples)
    if samples.shape != instants.shape or not np.issubdtype(samples.dtype, np.integer):
        raise MeasurementError(f"{samples.size} integer samples needed, one per instant ({instants.size})")
    if np.any((samples != UNKNOWN) & ((samples < 0) | (samples >= modulus))):
        raise MeasurementError(f"a sample lies outside 0 to {modulus - 1}")
    if samples[0] == UNKNOWN:
        raise MeasurementError("the first sample is unknown, so there is nothing to count from")
    if instants[0] <= ckv[0] or instants[-1] >= ckv[-1]:
        raise MeasurementError("the ckv edges do not span the instants")

    first = np.searchsorted(ckv, instants[0], side="right")
    last = np.searchsorted(ckv, instants[-1], side="right")
    _regular(ckv[first - 1:last + 1], "ckv")
    counted = np.searchsorted(ckv, instants, side="right")
    expected = (samples[0] + counted - counted[0]) % modulus
    return int(np.count_nonzero(samples != expected))


# Supply power

def average_power(time, voltage, current, start, stop):
    """Mean power in mW that a supply delivers over [start, stop].

    ngspice reads current into a source's positive node as positive, so a supply that delivers
    power shows a negative current. A negative average raises, because it means a reversed sign.
    """
    time = _time(time)
    power = -_trace(time, voltage, "voltage") * _trace(time, current, "current")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} s is empty or outside {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise MeasurementError(f"no time point inside {start} to {stop} s")

    t = np.concatenate([[start], time[inside], [stop]])
    p = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]])
    mean = float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))
    if mean < 0:
        raise MeasurementError(f"the supply absorbs {-mean * 1e3:.3f} mW on average, the current sign is reversed")
    return mean * 1e3
