"""TDC bench: code widths, range, offset, resolution time, power and whole conversions."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import spice, tdcmeas  # noqa: E402

STAGES = 64
PERIOD = 312.5e-12
EDGE = 40e-12
STEP_LIMIT = 20e-12
SLOWEST_HZ = 3.1e9
LOAD = "3f"

# Conversions 13 1/6 ckv periods apart meet the ckv edges at six phases. Each is read just before the
# next fref, after its own fref has fallen, and the last one at the logic's capture instant.
CONVERSIONS = 6
SPACING = 79 * PERIOD / 6
FIRST = 0.6e-9
HIGH = 3.6e-9
READ = SPACING - 60e-12
CAPTURE = 5e-9
REFERENCE = 10e-9
STOP = FIRST + (CONVERSIONS - 1) * SPACING + CAPTURE + 0.1e-9

# Sampler copies start SETTLE after their stage begins to track the stop line, because a copy started
# from a settled operating point closer to its start edge decides a code or two away from the line.
SETTLE = 20e-12
AFTER = 250e-12
GRID = 2e-12
# The sampler decides ckv's level some 20 to 100 ps before its start edge. The search spans SPAN either
# side of GUESS, which keeps the flips on falling ckv edges outside.
GUESS = -55e-12
SPAN = 70e-12
HALVINGS = 9
# At slow the first samplers flip some 90 ps before GUESS, outside the span, so those stages are scanned first.
SCAN_STEP = 20e-12


def start_node(index):
    return "xtdc.begin" if index < 0 else f"xtdc.start{index}"


def clocks(index):
    """(nclock, pclock) start nodes of a stage's sampler."""
    return (index, index + 1) if index % 2 == 0 else (index + 1, index)


def stop_node(index):
    """The stop node a stage samples, and whether a rising ckv edge rises on it."""
    return f"xtdc.stop{index + 1}", index % 2 == 1


def line_deck():
    pins = " ".join(f"q{index}" for index in range(STAGES))
    loads = "\n".join(f"XCq{index} q{index} vss cparasitic c={LOAD}" for index in range(STAGES))
    vectors = ["v(fref)", "v(ckv)", "i(vtdc)", "v(xtdc.begin)"]
    vectors += [f"v(xtdc.start{index})" for index in range(STAGES + 1)]
    vectors += [f"v(xtdc.stop{index})" for index in range(STAGES + 1)]
    vectors += [f"v(q{index})" for index in range(STAGES)]
    writes = "\n".join(f"wrdata line{part}.txt " + " ".join(vectors[part::4]) for part in range(4))

    # Both lines start settled, with fref and ckv low, so no wave of settling edges meets the first conversion.
    settled = [f"v(xtdc.{line}{index})={{vdd * {index % 2}}}" for line in ("start", "stop") for index in range(STAGES + 1)]
    initial = "\n".join(".ic " + " ".join(settled[part::8]) for part in range(8))

    points = ["0 0"]
    for number in range(CONVERSIONS):
        rise = FIRST + number * SPACING
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{rise + HIGH:.6e} {{vdd}}", f"{rise + HIGH + EDGE:.6e} 0"]
    body = f"""
Vsupply vdd 0 {{vdd}}
Vtdc tdcvdd 0 {{vdd}}
Vss vss 0 0

* sources behind kit buffers
Vfref fsource vss pwl({" ".join(points)})
Vckv csource vss pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Xfref fref fsource vdd vss sg13g2_buf_1
Xckv ckv csource vdd vss sg13g2_buf_1

Xtdc fref ckv {pins} tdcvdd vss tdc
{loads}
{initial}

.option method=trap
.tran 5p {STOP} 0 5p uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
{writes}
.endc
"""
    return spice.deck("* tdc line", body, stdcells=True)


