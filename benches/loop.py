"""Closed loop at one corner with the logic in d_cosim: the settling and transistor runs, or the whole loop."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import blockfit, clockpath, modelrun, spice, tdcmeas, tuning, waveform  # noqa: E402

REFERENCE_HZ = 100e6
FCW = 31
CYCLES = 35
JUDGED = 10

# ten reference cycles between eleven edges
TRANSISTOR_CYCLES = JUDGED + 1
VVP = spice.ROOT / "build/rtl/ragvane_cosim.vvp"

# fref's first edge lands this far before a rising ckv edge, in cycles. In lock it lands half a cycle plus the
# TDC's own offset before one, so the loop starts at least 0.22 cycle (71 ps at 3.1 GHz) from lock.
START_FRACTION = 0.28

# The transistor run starts about 0.1 cycle from lock, so that its correction shows in ten cycles.
NEAR_LOCK_FRACTION = 0.50

# The logic drops whole cycles at its third sample, and its PHE output runs two samples late, so the PHE read
# after the sixth fref edge is the first one after realignment.
REALIGNED = 5

# No run may take longer in CI, where it goes 1.5 to 2 times slower than alone. The whole loop is a record
# that CI does not run.
RUN_MINUTES = 40
WHOLE_MINUTES = 70

# tank and buffer settle from the operating point before fref starts
SETTLE = 10e-9

# differential peak and common mode of the tank at the start, in V
AMPLITUDE = 1.0
COMMON = 0.7

BLOCKS = {"dco": "dco", "buffer": "buffer", "counter": "counter", "retimer": "retimer", "tdc": "tdc"}
BEHAVIOURAL = spice.ROOT / "spice/loop_behavioural.spice"
SUPPLIES = ("dco", "buffer", "counter", "retimer", "tdc")

PVT = [f"p{i}" for i in range(7)]
ACQ = [f"a{i}" for i in range(tuning.ACQ_UNITS)]
TRK = [f"t{i}" for i in range(64)]
BANK = PVT + ACQ + TRK + ["td"]
COUNT = [f"q{i}" for i in range(5)]
EARLY = [f"r{i}" for i in range(5)]
LATE = [f"f{i}" for i in range(5)]
TDC = [f"tq{i}" for i in range(56)]
MODES = ["tdc_span", "tdc_zero"]
BRIDGE_PORTS = 64


def bus(names):
    return " ".join(names)


def ckv_hz():
    return FCW * REFERENCE_HZ


def max_step(behavioural=False):
    # The fiftieth holds the LC tank's frequency under trap. A behavioural oscillator integrates its frequency
    # exactly, so only the edges through the buffer and TDC set the step there.
    return 1 / ckv_hz() / (25 if behavioural else 50)


# Deck

def supplies():
    lines = [f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    return "\n".join(lines + ["vdrivers vdd_drivers 0 {vdd}"])


def reference(delay):
    # 50% duty at mid-swing with 50 ps edges
    return "\n".join([f"vreference reference_source 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p 4.95n 10n)",
                      "xreference fref reference_source vdd_drivers 0 sg13g2_buf_1"])


def analog(blocks):
    # the behavioural oscillator reads the logic's outputs, which are the bank drivers' inputs
    controls = [f"drive_{name}" for name in BANK] if behavioural(blocks) else BANK
    return "\n".join([
        f"xdco vdd_dco 0 tank_p tank_n {bus(controls)} {blocks['dco']}",
        f"xbuffer tank_p tank_n ckv vdd_buffer 0 {blocks['buffer']}",
        "xclk_out ckv 0 cparasitic c=50f",
        f"xcounter ckv {bus(COUNT)} vdd_counter 0 {blocks['counter']}",
        f"xretimer fref ckv {bus(COUNT)} ckr {bus(EARLY)} {bus(LATE)} vdd_retimer 0 {blocks['retimer']}",
        f"xtdc vdd_tdc 0 fref ckv {bus(MODES)} {bus(TDC)} {blocks['tdc']}",
    ])


def tdc_states():
    """.ic cards that hold every TDC decision latch at a stored 0, as the tdc bench's .ic cards start them, and every
    launcher's qb high, as its last reset left it."""
    return tdcmeas.rest_cards(stages=len(TDC))


