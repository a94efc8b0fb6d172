"""Phase bench: static phase error and count-fraction wraps of the TDC and retimer with their neighbours."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import blockfit, phase, spice, tdcmeas, waveform  # noqa: E402

REFERENCE_HZ = 100e6
FCWS = (31, 32)
STAGES = 56

# differential peak and common mode of the tank, as the loop bench starts it
AMPLITUDE = 1.0
COMMON = 0.7

# Without the TDC in the deck the pulses can be short. ckr falls about 1.1 ns after fref does at typical,
# and the low time leaves room for that at slow.
HIGH = 1.1e-9
LOW = 1.5e-9
FIRST = 2e-9
EDGE = 50e-12

# The retimer's flops start from an arbitrary state, so each run begins with one conversion that is not measured.
WARMUP = 1

# The project's trap settings at a 20 ps maximum step.
MAX_STEP = "20p"

SPANS = 32
ZERO_EVERY = 8
FINE_STEP = 1e-12
NEAR_EDGE = [0.0, 2e-12, 5e-12, -2e-12, -5e-12]

NORMAL, ZERO, SPAN = 0, 1, 2

COUNT = [f"q{index}" for index in range(5)]
RISE = [f"r{index}" for index in range(5)]
FALL = [f"f{index}" for index in range(5)]
VECTORS = ["ckv", "fref", "ckr"] + COUNT + RISE + FALL
DECODE = spice.ROOT / "benches/phase_decode.sv"
RTL = [spice.ROOT / f"rtl/{name}.sv" for name in ("tdc_decode", "tdc_normalise", "phase_detector")]

# The TDC's input inverters on fref and ckv and the inverters they drive, taken from its own netlist
PIN_DEVICES = ["XMfclkan", "XMfclkap", "XMfclkbn", "XMfclkbp", "XCwfclk_b", "XCwfclk",
               "XMcclkan", "XMcclkap", "XMcclkbn", "XMcclkbp", "XCwcclk_b", "XCwcclk",
               "XMfdan", "XMfdap", "XMfdbn", "XMfdbp", "XCwfref_b", "XCwfref_d",
               "XMcdummyn", "XMcdummyp", "XMcdummybn", "XMcdummybp", "XCwckv_dummy"]


def period_of(fcw):
    return 1 / (fcw * REFERENCE_HZ)


# Deck

def levels(points):
    if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise waveform.MeasurementError("source points overlap")
    return "\n+ ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def fref_points(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + HIGH
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def tdc_pins(netlist):
    """A subcircuit holding the TDC's input stages on fref and ckv, copied line by line from the tdc subcircuit."""
    match = re.search(r"(?ims)^\.subckt\s+tdc\s.*?^\.ends\b", netlist)
    if not match:
        raise waveform.MeasurementError("the netlist holds no tdc subcircuit")
    cards = {line.split()[0].lower(): line.split("$")[0].rstrip()
             for line in match.group(0).splitlines() if line.strip() and line.strip()[0] not in "*.+$"}
    missing = [name for name in PIN_DEVICES if name.lower() not in cards]
    if missing:
        raise waveform.MeasurementError(f"the tdc subcircuit has no {', '.join(missing)}")
    lines = [cards[name.lower()] for name in PIN_DEVICES]
    return "\n".join([".subckt tdc_pins vdd vss fref ckv"] + lines + [".ends tdc_pins"])


