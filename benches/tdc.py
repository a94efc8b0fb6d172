"""TDC bench: thresholds and their history, whole conversions in every mode, resolution and power."""

import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import spice, tdcmeas  # noqa: E402

STAGES = 56
NODES = STAGES + 2
PERIOD = 312.5e-12
EDGE = 40e-12
STEP_LIMIT = 20e-12
LOAD = "3f"
REFERENCE = 10e-9

# fref stays high until the last stage has decided at the corner, as in the phase bench, and low for
# long enough that ckr can fall and the modes can change. After the normal conversion it stays low until
# both lines have returned, so that the conversion's energy is whole. A crossing takes the high time of
# the corner whose line speed it shares. A chain of start-line stages is within 4% of slow at slow_cold
# and slow_bcs and equal to fast at fast_wcs, but at fast_hot_low it is only 8% faster than at typical.
HIGH = {
    "typical": 3.25e-9,
    "slow": 4.6e-9,
    "fast": 2.7e-9,
    "slow_cold": 4.6e-9,
    "slow_bcs": 4.6e-9,
    "fast_hot_low": 3.25e-9,
    "fast_wcs": 2.7e-9,
}
LOW = 1.6e-9
RETURN = 0.3e-9
MODE_LEAD = 0.25e-9
# The idle power is taken just before the first conversion, once the operating point has settled.
FIRST = 2.5e-9
SETTLING = 0.05
# The logic can capture from 0.3 ns after fref falls until the next conversion starts, so every output
# must hold its level over all of that.
CAPTURE = 0.3e-9
# At a 10 or 20 ps maximum step the stop line's lead drifted by 2 to 7 ps over the 56 stages against
# this step, so the line keeps it.
MAX_STEP = "5p"
# mode and the fraction of a ckv period from fref to the next rising ckv edge
CONVERSIONS = (("normal", 0.3), ("span", 0.55), ("zero", 0.8))
# a snapshot may show either code next to a threshold closer than this to its delay
MARGIN = 1e-12

# Arbiter copies replay one stage's recorded line edges, two conversions a copy: the first far on one
# side of the threshold, the second at the bisected lead. Every copy's start edge is at the same moment,
# so the copies switch together and the run takes few time points.
SHAPE = 50e-12
GRID = 5e-12
FINE = 0.5e-12
FAR = 60e-12
BRACKET = 8e-12
HALVINGS = 5
COPY_START = 0.15e-9
COPY_GAP = 0.15e-9
COPY_STEP = "20p"
# A copy's latch closes as late after its start edge as in the line, but at most LATCH, which is far
# longer than any arbiter takes to resolve outside a fraction of a picosecond around its threshold.
# The copy is read READ after the second latch closes, and its lines stay high, since nothing after that
# can change the latch. With the far conversion 30 ps off and its latch closed after 0.4 ns, a copy at
# slow read the far conversion wrongly, so both are as long as for the second conversion.
LATCH = 1e-9
READ = 0.2e-9
# A deck's CPU for each copy grows with its size, so the copies are split into decks of at most COPIES,
# run DECKS at a time.
COPIES = 36
DECKS = 3

# Two stages, on a rising and a falling node, are searched over the whole bracket first. The other
# stages start from a narrow bracket around them, which three halvings bring to the same resolution,
# and a stage whose flip lies outside it is searched again over the whole bracket.
NARROW = 2e-12
NARROW_HALVINGS = 3

# The rest state is held by .ic (tdcmeas.rest_cards) with a 1 pS shunt on every node, as in the settling deck. At
# slow_cold gmin and source stepping and the transient op all failed with nodesets, because qb and the latches'
# stacks have only the leakage of off devices there, and the shunt alone pulls qb to 0.38 V, which fires both
# lines at the operating point.
OPTIONS = ".option method=trap rshunt=1e12"

# ngspice CPU seconds by part
SPENT = {"line": 0.0, "copies": 0.0}
SPENT_LOCK = threading.Lock()


def node(line, index):
    return f"xtdc.{line}{index}"


def rises(index):
    """Whether a line node rises when the conversion's edge passes it."""
    return index % 2 == 0


def tap(stage):
    """The line node that a stage's arbiter compares."""
    return stage + 2


def high_time():
    name = spice.corner()["corner"]
    if name not in HIGH:
        raise tdcmeas.MeasureError(f"no fref high time for corner {name}")
    return HIGH[name]