def fitted(presets, counter_settle_ps):
    """Blocks of the settling run: oscillator and counter behavioural, fitted to this corner's measurements.

    The oscillator's frequency at the preset codes and its fine-bank gains come from the tuning runs, and the
    counter's delay from the clock-path run, so the behavioural parts match the transistors at this corner.
    The PVT code holds its preset in the run, so its gain is a round figure that cancels at the preset.
    """
    kpvt, kacq, ktrk = 4e6, presets["acq_hz_per_unit"], presets["trk_hz_per_unit"]
    fmin = presets["frequency"] - kpvt * presets["pvt"] - kacq * presets["acq"] - ktrk * tuning.TRK_MID
    dco = (f"behavioural_dco fmin={fmin:.6e} kpvt={kpvt:.6e} kacq={kacq:.6e} ktrk={ktrk:.6e} "
           f"amplitude={presets['swing'] / 2:.4f} common={COMMON}")
    counter = f"behavioural_counter delay={max(counter_settle_ps - 10, 1):.1f}p"
    return BLOCKS | {"dco": dco, "counter": counter}


def behavioural(blocks):
    return blocks["dco"] != BLOCKS["dco"]


# Logic

def logic_inputs(presets):
    """Digital nodes of din, most significant bit first, as the A-device line takes them."""
    def constant(value, width):
        if not 0 <= value < 1 << width:
            raise ValueError(f"{value} does not fit the logic's {width}-bit input")
        return ["d_high" if value >> bit & 1 else "d_low" for bit in reversed(range(width))]

    return (["d_ckr", "d_reset"] + [f"d_{name}" for name in reversed(TDC)]
            + [f"d_{name}" for name in reversed(EARLY)] + [f"d_{name}" for name in reversed(LATE)]
            + constant(FCW, 6) + ["d_high"] + constant(presets["pvt"], 7) + constant(presets["acq"], 7)
            + constant(presets["trk"], 7) + constant(presets["zero_reading"], 8) + constant(presets["span_reading"], 8))


def logic_outputs():
    """Digital nodes of dout, most significant bit first."""
    return ([f"d_{name}" for name in reversed(PVT)] + [f"d_{name}" for name in reversed(ACQ)]
            + [f"d_{name}" for name in reversed(TRK)] + ["d_td", "d_mode1", "d_mode0"]
            + [f"d_phe{bit}" for bit in reversed(range(13))] + ["d_cal_fail"] + [f"d_{name}" for name in MODES])


def large_set(presets):
    """Bank controls that the logic drives to the large capacitance from reset, at the preset codes."""
    return ({f"p{bit}" for bit in range(7) if not presets["pvt"] >> bit & 1}
            | {name for unit, name in enumerate(ACQ) if unit >= presets["acq"]}
            | {name for unit, name in enumerate(TRK) if unit >= presets["trk"]} | {"td"})


