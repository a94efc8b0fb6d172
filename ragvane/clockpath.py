"""ckv buffer, counter and retimer measured at the bench's corner (schematic)."""

import os

import numpy as np

from ragvane import spice, waveform
from ragvane.waveform import UNKNOWN, MeasurementError

FREQUENCY = 3.2e9
SWING = 0.95
COMMON = 0.6
BITS = 5

FREF_EDGE = 50e-12
FREF_PERIOD = 2.5e-9
FIRST_FREF = 2.0e-9
SETTLED = 1.0e-9
COUNTED = 2.0e-9
APERTURE = 30e-12
PROBE_STOP = 10.0e-9
PROBE_CYCLES = 8
STEADY = 0.1
CKR_CYCLES = 2
BAND = 0.1
STEP = 5e-12

# fref positions, as a share of the ckv period after a rising edge, then in seconds about an edge
SPREAD = [(i + 0.25) / 8 for i in range(8)]
NEAR = [-5e-12, 0.0, 5e-12]

COUNT = [f"q{i}" for i in range(BITS)]
RETIMED = [f"r{i}" for i in range(BITS)]
FALLING = [f"f{i}" for i in range(BITS)]
VECTORS = ["ckv", "fref", "ckr"] + COUNT + RETIMED + FALLING


def _body(vdd, fref_pwl, stop):
    half = SWING / 2
    nodes = " ".join(COUNT)
    retimed = " ".join(RETIMED)
    falling = " ".join(FALLING)
    saved = " ".join(f"v({name})" for name in VECTORS)
    loads = "\n".join(f"Xload{name} load{name} {name} vdd 0 sg13g2_inv_1" for name in ["ckr"] + RETIMED + FALLING)
    return f"""
* tank stand-in
Vtankp tank_p 0 sin({COMMON} {half} {FREQUENCY} 0 0 0)
Vtankn tank_n 0 sin({COMMON} {half} {FREQUENCY} 0 0 180)

* supplies, the buffer on its own
Vbuffer vbuffer 0 {vdd}
Vdd vdd 0 {vdd}

Xbuffer tank_p tank_n ckv vbuffer 0 buffer
Xcounter ckv {nodes} vdd 0 counter
Xretimer fref ckv {nodes} ckr {retimed} {falling} vdd 0 retimer

* clk_out pad and TDC stop line
Cclkout ckv 0 50f
Cstop ckv 0 20f

* fref through a kit buffer
Vfref fsource 0 pwl({fref_pwl})
Xfref fref fsource vdd 0 sg13g2_buf_1

* logic inputs
{loads}

* TSPC nodes float at DC, so the operating point needs a shunt on every node
.option method=trap rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4e} 0 {STEP:.1e}
let ibuffer = i(Vbuffer)
wrdata clockpath.txt {saved} ibuffer
.endc
"""


def _pwl(vdd, rises, high):
    """PWL points for fref pulses whose 50% points are at rises, each high for high seconds."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - FREF_EDGE / 2, 0.0), (rise + FREF_EDGE / 2, vdd),
                   (fall - FREF_EDGE / 2, vdd), (fall + FREF_EDGE / 2, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasurementError("fref pulses overlap")
    return "\n+ ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def _simulate(vdd, rises, stop, name):
    """Time, node voltages and the buffer's supply current from one transient."""
    text = spice.deck(f"clock path {name}", _body(vdd, _pwl(vdd, rises, FREF_PERIOD / 2), stop), stdcells=True)
    spice.run(text, name)
    folder = spice.corner()["dir"]
    os.replace(os.path.join(folder, "clockpath.txt"), os.path.join(folder, f"{name}.txt"))
    names = [f"v({n})" for n in VECTORS] + ["ibuffer"]
    time, columns = waveform.read_wrdata(os.path.join(folder, f"{name}.txt"), names)
    nodes = {n: columns[f"v({n})"] for n in VECTORS}
    return time, nodes, columns["ibuffer"]