def schedule(high):
    """fref source edges that put each conversion's fraction of a ckv period before the next rising ckv edge."""
    edges, earliest = [], FIRST
    for mode, fraction in CONVERSIONS:
        count = math.ceil(earliest / PERIOD + fraction)
        edges.append((count - fraction) * PERIOD + EDGE / 2)
        earliest = edges[-1] + high + (high + RETURN if mode == "normal" else LOW)
    return edges


def windows(edges, high):
    """(start, end) of each conversion's capture window, and the end of the run."""
    stop = edges[-1] + high + LOW
    ends = [moment - EDGE / 2 for moment in edges[1:]] + [stop - EDGE / 2]
    return [(moment + high + CAPTURE, end) for moment, end in zip(edges, ends)], stop


def levels(points, vdd):
    return " ".join(f"{moment:.6e} {level * vdd:.4f}" for moment, level in points)


def mode_points(edges, bit):
    """A mode input that changes shortly before each fref edge, once the previous conversion is captured."""
    wanted = [int(mode == bit) for mode, fraction in CONVERSIONS]
    points = [(0.0, wanted[0])]
    for number in range(1, len(wanted)):
        moment = edges[number] - MODE_LEAD
        points += [(moment - EDGE / 2, wanted[number - 1]), (moment + EDGE / 2, wanted[number])]
    return points


def line_vectors():
    vectors = ["v(fref)", "v(ckv)", "v(span)", "v(zero)", "i(vtdc)", "v(xtdc.en)"]
    vectors += [f"v({node(line, index)})" for line in ("start", "stop") for index in range(NODES)]
    return vectors + [f"v(q{index})" for index in range(STAGES)]


def line_deck(high):
    edges = schedule(high)
    vdd = spice.corner()["vdd"]
    fref = [(0.0, 0)]
    for moment in edges:
        fref += [(moment - EDGE / 2, 0), (moment + EDGE / 2, 1), (moment + high - EDGE / 2, 1), (moment + high + EDGE / 2, 0)]
    stop = windows(edges, high)[1]
    pins = " ".join(f"q{index}" for index in range(STAGES))
    loads = "\n".join(f"XCq{index} q{index} vss cparasitic c={LOAD}\nXlogic{index} logic{index} q{index} vdd vss sg13g2_buf_1"
                      for index in range(STAGES))
    body = f"""
Vsupply vdd 0 {{vdd}}
Vtdc tdcvdd 0 {{vdd}}
Vss vss 0 0

* clocks and modes through kit buffers
Vfref fsource vss pwl({levels(fref, vdd)})
Vckv csource vss pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Vspan ssource vss pwl({levels(mode_points(edges, "span"), vdd)})
Vzero zsource vss pwl({levels(mode_points(edges, "zero"), vdd)})
Xfref fref fsource vdd vss sg13g2_buf_1
Xckv ckv csource vdd vss sg13g2_buf_1
Xspan span ssource vdd vss sg13g2_buf_1
Xzero zero zsource vdd vss sg13g2_buf_1

Xtdc tdcvdd vss fref ckv span zero {pins} tdc
{tdcmeas.rest_cards(stages=STAGES)}

* logic inputs
{loads}

{OPTIONS}
.control
set num_threads=1
tran 1p {stop:.6e} 0 {MAX_STEP}
{spice.wrdata_commands("line.txt", line_vectors())}
.endc
"""
    return spice.deck("* tdc line", body, stdcells=True)


def read_line(folder):
    names, columns = tdcmeas.read_table(folder / "line.txt")
    table = {"times": columns[names[0]]}
    table.update({name: columns[name] for name in names[1:]})
    return table


def wave(table, name):
    key = f"v({name})"
    if key not in table:
        raise tdcmeas.MeasureError(f"{key} missing from the line table")
    return table[key]


def edge(table, name, rising, after, vdd):
    return tdcmeas.first_after(tdcmeas.crossings(table["times"], wave(table, name), vdd / 2, rising), after)


