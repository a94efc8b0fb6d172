"""DCO phase noise from its impulse sensitivity and from device noise at the bias points of a cycle."""

import concurrent.futures
import math
import re
import resource
from dataclasses import dataclass

import numpy as np

from ragvane import spice, tuning, waveform
from ragvane.waveform import MeasurementError

BOLTZMANN = 1.380649e-23

# Coil as spice/coil.spice draws it
COIL_HENRY = 1.0e-9
COIL_Q_FREQUENCY = 3.15e9
SUBSTRATE_OHM = 500.0
SUBSTRATE_FARAD = 20e-15
CMIM_FARAD_PER_UM2 = 1.5e-15

# Kicks: a 10 ps triangle of 50 fC is about 2% of the tank's charge at the peak
KICK_WIDTH = 10e-12
KICK_CHARGE = 50e-15
KICK_SPACING = 1.4e-9
KICK_SETTLE = 0.9e-9
LEAD = 4e-9
PERIOD_RUN = 2e-9
KICKS = 20
ISF_ORDER = 5
BIAS_POINTS = 32
HYSTERESIS = 0.1
GOLDEN = (math.sqrt(5) - 1) / 2

# Offsets of the .noise sweep: flicker is read at the lowest, thermal at the highest
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e9

OFFSET_HZ = 1e6

TAIL = "@n.xdco.xcore.xmt.nsg13_lv_nmos[gm]"
NODES = {
    "tank_p": "tank_p",
    "tail": "xdco.xcore.tail",
    "a6": "xdco.xpvt.a6",
}


# Kicks and the impulse sensitivity function

def crossings(time, positive, negative):
    """Times of every zero crossing of positive - negative, and a flag that is True on the rising ones."""
    rising = waveform.differential_edges(time, positive, negative, HYSTERESIS)
    falling = waveform.differential_edges(time, positive, negative, HYSTERESIS, falling=True)
    times = np.concatenate([rising, falling])
    order = np.argsort(times)
    flags = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])[order]
    times = times[order]
    if times.size < 4 or np.any(flags[1:] == flags[:-1]):
        raise MeasurementError("the differential tank voltage does not cross zero alternately up and down")
    return times, flags


def start_period(time, positive, negative, lead=LEAD, length=PERIOD_RUN):
    """Median period of the rising crossings from lead to lead + length, which sets the kick schedule."""
    time = np.asarray(time, dtype=float)
    if time.size == 0 or time[-1] < (lead + length) * (1 - 1e-9):
        raise MeasurementError(f"the run ends before {(lead + length) * 1e9:.2f} ns, so it gives no start period")
    inside = time <= lead + length
    edges, flags = crossings(time[inside], np.asarray(positive)[inside], np.asarray(negative)[inside])
    rising = edges[flags & (edges > lead)]
    if rising.size < 2:
        raise MeasurementError("no whole cycle after the lead to take the start period from")
    return float(np.median(np.diff(rising)))


def kick_times(count, spacing=KICK_SPACING, lead=LEAD, period=1 / 3.2e9):
    """Start of each kick, spread over the cycle by golden-ratio offsets."""
    return np.array([lead + index * spacing + ((index * GOLDEN) % 1) * period for index in range(count)])