def _clock_edges(time, ckv, vdd, start):
    rising = waveform.edges(time, ckv, vdd / 2, 0.2 * vdd)
    falling = waveform.edges(time, ckv, vdd / 2, 0.2 * vdd, falling=True)
    return rising[rising > start], falling[falling > start]


def clock_start(time, ckv, vdd, cycles=PROBE_CYCLES):
    """First rising ckv edge from which every period is within STEADY of the tank's.

    The clock must still run at the end of the trace and give at least cycles rising edges from
    that point on.
    """
    period = 1 / FREQUENCY
    rising = waveform.edges(time, ckv, vdd / 2, 0.2 * vdd)
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} rising ckv edges, ckv does not run")
    if time[-1] - rising[-1] > 2 * period:
        raise MeasurementError(f"ckv stops at {rising[-1]:.4e} s, {time[-1]:.4e} s is the end of the trace")
    uneven = np.flatnonzero(np.abs(np.diff(rising) - period) > STEADY * period)
    first = int(uneven[-1]) + 1 if uneven.size else 0
    if rising.size - first < cycles:
        raise MeasurementError(f"ckv runs steadily from {rising[first]:.4e} s with {rising.size - first} rising "
                               f"edges, {cycles} needed")
    return float(rising[first])


def targets(rising, falling, fref_delay, first=FIRST_FREF):
    """Source 50% times that put fref at the retimer on every planned position, and those positions."""
    period = 1 / FREQUENCY
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    if not np.all(np.isfinite(rising)) or not np.all(np.isfinite(falling)) or not np.isfinite(fref_delay):
        raise MeasurementError("a ckv edge or the fref delay is not a number")
    if rising.size < 2 or falling.size == 0 or falling[-1] <= rising[-2]:
        raise MeasurementError(f"{rising.size} rising and {falling.size} falling ckv edges, too few for the high time")
    high = float(np.median([falling[falling > t][0] - t for t in rising[:-1]]))
    offsets = [share * period for share in SPREAD] + NEAR + [high + near for near in NEAR]
    phase = rising[-1]
    sources, planned = [], []
    for n, offset in enumerate(offsets):
        slot = first + n * FREF_PERIOD
        edge = phase + np.ceil((slot - phase) / period) * period
        planned.append(edge + offset)
        sources.append(edge + offset - fref_delay)
    return np.array(sources), np.array(planned)


def buffer_figures(time, ckv, current, vdd, start, stop):
    rising, falling = _clock_edges(time, ckv, vdd, start)
    rising = rising[rising < stop]
    if rising.size < 4:
        raise MeasurementError(f"{rising.size} rising ckv edges after {start} s")
    highs = [falling[falling > t][0] - t for t in rising[:-1]]
    periods = np.diff(rising)
    low = waveform.edges(time, ckv, 0.2 * vdd, 0.1 * vdd)
    high = waveform.edges(time, ckv, 0.8 * vdd, 0.1 * vdd)
    low, high = low[low > start], high[high > start]
    rise = [high[high > t][0] - t for t in low[:-1] if np.any(high > t)]
    if not rise:
        raise MeasurementError(f"ckv never rises from 20% to 80% of vdd after {start} s")
    return {
        "buffer_duty": float(np.mean(np.array(highs) / periods)),
        "buffer_mw": waveform.average_power(time, np.full(time.size, vdd), current, rising[0], rising[-1]),
        "ckv_rise_ps": float(np.median(rise)) * 1e12,
    }