def deck(name, fcw, rises, stop, vdd, netlist):
    frequency = fcw * REFERENCE_HZ
    loads = "\n".join(f"Xload_{node} load_{node} {node} vdd 0 sg13g2_inv_1" for node in ["ckr"] + RISE + FALL)
    saved = " ".join(f"v({node})" for node in VECTORS)
    body = f"""
Vdd vdd 0 {{vdd}}

* tank
Vtankp tank_p 0 sin({COMMON} {AMPLITUDE / 2} {frequency} 0 0 0)
Vtankn tank_n 0 sin({COMMON} {AMPLITUDE / 2} {frequency} 0 0 180)

* clock path, and the TDC's load on fref and ckv
Xbuffer tank_p tank_n ckv vdd 0 buffer
Xclk_out ckv 0 cparasitic c=50f
Xcounter ckv {" ".join(COUNT)} vdd 0 counter
Xretimer fref ckv {" ".join(COUNT)} ckr {" ".join(RISE)} {" ".join(FALL)} vdd 0 retimer
Xtdc vdd 0 fref ckv tdc_pins
{tdc_pins(netlist)}

* reference through a kit buffer
Vfref fsource 0 pwl({levels(fref_points(rises, vdd))})
Xfref fref fsource vdd 0 sg13g2_buf_1

* logic inputs
{loads}

.option method=trap rshunt=1e9
.control
set num_threads=1
save {saved}
tran 1p {stop:.6e} 0 {MAX_STEP}
rusage everything
{spice.wrdata_commands(f"{name}.txt", [f"v({node})" for node in VECTORS])}
.endc
"""
    return spice.deck(f"* phase bench clock path, {name}", body, stdcells=True)


# Reading the run

def read(path, vdd):
    time, columns = waveform.read_wrdata(path, [f"v({node})" for node in VECTORS])
    nodes = {node: columns[f"v({node})"] for node in VECTORS}
    band = vdd / 5
    edges = {
        "ckv": waveform.edges(time, nodes["ckv"], vdd / 2, band),
        "fref": waveform.edges(time, nodes["fref"], vdd / 2, band),
        "ckr_rise": waveform.edges(time, nodes["ckr"], vdd / 2, band),
        "ckr_fall": waveform.edges(time, nodes["ckr"], vdd / 2, band, falling=True),
    }
    return time, nodes, edges


def counts(time, nodes, rising, vdd):
    """The count after each rising ckv edge, read just before the next one."""
    instants = rising[1:] - 10e-12
    found = waveform.read_bus(time, [nodes[name] for name in COUNT], instants, vdd)
    return np.append(found, phase.MODULUS)


def captures(edges, stop, first=0):
    """The falling ckr edge that follows each fref edge from the first one on, where the logic captures r, f and
    the TDC. A ckr pulse from the flops' state at time zero may precede the first."""
    fref = edges["fref"]
    found = []
    for number, edge in enumerate(fref[first:], first):
        later = fref[number + 1] if number + 1 < fref.size else stop
        up = edges["ckr_rise"][(edges["ckr_rise"] > edge) & (edges["ckr_rise"] < later)]
        down = edges["ckr_fall"][(edges["ckr_fall"] > edge) & (edges["ckr_fall"] < later)]
        if up.size != 1 or down.size != 1 or down[0] < up[0]:
            raise waveform.MeasurementError(f"{up.size} rising and {down.size} falling ckr edges between the fref edge "
                                            f"at {edge:.4e} s and the next, not one pulse")
        found.append(down[0])
    return np.array(found)


def levels_at(time, nodes, names, instants, vdd):
    """0 or 1 for each name at each instant, and how many of them were read between 30 and 70% of vdd."""
    found = np.array([np.interp(instants, time, nodes[name]) for name in names]) / vdd
    unsettled = int(np.count_nonzero((found > 0.3) & (found < 0.7)))
    return (found >= 0.5).astype(int), unsettled


def measure(name, placed, vdd):
    """Delays, count samples and expected oscillator phases of one clock-path run, from its first measured
    conversion."""
    folder = Path(spice.corner()["dir"])
    time, nodes, edges = read(folder / f"{name}.txt", vdd)
    rising = edges["ckv"][edges["ckv"] > FIRST / 2]
    instants = captures(edges, time[-1], WARMUP)
    fref = edges["fref"][WARMUP:]
    if fref.size != placed:
        raise waveform.MeasurementError(f"{fref.size} fref edges measured in {name}, {placed} placed")
    found = phase.delays(fref, rising)
    rise, rise_unsettled = levels_at(time, nodes, RISE, instants, vdd)
    fall, fall_unsettled = levels_at(time, nodes, FALL, instants, vdd)
    weights = 1 << np.arange(5)[:, None]
    found.update({"rising": rising, "fref": fref, "r": (rise * weights).sum(axis=0),
                  "f": (fall * weights).sum(axis=0), "unsettled": rise_unsettled + fall_unsettled,
                  "expected": phase.expected_phase(counts(time, nodes, rising, vdd), found["last"],
                                                   found["position"], found["period"])})
    return found


