"""How late the TDC's first launcher puts the stop edge out when fref arrives just before a rising ckv edge."""

import os
import re

import numpy as np

from ragvane import clockpath, spice, tdcmeas, waveform
from ragvane.waveform import MeasurementError

FREQUENCY = 3.1e9
STAGES = 4

# fref leads on the next rising ckv edge at the TDC's pins, coarse over the cycle and every 4 ps near the edge. The
# first conversion after the operating point left 17 ps later than the same lead did later in the run at slow, so
# a conversion at WARM_UP_PS comes first and is not read.
LEADS_PS = (240, 180) + tuple(range(120, -1, -4))
WARM_UP_PS = 200

# fref's high and least low time. With 0.5 ns low the next launch came 20 ps early at typical.
FREF_HIGH = 0.6e-9
FREF_LOW = 1.0e-9
FIRST_FREF = 3.0e-9
PROBE_STOP = 6.0e-9
STEP = 4e-12

VECTORS = ["ckv", "fref", "xtdc.stop0"]


def front_end(netlist, stages=STAGES):
    """The tdc subcircuit cut after its first stages, as the subcircuit tdc_front with outputs q0 to q(stages-1).

    It keeps the input buffers, the reset pulse, the mode selection, the launchers, the muxes, the head, the
    first stages with their arbiters and the latch enable's driver, so the launchers see their own loads.
    """
    found = re.search(r"(?ims)^\.subckt\s+tdc\s+(.*?)$(.*?)^\.ends\s+tdc\b", netlist)
    if not found:
        raise MeasurementError("the netlist holds no tdc subcircuit")
    ports = found.group(1).split()
    if ports[:6] != ["vdd", "vss", "fref", "ckv", "span", "zero"] or len(ports) < 6 + stages:
        raise MeasurementError(f"the tdc subcircuit's ports are not vdd vss fref ckv span zero q0...: {ports[:8]}")
    lines = found.group(2).strip().splitlines()
    try:
        last = next(index for index, line in enumerate(lines) if line.lower().startswith(f"xarbiter{stages - 1} "))
    except StopIteration:
        raise MeasurementError(f"the tdc subcircuit has no arbiter {stages - 1}") from None
    enable = [line for line in lines[last + 1:] if re.match(r"(?i)x(men|cwen)", line)]
    if len(enable) < 3:
        raise MeasurementError("the tdc subcircuit's latch enable driver was not found")
    head = ".subckt tdc_front " + " ".join(ports[:6 + stages])
    return "\n".join([head] + lines[:last + 1] + enable + [".ends tdc_front"])


def _body(front, vdd, rises, stop):
    half = clockpath.SWING / 2
    count = " ".join(clockpath.COUNT)
    retimed = " ".join(clockpath.RETIMED)
    falling = " ".join(clockpath.FALLING)
    outputs = " ".join(f"tq{index}" for index in range(STAGES))
    loads = "\n".join(f"Xload{name} load{name} {name} vdd 0 sg13g2_inv_1" for name in ["ckr"] + clockpath.RETIMED
                      + clockpath.FALLING)
    loads += "\n" + "\n".join(f"XCq{index} tq{index} 0 cparasitic c=3f\nXlogic{index} logic{index} tq{index} vdd 0 "
                              "sg13g2_buf_1" for index in range(STAGES))
    rest = tdcmeas.rest_cards(stages=STAGES)
    return f"""
{front}

* tank stand-in
Vtankp tank_p 0 sin({clockpath.COMMON} {half} {FREQUENCY} 0 0 0)
Vtankn tank_n 0 sin({clockpath.COMMON} {half} {FREQUENCY} 0 0 180)

* supplies
Vbuffer vbuffer 0 {vdd}
Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}

* ckv with the loop's loads: clk_out pad, counter, retimer and the TDC
Xbuffer tank_p tank_n ckv vbuffer 0 buffer
Xclk_out ckv 0 cparasitic c=50f
Xcounter ckv {count} vdd 0 counter
Xretimer fref ckv {count} ckr {retimed} {falling} vdd 0 retimer
Xtdc vdd_tdc 0 fref ckv 0 0 {outputs} tdc_front
{rest}

* fref through a kit buffer
Vfref fsource 0 pwl({clockpath._pwl(vdd, rises, FREF_HIGH)})
Xfref fref fsource vdd 0 sg13g2_buf_1

* logic inputs
{loads}

* TSPC nodes float at DC, so the operating point needs a shunt on every node
.option method=trap rshunt=1e9
.control
set num_threads=1
tran 1p {stop:.4e} 0 {STEP:.1e}
{spice.wrdata_commands("launch.txt", [f"v({name})" for name in VECTORS])}
.endc
"""


def _simulate(front, vdd, rises, stop, name):
    text = spice.deck(f"* tdc launch {name}", _body(front, vdd, rises, stop), stdcells=True)
    spice.run(text, name)
    folder = spice.corner()["dir"]
    os.replace(os.path.join(folder, "launch.txt"), os.path.join(folder, f"{name}.txt"))
    time, columns = waveform.read_wrdata(os.path.join(folder, f"{name}.txt"), [f"v({n})" for n in VECTORS])
    return time, {n: columns[f"v({n})"] for n in VECTORS}