def conversions(table, vdd):
    """Per conversion: mode, fref edge, delay to the first rising ckv edge, the ckv period that follows,
    and the lead of the stop line over the start line at the mux outputs."""
    times = table["times"]
    frefs = tdcmeas.crossings(times, wave(table, "fref"), vdd / 2, True)
    if len(frefs) != len(CONVERSIONS):
        raise tdcmeas.MeasureError(f"{len(frefs)} fref edges in the line run, not {len(CONVERSIONS)}")
    clock = tdcmeas.crossings(times, wave(table, "ckv"), vdd / 2, True)
    found = []
    for (mode, fraction), fref in zip(CONVERSIONS, frefs):
        first = tdcmeas.first_after(clock, fref)
        second = tdcmeas.first_after(clock, first + PERIOD / 2)
        lead = edge(table, node("stop", 0), True, fref, vdd) - edge(table, node("start", 0), True, fref, vdd)
        found.append({"mode": mode, "fref": fref, "delay": first - fref, "period": second - first, "lead": lead})
    return found


def snapshot(table, start, end, vdd):
    """The stage levels at start, and whether every output held within 10% of its rail until end."""
    times = table["times"]
    levels = [tdcmeas.held_level(times, wave(table, f"q{index}"), start, end, vdd) for index in range(STAGES)]
    return [level or 0 for level in levels], None not in levels


# arbiter copies

def shape(table, name, crossing):
    """A recorded edge as (offsets from its crossing, values), finely sampled."""
    times, values = table["times"], wave(table, name)
    count = round(SHAPE / FINE)
    offsets = [step * FINE for step in range(-count, count + 1)]
    return offsets, [tdcmeas.value_at(times, values, crossing + offset) for offset in offsets]


def node_edges(table, name, arrive_rising, fref, vdd):
    """The recorded edge of a node in a conversion and its return, as shapes around their crossings."""
    times, values = table["times"], wave(table, name)
    arrive = tdcmeas.first_after(tdcmeas.crossings(times, values, vdd / 2, arrive_rising), fref)
    back = tdcmeas.first_after(tdcmeas.crossings(times, values, vdd / 2, not arrive_rising), arrive)
    return arrive, shape(table, name, arrive), shape(table, name, back)


def pwl(events):
    """PWL points from (moment, shape) events in time order. Every point lies on the one grid, because
    sources whose points interleave would force ngspice to step at each of them."""
    points = []
    for moment, (offsets, values) in events:
        first = math.ceil((moment + offsets[0]) / GRID)
        last = math.floor((moment + offsets[-1]) / GRID)
        if points and first * GRID <= points[-1][0]:
            raise tdcmeas.MeasureError("two replayed edges overlap")
        for step in range(first, last + 1):
            offset = min(max(step * GRID - moment, offsets[0]), offsets[-1])
            points.append((step * GRID, tdcmeas.value_at(offsets, values, offset)))
    return " ".join(f"{moment:.5e} {value:.5f}" for moment, value in points)


def recorded(table, found, vdd):
    """What the copies replay, from the normal conversion: each stage's edge shapes, the stop line's lead at
    its tap, and how long after its start edge the latch enable closes, at most LATCH."""
    normal = next(item for item in found if item["mode"] == "normal")
    fref = normal["fref"]
    times, enable = table["times"], wave(table, "xtdc.en")
    closes = tdcmeas.first_after(tdcmeas.crossings(times, enable, vdd / 2, False), fref)
    opens = tdcmeas.first_after(tdcmeas.crossings(times, enable, vdd / 2, True), fref - PERIOD)
    stages = []
    for stage in range(STAGES):
        index = tap(stage)
        start = node_edges(table, node("start", index), rises(index), fref, vdd)
        stop = node_edges(table, node("stop", index), rises(index), fref, vdd)
        stages.append({"start": start[1:], "stop": stop[1:], "lead": stop[0] - start[0],
                       "margin": min(closes - start[0], LATCH)})
    margin = closes - edge(table, node("start", tap(STAGES - 1)), rises(tap(STAGES - 1)), fref, vdd)
    if margin < 2 * SHAPE:
        raise tdcmeas.MeasureError(f"the latch enable closes {margin * 1e12:.0f} ps after the last start edge")
    return {"normal": normal, "stages": stages, "margin": margin,
            "close": shape(table, "xtdc.en", closes), "open": shape(table, "xtdc.en", opens)}