def read_line(folder):
    table = {}
    for part in range(4):
        names, columns = tdcmeas.read_table(folder / f"line{part}.txt")
        if "times" not in table:
            table["times"] = columns[names[0]]
        elif columns[names[0]] != table["times"]:
            raise tdcmeas.MeasureError("the line tables have different time points")
        for name in names[1:]:
            table[name] = columns[name]
    return table


def wave(table, node):
    key = f"v({node})"
    if key not in table:
        raise tdcmeas.MeasureError(f"{key} missing from the line tables")
    return table[key]


def arrivals(table, vdd):
    """Per conversion: the fref time and the start edge's vdd/2 crossing at every start node."""
    times = table["times"]
    frefs = tdcmeas.crossings(times, wave(table, "fref"), vdd / 2, True)
    if len(frefs) != CONVERSIONS:
        raise tdcmeas.MeasureError(f"{len(frefs)} fref edges in the line run, not {CONVERSIONS}")
    found = []
    for fref in frefs:
        starts = [tdcmeas.first_after(tdcmeas.crossings(times, wave(table, start_node(index)), vdd / 2, index % 2 == 1),
                                      fref) for index in range(STAGES + 1)]
        found.append((fref, starts))
    return found


def stop_edges(table, vdd, partial=False):
    """ckv pin edges, every rising-ckv crossing on each stop node, and the delay from pin to node.

    With partial, the delays end where the edge was lost and the stage where that happened comes fourth
    (None when the edge reached the last stage). Without it a lost edge fails the bench.
    """
    times = table["times"]
    pin = tdcmeas.crossings(times, wave(table, "ckv"), vdd / 2, True)
    crossing = [tdcmeas.crossings(times, wave(table, stop_node(index)[0]), vdd / 2, stop_node(index)[1])
                for index in range(STAGES)]
    edge = tdcmeas.first_after(pin, 4 * PERIOD)
    delays, lost = tdcmeas.follow_edge(crossing, edge, PERIOD)
    if partial:
        return pin, crossing, delays, lost
    if lost is not None:
        raise tdcmeas.MeasureError(f"the ckv edge from {edge * 1e9:.3f} ns was lost before {stop_node(lost)[0]}")
    return pin, crossing, delays