def kick_phases(rising, kicks):
    """Phase in radians, from the last rising crossing, of each kick, with the period of the cycle before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rising[rising <= kick]
        if before.size < 2:
            raise MeasurementError(f"kick at {kick:.4e} s has fewer than two rising crossings before it")
        period = before[-1] - before[-2]
        phases.append(2 * np.pi * (kick - before[-1]) / period % (2 * np.pi))
    return np.array(phases)


def kick_steps(kicked, kicks, settle=KICK_SETTLE, reference=None, drift=3):
    """Timing shift in seconds that each kick leaves, positive when the crossings come later.

    kicked holds the zero-crossing times of the kicked run. With reference, the crossings of the same run
    without kicks, the shift is read from their difference. Without it the crossings are fitted to a
    polynomial drift in time, an offset between rising and falling crossings and one step per kick. Crossings
    within settle after a kick are left out, because the amplitude is still recovering there.
    """
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= settle):
        raise MeasurementError("kicks must be in order and further apart than the settling time")
    if kicked.size < 8 or np.any(np.diff(kicked) <= 0):
        raise MeasurementError("too few crossings, or crossings out of order")
    if reference is not None:
        reference = np.asarray(reference, dtype=float)
        count = min(kicked.size, reference.size)
        if count < kicked.size - 2:
            raise MeasurementError(f"the reference run has {reference.size} crossings against {kicked.size}")
        kicked, reference = kicked[:count], reference[:count]
        shift = kicked - reference
        half = np.median(np.diff(reference))
        if np.any(np.abs(shift) > half / 2):
            raise MeasurementError("a kick moved the oscillator by more than a quarter cycle")
        drift = 0
    else:
        index = np.arange(kicked.size)
        shift = kicked - np.polyval(np.polyfit(index, kicked, 1), index)

    # Rows outside the settling windows, columns drift, parity, steps
    keep = np.ones(kicked.size, bool)
    for kick in kicks:
        keep &= ~((kicked > kick) & (kicked < kick + settle))
    keep &= kicked > kicks[0] - (kicks[1] - kicks[0] if kicks.size > 1 else settle)
    span = kicked[-1] - kicked[0]
    scaled = (kicked - kicked[0]) / span
    columns = [scaled ** power for power in range(drift + 1)]
    if reference is None:
        columns.append((np.arange(kicked.size) % 2).astype(float))
    columns += [(kicked > kick).astype(float) for kick in kicks]
    matrix = np.column_stack(columns)[keep]
    for number, kick in enumerate(kicks):
        after = np.count_nonzero(keep & (kicked > kick + settle) & (kicked < (kicks[number + 1] if number + 1 < kicks.size else np.inf)))
        if after < 2:
            raise MeasurementError(f"kick {number} at {kick:.4e} s has {after} settled crossings after it")
    solution, *_ = np.linalg.lstsq(matrix, shift[keep], rcond=None)
    return solution[-kicks.size:]


def fit_isf(phases, values, order=ISF_ORDER):
    """Fourier coefficients (a0, a1, b1, ...) of a periodic function sampled at the given phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasurementError("phases and values must be equal one-dimensional lists")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasurementError("a phase or value is not finite")
    if phases.size < 2 * order + 3:
        raise MeasurementError(f"{phases.size} kicks are too few for a fit of order {order}")
    ordered = np.sort(phases % (2 * np.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))
    if gaps.max() > 2 * np.pi / (order + 1):
        raise MeasurementError(f"the kicks leave a gap of {gaps.max():.2f} rad in the cycle")
    columns = [np.ones_like(phases)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_values(coefficients, phases):
    """A fitted periodic function at the given phases."""
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for harmonic in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * harmonic - 1] * np.cos(harmonic * phases)
        result += coefficients[2 * harmonic] * np.sin(harmonic * phases)
    return result


def isf_from_kicks(kicked, rising, kicks, charges, frequency, reference=None, order=ISF_ORDER, settle=KICK_SETTLE):
    """Impulse sensitivity in radians per coulomb, as Fourier coefficients, from one run's kicks."""
    steps = kick_steps(kicked, kicks, settle, reference)
    phases = kick_phases(rising, kicks)
    sensitivity = -2 * np.pi * frequency * steps / np.asarray(charges, dtype=float)
    return fit_isf(phases, sensitivity, order), phases, sensitivity


# Phase noise from the sensitivities

