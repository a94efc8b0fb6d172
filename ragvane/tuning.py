"""DCO frequency at given bank codes, and the preset codes for a target frequency."""

import concurrent.futures
from dataclasses import dataclass

import numpy as np

from ragvane import spice, waveform

PVT_BITS = 7
ACQ_UNITS = 128
TRK_UNITS = 64
PVT_MID = 64
ACQ_MID = 64
TRK_MID = 32

STEP = 6e-9
SETTLE = 3e-9
LEAD = 4e-9
MAX_STEP = 6e-12
EDGE = 40e-12
HYSTERESIS = 0.1
CLOCK_LOAD = "150f"
TAIL = "@n.xdco.xcore.xmt.nsg13_lv_nmos[ids]"
VECTORS = ["v(tank_p)", "v(tank_n)", TAIL]


@dataclass(frozen=True)
class Codes:
    """Bank codes as the logic sees them: a higher code means a higher frequency.

    acq and trk count the units at small capacitance, and td is the dithered unit (1 = small).
    """
    pvt: int
    acq: int = ACQ_MID
    trk: int = TRK_MID
    td: int = 0

    def __post_init__(self):
        if not (0 <= self.pvt < 2 ** PVT_BITS and 0 <= self.acq <= ACQ_UNITS and 0 <= self.trk <= TRK_UNITS
                and self.td in (0, 1)):
            raise ValueError(f"codes out of range: {self}")

    def inputs(self):
        """{bank pin: inverter input level, 0 or 1}. The kit inverter in front of each pin inverts it."""
        levels = {f"p{bit}": (self.pvt >> bit) & 1 for bit in range(PVT_BITS)}
        levels |= {f"a{unit}": int(unit < self.acq) for unit in range(ACQ_UNITS)}
        levels |= {f"t{unit}": int(unit < self.trk) for unit in range(TRK_UNITS)}
        levels["td"] = self.td
        return levels


@dataclass(frozen=True)
class Window:
    codes: Codes
    frequency: float
    swing: float
    tail: float


def pins():
    return [f"p{bit}" for bit in range(PVT_BITS)] + [f"a{unit}" for unit in range(ACQ_UNITS)] + \
        [f"t{unit}" for unit in range(TRK_UNITS)] + ["td"]