def replay_deck(cases, run):
    """One sampler copy per case, driven by its stage's recorded waveforms, the stop node moved by the case's shift."""
    window = max(case["length"] for case in cases) + AFTER
    grid = [step * GRID for step in range(int(window / GRID) + 2)]
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for number, case in enumerate(cases):
        kind = "tdc_sample_even" if case["stage"] % 2 == 0 else "tdc_sample_odd"
        lines.append(f"X{number} nclock{number} pclock{number} stop{number} q{number} vdd vss {kind}")
        lines.append(f"XCq{number} q{number} vss cparasitic c={LOAD}")
        for node, shift in (("nclock", 0.0), ("pclock", 0.0), ("stop", case["shift"])):
            times, values = case[node]
            points = " ".join(f"{moment:.4e} {tdcmeas.value_at(times, values, case['begin'] + moment - shift):.5f}"
                              for moment in grid)
            lines.append(f"V{node}{number} {node}{number} vss pwl({points})")
    vectors = " ".join(f"v(q{number})" for number in range(len(cases)))
    lines += [".option method=trap", f".tran {GRID} {grid[-1]} 0 {GRID}", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata replay{run}.txt {vectors}", ".endc"]
    return spice.deck(f"* tdc sampler offsets, run {run}", "\n".join(lines))


def decisions(cases, run, vdd):
    spice.run(replay_deck(cases, run), f"replay{run}")
    names, columns = tdcmeas.read_table(Path(spice.corner()["dir"]) / f"replay{run}.txt")
    # A copy set within a fraction of a picosecond of its flip can still be resolving; its sign is its decision.
    return [columns[f"v(q{number})"][-1] > vdd / 2 for number in range(len(cases))]


def case(table, conversions, crossing, index, number, moment, vdd):
    """A sampler copy of one stage, in one conversion, with the rising-ckv crossing at moment as its reference."""
    times = table["times"]
    start = conversions[number][1][index]
    nclock, pclock = (wave(table, start_node(node)) for node in clocks(index))
    opened = [[reset for reset in tdcmeas.crossings(times, clock, vdd / 2, rising) if start - 2e-9 < reset < start]
              for clock, rising in ((nclock, True), (pclock, False))]
    if not all(opened):
        raise tdcmeas.MeasureError(f"stage {index} did not track the stop line before its start edge")
    begin = max(found[-1] for found in opened) + SETTLE
    return {"stage": index, "conversion": number, "crossing": moment, "begin": begin, "length": start - begin,
            "nclock": (times, nclock), "pclock": (times, pclock), "stop": (times, wave(table, stop_node(index)[0]))}


def bisect(cases, halvings, first, vdd):
    """Parallel bisection of each case's stop shift between its low and high ends, with both ends checked first."""
    ends = [dict(item, shift=item["low"]) for item in cases] + [dict(item, shift=item["high"]) for item in cases]
    found = decisions(ends, first, vdd)
    for item, low, high in zip(cases, found[:len(cases)], found[len(cases):]):
        if not low or high:
            raise tdcmeas.MeasureError(f"stage {item['stage']}: no single flip in its search window")
    for run in range(first + 1, first + halvings + 1):
        middles = [dict(item, shift=(item["low"] + item["high"]) / 2) for item in cases]
        for item, middle, high in zip(cases, middles, decisions(middles, run, vdd)):
            item["low" if high else "high"] = middle["shift"]
    return cases


def stage_cases(table, conversions, crossing, vdd, guesses, spans=None):
    """A sampler copy per stage from the conversion whose stop edge came closest to the stage's guess."""
    cases = []
    for index, (offset, span) in enumerate(zip(guesses, spans or [SPAN] * len(guesses))):
        options = [(abs(starts[index] + offset - moment), number, moment)
                   for number, (fref, starts) in enumerate(conversions) for moment in crossing[index]]
        near, number, moment = min(options)
        guess = conversions[number][1][index] + offset - moment
        cases.append(dict(case(table, conversions, crossing, index, number, moment, vdd), low=guess - span, high=guess + span))
    return cases


def thresholds(table, conversions, crossing, pin, delays, vdd, stages=STAGES, guesses=None, spans=None):
    """The threshold of each of the first stages: the fref-to-ckv-edge delay at which it flips.

    A stage is bisected on the sampler copy from the conversion whose stop edge came closest to its flip,
    by moving the recorded stop edge onto the flip. The move is at most a twelfth of a ckv period, because
    the start line runs a little faster or slower with the ckv phase and the recorded timing holds only
    near the flip."""
    cases = stage_cases(table, conversions, crossing, vdd, guesses or [GUESS] * stages, spans)
    found = []
    for item in bisect(cases, HALVINGS, 0, vdd):
        fref = conversions[item["conversion"]][0]
        edge = item["crossing"] - delays[item["stage"]]
        nearest = min(pin, key=lambda time: abs(time - edge))
        if abs(nearest - edge) > PERIOD / 4:
            raise tdcmeas.MeasureError(f"stage {item['stage']}: no ckv edge for the stop crossing")
        found.append(nearest - fref + (item["low"] + item["high"]) / 2)
    return found


def flip_guesses(table, conversions, crossing, vdd, stages):
    """(guesses, spans, reading, level): where each stage's flip lies against its start edge and the search
    span around it, for a line whose samplers decide away from GUESS, the number of stages that flip at all
    and the level that the first stage that does not flip mostly reads (None when all flip).

    A stage whose search window around GUESS holds no single flip is scanned over two periods in SCAN_STEP
    steps. Its flip is the end of a run of high reads at least half as long as the longest, nearest to GUESS,
    because a short run of high reads inside the low phase is the sampler's own and not a ckv edge, and the
    scan holds the same flip once a period. It is then searched within a scan step. A stage whose scan never
    reads low for two steps running does not read ckv, and neither do those after it.
    """
    guesses, spans = [GUESS] * stages, [SPAN] * stages
    cases = stage_cases(table, conversions, crossing, vdd, guesses)
    ends = [dict(item, shift=item["low"]) for item in cases] + [dict(item, shift=item["high"]) for item in cases]
    found = decisions(ends, "_ends", vdd)
    lost = [item for item, low, high in zip(cases, found[:stages], found[stages:]) if not low or high]
    if not lost:
        return guesses, spans, stages, None
    moves = [step * SCAN_STEP for step in range(-round(PERIOD / SCAN_STEP), round(PERIOD / SCAN_STEP) + 1)]
    scan = [dict(item, shift=(item["low"] + item["high"]) / 2 + move) for item in lost for move in moves]
    scanned = decisions(scan, "_scan", vdd)
    reading, stuck = stages, None
    for number, item in enumerate(lost):
        levels = scanned[number * len(moves):(number + 1) * len(moves)]
        flips, run = [], 0
        for index, level in enumerate(levels):
            run = run + 1 if level else 0
            if run and index + 2 < len(levels) and not levels[index + 1] and not levels[index + 2]:
                flips.append((run, index))
        longest = max((run for run, index in flips), default=0)
        near = sorted((abs(moves[index] + SCAN_STEP / 2), index) for run, index in flips if 2 * run >= longest)
        best = near[0][1] if near else None
        if best is None:
            if item["stage"] < reading:
                reading, stuck = item["stage"], int(2 * sum(levels) > len(levels))
            continue
        guesses[item["stage"]] = GUESS + moves[best] + SCAN_STEP / 2
        spans[item["stage"]] = SCAN_STEP
    return guesses[:reading], spans[:reading], reading, stuck


def read_moment(number, fref):
    return fref + (CAPTURE if number == CONVERSIONS - 1 else READ)


def reads(table, conversions, vdd):
    """The level every stage holds at each conversion's read, 1 for ckv high."""
    times = table["times"]
    return [[int(tdcmeas.value_at(times, wave(table, f"q{index}"), read_moment(number, fref)) > vdd / 2)
             for index in range(STAGES)] for number, (fref, starts) in enumerate(conversions)]


def model_line(table, vdd):
    """The line as the loop model carries it, from the line run and threshold bisection.

    Stages from the first that is stuck in the line run on are stuck, and so are those from the first whose
    sampler copy does not flip or, on a line that sticks, whose threshold the conversions contradict. The
    line run must reach every stage that is not stuck. Edges of stuck stages go on at the mean step of the
    stages carried, so the span of the line keeps its shape. A skew is how much longer than half a period
    a stage's stop node holds the level of ckv high.
    """
    times = table["times"]
    conversions = arrivals(table, vdd)
    pin, crossing, delays, lost = stop_edges(table, vdd, partial=True)
    read = reads(table, conversions, vdd)
    stuck, level = tdcmeas.stuck_from(read)
    reached = STAGES if lost is None else lost
    if reached < stuck:
        raise tdcmeas.MeasureError(f"the ckv edge is lost before {stop_node(reached)[0]}, but stages up to "
                                   f"{stuck - 1} still read both levels")
    carried = stuck
    if carried < 2:
        raise tdcmeas.MeasureError(f"only {carried} stages read both levels")

    guesses, spans, flipping, silent = flip_guesses(table, conversions, crossing, vdd, carried)
    levels = [None] * flipping + [silent] * (carried - flipping) + [level] * (STAGES - carried)
    carried = flipping
    if carried < 2:
        raise tdcmeas.MeasureError(f"only {carried} stages flip in their sampler copies")
    found = thresholds(table, conversions, crossing, pin, delays, vdd, carried, guesses, spans)

    # On a line that sticks, the sampler copies past some stage flip well away from where the line run's
    # own conversions put the edges, so we carry the stages only as far as the conversions agree.
    if level is not None:
        agreed = min(tdcmeas.first_mismatch(bits, found, [moment - fref for moment in pin if moment > fref - PERIOD])
                     for bits, (fref, starts) in zip(read, conversions))
        levels[agreed:carried] = [level] * (carried - agreed)
        carried = agreed
        found = found[:carried]
    span = found[-1] - found[0]
    if span < 1 / SLOWEST_HZ:
        raise tdcmeas.MeasureError(f"the {carried} stages carried span {span * 1e12:.1f} ps, less than a period "
                                   f"at {SLOWEST_HZ / 1e9:.1f} GHz")
    step = span / (carried - 1)
    edges = found + [found[-1] + (index - carried + 1) * step for index in range(carried, STAGES)]

    skews = []
    for index in range(carried):
        node, rises = stop_node(index)
        low = tdcmeas.crossings(times, wave(table, node), vdd / 2, not rises)
        skews.append(tdcmeas.high_skew(crossing[index], low, 4 * PERIOD, times[-1], PERIOD))
    skews += [0.0] * (STAGES - carried)
    return {"edges": edges, "skews": skews, "levels": levels, "carried": carried}


def integral(times, values, start, end):
    total = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], end)
        if right > left:
            total += (right - left) * tdcmeas.value_at(times, values, (left + right) / 2)
    return total