def copy_deck(line, cases, name):
    """One copy per (stage, previous lead, lead) case. The returns of the far conversion follow the
    enable's close, so a request that falls late cannot be latched, as in the line."""
    holds = [line["stages"][stage]["margin"] for stage, before, lead in cases]
    second = COPY_START + max(holds) + 2 * COPY_GAP + 2 * FAR + 2 * SHAPE
    end = second + max(line["stages"][stage]["margin"] for stage, before, lead in cases) + SHAPE + READ
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for number, ((stage, before, lead), hold) in enumerate(zip(cases, holds)):
        kind = "rise" if rises(tap(stage)) else "fall"
        item = line["stages"][stage]
        back = hold + COPY_GAP
        body.append(f"Xcopy{number} start{number} stop{number} en{number} q{number} vdd vss tdc_arbiter_{kind}")
        body.append(f"XCq{number} q{number} vss cparasitic c={LOAD}")
        starts = [(COPY_START, item["start"][0]), (COPY_START + back, item["start"][1]), (second, item["start"][0])]
        stops = [(COPY_START + before, item["stop"][0]), (COPY_START + before + back, item["stop"][1]),
                 (second + lead, item["stop"][0])]
        enables = [(COPY_START + hold, line["close"]), (second - COPY_GAP, line["open"]),
                   (second + item["margin"], line["close"])]
        body.append(f"Vstart{number} start{number} vss pwl({pwl(starts)})")
        body.append(f"Vstop{number} stop{number} vss pwl({pwl(stops)})")
        body.append(f"Ven{number} en{number} vss pwl({pwl(enables)})")
    vectors = [f"v(q{number})" for number in range(len(cases))]
    body.append(tdcmeas.rest_cards("xcopy", len(cases), launchers=False))
    body += [OPTIONS, ".control", "set num_threads=1", f"tran 1p {end:.5e} 0 {COPY_STEP}",
             spice.wrdata_commands(f"{name}.txt", vectors), ".endc"]
    return spice.deck(f"* tdc arbiter copies, {name}", "\n".join(body)), second - COPY_GAP / 2, end