def logic(presets, release, drivers=True):
    sampled = ["ckr"] + EARLY + LATE + TDC
    observed = ["mode1", "mode0", "cal_fail"] + [f"phe{bit}" for bit in range(13)]
    outputs = logic_outputs()
    held = large_set(presets)
    lines = [
        "* d_cosim does not evaluate at the operating point, so reset falls just after it to wake the logic.",
        f"vreset reset 0 pwl(0 {{vdd}} 10p {{vdd}} 20p 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})",
        f"asample [{bus(sampled + ['reset'])}] [{bus('d_' + name for name in sampled + ['reset'])}] logic_in",
        "ahigh d_high logic_high",
        "alow d_low logic_low",
        f"alogic [{bus(logic_inputs(presets))}] [{bus(outputs)}] logic",
    ]
    # One dac_bridge over all 216 outputs stops ngspice at once (realloc of -2147483648 bytes), so the outputs
    # go through bridges of 64.
    for index, first in enumerate(range(0, len(outputs), BRIDGE_PORTS)):
        chunk = outputs[first:first + BRIDGE_PORTS]
        lines.append(f"adrive{index} [{bus(chunk)}] [{bus('drive_' + name[2:] for name in chunk)}] logic_out")
    if drivers:
        lines += ["", "* bank drivers"]
        lines += [f"xdrive_{name} {name} drive_{name} vdd_drivers 0 sg13g2_inv_1" for name in BANK]
        lines += [
            "",
            "* d_cosim drives zeros until its first input event, so the operating point takes the preset codes here.",
            *(f".ic v({name})={{{'vdd' if name in held else '0'}}}" for name in BANK),
        ]
    lines += ["", "* TDC modes through kit buffers, low at the operating point"]
    lines += [f"xdrive_{name} {name} drive_{name} vdd_drivers 0 sg13g2_buf_1" for name in MODES]
    lines += [f".ic v({name})=0" for name in MODES]
    lines += [
        "",
        "* PHE, mode and flag are only observed",
        *(f"xobserve_{name} drive_{name} 0 cparasitic c=1f" for name in observed),
        "",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model logic_high d_pullup load=1f",
        ".model logic_low d_pulldown load=1f",
        '.model logic d_cosim simulation="ivlng" sim_args=["./ragvane_cosim.vvp"] delay=10p queue_size=256',
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
    ]
    return "\n".join(lines)


def control(stop, start, results, extra=(), tank=True):
    saved = ["ckv", "fref", "ckr", "tank_p", "tank_n", *COUNT, *EARLY, *LATE,
             *(f"drive_phe{bit}" for bit in range(13)), "drive_mode1", "drive_mode0", *MODES,
             *(f"vdd_{name}" for name in SUPPLIES), *(f"i(v{name})" for name in SUPPLIES), *extra]
    # A shunt of 1 nS on every node pulled the 128-unit DCO 16 MHz low against the dco bench's decks. With the
    # acquisition well tied, 1 pS left the transistor deck at slow without an operating point (gmin, source
    # stepping and the transient op failed), while 0.1 nS found one at every corner; the behavioural settling
    # deck keeps 1 pS, which gives its TSPC nodes their operating point.
    lines = [f".option method=trap rshunt={'1e10' if tank else '1e12'}"]
    if tank:
        # The offset drives the coil current of a full swing through the coil's series resistance at the operating
        # point, so the tank starts with its final energy and every bias node at its DC value.
        lines.append(f".ic v(tank_p)={{{COMMON} + {AMPLITUDE}/(2*coil_q)}} v(tank_n)={{{COMMON} - {AMPLITUDE}/(2*coil_q)}}")
    return "\n".join(lines + [
        ".control",
        "set num_threads=1",
        # XSPICE cuts trtol to 1 for any A device. Ours are the logic and its bridges, which need no such
        # accuracy, so the analog blocks keep the usual 7.
        "set xtrtol=7",
        f"save {bus(saved)}",
        f"tran 1p {stop:.6e} {start:.6e} {max_step(not tank):.4e}",
        "rusage everything",
        spice.wrdata_commands(results, saved),
        ".endc",
    ])


def loop_body(presets, stop, fref_delay, results, blocks=BLOCKS, start=0.0, extra=()):
    """Everything below the header and netlist includes."""
    sections = [
        "* supplies", supplies(),
        "* reference", reference(fref_delay),
        "* oscillator, clock and sampling", analog(blocks),
        # Left to gmin and source stepping, the 56 latches stop at their metastable point (0.58 V on both sides,
        # every output at 1.03 V) and a Newton step near it can meet a singular matrix. Stepping drops nodesets,
        # so the latches are held by .ic. qb floats between resets, and the 0.1 nS shunt of the transistor deck
        # pulls the reference launcher's to 0.36 V, which fires the start line at the operating point.
        "* TDC state", tdc_states(),
        "* logic", logic(presets, release=SETTLE / 2, drivers=not behavioural(blocks)),
        control(stop, start, results, extra, tank=not behavioural(blocks)),
    ]
    return "\n".join(line for section in sections for line in (section, ""))


# Measurement