def harmonics(values):
    """Complex Fourier coefficients c[n] of a uniformly sampled cycle, index n as numpy's fft orders it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise MeasurementError("a cycle needs at least four finite samples")
    return np.fft.fft(values) / values.size


def white_coefficient(modulated, weights=None):
    """w of L(f) = w / f^2 for white noise through a sensitivity already scaled by the noise's amplitude.

    modulated is g(phi) sqrt(S(phi)) over a cycle in rad/s per root hertz. weights, per harmonic in fft
    order, scale the noise that each harmonic folds down (1 for every harmonic when omitted).
    """
    power = np.abs(harmonics(modulated)) ** 2
    if weights is not None:
        weights = np.asarray(weights, dtype=float)
        if weights.shape != power.shape or np.any(weights < 0):
            raise MeasurementError("one non-negative weight per harmonic is needed")
        power = power * weights
    return float(power.sum() / (8 * np.pi ** 2))


def flicker_coefficient(modulated):
    """k of L(f) = k / f^3 for 1/f noise: only the mean of the sensitivity folds it down to the carrier."""
    return float(np.abs(harmonics(modulated)[0]) ** 2 / (8 * np.pi ** 2))


def harmonic_numbers(points):
    return np.abs(np.fft.fftfreq(points, 1 / points))


def dbc(value):
    if not value > 0:
        raise MeasurementError(f"phase noise {value!r} is not positive")
    return 10 * math.log10(value)


def flicker_corner(frequency, noise):
    """Offset where the 1/f^3 part of L(f) meets the 1/f^2 part, from a least-squares fit of both.

    noise is L(f) as a ratio (not dB). The fit weighs every point by its own level.
    """
    frequency = np.asarray(frequency, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if frequency.shape != noise.shape or frequency.ndim != 1 or frequency.size < 3:
        raise MeasurementError("the corner fit needs at least three offsets with one level each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(noise))) or np.any(frequency <= 0) \
            or np.any(noise <= 0):
        raise MeasurementError("offsets and levels must be positive and finite")
    if np.unique(frequency).size != frequency.size:
        raise MeasurementError("an offset appears twice")
    matrix = np.column_stack([frequency ** -2.0 / noise, frequency ** -3.0 / noise])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(noise), rcond=None)
    # A pure 1/f^3 input leaves white at rounding noise of either sign, so judge it against the top level
    top = np.argmax(frequency)
    if white <= 1e-6 * noise[top] * frequency[top] ** 2:
        raise MeasurementError("the levels show no 1/f^2 region")
    return max(float(flicker / white), 0.0)


def integrated_phase(frequency, noise, start, stop):
    """rms phase in radians of a single-sideband L(f) (ratio, not dB) from start to stop, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if frequency.shape != noise.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("integration needs at least two offsets with one level each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(noise))) or np.any(frequency <= 0) \
            or np.any(noise < 0):
        raise MeasurementError("offsets must be positive and levels finite and not negative")
    order = np.argsort(frequency)
    frequency, noise = frequency[order], noise[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("an offset appears twice")
    if not (frequency[0] <= start < stop <= frequency[-1]):
        raise MeasurementError(f"{start:g} to {stop:g} Hz is not inside the offsets given")

    # Straight lines in log-log between the given points, integrated on a fine grid
    grid = np.geomspace(start, stop, 4000)
    floor = np.maximum(noise, 1e-300)
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    density = level * grid
    variance = 2 * np.sum((density[1:] + density[:-1]) / 2 * np.diff(np.log(grid)))
    return math.sqrt(variance)


# Device noise at the bias points

@dataclass(frozen=True)
class Device:
    """One MOSFET of the oscillator, where its terminals sit in the transient deck."""
    label: str
    subckt: str
    instance: str
    terminals: tuple


def instance_line(netlist, subckt, instance):
    """The whole line of one instance inside a subcircuit, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == instance.lower():
            return line
    raise MeasurementError(f"no instance {instance} in subcircuit {subckt} of the netlist")


def _device_copy(line, nodes, suffix):
    words = line.split()
    if len(words) < 6:
        raise MeasurementError(f"instance line too short: {line}")
    return " ".join([words[0] + suffix, *nodes, *words[5:]])


def parse_spectra(log, count):
    """The onoise_spectrum tables of a log, in order, each as (frequencies, amplitude densities)."""
    tables = re.split(r"Noise Spectral Density Curves", log)[1:]
    if len(tables) != count:
        raise MeasurementError(f"{len(tables)} noise tables in the log against {count} runs")
    found = []
    for table in tables:
        rows = re.findall(r"(?m)^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", table)
        if len(rows) < 2:
            raise MeasurementError("a noise table has fewer than two rows")
        values = np.array(rows, dtype=float)
        if np.any(values[:, 1] < 0) or not np.all(np.isfinite(values)):
            raise MeasurementError("a noise table holds a negative or non-finite density")
        found.append((values[:, 0], values[:, 1]))
    return found


def white_and_flicker(frequencies, amplitudes):
    """(W, K) of S(f) = W + K / f in A^2/Hz from the lowest and highest points of a .noise sweep."""
    power = np.asarray(amplitudes, dtype=float) ** 2
    low, high = np.argmin(frequencies), np.argmax(frequencies)
    f_low, f_high = frequencies[low], frequencies[high]
    flicker = max((power[low] - power[high]) / (1 / f_low - 1 / f_high), 0.0)
    white = max(power[high] - flicker / f_high, 0.0)
    return white, flicker


def devices_for(codes):
    """The noise sources of the oscillator at these codes, one side of each symmetric pair."""
    found = [Device("tail", "dco_core", "XMt", ("xdco.xcore.tail", "xdco.vbn", "0", "0")),
             Device("pair_n", "dco_core", "XMn1", ("tank_p", "tank_n", "xdco.xcore.tail", "0")),
             Device("pair_p", "dco_core", "XMp1", ("tank_p", "tank_n", "vdco", "vdco"))]
    for bit in range(tuning.PVT_BITS):
        off = (codes.pvt >> bit) & 1
        if off and bit >= 3:
            found.append(Device(f"pullup{bit}", "bank_pvt", f"XMua{bit}",
                                (f"xdco.xpvt.a{bit}", f"p{bit}", "vdco", "vdco")))
        elif not off:
            found.append(Device(f"switch{bit}", "bank_pvt", f"XMs{bit}",
                                (f"xdco.xpvt.a{bit}", f"p{bit}", f"xdco.xpvt.b{bit}", "0")))
            found.append(Device(f"pulldown{bit}", "bank_pvt", f"XMda{bit}", (f"xdco.xpvt.a{bit}", f"p{bit}", "0", "0")))
    return found


def noise_deck(devices, bias_points, netlist):
    """.noise of each device's drain current with its terminals held at each bias point in turn."""
    lines = ["* every device's terminals are held by sources, and a 1 ohm CCVS reads its drain current"]
    for number, device in enumerate(devices):
        nodes = [f"{terminal}_{number}" for terminal in "dgsb"]
        for terminal, node in zip("dgsb", nodes):
            ac = " ac 1" if terminal == "g" else ""
            lines.append(f"V{terminal}_{number} {node} 0 dc 0{ac}")
        lines.append(f"Hout_{number} out_{number} 0 Vd_{number} 1")
        lines.append(_device_copy(instance_line(netlist, device.subckt, device.instance), nodes, f"_{number}"))
    lines += [".control", "set num_threads=1"]
    run = 0
    for point in range(bias_points[devices[0].label].shape[0]):
        for number, device in enumerate(devices):
            for terminal, value in zip("dgsb", bias_points[device.label][point]):
                lines.append(f"alter V{terminal}_{number} dc = {value:.6f}")
        for number in range(len(devices)):
            lines.append(f"noise v(out_{number}) Vg_{number} dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}")
            lines += [f"setplot noise{2 * run + 1}", "print onoise_spectrum"]
            run += 1
    lines += [".endc"]
    return "\n".join(lines), run


def bias_noise_deck(netlist, tail_voltage):
    """.noise of vbn with the bias loaded by the tail gate and its filter capacitor."""
    tail = _device_copy(instance_line(netlist, "dco_core", "XMt"), ["taild", "vbn", "0", "0"], "_load")
    filter_cap = instance_line(netlist, "dco_core", "XCg").split()
    return "\n".join([
        "Vdd vdd 0 dc {vdd} ac 1",
        "Xbias vdd 0 vbn bias",
        f"Vtaild taild 0 dc {tail_voltage:.6f}",
        tail,
        " ".join([filter_cap[0], "vbn", "0", *filter_cap[3:]]),
        "XCwb vbn 0 cparasitic c=4f",
        ".control", "set num_threads=1",
        f"noise v(vbn) Vdd dec 4 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
        "setplot noise1", "print onoise_spectrum", ".endc"])


# Transient decks

def transient_body(codes, data, stop, step, vectors, kicks=()):
    """The DCO with its buffer, load and bank drivers at fixed codes, with optional charge kicks."""
    ports = tuning.pins()
    levels = codes.inputs()
    lines = [f'.include "{spice.ROOT / "spice" / "dco.spice"}"',
             "Vdco vdco 0 {vdd}", "Vdd vdd 0 {vdd}",
             "Xdco vdco 0 tank_p tank_n " + " ".join(ports) + " dco",
             "Xbuffer tank_p tank_n ckv vdd 0 buffer",
             f"XCckv ckv 0 cparasitic c={tuning.CLOCK_LOAD}", "",
             "* bank controls through kit inverters"]
    for pin in ports:
        lines.append(f"V{pin} in_{pin} 0 {{vdd * {levels[pin]}}}")
        lines.append(f"XI{pin} {pin} in_{pin} vdd 0 sg13g2_inv_1")
    if kicks:
        lines += ["", "* charge kicks for the impulse sensitivity, a bench stimulus outside the DCO"]
    for number, (node, start, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        lines.append(f"Ikick{number} 0 {node} pwl(0 0 {start * 1e9:.6f}n 0 {(start + KICK_WIDTH / 2) * 1e9:.6f}n "
                     f"{peak:.6g} {(start + KICK_WIDTH) * 1e9:.6f}n 0)")
    lines += ["",
              ".ic v(tank_p)={0.7 + 0.025 * 6.2832 * 3.15 / coil_q} v(tank_n)={0.7 - 0.025 * 6.2832 * 3.15 / coil_q}",
              ".option method=trap",
              ".save " + " ".join(vectors),
              ".control", "set num_threads=1",
              f"tran {step * 1e12:g}p {stop * 1e9:.4f}n 0 {step * 1e12:g}p",
              spice.wrdata_commands(data, vectors), ".endc"]
    return "\n".join(lines)


def _voltage_vectors(devices):
    nodes = {"tank_p", "tank_n", "xdco.xcore.tail", "xdco.vbn"}
    for device in devices:
        nodes |= {terminal for terminal in device.terminals if terminal not in ("0", "vdco")}
    return [f"v({node})" for node in sorted(nodes)]


def _run_transient(codes, name, stop, step, vectors, kicks=()):
    data = f"{name}.txt"
    spice.run(spice.deck(f"* DCO at PVT {codes.pvt} for its phase noise",
                         transient_body(codes, data, stop, step, vectors, kicks), stdcells=True), name)
    return waveform.read_wrdata(f"{spice.corner()['dir']}/{data}", vectors)


def bias_points(time, columns, rising, start, stop, devices, vdd, count=BIAS_POINTS):
    """Terminal voltages (d, g, s, b) of every device at count phases of the cycle, averaged over the cycles
    whose rising crossings lie inside [start, stop]."""
    def level(terminal):
        if terminal == "0":
            return np.zeros(count)
        if terminal == "vdco":
            return np.full(count, vdd)
        return _cycle_average(time, columns[f"v({terminal})"], rising, start, stop, count)

    return {device.label: np.column_stack([level(terminal) for terminal in device.terminals]) for device in devices}


@dataclass
class Result:
    frequency: float
    swing: float
    isf: dict
    white: dict
    flicker: dict
    cpu_seconds: float
    details: dict
    spectra: dict = None

    def noise(self, offsets):
        """L(f) of each source at the given offsets, as ratios.

        A source in spectra has L(f) = level(f) / f^2 with level interpolated in log-log from its .noise
        sweep; white and flicker then only split it at 1 MHz.
        """
        offsets = np.asarray(offsets, dtype=float)
        found = {}
        for name in self.white:
            if self.spectra and name in self.spectra:
                frequency, level = (np.asarray(values, dtype=float) for values in self.spectra[name])
                found[name] = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(level))) / offsets ** 2
            elif name == "tail":
                found["tail_thermal"] = self.white[name] / offsets ** 2
                found["tail_flicker"] = self.flicker[name] / offsets ** 3
            else:
                found[name] = self.white[name] / offsets ** 2 + self.flicker[name] / offsets ** 3
        return found

    def summary(self):
        levels = self.noise([OFFSET_HZ])
        total = sum(float(level[0]) for level in levels.values())
        flicker = sum(self.flicker.values()) / OFFSET_HZ ** 3
        white = total - flicker
        by_source = {name: dbc(float(level[0])) for name, level in levels.items() if level[0] > 0}
        return {"white_dbc_hz_at_1mhz": dbc(white),
                "total_dbc_hz_at_1mhz": dbc(total),
                "flicker_corner_hz": flicker / white * OFFSET_HZ,
                "frequency_hz": self.frequency,
                "swing_v": self.swing,
                "by_source": by_source,
                "cpu_seconds": self.cpu_seconds,
                "estimate": "phase noise estimated from device noise and the impulse sensitivity, not simulated"}


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(codes=None, nodes=("tank_p", "tail"), kicks=KICKS, step=5e-12, reference=True, name="noise",
            gap=KICK_SPACING, settle=KICK_SETTLE, period=None):
    """Phase noise of the DCO at codes, by source, at the corner the calling bench runs at.

    period is the start period (see start_period) where another run of the same deck has already given it.
    """
    where = spice.corner()
    codes = codes or tuning.Codes(tuning.PVT_MID)
    started = _cpu_seconds()
    netlist = open(where["netlist"]).read()
    devices = devices_for(codes)
    vectors = _voltage_vectors(devices) + [TAIL]

    # A short run first, so that the kicks can step through the cycle by golden-ratio fractions of the
    # real period. A guessed period lets the kicks bunch at one phase wherever the spacing is near a whole
    # number of cycles. The spacing is whole cycles, at least gap apart after the offsets.
    if period is None:
        time, columns = _run_transient(codes, f"{name}_period", LEAD + PERIOD_RUN, step, ["v(tank_p)", "v(tank_n)"])
        period = start_period(time, columns["v(tank_p)"], columns["v(tank_n)"])
    elif not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"start period {period!r} is no positive time")
    spacing = math.ceil((gap + period) / period) * period

    schedule = []
    starts = kick_times(kicks * len(nodes), spacing, LEAD, period)
    for number, start in enumerate(starts):
        node = NODES[nodes[number // kicks]]
        schedule.append((node, start, KICK_CHARGE * (1 if number % 2 == 0 else -1)))
    stop = starts[-1] + spacing + 0.1e-9

    jobs = {"kicked": (f"{name}_kicked", schedule)}
    if reference:
        jobs["reference"] = (f"{name}_reference", ())
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        running = {key: pool.submit(_run_transient, codes, run, stop, step, vectors, kicked)
                   for key, (run, kicked) in jobs.items()}
        runs = {key: job.result() for key, job in running.items()}

    time, columns = runs["kicked"]
    kicked, flags = crossings(time, columns["v(tank_p)"], columns["v(tank_n)"])
    rising = kicked[flags]
    frequency = 1 / np.median(np.diff(rising[rising < starts[0]]))
    swing = float(np.max(np.abs(columns["v(tank_p)"] - columns["v(tank_n)"])[time < starts[0]]))
    base = None
    if reference:
        base, _ = crossings(runs["reference"][0], runs["reference"][1]["v(tank_p)"], runs["reference"][1]["v(tank_n)"])

    isf, details = {}, {"kicks": {}}
    for number, node in enumerate(nodes):
        chosen = slice(number * kicks, (number + 1) * kicks)
        window = (starts[chosen][0] - spacing / 2, starts[chosen][-1] + spacing)
        inside = (kicked > window[0]) & (kicked < window[1])
        matched = base[inside[:base.size]] if base is not None else None
        charges = [entry[2] for entry in schedule[chosen]]
        centres = starts[chosen] + KICK_WIDTH / 2
        isf[node], phases, values = isf_from_kicks(kicked[inside], rising, centres, charges, frequency, matched,
                                                   settle=settle)
        details["kicks"][node] = (phases, values)

    # bias points from the cycles before the first kick
    points = bias_points(time, columns, rising, LEAD - 1.5e-9, starts[0], devices, where["vdd"])
    tail_voltage = float(points["tail"][:, 0].mean())
    text, count = noise_deck(devices, points, netlist)
    spectra = parse_spectra(spice.run(spice.deck(f"* device noise at {BIAS_POINTS} bias points", text),
                                      f"{name}_devices"), count)
    bias_log = spice.run(spice.deck("* bias noise at vbn", bias_noise_deck(netlist, tail_voltage)), f"{name}_bias")
    bias_frequency, bias_density = parse_spectra(bias_log, 1)[0]

    white_psd = {device.label: np.zeros(BIAS_POINTS) for device in devices}
    flicker_psd = {device.label: np.zeros(BIAS_POINTS) for device in devices}
    run = 0
    for point in range(BIAS_POINTS):
        for device in devices:
            white_psd[device.label][point], flicker_psd[device.label][point] = white_and_flicker(*spectra[run])
            run += 1

    phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    shifted = phase + np.pi
    g_p = isf_values(isf["tank_p"], phase)
    g_n = isf_values(isf["tank_p"], shifted)
    g_tail = isf_values(isf["tail"], phase)
    numbers = harmonic_numbers(BIAS_POINTS)
    temperature = where["temp"] + 273.15
    omega = 2 * np.pi * frequency * numbers

    white, flicker = {}, {}

    def add(source, modulated_white, modulated_flicker=None, weights=None, copies=1):
        white[source] = white.get(source, 0.0) + copies * white_coefficient(modulated_white, weights)
        if modulated_flicker is not None:
            flicker[source] = flicker.get(source, 0.0) + copies * flicker_coefficient(modulated_flicker)
        else:
            flicker.setdefault(source, 0.0)

    # tail and pair: the drain current's noise leaves one node and enters the other
    add("tail", g_tail * np.sqrt(white_psd["tail"]), g_tail * np.sqrt(flicker_psd["tail"]))
    pair_n = g_p - g_tail
    add("pair", pair_n * np.sqrt(white_psd["pair_n"]), pair_n * np.sqrt(flicker_psd["pair_n"]), copies=2)
    add("pair", g_p * np.sqrt(white_psd["pair_p"]), g_p * np.sqrt(flicker_psd["pair_p"]), copies=2)

    # coil: the series resistance as a Norton current across the tank, the substrate into each side
    series = 2 * np.pi * COIL_Q_FREQUENCY * COIL_HENRY / where["coil_q"]
    with np.errstate(divide="ignore"):
        coil_weights = np.where(numbers > 0, 4 * BOLTZMANN * temperature * series
                                / ((omega * COIL_HENRY) ** 2 + series ** 2), 0.0)
        substrate = np.where(numbers > 0, 4 * BOLTZMANN * temperature * SUBSTRATE_OHM * (omega * SUBSTRATE_FARAD) ** 2
                             / (1 + (omega * SUBSTRATE_OHM * SUBSTRATE_FARAD) ** 2), 0.0)
    add("coil", g_p - g_n, weights=coil_weights)
    add("coil", g_p, weights=substrate, copies=2)

    # PVT bank: pull-ups and pull-downs reach the tank through the bit's capacitor, the switch in series with two
    for device in devices:
        if device.label.startswith("pullup"):
            sensitivity = isf_values(isf["a6"], phase) if device.label == "pullup6" and "a6" in isf else g_p
            add("pvt_pullups", sensitivity * np.sqrt(white_psd[device.label]), weights=(numbers > 0).astype(float),
                copies=2)
        elif device.label.startswith("pulldown"):
            add("pvt_switches", (g_p + g_n) / 2 * np.sqrt(white_psd[device.label]),
                weights=(numbers > 0).astype(float), copies=2)
        elif device.label.startswith("switch"):
            bit = int(device.label[len("switch"):])
            capacitor = instance_line(netlist, "bank_pvt", f"XCp{bit}")
            sides = [float(value) for value in re.findall(r"\b[wl]=([0-9.]+)u", capacitor)]
            farad = sides[0] * sides[1] * CMIM_FARAD_PER_UM2
            resistance = 4 * BOLTZMANN * temperature / max(white_psd[device.label].mean(), 1e-40)
            ratio = (resistance * omega * farad / 2) ** 2
            add("pvt_switches", (g_p - g_n) * np.sqrt(white_psd[device.label]),
                weights=np.where(numbers > 0, ratio / (1 + ratio), 0.0))

    # bias: vbn noise moves the tail current by the tail's gm, the filter capacitor keeps it near the carrier
    gm = _cycle_average(time, columns[TAIL], rising, LEAD - 1.5e-9, starts[0])
    bias = g_tail * gm
    gain = float(np.abs(bias.mean()) ** 2 / (8 * np.pi ** 2))
    spectra = {"bias": (bias_frequency, gain * bias_density ** 2)}

    # vbn's spectrum is no sum of white and 1/f (the bias rolls off above 1 MHz), so the flicker part is
    # fitted on the two lowest points and the rest at 1 MHz counts as white
    low = np.argsort(bias_frequency)[:2]
    _, bias_flicker = white_and_flicker(bias_frequency[low], bias_density[low])
    at_offset = np.exp(np.interp(np.log(OFFSET_HZ), np.log(bias_frequency), np.log(bias_density ** 2)))
    flicker["bias"] = gain * bias_flicker
    white["bias"] = gain * max(at_offset - bias_flicker / OFFSET_HZ, 0.0)

    details.update({"white_psd": white_psd, "flicker_psd": flicker_psd, "bias_vbn": (bias_frequency, bias_density),
                    "tail_gm": gm, "phase": phase})
    return Result(frequency, swing, isf, white, flicker, _cpu_seconds() - started, details, spectra)


def _cycle_average(time, values, rising, start, stop, count=BIAS_POINTS):
    edges = rising[(rising >= start) & (rising <= stop)]
    if edges.size < 2:
        raise MeasurementError("no whole cycle to average over")
    fractions = np.arange(count) / count
    instants = np.concatenate([edges[index] + fractions * (edges[index + 1] - edges[index])
                               for index in range(edges.size - 1)])
    return np.interp(instants, time, values).reshape(-1, count).mean(axis=0)


OSCILLATOR_STEP = 6e-12


def oscillator_noise(codes=None, period=None):
    """Phase noise of the DCO at the corner the calling bench runs at (estimate from device noise).

    Returns white_dbc_hz_at_1mhz (L at 1 MHz in the 1/f^2 region), flicker_corner_hz (the 1/f^3 corner),
    by_source (L at 1 MHz of each source) and the frequency, swing and CPU seconds of the runs. period is the
    start period from a run of the same deck at OSCILLATOR_STEP, which saves the short run.
    """
    # Kicks closer and read sooner than in the full run, to keep within about 2 CPU minutes a corner
    return measure(codes, kicks=16, reference=False, step=OSCILLATOR_STEP, name="osc_noise", gap=1.1e-9,
                   settle=0.7e-9, period=period).summary()