# Snapshots from the TDC's thresholds

def composed(tdc, delay, kind, following):
    """The snapshot of one conversion: a normal one measures D, a span one the following ckv period plus the span
    offset, and a zero one the zero delay alone."""
    if kind == NORMAL:
        value = delay
    elif kind == SPAN:
        value = following + tdc["span_offset"]
    elif kind == ZERO:
        value = tdc["zero_delay"]
    else:
        raise waveform.MeasurementError(f"unknown conversion kind {kind}")
    return phase.hex_snapshot(phase.snapshot(tdc["thresholds"], value, STAGES), STAGES)


def write_lines(path, rows, kinds=False):
    """Snapshot lines (hex, r, f and, for the learning file, the kind) for the decode harness."""
    lines = [" ".join(str(item) for item in (row if kinds else row[:3])) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# The logic

def build_decoder(folder):
    binary = folder / "phase_decode.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "phase_decode", "-o", str(binary),
                             str(DECODE), *map(str, RTL)], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"the decode harness did not build: {result.stderr.strip()}")
    return binary


def decode(binary, learn, snapshots_file, count, fcw=31):
    """({'period': estimate in whole steps, 'steps': with its fraction, 'readings': span readings}, rows of first
    edge, fraction, use_rise, late, oscillator phase, phe_raw) from Icarus."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+learn={learn}", f"+decode={snapshots_file}", f"+fcw={fcw}"],
                            capture_output=True, text=True, cwd=binary.parent)
    text = result.stdout
    if result.returncode != 0 or "ERROR" in text or f"DONE {count}" not in text:
        raise spice.SimulationError(f"the decode harness failed: {text.strip()[-400:]} {result.stderr.strip()[-200:]}")
    header = re.search(r"^PERIOD (\d+) STEPS ([0-9.]+) ZERO ([0-9.]+) READINGS (\d+)$", text, re.M)
    if not header:
        raise spice.SimulationError("the decode harness printed no period estimate")
    estimate = {"period": int(header.group(1)), "steps": float(header.group(2)), "zero": float(header.group(3)),
                "readings": int(header.group(4))}
    rows = [[int(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("DECODE ")]
    if len(rows) != count or any(len(row) != 7 for row in rows):
        raise spice.SimulationError(f"the decode harness gave {len(rows)} rows for {count} snapshots")
    return estimate, np.array(rows)[:, 1:]


# Schedules

def sweep_offsets(period):
    """fref delays after a rising ckv edge, SPANS of them spread evenly through the period."""
    return [(number + 0.5) * period / SPANS for number in range(SPANS)]


def learning_kinds():
    """(phase, kind) of every conversion the learning sweep makes: a normal and a span conversion at each phase,
    and a zero conversion before every ZERO_EVERY of them."""
    kinds = []
    for number in range(SPANS):
        if number % ZERO_EVERY == 0:
            kinds.append((number, ZERO))
        kinds += [(number, NORMAL), (number, SPAN)]
    return kinds


def learning_file(kinds):
    """Conversion numbers and kinds of the learning file. Each span is framed by the normal conversion at its
    own phase, twice before it and once after, as in lock at that phase."""
    numbers, written = [], []
    for number, kind in enumerate(kinds):
        if kind == ZERO:
            numbers.append(number)
            written.append(ZERO)
        elif kind == SPAN:
            normal = number - 1
            if kinds[normal] != NORMAL:
                raise waveform.MeasurementError(f"span conversion {number} has no normal conversion before it")
            numbers += [normal, normal, number, normal]
            written += [NORMAL, NORMAL, SPAN, NORMAL]
    return numbers, written


def fine_positions(low, high, step=FINE_STEP):
    """Positions inside the bracket (low, high), about step apart and never on its ends."""
    if not (np.isfinite(low) and np.isfinite(high) and high > low and step > 0):
        raise waveform.MeasurementError("the bracket must have a finite low end below its high end")
    steps = max(2, int(np.ceil((high - low) / step)))
    return list(np.linspace(low, high, steps + 1)[1:-1])


def place(anchor, offsets, period):
    """fref edges, each a whole number of periods from anchor plus its offset, with room for a conversion
    between them."""
    targets = []
    for offset in offsets:
        earliest = targets[-1] + HIGH + LOW if targets else FIRST
        targets.append(anchor + np.ceil((earliest - offset - anchor) / period) * period + offset)
    return targets


def stop_time(rises):
    return rises[-1] + HIGH + LOW


# Runs

def clock_runs(fcw, where, netlist):
    """The sweep of evenly spread phases and the run about a ckv edge, both on the clock path alone."""
    vdd = where["vdd"]
    period = period_of(fcw)

    # sweep, placed against the tank's own phase
    offsets = [0.5 * period] * WARMUP + sweep_offsets(period)
    rises = place(0.25 * period, offsets, period)
    spice.run(deck(f"sweep{fcw}", fcw, rises, stop_time(rises), vdd, netlist), f"sweep{fcw}")
    sweep = measure(f"sweep{fcw}", SPANS, vdd)
    buffer_delay = float(np.median(sweep["fref"] - np.array(rises[WARMUP:])))

    # fref on a rising ckv edge and 2 and 5 ps either side of it, at the TDC pins
    wanted = [offset if offset >= 0 else period + offset for offset in NEAR_EDGE]
    targets = place(sweep["rising"][-1], [period / 2] * WARMUP + wanted, period)
    sources = [target - buffer_delay for target in targets]
    spice.run(deck(f"edges{fcw}", fcw, sources, stop_time(sources), vdd, netlist), f"edges{fcw}")
    edges = measure(f"edges{fcw}", len(wanted), vdd)
    return {"sweep": sweep, "edges": edges, "buffer": buffer_delay}


def decode_fcw(fcw, tdc, runs, binary, folder):
    sweep, edges = runs["sweep"], runs["edges"]

    # learning file from the sweep's phases
    kinds = learning_kinds()
    rows = [(composed(tdc, sweep["delay"][number], kind, sweep["following"][number]),
             sweep["r"][number], sweep["f"][number], kind) for number, kind in kinds]
    numbers, written = learning_file([kind for _, kind in kinds])
    learn = folder / f"learn{fcw}.txt"
    write_lines(learn, [rows[number][:3] + (kind,) for number, kind in zip(numbers, written)], kinds=True)

    # the sweep's normal conversions and the bracket about the crossing
    normal = [(composed(tdc, delay, NORMAL, 0.0), r, f) for delay, r, f in zip(sweep["delay"], sweep["r"], sweep["f"])]
    write_lines(folder / f"sweep{fcw}_normal.txt", normal)
    estimate, decoded = decode(binary, learn, folder / f"sweep{fcw}_normal.txt", SPANS, fcw)
    low, high = phase.bracket(sweep["position"], phase.lock_error(decoded[:, 5]))

    # Fine positions are not simulated: their snapshots follow from the thresholds, and they take r and f from
    # the nearest sweep conversion, which lies in the same half of the ckv cycle.
    ckv_period = float(np.median(np.diff(sweep["rising"])))
    fine = fine_positions(low, high)
    nearest = [int(np.argmin(np.abs(sweep["position"] - where))) for where in fine]
    lines = [(composed(tdc, ckv_period - where, NORMAL, 0.0), sweep["r"][index], sweep["f"][index])
             for where, index in zip(fine, nearest)]
    lines += [(composed(tdc, delay, NORMAL, 0.0), r, f) for delay, r, f in zip(edges["delay"], edges["r"], edges["f"])]
    write_lines(folder / f"fine{fcw}_normal.txt", lines)
    _, fine_decoded = decode(binary, learn, folder / f"fine{fcw}_normal.txt", len(lines), fcw)

    # static error from the sweep and fine positions about the crossing
    where_all = np.concatenate([sweep["position"], fine])
    found = np.concatenate([decoded, fine_decoded[:len(fine)]])
    result = phase.static_error(where_all, phase.lock_error(found[:, 5]), found[:, 0], ckv_period / 2)

    # wraps on every simulated position
    edge_rows = fine_decoded[len(fine):]
    wraps = phase.wrap_errors(decoded[:, 4], sweep["expected"]) + phase.wrap_errors(edge_rows[:, 4], edges["expected"])
    placed = np.mod(edges["position"] + ckv_period / 2, ckv_period) - ckv_period / 2
    misses = np.abs(placed - np.array(NEAR_EDGE))

    with open(folder / f"positions{fcw}.csv", "w") as table:
        table.write("run,fref_after_edge_ps,first_edge,fraction_256,use_rise,late,osc_phase_256,phe_raw,expected_cycles\n")
        for run, places, rows_found, expected in (("sweep", sweep["position"], decoded, sweep["expected"]),
                                                  ("fine", fine, fine_decoded[:len(fine)], [None] * len(fine)),
                                                  ("edge", edges["position"], edge_rows, edges["expected"])):
            for where, row, value in zip(places, rows_found, expected):
                cycles = "" if value is None else f"{value:.4f}"
                table.write(f"{run},{where * 1e12:.3f},{','.join(str(item) for item in row)},{cycles}\n")

    return {"static": result, "wraps": wraps, "positions": SPANS + len(fine) + len(edge_rows), "estimate": estimate,
            "placement": float(misses.max()), "unsettled": sweep["unsettled"] + edges["unsettled"],
            "buffer": runs["buffer"], "simulated": SPANS + len(edge_rows)}


def main():
    where = spice.corner()
    folder = Path(where["dir"])
    netlist = Path(where["netlist"]).read_text()
    binary = build_decoder(folder)

    # the TDC measurement and both clock-path runs side by side
    with ThreadPoolExecutor(1 + len(FCWS)) as pool:
        tdc_job = pool.submit(blockfit.tdc)
        clock_jobs = {fcw: pool.submit(clock_runs, fcw, where, netlist) for fcw in FCWS}
        tdc = tdc_job.result()
        clocks = {fcw: job.result() for fcw, job in clock_jobs.items()}
    tdcmeas.write_thresholds(folder / "thresholds.txt", tdc["thresholds"])
    runs = {fcw: decode_fcw(fcw, tdc, clocks[fcw], binary, folder) for fcw in FCWS}

    errors = {fcw: found["static"]["error"] for fcw, found in runs.items()}
    print(f"static_error_ps = {phase.worst(list(errors.values())) * 1e12:.3f}")
    for fcw, found in runs.items():
        static = found["static"]
        print(f"static_error_fcw{fcw}_ps = {static['error'] * 1e12:.3f}")
        print(f"crossing_below_fcw{fcw}_ps = {static['below'] * 1e12:.3f}")
        print(f"crossing_above_fcw{fcw}_ps = {static['above'] * 1e12:.3f}")
        print(f"misplaced_positions_fcw{fcw} = {static['misplaced']}")
        print(f"period_steps_fcw{fcw} = {found['estimate']['period']}")
        print(f"period_estimate_fcw{fcw}_steps = {found['estimate']['steps']:.3f}")
        print(f"span_readings_fcw{fcw} = {found['estimate']['readings']}")
        print(f"edge_placement_fcw{fcw}_ps = {found['placement'] * 1e12:.3f}")
    print(f"wrap_errors = {sum(found['wraps'] for found in runs.values())}")
    print(f"positions = {sum(found['positions'] for found in runs.values())}")
    print(f"simulated_positions = {sum(found['simulated'] for found in runs.values())}")
    print(f"unsettled_bits = {sum(found['unsettled'] for found in runs.values())}")
    print(f"tdc_zero_delay_ps = {tdc['zero_delay'] * 1e12:.2f}")
    print(f"tdc_span_offset_ps = {tdc['span_offset'] * 1e12:.2f}")
    print(f"fref_buffer_ps = {np.mean([found['buffer'] for found in runs.values()]) * 1e12:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, tdcmeas.MeasureError, OSError) as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