def read(path, vdd, snapshots=False):
    rails = [f"vdd_{name}" for name in SUPPLIES] + [f"i(v{name})" for name in SUPPLIES]
    phe = [f"drive_phe{bit}" for bit in range(13)]
    names = ["ckv", "fref", "ckr", *COUNT, *EARLY, *LATE, *phe, *MODES, *rails] + TDC * snapshots
    time, columns = waveform.read_wrdata(path, names)
    band = vdd / 5
    return time, columns, {
        "ckv": waveform.edges(time, columns["ckv"], vdd / 2, band),
        "fref": waveform.edges(time, columns["fref"], vdd / 2, band),
        "capture": waveform.edges(time, columns["ckr"], vdd / 2, band, falling=True),
    }


def start_delay(path, vdd, guess, fraction):
    """The fref delay that puts its first edge fraction of a cycle before a rising ckv edge.

    The probe ran the same deck with fref's first edge at guess, so ckv is the same up to that edge.
    """
    time, columns, edges = read(path, vdd)
    return placement(edges, guess, fraction)


def placement(edges, guess, fraction):
    if edges["fref"].size == 0:
        raise waveform.MeasurementError("the probe saw no fref edge")
    seen = edges["fref"][0]
    before = edges["ckv"][edges["ckv"] < seen]
    if before.size < 8:
        raise waveform.MeasurementError(f"only {before.size} ckv edges before fref in the probe")
    period = waveform.period(before[-8:])
    target = before[-1] + period * (1 - fraction)
    while target < seen:
        target += period
    return guess + target - seen


def samples(time, columns, edges, vdd):
    """Instants and values of the count samples that the logic uses, after one read straight off the counter."""
    ckv, fref = edges["ckv"], edges["fref"]
    anchor = np.searchsorted(ckv, fref[0]) - 3
    if anchor < 1:
        raise waveform.MeasurementError("no ckv edges before the first fref edge to read the counter at")
    half = (ckv[anchor + 1] - ckv[anchor]) / 2
    instants = [ckv[anchor] + half]
    values = [int(waveform.read_bus(time, [columns[name] for name in COUNT], [instants[0]], vdd)[0])]

    for edge in fref:
        k = np.searchsorted(ckv, edge, side="right") - 1
        later = edges["capture"][edges["capture"] > edge]
        if k < 0 or k + 2 >= ckv.size or later.size == 0:
            raise waveform.MeasurementError(f"the run ends before the count of the fref edge at {edge:.4e} s is captured")
        period = ckv[k + 1] - ckv[k]
        fraction = (ckv[k + 1] - edge) / period
        if 0.25 <= fraction <= 0.75:
            names, taken = EARLY, ckv[k + 1]
        elif fraction > 0.75:
            names, taken = LATE, ckv[k]
        else:
            names, taken = LATE, ckv[k + 1]
        instants.append(taken + period / 2)
        values.append(int(waveform.read_bus(time, [columns[name] for name in names], [later[0]], vdd)[0]))
    return np.array(instants), np.array(values)


def captures(edges):
    """The falling ckr edge after each fref edge, where the logic takes its inputs."""
    found = []
    for edge in edges["fref"]:
        later = edges["capture"][edges["capture"] > edge]
        if later.size == 0:
            raise waveform.MeasurementError(f"no capture after the fref edge at {edge:.4e} s")
        found.append(later[0])
    return found


def logic_phe(time, columns, edges, vdd):
    """PHE in cycles as the logic showed it at the capture after each fref edge (two samples old)."""
    words = waveform.read_bus(time, [columns[f"drive_phe{bit}"] for bit in range(13)], captures(edges), vdd)
    return [None if word == waveform.UNKNOWN else (word - (1 << 13) if word >> 12 else word) / 256 for word in words]


def conversions(time, columns, edges, vdd):
    """For each fref edge, whether its TDC conversion was a span or zero conversion rather than a normal one.

    The logic sets the mode pins at the capture before, so they stand still across the fref edge."""
    found = []
    for edge in edges["fref"]:
        levels = [np.interp(edge, time, columns[name]) / vdd for name in MODES]
        if any(0.3 < level < 0.7 for level in levels):
            raise waveform.MeasurementError(f"a TDC mode pin is midway at the fref edge at {edge:.4e} s")
        found.append(any(level >= 0.5 for level in levels))
    return found