def decide(line, cases, run, vdd):
    """Each case's previous and own decision, 1 where the stop edge won. The cases are split over decks
    of equal size that run a few at a time."""
    size = -(-len(cases) // -(-len(cases) // COPIES))
    parts = [cases[start:start + size] for start in range(0, len(cases), size)]
    found = [None] * len(parts)

    def one(number):
        name = f"copies{run}_{number}"
        text, before, end = copy_deck(line, parts[number], name)
        spent = spice.run_timed(text, name)[1]
        with SPENT_LOCK:
            SPENT["copies"] += spent
        names, columns = tdcmeas.read_table(Path(spice.corner()["dir"]) / f"{name}.txt")
        times = columns[names[0]]
        found[number] = [(int(tdcmeas.value_at(times, columns[f"v(q{index})"], before) > vdd / 2),
                          int(columns[f"v(q{index})"][-1] > vdd / 2)) for index in range(len(parts[number]))]

    with ThreadPoolExecutor(DECKS) as pool:
        list(pool.map(one, range(len(parts))))
    return [item for part in found for item in part]


def search(line, keys, outers, halvings, tag, vdd):
    """{(stage, previous read): lead at the flip} by halving each key's outer bracket. A flip that stays
    at either end of its bracket is left out."""
    brackets = dict(outers)
    for run in range(halvings):
        cases = [(stage, -FAR if previous else FAR, sum(brackets[stage, previous]) / 2) for stage, previous in keys]
        found = decide(line, cases, f"{tag}{run}", vdd)
        for (stage, before, lead), (previous, read) in zip(cases, found):
            if previous != (before < 0):
                raise tdcmeas.MeasureError(f"stage {stage}: the copy's previous conversion read {previous}")
        halved = tdcmeas.halve([brackets[key] for key in keys], [read for previous, read in found])
        brackets.update(zip(keys, halved))
    flips = {}
    for key in keys:
        low, high = outers[key]
        try:
            flips[key] = tdcmeas.flip(brackets[key], outers[key], (high - low) / 2 ** (halvings + 1))
        except tdcmeas.MeasureError:
            pass
    return flips


def pilot_stages():
    """A stage on a rising node and one on a falling node, near the middle of the line."""
    return (STAGES // 2 - 1, STAGES // 2)


def thresholds(line, vdd, previous_reads=(1, 0)):
    """Each stage's threshold in fref-to-ckv delay, one list for each previous read: measured after a
    conversion that read 1 at that stage, and after one that read 0."""
    wide = (-BRACKET, BRACKET)

    # pilot stages over the whole bracket
    keys = [(stage, previous) for previous in previous_reads for stage in pilot_stages()]
    flips = search(line, keys, {key: wide for key in keys}, HALVINGS, "pilot", vdd)
    missing = [key for key in keys if key not in flips]
    if missing:
        raise tdcmeas.MeasureError(f"stage {missing[0][0]}: no flip inside {-BRACKET * 1e12:.1f} to "
                                   f"{BRACKET * 1e12:.1f} ps")

    # every other stage from a narrow bracket
    centres = {previous: sum(flips[stage, previous] for stage in pilot_stages()) / len(pilot_stages())
               for previous in previous_reads}
    keys = [(stage, previous) for previous in previous_reads for stage in range(STAGES) if stage not in pilot_stages()]
    narrow = {(stage, previous): (centres[previous] - NARROW, centres[previous] + NARROW) for stage, previous in keys}
    flips.update(search(line, keys, narrow, NARROW_HALVINGS, "", vdd))

    # whole bracket again where the flip lay outside
    missing = [key for key in keys if key not in flips]
    if missing:
        flips.update(search(line, missing, {key: wide for key in missing}, HALVINGS, "wide", vdd))
    for key in missing:
        if key not in flips:
            raise tdcmeas.MeasureError(f"stage {key[0]}: no flip inside {-BRACKET * 1e12:.1f} to "
                                       f"{BRACKET * 1e12:.1f} ps")
    line["searched_again"] = len(missing)

    delay = line["normal"]["delay"]
    return [[delay + flips[stage, previous] - item["lead"] for stage, item in enumerate(line["stages"])]
            for previous in previous_reads]


def line_run(folder, vdd):
    """The line run's table, its conversions and what the arbiter copies replay."""
    high = high_time()
    with SPENT_LOCK:
        SPENT["line"] += spice.run_timed(line_deck(high), "line")[1]
    table = read_line(folder)
    found = conversions(table, vdd)
    return table, found, recorded(table, found, vdd)


def returned(table, fref, vdd):
    """The moment the later of the two lines has returned low at its last node, after a conversion."""
    last = NODES - 1
    moments = []
    for line in ("start", "stop"):
        arrive = edge(table, node(line, last), rises(last), fref, vdd)
        moments.append(edge(table, node(line, last), not rises(last), arrive, vdd))
    return max(moments)


def mode_delays(line, found):
    """{mode: fref-to-ckv delay that the line's conversion in that mode stands for}, from the stop line's lead."""
    normal = line["normal"]
    return {item["mode"]: normal["delay"] + item["lead"] - normal["lead"] for item in found}


def measure():
    """The TDC at this corner for the loop model: {'thresholds': each stage's threshold in seconds of fref-to-ckv
    delay after a conversion that read 1 there, 'zero_delay': the delay that a zero conversion stands for, and
    'span_offset': a span conversion's delay less its ckv period}. A code that is not positive fails."""
    where = spice.corner()
    _, found, line = line_run(Path(where["dir"]), where["vdd"])
    edges = thresholds(line, where["vdd"], previous_reads=(1,))[0]
    widths = tdcmeas.code_widths(edges)
    if min(widths) <= 0:
        raise tdcmeas.MeasureError(f"code {widths.index(min(widths)) + 1} is {min(widths) * 1e12:.2f} ps wide")
    delays = mode_delays(line, found)
    span = next(item for item in found if item["mode"] == "span")
    return {"thresholds": edges, "zero_delay": delays["zero"], "span_offset": delays["span"] - span["period"]}


def main():
    where = spice.corner()
    vdd = where["vdd"]
    folder = Path(where["dir"])

    # line run
    table, found, line = line_run(folder, vdd)
    times = table["times"]

    # thresholds and their history
    after_one, after_zero = thresholds(line, vdd)
    history = tdcmeas.largest_shift(after_one, after_zero)
    edges = [(one + zero) / 2 for one, zero in zip(after_one, after_zero)]
    widths = tdcmeas.code_widths(edges)
    tdcmeas.write_thresholds(folder / "thresholds.txt", edges)
    failures = []
    if min(widths) <= 0:
        failures.append(f"code {widths.index(min(widths)) + 1} is {min(widths) * 1e12:.2f} ps wide")
    span, widest = tdcmeas.usable_range(edges, STEP_LIMIT)

    # whole conversions, each held through the logic's capture window
    codes, resolve = {}, 0.0
    delays = mode_delays(line, found)
    captures, _ = windows(schedule(high_time()), high_time())
    for number, (item, (start, end)) in enumerate(zip(found, captures)):
        bits, clean = snapshot(table, start, end, vdd)
        delay = delays[item["mode"]]
        code, expected, agrees = tdcmeas.conversion_ok(bits, edges, delay, MARGIN)
        codes[item["mode"]] = (code, expected, delay)
        if not (clean and agrees):
            failures.append(f"{item['mode']} conversion {number} read {''.join(map(str, bits))}, expected its "
                            f"first 1 at stage {expected}")
        for index in range(STAGES):
            settle = tdcmeas.settled(times, wave(table, f"q{index}"), item["fref"], end, 0.1 * vdd, 0.9 * vdd)
            resolve = max(resolve, settle - item["fref"])

    # power at a 100 MHz reference
    current = table["i(vtdc)"]
    fref = line["normal"]["fref"]
    following = [item["fref"] for item in found if item["fref"] > fref]
    if not following:
        raise tdcmeas.MeasureError("no conversion follows the normal one, so its energy has no end")
    window = following[0] - fref
    back = returned(table, fref, vdd)
    if back > following[0] - 0.1e-9:
        raise tdcmeas.MeasureError(f"the lines return {(back - following[0]) * 1e12:.0f} ps after the next fref, "
                                   "so the normal conversion's energy is not whole")

    # The idle power weighs only a sixth in the figure. It must be steady over its three ckv periods,
    # because the first nanosecond of the run still settles from the operating point.
    quiet = found[0]["fref"] - 0.1e-9
    idle = tdcmeas.energy(times, current, vdd, quiet - 3 * PERIOD, quiet) / (3 * PERIOD)
    early = tdcmeas.energy(times, current, vdd, quiet - 3 * PERIOD, quiet - 2 * PERIOD) / PERIOD
    late = tdcmeas.energy(times, current, vdd, quiet - PERIOD, quiet) / PERIOD
    if abs(early - late) > SETTLING * idle:
        failures.append(f"the idle power before the first conversion still moves from {early * 1e3:.3f} to "
                        f"{late * 1e3:.3f} mW")
    spent = tdcmeas.energy(times, current, vdd, fref - 0.1e-9, following[0] - 0.1e-9)
    power = idle + (spent - idle * window) / REFERENCE

    thresholds_ps = " ".join(f"{edge * 1e12:.1f}" for edge in edges)
    print(f"thresholds_ps: {thresholds_ps}")
    print(f"step_ps = {widest * 1e12:.3f}")
    print(f"range_ps = {span * 1e12:.2f}")
    print(f"mean_step_ps = {(edges[-1] - edges[0]) / (STAGES - 1) * 1e12:.3f}")
    print(f"narrowest_code_ps = {min(widths) * 1e12:.3f}")
    print(f"widest_code_ps = {max(widths) * 1e12:.3f}")
    print(f"first_threshold_ps = {edges[0] * 1e12:.2f}")
    print(f"last_threshold_ps = {edges[-1] * 1e12:.2f}")
    print(f"history_ps = {history * 1e12:.3f}")
    for mode in ("normal", "zero", "span"):
        code, expected, delay = codes[mode]
        print(f"{mode}_code = {code if code is not None else -1}")
        print(f"{mode}_expected = {expected}")
        print(f"{mode}_delay_ps = {delay * 1e12:.2f}")
    span_item = next(item for item in found if item["mode"] == "span")
    print(f"ckv_period_ps = {span_item['period'] * 1e12:.2f}")
    print(f"resolve_ns = {resolve * 1e9:.3f}")
    print(f"latch_margin_ps = {line['margin'] * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"idle_power_mw = {idle * 1e3:.3f}")
    print(f"stages_searched_again = {line['searched_again']}")
    print(f"conversions_ok = {len(found) - sum('conversion' in failure for failure in failures)}")
    print(f"line_cpu_minutes = {SPENT['line'] / 60:.2f}")
    print(f"copies_cpu_minutes = {SPENT['copies'] / 60:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    if failures:
        raise tdcmeas.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tdcmeas.MeasureError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
