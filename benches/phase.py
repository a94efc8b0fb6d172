"""Phase bench: static phase error and count-fraction wraps of the TDC and retimer with their neighbours."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import phase, spice, waveform  # noqa: E402

FREQUENCY = 3.1e9
PERIOD = 1 / FREQUENCY
STAGES = 64

# differential peak and common mode of the tank, as the loop bench starts it
AMPLITUDE = 1.0
COMMON = 0.7

# Each fref pulse is high for 0.4 ns and the next one comes five ckv periods and a share of a period later.
# The retimer's ckr falls about three cycles after fref does, before the next fref reaches it, and the TDC's
# next reset pulse enters its line while the last stages still decide, so every stage is read just before that
# pulse reaches it rather than at one capture instant.
FIRST = 1e-9
HIGH = 0.4e-9
SLOT = 5 * PERIOD
EDGE = 50e-12
TAIL = 4.2e-9
TAIL_MARGIN = 200e-12
GUARD = 10e-12
DECIDED = 60e-12

# The samplers start from the operating point's levels, which the first conversion can keep near an edge, so
# each run begins with one conversion that is not measured.
WARMUP = 1

# The project's trap settings at a 20 ps maximum step. At 5 ps the sweep's ckv edges came 2.3 ps earlier
# and fref 0.2 ps earlier, and the run took 2.0 times as long.
MAX_STEP = "20p"

COARSE = 10
FINE_STEP = 5e-12
NEAR_EDGE = [0.0, 2e-12, 5e-12, -2e-12, -5e-12]

# start line nodes whose crossings place every stage's start edge and next reset by straight lines
LINE = [0, 16, 32, 48, 63]

COUNT = [f"q{index}" for index in range(5)]
RISE = [f"r{index}" for index in range(5)]
FALL = [f"f{index}" for index in range(5)]
TDC = [f"tq{index}" for index in range(STAGES)]
STARTS = [f"xtdc.start{index}" for index in LINE]
VECTORS = ["ckv", "fref", "ckr"] + COUNT + RISE + FALL + TDC + STARTS
DECODE = spice.ROOT / "benches/phase_decode.sv"
RTL = [spice.ROOT / f"rtl/{name}.sv" for name in ("tdc_decode", "tdc_normalise", "phase_detector")]


# Deck

def pulses(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + HIGH
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
        raise waveform.MeasurementError("fref pulses overlap")
    return "\n+ ".join(f"{moment:.6e} {level:.4f}" for moment, level in points)


def deck(name, rises, stop, vdd):
    loads = "\n".join(f"Xload_{node} load_{node} {node} vdd 0 sg13g2_inv_1" for node in ["ckr"] + RISE + FALL)
    tdc_loads = "\n".join(f"XC{node} {node} 0 cparasitic c=3f" for node in TDC)
    saved = " ".join(f"v({node})" for node in VECTORS)
    body = f"""
Vdd vdd 0 {{vdd}}

* tank
Vtankp tank_p 0 sin({COMMON} {AMPLITUDE / 2} {FREQUENCY} 0 0 0)
Vtankn tank_n 0 sin({COMMON} {AMPLITUDE / 2} {FREQUENCY} 0 0 180)

* clock path and TDC
Xbuffer tank_p tank_n ckv vdd 0 buffer
Xclk_out ckv 0 cparasitic c=50f
Xcounter ckv {" ".join(COUNT)} vdd 0 counter
Xretimer fref ckv {" ".join(COUNT)} ckr {" ".join(RISE)} {" ".join(FALL)} vdd 0 retimer
Xtdc fref ckv {" ".join(TDC)} vdd 0 tdc

* reference through a kit buffer
Vfref fsource 0 pwl({pulses(rises, vdd)})
Xfref fref fsource vdd 0 sg13g2_buf_1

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