def main():
    where = spice.corner()
    vdd = where["vdd"]
    folder = Path(where["dir"])

    # line run
    spice.run(line_deck(), "line")
    table = read_line(folder)
    times = table["times"]
    conversions = arrivals(table, vdd)
    pin, crossing, delays = stop_edges(table, vdd)

    # thresholds
    found = thresholds(table, conversions, crossing, pin, delays, vdd)
    span, widest = tdcmeas.usable_range(found, STEP_LIMIT)
    widths = tdcmeas.code_widths(found)

    # whole conversions, the last at the capture instant
    good, resolve = 0, 0.0
    for number, (fref, starts) in enumerate(conversions):
        read = read_moment(number, fref)
        bits, full = [], True
        for index in range(STAGES):
            q = wave(table, f"q{index}")
            level = tdcmeas.value_at(times, q, read)
            full = full and (level < 0.1 * vdd or level > 0.9 * vdd)
            bits.append(level > vdd / 2)
            resolve = max(resolve, tdcmeas.settled(times, q, starts[index], read, 0.1 * vdd, 0.9 * vdd) - fref)
        edges = [moment - fref for moment in pin if moment > fref - PERIOD]
        good += full and tdcmeas.conversion_matches(bits, found, edges)

    # power at a 100 MHz reference
    current = table["i(vtdc)"]
    second, third = conversions[1][0], conversions[2][0]
    energy = -vdd * integral(times, current, second, third)
    hold = -vdd * integral(times, current, third - 1.5 * PERIOD, third - 0.5 * PERIOD) / PERIOD
    power = (energy + hold * (REFERENCE - SPACING)) / REFERENCE

    with open(folder / "thresholds.txt", "w") as stream:
        stream.write("stage threshold_ps width_ps\n")
        for index, threshold in enumerate(found):
            width = f"{widths[index] * 1e12:.3f}" if index < len(widths) else "-"
            stream.write(f"{index} {threshold * 1e12:.3f} {width}\n")

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"step_ps = {widest * 1e12:.3f}")
    print(f"range_ps = {span * 1e12:.2f}")
    print(f"mean_step_ps = {(found[-1] - found[0]) / (STAGES - 1) * 1e12:.3f}")
    print(f"narrowest_code_ps = {min(widths) * 1e12:.3f}")
    print(f"offset_ps = {found[0] * 1e12:.2f}")
    print(f"resolve_ns = {resolve * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"conversions_ok = {good}")
    print(f"conversions = {CONVERSIONS}")
    print(f"cpu_minutes = {used / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tdcmeas.MeasureError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