def _source(pin, levels):
    """The inverter input of one pin: a DC level, or a PWL that steps at each window boundary."""
    if len(set(levels)) == 1:
        return f"V{pin} in_{pin} 0 {{vdd * {levels[0]}}}"
    points = [f"0 {{vdd * {levels[0]}}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = LEAD + index * STEP
            points += [f"{start * 1e9:.4f}n {{vdd * {levels[index - 1]}}}",
                       f"{(start + EDGE) * 1e9:.4f}n {{vdd * {levels[index]}}}"]
    return f"V{pin} in_{pin} 0 pwl(" + " ".join(points) + ")"


def condition_commands(conditions):
    """Control lines that move a run off the corner's own temperature, supply or coil Q.

    conditions holds any of temp (C), vdd (V) and coil_q. The parameters go in before a reset and the
    temperature after it, because a reset reloads the header's .temp.
    """
    conditions = dict(conditions or {})
    unknown = set(conditions) - {"temp", "vdd", "coil_q"}
    if unknown:
        raise ValueError(f"unknown run conditions: {', '.join(sorted(unknown))}")
    lines = [f"alterparam {name}={conditions[name]:g}" for name in ("vdd", "coil_q") if name in conditions]
    if lines:
        lines.append("reset")
    if "temp" in conditions:
        lines.append(f"option temp={conditions['temp']:g}")
    return lines


def circuit_lines(schedule):
    """The DCO, its buffer and load, and bank drivers whose inputs step through schedule one window each."""
    inputs = [codes.inputs() for codes in schedule]
    ports = pins()
    lines = [f'.include "{spice.ROOT / "spice" / "dco.spice"}"',
             "Vdco vdco 0 {vdd}", "Vdd vdd 0 {vdd}",
             "Xdco vdco 0 tank_p tank_n " + " ".join(ports) + " dco",
             "Xbuffer tank_p tank_n ckv vdd 0 buffer",
             f"XCckv ckv 0 cparasitic c={CLOCK_LOAD}", ""]
    lines += ["* bank controls through kit inverters"]
    for pin in ports:
        lines.append(_source(pin, [levels[pin] for levels in inputs]))
        lines.append(f"XI{pin} {pin} in_{pin} vdd 0 sg13g2_inv_1")
    return lines


def deck_body(schedule, data, conditions=None):
    """Deck lines for the DCO, its buffer and load, stepping through the codes of schedule one window each."""
    stop = LEAD + len(schedule) * STEP
    lines = circuit_lines(schedule)
    lines += ["",
              "* The coil's series resistance turns this offset into about 50 mA of coil current at the operating",
              "* point, which is the tank's energy at 1 V peak, so the oscillation starts near its final amplitude.",
              ".ic v(tank_p)={0.7 + 0.025 * 6.2832 * 3.15 / coil_q} v(tank_n)={0.7 - 0.025 * 6.2832 * 3.15 / coil_q}",
              ".option method=trap",
              ".save " + " ".join(VECTORS),
              ".control", "set num_threads=1", *condition_commands(conditions),
              f"tran {MAX_STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
              spice.wrdata_commands(data, VECTORS), ".endc"]
    return "\n".join(lines)


def windows(time, positive, negative, tail, count):
    """(frequency in Hz, differential peak in V, mean tail current in A) of each window after it settles."""
    rising = waveform.differential_edges(time, positive, negative, HYSTERESIS)
    difference = np.asarray(positive) - np.asarray(negative)
    found = []
    for index in range(count):
        start = LEAD + index * STEP + SETTLE
        stop = LEAD + (index + 1) * STEP
        if stop > time[-1] * (1 + 1e-9):
            raise waveform.MeasurementError(f"window {index} ends at {stop:.4e} s, after the run ({time[-1]:.4e} s)")
        try:
            frequency = waveform.frequency(rising, start, stop)
        except waveform.MeasurementError as error:
            raise waveform.MeasurementError(f"window {index}: {error}") from None
        inside = (time >= start) & (time <= stop)
        swing = (difference[inside].max() - difference[inside].min()) / 2
        current = np.trapezoid(np.asarray(tail)[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        found.append((frequency, swing, float(current)))
    return found


def measure(schedule, name, minutes=40, conditions=None):
    """Run one deck over schedule and return a Window for each entry."""
    schedule = list(schedule)
    if not schedule:
        raise ValueError("empty schedule")
    data = f"{name}.txt"
    spice.run(spice.deck(f"* DCO at {len(schedule)} bank settings", deck_body(schedule, data, conditions),
                         stdcells=True), name, minutes)
    time, columns = waveform.read_wrdata(f"{spice.corner()['dir']}/{data}", VECTORS)
    figures = windows(time, columns["v(tank_p)"], columns["v(tank_n)"], columns[TAIL], len(schedule))
    return [Window(codes, *values) for codes, values in zip(schedule, figures)]


def measure_all(schedules, minutes=40, conditions=None):
    """measure() for {name: schedule}, at most two ngspice runs at a time.

    conditions maps a name to the run conditions of that deck (see condition_commands).
    """
    conditions = conditions or {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(measure, schedule, name, minutes, conditions.get(name))
                for name, schedule in schedules.items()}
        return {name: job.result() for name, job in jobs.items()}


def gain_schedule(pvt):
    """Each fine bank from end to end with the other at mid-code."""
    return [Codes(pvt, 0, TRK_MID), Codes(pvt, ACQ_UNITS, TRK_MID), Codes(pvt, ACQ_MID, 0), Codes(pvt, ACQ_MID, TRK_UNITS)]


def gains(found):
    """(acquisition, tracking) gain in Hz per unit from the four windows of a gain_schedule."""
    if len(found) != 4:
        raise ValueError(f"a gain measurement has four windows, not {len(found)}")
    acq = (found[1].frequency - found[0].frequency) / ACQ_UNITS
    trk = (found[3].frequency - found[2].frequency) / TRK_UNITS
    if acq <= 0 or trk <= 0:
        raise waveform.MeasurementError(f"a fine bank tunes the wrong way ({acq:.4g} and {trk:.4g} Hz per unit)")
    return acq, trk


def overlap(low, high):
    """Least overlap in Hz of the fine ranges of adjacent PVT codes.

    low[k] and high[k] are the frequencies at PVT code k with the fine banks at their largest and their
    smallest capacitance. Code k reaches up to high[k] and code k + 1 down to low[k + 1].
    """
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise ValueError("overlap needs two equal lists of at least two codes")
    return float(np.min(high[:-1] - low[1:]))


def _survey_codes():
    return [0, 43, 85, 127]


def tracking_code(target, frequency, trk_gain):
    """Tracking code nearest target (Hz) from a frequency measured with the tracking bank at mid-code."""
    if not (np.isfinite(target) and np.isfinite(frequency) and np.isfinite(trk_gain)) or trk_gain <= 0:
        raise ValueError(f"tracking code needs finite figures and a positive gain, got {target!r}, "
                         f"{frequency!r}, {trk_gain!r}")
    return int(np.clip(TRK_MID + round((target - frequency) / trk_gain), 0, TRK_UNITS))


def tune(target, minutes=20):
    """PVT and acquisition codes nearest target (Hz) with the tracking bank at mid-code, and the tracking code
    that takes up what the acquisition unit leaves.

    Returns a dict with pvt, acq, trk, the frequency measured at pvt and acq with the tracking bank at mid, and
    the fine-bank gains in Hz per unit measured at that PVT code. The corner is the one the calling bench runs
    at. The acquisition code stops at 127, the top of the logic's 7-bit preset input.
    """
    survey = measure([Codes(code) for code in _survey_codes()], "tune_survey", minutes)
    codes = np.array([window.codes.pvt for window in survey], dtype=float)
    inverse = np.array([window.frequency ** -2 for window in survey])

    # Tank capacitance is close to linear in the PVT code, so 1/f^2 is too; a quadratic takes up the rest.
    fit = np.polyfit(codes, inverse, 2)
    grid = np.arange(2 ** PVT_BITS)
    predicted = np.polyval(fit, grid) ** -0.5
    best = int(grid[np.argmin(np.abs(predicted - target))])
    candidates = sorted({min(max(best + step, 0), 2 ** PVT_BITS - 1) for step in (-1, 0, 1)})

    closing = [Codes(code) for code in candidates] + gain_schedule(best)
    found = measure(closing, "tune_close", minutes)
    acq_gain, trk_gain = gains(found[len(candidates):])
    nearest = min(found[:len(candidates)], key=lambda window: abs(window.frequency - target))

    acq = int(np.clip(ACQ_MID + round((target - nearest.frequency) / acq_gain), 0, ACQ_UNITS - 1))
    final = measure([Codes(nearest.codes.pvt, acq)], "tune_final", minutes)[0]
    trk = tracking_code(target, final.frequency, trk_gain)
    return {"pvt": nearest.codes.pvt, "acq": acq, "trk": trk, "frequency": float(final.frequency),
            "acq_hz_per_unit": float(acq_gain), "trk_hz_per_unit": float(trk_gain), "swing": float(final.swing)}


# Small-signal bank capacitance and the fit to the transients

AC_FREQUENCY = 3.15e9
ENDS = {"large": (0, 0, 0), "small": (ACQ_UNITS, TRK_UNITS, 1)}
FIT_DEGREE = 2


def fine_codes(pvt, end):
    """Codes with both fine banks (td included) at one end: large or small capacitance."""
    acq, trk, td = ENDS[end]
    return Codes(pvt, acq, trk, td)


def capacitance_body(codes, frequency=AC_FREQUENCY):
    """Deck lines that print the tank's differential capacitance at each of codes, small-signal at its bias.

    The whole DCO sits at its own DC operating point, which is the tank's common mode with the core, the bias
    and the bank drivers running. The test current goes into tank_p, so the coil's susceptance adds a constant
    -1/(w L) to every value.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes for the capacitance deck")
    supply = spice.corner()["vdd"]
    lines = circuit_lines(codes[:1])
    lines += ["", "* differential test current, read as admittance", "Iac tank_n tank_p dc 0 ac 1",
              ".control", "set num_threads=1"]
    before = codes[0].inputs()
    for index, entry in enumerate(codes):
        levels = entry.inputs()
        lines += [f"alter V{pin} dc={levels[pin] * supply:g}" for pin in levels if levels[pin] != before[pin]]
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  "let admittance = 1 / (v(tank_p) - v(tank_n))",
                  f"let capacitance = imag(admittance) / {2 * np.pi * frequency:.9g}",
                  f"echo capacitance {index} $&capacitance", "destroy all"]
        before = levels
    return "\n".join(lines + [".endc"])


def capacitances(codes, minutes=10):
    """Small-signal differential capacitance in F at each of codes, at the DCO's own bias (see capacitance_body)."""
    codes = list(codes)
    output = spice.run(spice.deck(f"* DCO tank capacitance at {len(codes)} bank settings",
                                  capacitance_body(codes), stdcells=True), "dco_capacitance", minutes)
    return read_capacitances(output, len(codes))


def read_capacitances(text, count):
    """The values of the 'capacitance INDEX VALUE' lines in a log, in order. Each index must appear once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "capacitance":
            continue
        try:
            index, value = int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise waveform.MeasurementError(f"unreadable capacitance line: {line.strip()}") from None
        if index in found or not 0 <= index < count or not np.isfinite(value):
            raise waveform.MeasurementError(f"capacitance line out of place: {line.strip()}")
        found[index] = value
    if len(found) != count:
        raise waveform.MeasurementError(f"{len(found)} capacitance lines for {count} codes")
    return np.array([found[index] for index in range(count)])


@dataclass(frozen=True)
class Fit:
    """1/f^2 as a polynomial in the small-signal capacitance, with its own constant for each fine-bank end."""
    offsets: dict
    slopes: tuple

    def frequency(self, end, capacitance):
        # picofarads and gigahertz keep the least-squares problem well conditioned
        picofarads = np.asarray(capacitance, dtype=float) * 1e12
        inverse = self.offsets[end] + sum(slope * picofarads ** (power + 1) for power, slope in enumerate(self.slopes))
        return inverse ** -0.5 * 1e9


def fit(capacitance, pinned, degree=FIT_DEGREE):
    """Fit the transient frequencies pinned = {end: {pvt code: Hz}} against capacitance[pvt code] (F)."""
    ends = sorted(pinned)
    rows, targets = [], []
    for end in ends:
        for code, frequency in pinned[end].items():
            if not 0 <= code < len(capacitance) or not np.isfinite(frequency) or frequency <= 0:
                raise ValueError(f"pinned frequency {frequency} at code {code} is out of place")
            picofarads = capacitance[code] * 1e12
            rows.append([float(end == other) for other in ends] + [picofarads ** power for power in range(1, degree + 1)])
            targets.append((frequency / 1e9) ** -2)
    codes = {code for end in ends for code in pinned[end]}
    if len(ends) < 1 or len(codes) < degree + 1 or len(rows) < len(ends) + degree + 1:
        raise ValueError(f"{len(rows)} pinned frequencies at {len(codes)} codes are too few for a degree {degree} fit")
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return Fit(dict(zip(ends, solution[:len(ends)])), tuple(solution[len(ends):]))


def fit_error(result, capacitance, pinned):
    """Largest gap in Hz between a fit and the transient frequencies it was pinned to."""
    return max(abs(result.frequency(end, capacitance[code]) - frequency)
               for end in pinned for code, frequency in pinned[end].items())


def holdout_error(capacitance, pinned, degree=FIT_DEGREE):
    """Largest gap in Hz at an inner pinned code when the fit is made without that code.

    The lowest and highest codes stay in every fit, so this checks interpolation only.
    """
    codes = sorted({code for end in pinned for code in pinned[end]})
    if len(codes) < 3:
        raise ValueError("a holdout check needs an inner pinned code")
    worst = 0.0
    for left_out in codes[1:-1]:
        rest = {end: {code: value for code, value in found.items() if code != left_out} for end, found in pinned.items()}
        result = fit(capacitance, rest, degree)
        for end, found in pinned.items():
            if left_out in found:
                worst = max(worst, abs(result.frequency(end, capacitance[left_out]) - found[left_out]))
    return worst


# Drift at fixed codes

NOMINAL_VDD = 1.2
SUPPLY_STEP = 0.05


def coil_q_at(temp):
    """The corners' coil Q: 10 up to 27 C, falling on a straight line to 8 at 125 C."""
    return 10.0 if temp <= 27 else 10.0 - 2.0 * (temp - 27) / (125 - 27)


def drift_conditions(vdd=NOMINAL_VDD):
    """{name: run conditions}: -40, 27 and 125 C at vdd, and 5% either side of vdd at 27 C, Q following temperature."""
    found = {name: {"temp": temp, "vdd": vdd, "coil_q": coil_q_at(temp)}
             for name, temp in (("cold", -40), ("room", 27), ("hot", 125))}
    found["low"] = {"temp": 27, "vdd": vdd * (1 - SUPPLY_STEP), "coil_q": coil_q_at(27)}
    found["high"] = {"temp": 27, "vdd": vdd * (1 + SUPPLY_STEP), "coil_q": coil_q_at(27)}
    return found


def drift(codes=None, vdd=NOMINAL_VDD, minutes=20):
    """{name: Window} at fixed codes (PVT, acquisition and tracking at mid-code by default) for drift_conditions(vdd).

    The process and passives are those of the corner that the calling bench runs at. Each condition is its own
    one-window run.
    """
    codes = codes or Codes(PVT_MID)
    conditions = {f"drift_{name}": value for name, value in drift_conditions(vdd).items()}
    found = measure_all({name: [codes] for name in conditions}, minutes, conditions)
    return {name.removeprefix("drift_"): entries[0] for name, entries in found.items()}


def pushing(found, step):
    """Supply pushing in Hz/V from the Windows at the supply raised and lowered by step volts."""
    if step <= 0:
        raise ValueError("the supply step must be positive")
    return (found["high"].frequency - found["low"].frequency) / (2 * step)