def snapshots(time, nodes, edges, stop, vdd):
    """The 64 TDC levels of each conversion, each stage read just before the next conversion's reset reaches it,
    and the number of levels read between 30 and 70% of vdd."""
    fref = edges["fref"]
    starts, leads = [], []
    for index, node in zip(LINE, STARTS):
        up = waveform.edges(time, nodes[node], vdd / 2, vdd / 5)
        down = waveform.edges(time, nodes[node], vdd / 2, vdd / 5, falling=True)

        # an even start node rises as the reset pulse arrives and falls with the start edge
        arrivals, closings = (up, down) if index % 2 == 0 else (down, up)
        start, lead = phase.line_events(fref, arrivals, closings, stop)
        starts.append(start)
        leads.append(lead)
    start = phase.stage_times(LINE, starts, STAGES)
    read = np.minimum(phase.stage_times(LINE, leads, STAGES) - GUARD, stop - 1e-12)
    if np.any(read < start + DECIDED):
        number, stage = np.argwhere(read < start + DECIDED)[0]
        raise waveform.MeasurementError(f"stage {stage} of conversion {number} is read before it has decided")

    found, unsettled = [], 0
    for number in range(fref.size):
        levels = np.array([np.interp(read[number, stage], time, nodes[TDC[stage]]) for stage in range(STAGES)]) / vdd
        unsettled += int(np.count_nonzero((levels > 0.3) & (levels < 0.7)))
        found.append([int(level >= 0.5) for level in levels])
    return found, unsettled, float(np.max(start[:, -1] - fref))


def samples(time, nodes, instants, vdd):
    """r and f at each capture, each bit taken at half the supply as the logic's input bridge does."""
    words = {}
    unsettled = 0
    for name, bits in (("r", RISE), ("f", FALL)):
        levels = np.array([np.interp(instants, time, nodes[bit]) for bit in bits]) / vdd
        unsettled += int(np.count_nonzero((levels > 0.3) & (levels < 0.7)))
        words[name] = sum((levels[weight] >= 0.5).astype(int) << weight for weight in range(len(bits)))
    return words["r"], words["f"], unsettled


def measure(name, vdd):
    folder = Path(spice.corner()["dir"])
    time, nodes, edges = read(folder / f"{name}.txt", vdd)
    stop = time[-1]
    rising = edges["ckv"][edges["ckv"] > FIRST / 2]
    tdc, tdc_unsettled, line = snapshots(time, nodes, edges, stop, vdd)
    instants = captures(edges, stop, WARMUP)
    edges["fref"], tdc = edges["fref"][WARMUP:], tdc[WARMUP:]
    last, delay, period = phase.positions(edges["fref"], rising)
    rise, fall, count_unsettled = samples(time, nodes, instants, vdd)
    expected = phase.expected_phase(counts(time, nodes, rising, vdd), last, delay, period)
    lines = [f"{phase.hex_snapshot(bits)} {r} {f}" for bits, r, f in zip(tdc, rise, fall)]
    (folder / f"{name}_snapshots.txt").write_text("\n".join(lines) + "\n")
    return {"rising": rising, "fref": edges["fref"], "delay": delay, "period": period, "expected": expected,
            "unsettled": tdc_unsettled + count_unsettled, "line": line}


# The logic

def build_decoder(folder):
    binary = folder / "phase_decode.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "phase_decode", "-o", str(binary),
                             str(DECODE), *map(str, RTL)], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"the decode harness did not build: {result.stderr.strip()}")
    return binary