def tdc_codes(time, columns, edges, vdd):
    """First rising-edge code of the TDC snapshot that the logic captured after each fref edge, None after a
    span or zero conversion."""
    codes = []
    for instant, converted in zip(captures(edges), conversions(time, columns, edges, vdd)):
        if converted:
            codes.append(None)
            continue
        levels = [np.interp(instant, time, columns[name]) / vdd for name in TDC]
        if any(0.3 < level < 0.7 for level in levels):
            raise waveform.MeasurementError(f"a TDC output is midway at the capture at {instant:.4e} s")
        codes.append(waveform.first_rising([int(level >= 0.5) for level in levels]))
    return codes


def settled(errors, phe, delays, codes, period):
    """(largest |PHE| over the judged cycles in TDC steps, TDC step in ps).

    PHE is zero at the logic's lock point, which lies halfway between two adjacent codes, so a loop that hunts
    across one code boundary reads half a step. The step is the mean over the codes that the run passed through.
    """
    tail = phe[-JUDGED:]
    if len(phe) < JUDGED or any(value is None for value in tail):
        raise waveform.MeasurementError("the logic's PHE is unknown or missing in the judged cycles")
    step = waveform.tdc_step(delays, codes)
    return max(abs(value) for value in tail) * period / step, step


def settled_position(delays, period):
    """Where the judged cycles settle, as fref's mean place after its last rising ckv edge less half a period, in
    the units of delays. delays run from each fref edge to the next rising ckv edge, so a late fref reads positive,
    as the phase bench's static error does."""
    tail = np.asarray(delays[-JUDGED:], dtype=float)
    if tail.size < JUDGED or not np.all(np.isfinite(tail)) or not period > 0:
        raise waveform.MeasurementError(f"{tail.size} delays and a period of {period} for the settled position")
    if np.any(tail <= 0) or np.any(tail > period):
        raise waveform.MeasurementError("a delay to the next rising ckv edge lies outside its period")
    return period / 2 - float(np.mean(tail))


def figures(path, vdd, cycles, snapshots):
    time, columns, edges = read(path, vdd, snapshots)
    fref = edges["fref"]
    if fref.size != cycles:
        raise waveform.MeasurementError(f"{fref.size} fref edges in the run, {cycles} expected")
    errors = waveform.phase_errors(fref, edges["ckv"], FCW)
    instants, values = samples(time, columns, edges, vdd)
    phe = logic_phe(time, columns, edges, vdd)
    start, stop = fref[-JUDGED - 1], fref[-1]
    power = {name: waveform.average_power(time, columns[f"vdd_{name}"], columns[f"i(v{name})"], start, stop)
             for name in SUPPLIES}
    found = {
        "wander_ps": waveform.wander(errors, JUDGED),
        "start_error_ps": waveform.start_error(errors, JUDGED),
        "phase_slope_ps_per_cycle": waveform.slope(errors, JUDGED),
        "count_errors": waveform.count_errors(edges["ckv"], instants, values),
        "power_mw": sum(power.values()),
    }
    found |= {f"{name}_power_mw": value for name, value in power.items()}
    if snapshots:
        # delay from each fref edge to the next rising ckv edge, against the code the TDC gave it
        following = edges["ckv"][np.searchsorted(edges["ckv"], fref)]
        period = waveform.period(edges["ckv"], start, stop)
        delays = (following - fref) * 1e12
        found["settled_phe_steps"], found["tdc_step_ps"] = settled(
            errors, phe, delays, tdc_codes(time, columns, edges, vdd), period * 1e12)
        found["settled_position_ps"] = settled_position(delays, period * 1e12)
    return found, errors, phe


def speed(log):
    steps = spice.measures(log, ["Accepted timepoints", "Transient analysis time"])
    return 1e3 * steps["Transient analysis time"] / steps["Accepted timepoints"]


# Runs

def deck(title, presets, blocks, stop, fref_delay, results, extra=()):
    includes = [spice.ROOT / "spice/dco.spice"] + [BEHAVIOURAL] * behavioural(blocks)
    body = "".join(f'.include "{path}"\n' for path in includes)
    return spice.deck(title, body + loop_body(presets, stop, fref_delay, results, blocks, extra=extra),
                      stdcells=True)