def counter_figures(time, ckv, bits, vdd, start):
    """Slowest bit after a rising ckv edge, and count steps that are not +1.

    A bit has settled once it stays beyond BAND of vdd short of the level that it holds at the next
    rising edge (past 90% of vdd for a one), so a dip on a bit that does not change counts too, and
    an overshoot past the rail does not.
    """
    if len(bits) != BITS:
        raise MeasurementError(f"{len(bits)} counter bits, {BITS} expected")
    rising, falling = _clock_edges(time, ckv, vdd, start)
    if rising.size < 34:
        raise MeasurementError(f"{rising.size} rising ckv edges, a whole count cycle needs 34")
    period = float(np.median(np.diff(rising)))
    settle = 0.0
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (time >= begin) & (time < end)
        for bit in bits:
            high = np.interp(end, time, bit) > vdd / 2
            short = bit[inside] < (1 - BAND) * vdd if high else bit[inside] > BAND * vdd
            away = np.flatnonzero(short)
            if away.size:
                last = min(away[-1] + 1, np.count_nonzero(inside) - 1)
                settle = max(settle, time[inside][last] - begin)
    instants = np.array([falling[falling > t][0] for t in rising[:-1]])
    counts = waveform.read_bus(time, bits, instants, vdd)
    steps = (counts[1:] - counts[:-1]) % 2 ** BITS
    wrong = np.count_nonzero((counts[1:] == UNKNOWN) | (counts[:-1] == UNKNOWN) | (steps != 1))
    return {
        "counter_settle_ps": float(settle) * 1e12,
        "counter_margin_ps": float(period / 2 - settle) * 1e12,
        "counter_errors": int(wrong),
    }


def _allowed(edges, instant):
    """Indices of the edges a sampler may resolve on for an input at instant: the first edge after it,
    and a neighbour that lies within APERTURE of the input."""
    after = int(np.searchsorted(edges, instant, side="right"))
    if after >= edges.size:
        raise MeasurementError(f"no ckv edge after fref at {instant:.6e} s")
    allowed = [after]
    if edges[after] - instant <= APERTURE and after + 1 < edges.size:
        allowed.append(after + 1)
    if after > 0 and instant - edges[after - 1] <= APERTURE:
        allowed.append(after - 1)
    return allowed


def _runts(time, ckr, fref_high, pulses, vdd):
    """ckr pulses that are partial, narrow or missing: the pulses seen at 30% and at 70% of vdd must
    both number exactly as fref's, and none may be under half as wide as fref's narrowest."""
    if len(fref_high) == 0:
        raise MeasurementError("fref never fell at the retimer")
    bad = 0
    for level in (0.3, 0.7):
        up = waveform.edges(time, ckr, level * vdd, 0.05 * vdd)
        down = waveform.edges(time, ckr, level * vdd, 0.05 * vdd, falling=True)
        bad += abs(up.size - pulses)
        widths = [down[down > t][0] - t for t in up if np.any(down > t)]
        bad += sum(1 for width in widths if width < 0.5 * np.min(fref_high))
    return bad


