"""Phase bench: static phase error and count-fraction wraps of the TDC and retimer with their neighbours."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import phase, spice, waveform  # noqa: E402

REFERENCE_HZ = 100e6
FCWS = (31, 32)
STAGES = 56

# differential peak and common mode of the tank, as the loop bench starts it
AMPLITUDE = 1.0
COMMON = 0.7

# fref stays high until the last arbiter has decided, because the latches close as fref falls, and low
# long enough for ckr to fall and for the mode pins to change before the next conversion. The high time
# follows the corner's line delay so that typical and fast runs stay short. At typical the start edge
# of a span conversion reached stage 55 up to 2.9 ns after fref, and ckr fell 0.8 to 1.11 ns after fref did.
HIGH = {"typical": 3.25e-9, "slow": 4.6e-9, "fast": 2.7e-9}
LOW = 1.6e-9
FIRST = 1e-9
EDGE = 50e-12
MODE_LEAD = 250e-12
DECIDED = 100e-12

# The arbiters and launchers start from nodesets, so each run begins with one conversion that is not measured.
WARMUP = 1

# The project's trap settings at a 20 ps maximum step.
MAX_STEP = "20p"

SPANS = 32
ZERO_EVERY = 8
FINE_STEP = 5e-12
NEAR_EDGE = [0.0, 2e-12, 5e-12, -2e-12, -5e-12]

NORMAL, ZERO, SPAN = 0, 1, 2

COUNT = [f"q{index}" for index in range(5)]
RISE = [f"r{index}" for index in range(5)]
FALL = [f"f{index}" for index in range(5)]
TDC = [f"tq{index}" for index in range(STAGES)]
LAST = ["xtdc.start57", "xtdc.stop57"]
VECTORS = ["ckv", "fref", "ckr", "span", "zero"] + COUNT + RISE + FALL + TDC + LAST
DECODE = spice.ROOT / "benches/phase_decode.sv"
RTL = [spice.ROOT / f"rtl/{name}.sv" for name in ("tdc_decode", "tdc_normalise", "phase_detector")]


def period_of(fcw):
    return 1 / (fcw * REFERENCE_HZ)


def high_time(where):
    if where["corner"] not in HIGH:
        raise waveform.MeasurementError(f"no fref high time for corner {where['corner']}")
    return HIGH[where["corner"]]


# Deck

def levels(points):
    if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise waveform.MeasurementError("source points overlap")
    return "\n+ ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def fref_points(rises, high, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return points


def mode_points(rises, kinds, bit, vdd):
    """A mode pin set a little before each fref edge, while fref is low, and held through its capture."""
    wanted = [vdd if kind == bit else 0.0 for kind in kinds]
    points = [(0.0, wanted[0])]
    for number in range(1, len(rises)):
        if wanted[number] != wanted[number - 1]:
            moment = rises[number] - MODE_LEAD
            points += [(moment - EDGE / 2, wanted[number - 1]), (moment + EDGE / 2, wanted[number])]
    return points


def nodesets():
    """The arbiters' latches and the launchers' dynamic outputs, which no source sets at time zero."""
    nodes = [f"v(xtdc.xarbiter{stage}.high)=0 v(xtdc.xarbiter{stage}.low)={{vdd}}" for stage in range(STAGES)]
    nodes += [f"v(xtdc.xlaunch_{name}.qb)={{vdd}}" for name in ("ref", "twin", "first", "second")]
    return "\n".join(".nodeset " + " ".join(nodes[part::8]) for part in range(8))


def deck(name, fcw, rises, kinds, high, stop, vdd):
    frequency = fcw * REFERENCE_HZ
    loads = "\n".join(f"Xload_{node} load_{node} {node} vdd 0 sg13g2_inv_1" for node in ["ckr"] + RISE + FALL)
    tdc_loads = "\n".join(f"XC{node} {node} 0 cparasitic c=3f" for node in TDC)
    saved = " ".join(f"v({node})" for node in VECTORS)
    body = f"""
Vdd vdd 0 {{vdd}}

* tank
Vtankp tank_p 0 sin({COMMON} {AMPLITUDE / 2} {frequency} 0 0 0)
Vtankn tank_n 0 sin({COMMON} {AMPLITUDE / 2} {frequency} 0 0 180)