def link_logic(folder):
    # ngspice lowers the case of a sim_args path, so the bench hands d_cosim a short local name
    if not VVP.is_file():
        raise spice.SimulationError(f"{VVP} is missing, build the logic with rtl/build.sh first")
    place = folder / "ragvane_cosim.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(VVP)


def closed_loop(presets, blocks, cycles, fraction, name, snapshots=False, minutes=RUN_MINUTES):
    """Run the loop deck for cycles reference edges from a start fraction, and measure it."""
    where = spice.corner()
    folder, vdd = Path(where["dir"]), where["vdd"]

    # Where ckv stands when fref starts. At slow with the acquisition well tied the probe's operating point needs
    # the transient op, which took over 10 minutes under CI load, so the probe has the run's own time-out.
    probe = f"{name}_probe.txt"
    spice.run(deck(f"ragvane {name}, start probe", presets, blocks, SETTLE + 0.6e-9, SETTLE, probe), f"{name}_probe",
              minutes=minutes)
    delay = start_delay(folder / probe, vdd, SETTLE, fraction)

    # the count and PHE of the last fref edge are read at ckr's next falling edge, about 6 ns later
    stop = delay + (cycles - 1) / REFERENCE_HZ + 7e-9
    extra = TDC if snapshots else ()
    log, cpu, wall = spice.run_timed(deck(f"ragvane {name}", presets, blocks, stop, delay, f"{name}.txt", extra),
                                     name, minutes=minutes)

    found, errors, phe = figures(folder / f"{name}.txt", vdd, cycles, snapshots)
    with open(folder / f"{name}_cycles.csv", "w") as table:
        table.write("cycle,phase_error_ps,logic_phe_cycles\n")
        for cycle, (error, reported) in enumerate(zip(errors, phe), 1):
            table.write(f"{cycle},{error:.3f},{'' if reported is None else reported}\n")
    timing = {"time_per_step_ms": speed(log), "wall_minutes": wall / 60, "cpu_minutes": cpu / 60}
    return found, timing, errors, phe


def correction(errors, phe):
    """(phase moved in ps, 1 if the move opposes the logic's first PHE after realignment, else 0).

    A positive PHE means ckv lags, so the loop must raise the frequency and the ckv edges must come earlier.
    """
    if len(phe) <= REALIGNED or phe[REALIGNED] is None:
        raise waveform.MeasurementError("the transistor run ends before the logic shows a realigned phase error")
    first = phe[REALIGNED]
    if not 1 / 256 <= abs(first) <= 0.5:
        raise waveform.MeasurementError(f"the first realigned phase error is {first} cycle, not a fraction of a cycle")
    moved = errors[-1] - errors[REALIGNED]
    return moved, int(moved * first < 0)


def named(prefix, timing):
    return {f"{prefix}_{name}": value for name, value in timing.items()}


def whole(presets):
    """The whole transistor loop in one run."""
    found, timing, _, _ = closed_loop(presets, BLOCKS, CYCLES, START_FRACTION, "loop", True, WHOLE_MINUTES)
    return found | named("whole", timing)


MODEL_FAULTS = (spice.SimulationError, tdcmeas.MeasureError, waveform.MeasurementError, blockfit.MissingMeasurement,
                modelrun.ModelError, ValueError, OSError)


def reading(thresholds, delay):
    """What the logic's decoder reads for a stop launch delay after the start launch: 2k - 1 for the first stage k
    whose threshold lies above the delay, 0 below stage 0 and 111 beyond the line, in half steps."""
    if len(thresholds) != len(TDC) or not all(np.isfinite(thresholds)) or np.any(np.diff(thresholds) <= 0):
        raise waveform.MeasurementError(f"{len(TDC)} rising thresholds are needed for a TDC reading")
    if not np.isfinite(delay):
        raise waveform.MeasurementError("a TDC reading needs a finite delay")
    above = np.flatnonzero(np.asarray(thresholds) > delay)
    if above.size == 0:
        return 2 * len(TDC) - 1
    return 0 if above[0] == 0 else 2 * int(above[0]) - 1