def retimer_figures(time, nodes, vdd, start, stop):
    """Positions where r or f is not the count that the retimer's edges define, or not held.

    r must be the count after the rising edge that ckr marks (ckr rises CKR_CYCLES and a fixed
    delay after that edge), f the count after the rising edge before path B's falling edge. Both
    must hold from just before ckr rises until the next fref edge reaches the retimer, which takes
    in ckr's falling edge where the logic captures them.
    """
    rising, falling = _clock_edges(time, nodes["ckv"], vdd, start)
    period = float(np.median(np.diff(rising)))
    inside = time > start
    time, nodes = time[inside], {name: trace[inside] for name, trace in nodes.items()}
    instants = np.array([falling[falling > t][0] for t in rising[:-1]])
    counts = waveform.read_bus(time, [nodes[n] for n in COUNT], instants, vdd)

    fref = waveform.edges(time, nodes["fref"], vdd / 2, 0.2 * vdd)
    ckr = waveform.edges(time, nodes["ckr"], vdd / 2, 0.2 * vdd)
    fref_fall = waveform.edges(time, nodes["fref"], vdd / 2, 0.2 * vdd, falling=True)
    if fref.size == 0:
        raise MeasurementError("no fref edge reached the retimer")

    errors, delays, distances = 0, [], []
    for n, edge in enumerate(fref):
        after = ckr[ckr > edge]
        later = fref[n + 1] if n + 1 < fref.size else stop
        if after.size == 0 or after[0] > later:
            errors += 1
            continue
        mark = after[0]
        distances.append(min(np.min(np.abs(rising - edge)), np.min(np.abs(falling - edge))))

        # path A edge, CKR_CYCLES before the last rising edge ahead of ckr
        resolved = int(np.searchsorted(rising, mark, side="left")) - 1 - CKR_CYCLES
        delays.append(mark - rising[resolved + CKR_CYCLES])
        good = resolved in _allowed(rising, edge) and resolved < counts.size

        # path B, its falling edge and the count of the rising edge before it
        choices = [int(np.searchsorted(rising, falling[i], side="left")) - 1 for i in _allowed(falling, edge)]

        grid = np.arange(mark - 20e-12, min(later, stop) - 5e-12, 20e-12)
        r = waveform.read_bus(time, [nodes[name] for name in RETIMED], grid, vdd)
        f = waveform.read_bus(time, [nodes[name] for name in FALLING], grid, vdd)
        good = good and counts[resolved] != UNKNOWN and np.all(r == counts[resolved])
        good = good and any(0 <= c < counts.size and counts[c] != UNKNOWN and np.all(f == counts[c]) for c in choices)
        errors += 0 if good else 1

    # ckr before the first fref edge comes from the flops' state at time zero
    after_first = time > fref[0]
    fref_high = [fref_fall[fref_fall > t][0] - t for t in fref if np.any(fref_fall > t)]
    runts = _runts(time[after_first], nodes["ckr"][after_first], fref_high, fref.size, vdd)
    spread = float(max(delays) - min(delays)) if delays else float("nan")
    return {
        "retimer_positions": int(fref.size),
        "retimer_errors": int(errors),
        "ckr_runts": int(runts),
        "ckr_delay_ps": float(np.mean(delays)) * 1e12 if delays else float("nan"),
        "ckr_delay_spread_ps": spread * 1e12,
        "fref_nearest_edge_ps": float(np.min(distances)) * 1e12 if distances else float("nan"),
        "ckv_period_ps": period * 1e12,
    }


def measure():
    """Every clock-path figure at the bench's corner, from two transients."""
    vdd = spice.corner()["vdd"]
    before = os.times()

    # where ckv's edges fall, and the fref buffer's delay
    probe = PROBE_STOP - 1.0e-9
    time, nodes, _ = _simulate(vdd, [probe], PROBE_STOP, "clockpath_phase")
    start = clock_start(time, nodes["ckv"], vdd)
    fref = waveform.edges(time, nodes["fref"], vdd / 2, 0.2 * vdd)
    if fref.size != 1:
        raise MeasurementError(f"{fref.size} fref edges at the retimer in the probe run, 1 expected")
    delay = fref[0] - probe

    # A buffer that starts late pushes every window back by the same amount.
    late = max(0.0, start - SETTLED / 2)
    settled, counted, first = SETTLED + late, COUNTED + late, FIRST_FREF + late
    rising, falling = _clock_edges(time, nodes["ckv"], vdd, counted)

    # fref on every planned position, then one run for all figures
    sources, planned = targets(rising, falling, delay, first)
    stop = first + len(planned) * FREF_PERIOD + 0.5e-9
    time, nodes, current = _simulate(vdd, sources, stop, "clockpath")
    figures = {"ckv_start_ns": start * 1e9}
    figures.update(buffer_figures(time, nodes["ckv"], current, vdd, settled, stop))
    figures.update(counter_figures(time, nodes["ckv"], [nodes[n] for n in COUNT], vdd, counted))
    figures.update(retimer_figures(time, nodes, vdd, settled, stop))
    if figures["retimer_positions"] != len(planned):
        raise MeasurementError(f"{figures['retimer_positions']} fref edges at the retimer, {len(planned)} planned")

    after = os.times()
    figures["clockpath_cpu_s"] = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return figures