def plan(rising, fref_delay, leads, first=FIRST_FREF):
    """Source 50% times that put fref at the TDC's pin leads[n] before a rising ckv edge, with at least FREF_LOW
    between a fall and the next rise.

    rising holds steady ckv edges at the pin up to the end of the probe. Later edges follow the tank's period,
    because a period measured from a few edges at this step is off by a few tenths of a picosecond.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2 or not np.all(np.isfinite(rising)) or not np.isfinite(fref_delay):
        raise MeasurementError("too few ckv edges or a fref delay that is not a number to place fref by")
    period = 1 / FREQUENCY
    phase = rising[-1]
    sources, earliest = [], first
    for lead in leads:
        edge = phase + np.ceil((earliest + lead - phase) / period) * period
        sources.append(edge - lead - fref_delay)
        earliest = edge - lead + FREF_HIGH + FREF_LOW
    return np.array(sources)


def lateness(fref, rising, stop, leads_wanted):
    """(leads, delays) for the fref edges: how far before the next rising ckv edge fref lay, and how much later
    than that edge the stop line rose. fref, rising and stop hold the edge times at the pins."""
    fref, rising, stop = (np.asarray(x, dtype=float) for x in (fref, rising, stop))
    if fref.size != len(leads_wanted):
        raise MeasurementError(f"{fref.size} fref edges at the TDC, {len(leads_wanted)} placed")
    leads, delays = [], []
    for n, moment in enumerate(fref):
        after = rising[rising > moment]
        launched = stop[stop > moment]
        later = fref[n + 1] if n + 1 < fref.size else np.inf
        if after.size == 0 or launched.size == 0 or launched[0] > later:
            raise MeasurementError(f"no stop edge after fref at {moment:.4e} s")
        leads.append(after[0] - moment)
        delays.append(launched[0] - after[0])
    return np.array(leads), np.array(delays)


def measure(reference):
    """The first launcher's lateness against fref's lead on a rising ckv edge, at the bench's corner.

    reference is the lead, in seconds, at which the tdc bench takes its normal conversion, so at which the
    TDC's thresholds hold. Returns {'leads_ps', 'lateness_ps', 'period_ps', 'delay_ps'}, leads falling, with the
    stop edge's lateness against its launch at that lead. A lateness of about a period is a launch on the
    following edge. delay_ps is the delay from the ckv pin to the stop line at the reference lead.
    """
    where = spice.corner()
    vdd = where["vdd"]
    with open(where["netlist"]) as stream:
        front = front_end(stream.read())

    # where ckv's edges fall, and the fref buffer's delay
    probe = PROBE_STOP - 1.0e-9
    time, nodes = _simulate(front, vdd, [probe], PROBE_STOP, "launch_probe")
    start = clockpath.clock_start(time, nodes["ckv"], vdd)
    fref = waveform.edges(time, nodes["fref"], vdd / 2, 0.2 * vdd)
    if fref.size != 1:
        raise MeasurementError(f"{fref.size} fref edges at the TDC in the probe run, 1 expected")
    rising = waveform.edges(time, nodes["ckv"], vdd / 2, 0.2 * vdd)
    rising = rising[rising >= start]

    leads = [lead * 1e-12 for lead in (WARM_UP_PS,) + LEADS_PS]
    first = max(FIRST_FREF, start + 1e-9)
    sources = plan(rising, fref[0] - probe, leads, first)
    stop = sources[-1] + FREF_HIGH + FREF_LOW
    time, nodes = _simulate(front, vdd, sources, stop, "launch")
    edges = {name: waveform.edges(time, nodes[name], vdd / 2, 0.2 * vdd) for name in ("fref", "ckv", "xtdc.stop0")}
    found, delays = lateness(edges["fref"], edges["ckv"], edges["xtdc.stop0"], leads)
    return table(found[1:], delays[1:], reference)


def table(leads, delays, reference):
    """measure()'s result from the leads and the delays from each lead's ckv edge to the stop line, in seconds.

    The delay at the reference lead is interpolated between the two measured leads around it, which must lie
    within 30 ps of it and launch on the first edge.
    """
    leads, delays = np.asarray(leads, dtype=float), np.asarray(delays, dtype=float)
    if leads.size < 2 or leads.size != delays.size or not np.all(np.isfinite(delays)) or np.any(np.diff(leads) >= 0):
        raise MeasurementError("a launch table needs falling leads with one finite delay each")
    above, below = leads[leads >= reference], leads[leads < reference]
    if above.size == 0 or below.size == 0 or above[-1] - reference > 30e-12 or reference - below[0] > 30e-12:
        raise MeasurementError(f"no measured leads within 30 ps either side of the reference {reference * 1e12:.1f} ps")
    near = [int(np.flatnonzero(leads == above[-1])[0]), int(np.flatnonzero(leads == below[0])[0])]
    base = float(np.interp(reference, leads[near][::-1], delays[near][::-1]))
    return {"leads_ps": [float(x) * 1e12 for x in leads], "lateness_ps": [float(x - base) * 1e12 for x in delays],
            "period_ps": 1e12 / FREQUENCY, "delay_ps": base * 1e12}


def figures(result, threshold_ps=5.0):
    """Summary of a measure() result: the largest lead at which the stop edge left more than threshold_ps late,
    the largest lead at which it left more than half a period late (on or near the following edge), and the
    largest lateness under half a period."""
    leads, late = np.asarray(result["leads_ps"], dtype=float), np.asarray(result["lateness_ps"], dtype=float)
    if leads.size == 0 or leads.size != late.size or not np.all(np.isfinite(late)):
        raise MeasurementError("a launch table needs one finite lateness for every lead")
    following = late > result["period_ps"] / 2
    pushed = late > threshold_ps
    return {"launch_aperture_ps": float(leads[pushed].max()) if pushed.any() else 0.0,
            "launch_next_edge_ps": float(leads[following].max()) if following.any() else 0.0,
            "launch_late_ps": float(late[~following].max()) if (~following).any() else 0.0}