def preset_readings(tdc, frequency):
    """The zero and span readings that a preset start hands the logic, as this corner's TDC reads them at the
    preset frequency."""
    return {"zero_reading": reading(tdc["thresholds"], tdc["zero_delay"]),
            "span_reading": reading(tdc["thresholds"], 1 / frequency + tdc["span_offset"])}


def model_blocks(clock, tdc):
    """The model's block measurements at this corner, with the clock path and TDC the bench has measured already."""
    return {"clock": clock, "dco": blockfit.dco(), "tdc": tdc}


def agreements(blocks, presets):
    """agreement_pct of the settling run and of the transistor run, each against the model from its start."""
    parameters = blockfit.model_parameters(blocks)
    folder = Path(spice.corner()["dir"])
    return {f"{name}agreement_pct": modelrun.agreement(presets, fraction, parameters, folder / f"{run}_cycles.csv",
                                                       folder / f"{run}_model", fcw=FCW)
            for name, run, fraction in (("", "settling", START_FRACTION),
                                        ("transistor_", "transistor", NEAR_LOCK_FRACTION))}


def two_runs(presets, clock, tdc):
    """The settling run and the transistor run side by side, each figure from its own run, then the model."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        settling = pool.submit(closed_loop, presets, fitted(presets, clock["counter_settle_ps"]), CYCLES,
                               START_FRACTION, "settling", True)
        transistor = pool.submit(closed_loop, presets, BLOCKS, TRANSISTOR_CYCLES, NEAR_LOCK_FRACTION, "transistor")
        blocks = pool.submit(model_blocks, clock, tdc)
        settled_run, settled_timing, _, _ = settling.result()
        ten, ten_timing, errors, phe = transistor.result()
        try:
            measured = blocks.result()
        except MODEL_FAULTS as error:
            measured = error

    # lock from the settling run
    found = {name: settled_run[name] for name in ("wander_ps", "start_error_ps", "phase_slope_ps_per_cycle",
                                                  "settled_phe_steps", "tdc_step_ps", "settled_position_ps")}
    found |= {"settling_count_errors": settled_run["count_errors"]} | named("settling", settled_timing)

    # count, correction and power from the transistors alone
    found |= {"count_errors": ten["count_errors"]} | named("transistor", ten_timing)
    found |= {name: value for name, value in ten.items() if name.endswith("power_mw")}
    try:
        moved, right = correction(errors, phe)
        found |= {"correction_ps": moved, "correction_right_sign": right}
    except waveform.MeasurementError as error:
        # no realigned phase error to judge the sign by, which counts as a wrong correction
        print(f"transistor run: {error}", file=sys.stderr)
        found["correction_right_sign"] = 0

    # model against both runs; a model that can't run leaves agreement_pct unprinted, so its row fails
    try:
        if isinstance(measured, Exception):
            raise measured
        found |= agreements(measured, presets)
    except MODEL_FAULTS as error:
        print(f"model agreement: {error}", file=sys.stderr)
    return found


def main(argv):
    if argv not in (["loop"], ["full"]):
        print("usage: loop.py loop|full", file=sys.stderr)
        return 2
    try:
        found = clockpath.measure()

        # the TDC's thresholds give the preset readings, so they are measured beside the tuning, before the runs
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            tuned, measured = pool.submit(tuning.tune, FCW * REFERENCE_HZ), pool.submit(blockfit.tdc)
            presets, tdc = tuned.result(), measured.result()
        presets |= preset_readings(tdc, presets["frequency"])
        found |= {"preset_pvt": presets["pvt"], "preset_acq": presets["acq"], "preset_trk": presets["trk"],
                  "preset_mhz": presets["frequency"] / 1e6, "preset_zero_reading": presets["zero_reading"],
                  "preset_span_reading": presets["span_reading"]}
        link_logic(Path(spice.corner()["dir"]))
        found |= whole(presets) if argv == ["full"] else two_runs(presets, dict(found), tdc)
    except (spice.SimulationError, waveform.MeasurementError, tdcmeas.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    found["cpu_minutes"] = spice.cpu_minutes()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