def decode(binary, learn, snapshots_file, count):
    """(period estimate, rows of first edge, fraction, use_rise, late, oscillator phase, phe_raw) from Icarus."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+learn={learn}", f"+decode={snapshots_file}"],
                            capture_output=True, text=True, cwd=binary.parent)
    text = result.stdout
    if result.returncode != 0 or "ERROR" in text or f"DONE {count}" not in text:
        raise spice.SimulationError(f"the decode harness failed: {text.strip()[-400:]} {result.stderr.strip()[-200:]}")
    period = int(text.split("PERIOD ")[1].split()[0])
    rows = [[int(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("DECODE ")]
    if len(rows) != count or any(len(row) != 7 for row in rows):
        raise spice.SimulationError(f"the decode harness gave {len(rows)} rows for {count} snapshots")
    return period, np.array(rows)[:, 1:]


# Runs

def sources(targets, delay):
    return [target - delay for target in targets]


def main():
    where = spice.corner()
    vdd = where["vdd"]
    folder = Path(where["dir"])
    binary = build_decoder(folder)

    # coarse sweep through one ckv period
    rises = [FIRST + number * (SLOT + PERIOD / COARSE) for number in range(WARMUP + COARSE)]
    stop = rises[-1] + TAIL
    spice.run(deck("sweep", rises, stop, vdd), "sweep")
    sweep = measure("sweep", vdd)
    if sweep["fref"].size != COARSE:
        raise waveform.MeasurementError(f"{sweep['fref'].size} fref edges measured in the sweep, {COARSE} placed")
    buffer_delay = float(np.median(sweep["fref"] - np.array(rises[WARMUP:])))
    _, decoded = decode(binary, folder / "sweep_snapshots.txt", folder / "sweep_snapshots.txt", COARSE)
    low, high = phase.bracket(sweep["delay"], phase.lock_error(decoded[:, 5]))

    # fine positions across the crossing, alternately from either side as a loop dithers, then the edge positions
    steps = int(np.ceil((high - low) / FINE_STEP))
    grid = list(np.linspace(low, high, steps + 1))
    fine = [grid[index // 2] if index % 2 == 0 else grid[-1 - index // 2] for index in range(len(grid))]
    wanted = fine + [(offset if offset >= 0 else PERIOD + offset) for offset in NEAR_EDGE]
    anchor = sweep["rising"][-1]
    targets = []
    for offset in [PERIOD / 2] * WARMUP + wanted:
        earliest = targets[-1] + SLOT if targets else FIRST
        targets.append(anchor + np.ceil((earliest - offset - anchor) / PERIOD) * PERIOD + offset)
    stop = targets[-1] + min(TAIL, sweep["line"] + DECIDED + GUARD + TAIL_MARGIN)
    spice.run(deck("fine", sources(targets, buffer_delay), stop, vdd), "fine")
    fine_run = measure("fine", vdd)
    if fine_run["fref"].size != len(wanted):
        raise waveform.MeasurementError(f"{fine_run['fref'].size} fref edges measured in the fine run, {len(wanted)} placed")

    # decode both runs with the estimate learnt on the sweep
    estimate, fine_decoded = decode(binary, folder / "sweep_snapshots.txt", folder / "fine_snapshots.txt",
                                    len(wanted))
    fine_error = phase.lock_error(fine_decoded[:len(fine), 5])
    settle, misplaced = phase.settle_position(fine_run["delay"][:len(fine)], fine_error)
    below, above = phase.bracket(fine_run["delay"][:len(fine)], fine_error)
    period = float(np.median(np.diff(fine_run["rising"])))
    wraps = phase.wrap_errors(decoded[:, 4], sweep["expected"]) + phase.wrap_errors(fine_decoded[:, 4],
                                                                                      fine_run["expected"])
    near = fine_run["delay"][len(fine):]
    placed = np.mod(near + PERIOD / 2, period) - PERIOD / 2
    misses = np.abs(placed - np.array(NEAR_EDGE))

    with open(folder / "positions.csv", "w") as table:
        table.write("run,fref_after_edge_ps,first_edge,fraction_256,use_rise,late,osc_phase_256,phe_raw,expected_cycles\n")
        for run, found, rows in (("sweep", sweep, decoded), ("fine", fine_run, fine_decoded)):
            for delay, row, expected in zip(found["delay"], rows, found["expected"]):
                table.write(f"{run},{delay * 1e12:.3f},{','.join(str(value) for value in row)},{expected:.4f}\n")

    print(f"static_error_ps = {(settle - period / 2) * 1e12:.3f}")
    print(f"settle_after_edge_ps = {settle * 1e12:.3f}")
    print(f"crossing_gap_ps = {(above - below) * 1e12:.3f}")
    print(f"misplaced_positions = {misplaced}")
    print(f"wrap_errors = {wraps}")
    print(f"positions = {COARSE + len(wanted)}")
    print(f"edge_placement_ps = {misses.max() * 1e12:.3f}")
    print(f"period_steps = {estimate}")
    print(f"unsettled_bits = {sweep['unsettled'] + fine_run['unsettled']}")
    print(f"fref_buffer_ps = {buffer_delay * 1e12:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