* clock path and TDC
Xbuffer tank_p tank_n ckv vdd 0 buffer
Xclk_out ckv 0 cparasitic c=50f
Xcounter ckv {" ".join(COUNT)} vdd 0 counter
Xretimer fref ckv {" ".join(COUNT)} ckr {" ".join(RISE)} {" ".join(FALL)} vdd 0 retimer
Xtdc vdd 0 fref ckv span zero {" ".join(TDC)} tdc
{nodesets()}

* reference and TDC modes through kit buffers
Vfref fsource 0 pwl({levels(fref_points(rises, high, vdd))})
Xfref fref fsource vdd 0 sg13g2_buf_1
Vspan ssource 0 pwl({levels(mode_points(rises, kinds, SPAN, vdd))})
Xspan span ssource vdd 0 sg13g2_buf_1
Vzero zsource 0 pwl({levels(mode_points(rises, kinds, ZERO, vdd))})
Xzero zero zsource vdd 0 sg13g2_buf_1

* logic inputs
{loads}
{tdc_loads}

.option method=trap rshunt=1e9
.control
set num_threads=1
save {saved}
tran 1p {stop:.6e} 0 {MAX_STEP}
rusage everything
{spice.wrdata_commands(f"{name}.txt", [f"v({node})" for node in VECTORS])}
.endc
"""
    return spice.deck(f"* phase bench, {name}", body, stdcells=True)


# Reading the run

def read(path, vdd):
    time, columns = waveform.read_wrdata(path, [f"v({node})" for node in VECTORS])
    nodes = {node: columns[f"v({node})"] for node in VECTORS}
    band = vdd / 5
    edges = {
        "ckv": waveform.edges(time, nodes["ckv"], vdd / 2, band),
        "fref": waveform.edges(time, nodes["fref"], vdd / 2, band),
        "fref_fall": waveform.edges(time, nodes["fref"], vdd / 2, band, falling=True),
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


def check_decided(time, nodes, edges, vdd):
    """The last stage's two line edges must both arrive before fref falls and closes the latches, from the
    first measured conversion on."""
    fref, falls = edges["fref"], edges["fref_fall"]
    if falls.size != fref.size or np.any(falls <= fref):
        raise waveform.MeasurementError(f"{fref.size} rising and {falls.size} falling fref edges do not pair")
    fref, falls = fref[WARMUP:], falls[WARMUP:]
    latest = 0.0
    for node in LAST:
        # node 57 falls as the conversion's edge passes and rises as the line returns low
        crossings = waveform.edges(time, nodes[node], vdd / 2, vdd / 5, falling=True)
        for rise, fall in zip(fref, falls):
            inside = crossings[(crossings > rise) & (crossings < fall)]
            if inside.size != 1 or inside[0] > fall - DECIDED:
                raise waveform.MeasurementError(f"{node} has no edge at least {DECIDED * 1e12:.0f} ps before fref "
                                                f"falls at {fall:.4e} s")
            latest = max(latest, inside[0] - rise)
    return latest


def levels_at(time, nodes, names, instants, vdd):
    """0 or 1 for each name at each instant, and how many of them were read between 30 and 70% of vdd."""
    found = np.array([np.interp(instants, time, nodes[name]) for name in names]) / vdd
    unsettled = int(np.count_nonzero((found > 0.3) & (found < 0.7)))
    return (found >= 0.5).astype(int), unsettled


def check_modes(time, nodes, fref, instants, kinds, vdd):
    """Each mode pin at the level its conversion needs from the fref edge to the capture."""
    for name, bit in (("span", SPAN), ("zero", ZERO)):
        wanted = np.array([int(kind == bit) for kind in kinds])
        for moments in (fref, instants):
            found, _ = levels_at(time, nodes, [name], moments, vdd)
            if np.any(found[0] != wanted):
                number = int(np.argmax(found[0] != wanted))
                raise waveform.MeasurementError(f"{name} is not at its level for conversion {number}")


def measure(name, kinds, vdd):
    """Positions, snapshots and expected oscillator phases of one run, from its first measured conversion."""
    folder = Path(spice.corner()["dir"])
    time, nodes, edges = read(folder / f"{name}.txt", vdd)
    stop = time[-1]
    latest = check_decided(time, nodes, edges, vdd)
    rising = edges["ckv"][edges["ckv"] > FIRST / 2]
    instants = captures(edges, stop, WARMUP)
    fref = edges["fref"][WARMUP:]
    if fref.size != len(kinds):
        raise waveform.MeasurementError(f"{fref.size} fref edges measured in {name}, {len(kinds)} placed")
    check_modes(time, nodes, fref, instants, kinds, vdd)
    last, delay, period = phase.positions(fref, rising)
    tdc, tdc_unsettled = levels_at(time, nodes, TDC, instants, vdd)
    rise, rise_unsettled = levels_at(time, nodes, RISE, instants, vdd)
    fall, fall_unsettled = levels_at(time, nodes, FALL, instants, vdd)
    weights = 1 << np.arange(5)[:, None]
    expected = phase.expected_phase(counts(time, nodes, rising, vdd), last, delay, period)
    return {"rising": rising, "fref": fref, "delay": delay, "period": period, "expected": expected,
            "snapshots": [phase.hex_snapshot(bits) for bits in tdc.T],
            "r": (rise * weights).sum(axis=0), "f": (fall * weights).sum(axis=0),
            "unsettled": tdc_unsettled + rise_unsettled + fall_unsettled, "decided": latest}


def write_lines(path, found, numbers, kinds=None):
    lines = []
    for index, number in enumerate(numbers):
        line = f"{found['snapshots'][number]} {found['r'][number]} {found['f'][number]}"
        lines.append(line if kinds is None else f"{line} {kinds[index]}")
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
    """(period estimate, rows of first edge, fraction, use_rise, late, oscillator phase, phe_raw) from Icarus."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+learn={learn}", f"+decode={snapshots_file}", f"+fcw={fcw}"],
                            capture_output=True, text=True, cwd=binary.parent)
    text = result.stdout
    if result.returncode != 0 or "ERROR" in text or f"DONE {count}" not in text:
        raise spice.SimulationError(f"the decode harness failed: {text.strip()[-400:]} {result.stderr.strip()[-200:]}")
    period = int(text.split("PERIOD ")[1].split()[0])
    rows = [[int(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("DECODE ")]
    if len(rows) != count or any(len(row) != 7 for row in rows):
        raise spice.SimulationError(f"the decode harness gave {len(rows)} rows for {count} snapshots")
    return period, np.array(rows)[:, 1:]


# Schedules

def learning_schedule(period):
    """(fref delay after a rising ckv edge, kind) of the sweep: a normal and a span conversion at each of SPANS
    phases spread evenly through the period, and a zero conversion before every ZERO_EVERY of them."""
    schedule = []
    for number in range(SPANS):
        if number % ZERO_EVERY == 0:
            schedule.append((0.5 * period, ZERO))
        offset = (number + 0.5) * period / SPANS
        schedule += [(offset, NORMAL), (offset, SPAN)]
    return schedule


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


def place(anchor, offsets, period, high):
    """fref edges at the TDC, each a whole number of periods from anchor plus its offset, with room for a
    conversion between them."""
    spacing = high + LOW
    targets = []
    for offset in offsets:
        earliest = targets[-1] + spacing if targets else FIRST
        targets.append(anchor + np.ceil((earliest - offset - anchor) / period) * period + offset)
    return targets


def stop_time(rises, high):
    return rises[-1] + high + LOW


# Runs

def run_fcw(fcw, binary, where):
    vdd, high = where["vdd"], high_time(where)
    folder = Path(where["dir"])
    period = period_of(fcw)

    # sweep with the period conversions, placed against the tank's own phase
    schedule = [(0.5 * period, NORMAL)] * WARMUP + learning_schedule(period)
    kinds = [kind for _, kind in schedule]
    rises = place(0.25 * period, [offset for offset, _ in schedule], period, high)
    spice.run(deck(f"sweep{fcw}", fcw, rises, kinds, high, stop_time(rises, high), vdd), f"sweep{fcw}")
    sweep = measure(f"sweep{fcw}", kinds[WARMUP:], vdd)
    buffer_delay = float(np.median(sweep["fref"] - np.array(rises[WARMUP:])))

    measured = kinds[WARMUP:]
    numbers, written = learning_file(measured)
    learn = folder / f"learn{fcw}.txt"
    write_lines(learn, sweep, numbers, written)
    normal = [number for number, kind in enumerate(measured) if kind == NORMAL]
    write_lines(folder / f"sweep{fcw}_normal.txt", sweep, normal)
    estimate, decoded = decode(binary, learn, folder / f"sweep{fcw}_normal.txt", len(normal), fcw)
    sweep_where = sweep["delay"][normal]
    low, high_end = phase.bracket(sweep_where, phase.lock_error(decoded[:, 5]))

    # fine positions across the crossing, alternately from either side as a loop dithers, then the edge positions
    steps = max(1, int(np.ceil((high_end - low) / FINE_STEP)))
    grid = list(np.linspace(low, high_end, steps + 1))[1:-1] or [(low + high_end) / 2]
    fine = [grid[index // 2] if index % 2 == 0 else grid[-1 - index // 2] for index in range(len(grid))]
    wanted = fine + [(offset if offset >= 0 else period + offset) for offset in NEAR_EDGE]
    targets = place(sweep["rising"][-1], [period / 2] * WARMUP + wanted, period, high)
    sources = [target - buffer_delay for target in targets]
    fine_kinds = [NORMAL] * len(sources)
    spice.run(deck(f"fine{fcw}", fcw, sources, fine_kinds, high, stop_time(sources, high), vdd), f"fine{fcw}")
    fine_run = measure(f"fine{fcw}", fine_kinds[WARMUP:], vdd)
    write_lines(folder / f"fine{fcw}_normal.txt", fine_run, range(len(wanted)))
    _, fine_decoded = decode(binary, learn, folder / f"fine{fcw}_normal.txt", len(wanted), fcw)

    # static error from both runs' positions about the crossing
    where_all = np.concatenate([sweep_where, fine_run["delay"][:len(fine)]])
    rows = np.concatenate([decoded, fine_decoded[:len(fine)]])
    ckv_period = float(np.median(np.diff(fine_run["rising"])))
    result = phase.static_error(where_all, phase.lock_error(rows[:, 5]), rows[:, 0], ckv_period / 2)

    wraps = (phase.wrap_errors(decoded[:, 4], sweep["expected"][normal])
             + phase.wrap_errors(fine_decoded[:, 4], fine_run["expected"]))
    near = fine_run["delay"][len(fine):]
    placed = np.mod(near + period / 2, ckv_period) - period / 2
    misses = np.abs(placed - np.array(NEAR_EDGE))

    with open(folder / f"positions{fcw}.csv", "w") as table:
        table.write("run,fref_after_edge_ps,first_edge,fraction_256,use_rise,late,osc_phase_256,phe_raw,expected_cycles\n")
        for run, delays, found, expected in (("sweep", sweep_where, decoded, sweep["expected"][normal]),
                                             ("fine", fine_run["delay"], fine_decoded, fine_run["expected"])):
            for delay, row, value in zip(delays, found, expected):
                table.write(f"{run},{delay * 1e12:.3f},{','.join(str(item) for item in row)},{value:.4f}\n")

    return {"static": result, "wraps": wraps, "positions": len(normal) + len(wanted), "spans": measured.count(SPAN),
            "zeros": measured.count(ZERO), "estimate": estimate, "placement": float(misses.max()),
            "unsettled": sweep["unsettled"] + fine_run["unsettled"], "buffer": buffer_delay,
            "decided": max(sweep["decided"], fine_run["decided"])}


def main():
    where = spice.corner()
    binary = build_decoder(Path(where["dir"]))
    with ThreadPoolExecutor(len(FCWS)) as pool:
        runs = dict(zip(FCWS, pool.map(lambda fcw: run_fcw(fcw, binary, where), FCWS)))

    errors = {fcw: found["static"]["error"] for fcw, found in runs.items()}
    print(f"static_error_ps = {phase.worst(list(errors.values())) * 1e12:.3f}")
    for fcw, found in runs.items():
        static = found["static"]
        print(f"static_error_fcw{fcw}_ps = {static['error'] * 1e12:.3f}")
        print(f"crossing_below_fcw{fcw}_ps = {static['below'] * 1e12:.3f}")
        print(f"crossing_above_fcw{fcw}_ps = {static['above'] * 1e12:.3f}")
        print(f"misplaced_positions_fcw{fcw} = {static['misplaced']}")
        print(f"period_steps_fcw{fcw} = {found['estimate']}")
        print(f"edge_placement_fcw{fcw}_ps = {found['placement'] * 1e12:.3f}")
    print(f"wrap_errors = {sum(found['wraps'] for found in runs.values())}")
    print(f"positions = {sum(found['positions'] for found in runs.values())}")
    print(f"span_conversions = {min(found['spans'] for found in runs.values())}")
    print(f"zero_conversions = {min(found['zeros'] for found in runs.values())}")
    print(f"unsettled_bits = {sum(found['unsettled'] for found in runs.values())}")
    print(f"last_stage_ns = {max(found['decided'] for found in runs.values()) * 1e9:.3f}")
    print(f"fref_buffer_ps = {np.mean([found['buffer'] for found in runs.values()]) * 1e12:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
