"""Loop model bench: blocks measured at the corner, then the logic around the real-number models in Icarus.

Random jitter here is an estimate from the oscillator's device noise injected into the model, never a
measurement of the transistors.
"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import blockfit, launch, modelrun, spice, tdcmeas, waveform  # noqa: E402
from ragvane.modelrun import Case, ModelError  # noqa: E402

FCW = (31, 32)
LOCK_PS = 20.0

# Cold starts: the first rising ckv edge this share of a cycle after the first fref edge, at each FCW. Reference
# phase tones follow in tracking gear 2, one after the other, each read over its record after settling, and the
# closed-loop transfer of each start gives its bandwidth and peaking.
COLD_PHASES = [(index + 0.5) / 32 for index in range(32)]
TONES_FROM = 900
TONES_HZ = (0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.0e6, 3.5e6, 4.5e6, 6.0e6)
TONE_SETTLE = 100
TONE_RECORD = 200
TONE_STEPS = 2.5

# the specification's bandwidth, from which the worst start is the farthest
BANDWIDTH_HZ = 2.0e6

# relock after a 10 us gap, with the reference back at these places, and the integrator away from mid
GAP_AT = 400
GAP_CYCLES = 1000
GAP_AFTER = 600
GAP_RETURNS = (("half_late", {"gap_phase": 0.49}), ("half_early", {"gap_phase": -0.49}),
               ("edge", {"gap_edge_ps": 0.0}), ("edge_3ps", {"gap_edge_ps": 3.0}), ("edge_minus_3ps", {"gap_edge_ps": -3.0}))
INTEGRATOR_LSB = (0.0, 15.0, -15.0)

# jitter: nine alignments of the TDC grid to the lock point, each a long seeded run
ALIGNMENTS = 9
JITTER_SETTLE = 600
JITTER_RECORD = 20480
SUBSAMPLES = 8

# The reference spur is a line from the loop's own pattern, read without device noise, whose floor would
# otherwise fill the spur's bin.
SPUR_RECORD = 2048

# drift ramp: cold and low supply to hot and high supply and back, in lock
RAMP_FROM = 1000
RAMP_CYCLES = 50000
RAMP_HOLD = 300

# DR-18 sizing: acquisition units of this many tracking LSB, and the drift share searched
COARSE_ACQ_LSB = 27
SIZING_SEARCH = (0.02, 1.0)
SIZING_HALVINGS = 5

# The sizing ramps run a leg in 200 us to keep the searches short. Their steady error from the ramp is then
# up to 12 ps at the whole drift, so a hold there is on the safe side.
SIZING_RAMP_CYCLES = 20000

# supply cases, each search halved a fixed number of times
SUPPLY_SHARE = 0.05
STEP_SEARCH_MV = (0.5, 60.0)
SLEW_SEARCH_US = (0.5, 100.0)
HALVINGS = 6
SUPPLY_LOCK = 1000
SUPPLY_AFTER = 600



# Blocks

def parameters(blocks, noise):
    return blockfit.model_parameters(blocks, noise)


# Cases

def tone_windows():
    """(frequency, first cycle of the tone, first and last cycle of its record) of each tone, and the last cycle.

    A record holds two periods of the tone, and at least TONE_RECORD cycles."""
    windows, cycle = [], TONES_FROM
    for frequency in TONES_HZ:
        record = max(TONE_RECORD, math.ceil(2 / (frequency * modelrun.TREF_S)))
        windows.append((frequency, cycle, cycle + TONE_SETTLE, cycle + TONE_SETTLE + record))
        cycle += TONE_SETTLE + record
    return windows, cycle


def write_tones(path):
    windows, end = tone_windows()
    Path(path).write_text("".join(f"{start} {frequency:.1f}\n" for frequency, start, _, _ in windows) + f"{end} 0\n")


def cold_cases(base, amplitude_ps, folder):
    tones = Path(folder) / "tones.txt"
    write_tones(tones)
    end = tone_windows()[1]
    cases = []
    for fcw in FCW:
        for index, share in enumerate(COLD_PHASES):
            edge = share * 1e12 / (fcw * modelrun.FREF_HZ)
            cases.append(Case(f"cold{fcw}_{index:02d}", base + [
                f"+fcw={fcw}", f"+first_edge_ps={edge:.3f}", f"+ref_pm_ps={amplitude_ps:.3f}", f"+tones={tones}",
                f"+cycles={end}", f"+lock_by={end}"]))
    return cases


def relock_cases(base, trk_hz):
    cases = []
    for name, where in GAP_RETURNS:
        for lsb in INTEGRATOR_LSB:
            args = [f"+{key}={value}" for key, value in where.items()]
            if lsb:
                args += ["+step_at=100", f"+step_hz={lsb * trk_hz:.1f}"]
            cycles = GAP_AT + GAP_CYCLES + GAP_AFTER
            cases.append(Case(f"relock_{name}_{lsb:+.0f}", base + args + [
                "+fcw=31", "+preset=1", f"+gap_at={GAP_AT}", f"+gap_cycles={GAP_CYCLES}", f"+cycles={cycles}",
                f"+lock_by={cycles}", f"+relock_by={GAP_AFTER}"]))
    return cases


def alignment_files(parameters, folder):
    """Plusargs for each alignment: the TDC grid scaled so that the period moves by ninths of a step."""
    period_ps = 1e12 / (FCW[0] * modelrun.FREF_HZ)
    steps = period_ps / parameters.mean_step_ps()
    found = []
    for index in range(ALIGNMENTS):
        scale = steps / (steps + (index - ALIGNMENTS // 2) / ALIGNMENTS)
        edges = [t * scale for t in parameters.edges_ps]
        aligned = replace(parameters, edges_ps=edges)
        found.append(modelrun.write_files(aligned, folder, f"align{index}"))
    return found


def spur_cases(files):
    cycles = JITTER_SETTLE + SPUR_RECORD
    return [Case(f"spur{index}", args + ["+fcw=31", "+preset=1", f"+cycles={cycles}", f"+lock_by={cycles}",
                                         f"+subsamples={SUBSAMPLES}"], subtrace=True)
            for index, args in enumerate(files)]


def jitter_cases(files):
    cycles = JITTER_SETTLE + JITTER_RECORD
    return [Case(f"jitter{index}", args + [
        "+fcw=31", "+preset=1", f"+cycles={cycles}", f"+lock_by={cycles}", f"+subsamples={SUBSAMPLES}",
        f"+dco_noise_seed={101 + index}", f"+tdc_noise_seed={201 + index}", f"+ref_seed={301 + index}"], subtrace=True)
        for index, args in enumerate(files)]


def write_schedule(path, points):
    """Schedule file from (cycle, drift Hz, TDC scale) points, one line for every cycle between them."""
    lines = []
    for (c0, d0, s0), (c1, d1, s1) in zip(points, points[1:]):
        for cycle in range(c0, c1):
            share = (cycle - c0) / (c1 - c0)
            lines.append(f"{cycle} {d0 + share * (d1 - d0):.1f} {s0 + share * (s1 - s0):.6f}")
    c, d, s = points[-1]
    lines.append(f"{c} {d:.1f} {s:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def condition(temp, vdd, drift, where):
    return (modelrun.drift_hz(temp, vdd, drift["temperature"].values(), drift["pushing_hz_per_v"], where["temp"],
                              where["vdd"]), modelrun.tdc_scale(vdd, where["vdd"]))


def ramp_case(base, drift, where, folder, name="drift", drift_scale=1.0, extra=(), ramp_cycles=RAMP_CYCLES):
    """Cold and low supply to hot and high supply and back, which spans the widest drift."""
    low, high = where["vdd"] * (1 - SUPPLY_SHARE), where["vdd"] * (1 + SUPPLY_SHARE)
    cold, hot = condition(-40, low, drift, where), condition(125, high, drift, where)
    cold, hot = (cold[0] * drift_scale, cold[1]), (hot[0] * drift_scale, hot[1])
    points = [(1, *cold), (RAMP_FROM, *cold), (RAMP_FROM + ramp_cycles, *hot),
              (RAMP_FROM + ramp_cycles + RAMP_HOLD, *hot), (RAMP_FROM + 2 * ramp_cycles + RAMP_HOLD, *cold)]
    write_schedule(folder / f"{name}_schedule.txt", points)
    cycles = points[-1][0] + RAMP_HOLD
    return Case(name, base + list(extra) + ["+fcw=31", f"+schedule={folder / f'{name}_schedule.txt'}",
                                            f"+cycles={cycles}", f"+lock_by={cycles}"])


def supply_case(base, drift, where, folder, name, millivolts, ramp_cycles):
    """A supply move of millivolts in lock after a cold start, as a step (ramp_cycles 0) or a linear ramp.

    The cold start runs the K_DCO estimate, so a carry into the acquisition bank gives back the measured ratio.
    """
    start = condition(where["temp"], where["vdd"], drift, where)
    end = condition(where["temp"], where["vdd"] + millivolts / 1e3, drift, where)
    points = [(1, *start), (SUPPLY_LOCK, *start)]
    points += [(SUPPLY_LOCK + max(ramp_cycles, 1), *end), (SUPPLY_LOCK + ramp_cycles + SUPPLY_AFTER, *end)]
    write_schedule(folder / f"{name}_schedule.txt", points)
    cycles = points[-1][0]
    return Case(name, base + ["+fcw=31", f"+schedule={folder / f'{name}_schedule.txt'}",
                              f"+cycles={cycles}", f"+lock_by={cycles}"])


# Figures

def worst_after(trace, start):
    inside = trace["cycle"] >= start
    return float(np.max(np.abs(trace["error_ps"][inside])))


def held(results, names, start):
    return all(worst_after(results[name][1], start) <= LOCK_PS and results[name][1]["restarts"][-1] == 0
               for name in names)


def cold_lock_us(results, names):
    """The slowest cold lock among the named cases, read before the tones start."""
    worst = 0.0
    for name in names:
        trace = results[name][1]
        before = trace["cycle"] < TONES_FROM
        settled = modelrun.settle_cycle(trace["cycle"][before], trace["error_ps"][before], trace["mode"][before])
        worst = max(worst, (settled if settled is not None else TONES_FROM) * modelrun.TREF_S * 1e6)
    return worst


def relock_us(results, names):
    worst = 0.0
    back = GAP_AT + GAP_CYCLES
    for name in names:
        trace = results[name][1]
        after = trace["cycle"] >= back
        settled = modelrun.settle_cycle(trace["cycle"][after], trace["error_ps"][after], trace["mode"][after])
        cycles = (settled - back) if settled is not None else GAP_AFTER + 1
        worst = max(worst, cycles * modelrun.TREF_S * 1e6)
    return worst


def transfer(trace, amplitude_ps):
    """|H| at each tone of one cold start, or None where the loop left tracking gear 2 during a record."""
    gains = []
    cycles = trace["cycle"]
    for frequency, start, first, last in tone_windows()[0]:
        inside = (cycles >= first) & (cycles < last)
        if np.count_nonzero(inside) != last - first or np.any(trace["mode"][inside] != 3):
            return None
        reference = amplitude_ps * np.sin(2 * np.pi * frequency * (cycles[inside] - start) * modelrun.TREF_S)
        lag = trace["edge_ps"][inside] + reference
        gains.append(abs(modelrun.tone(lag, frequency, modelrun.FREF_HZ) / modelrun.tone(reference, frequency,
                                                                                         modelrun.FREF_HZ)))
    return gains


def tracking_figures(results, names, amplitude_ps):
    """Bandwidth and peaking of each cold start, and the worst of them: the bandwidth farthest from the
    specification's and the largest peaking. A start whose loop left tracking gear 2 under the tones, or whose
    transfer does not fall through -3 dB inside the tones, counts with a bandwidth of 0 and a peaking of 99 dB."""
    bandwidths, peakings = {}, {}
    for name in names:
        gains = transfer(results[name][1], amplitude_ps)
        try:
            if gains is None:
                raise ModelError("the loop left tracking gear 2 under the tones")
            corner, peaking = modelrun.bandwidth_and_peaking(TONES_HZ, gains)
        except ModelError as error:
            print(f"case {name}: {error}")
            corner, peaking = 0.0, 99.0
        bandwidths[name], peakings[name] = corner, peaking
        print(f"case {name}: bandwidth {corner / 1e6:.3f} MHz, peaking {peaking:.2f} dB")
    worst = max(names, key=lambda name: abs(bandwidths[name] - BANDWIDTH_HZ))
    return {"bandwidth_mhz": bandwidths[worst] / 1e6, "peaking_db": max(peakings.values()),
            "bandwidth_lowest_mhz": min(bandwidths.values()) / 1e6,
            "bandwidth_highest_mhz": max(bandwidths.values()) / 1e6}


def largest(low, high, holds, halvings=HALVINGS):
    """Largest value in [low, high] for which holds() is true, by a fixed number of halvings; 0 if low fails."""
    if not holds(low):
        return 0.0
    if holds(high):
        return high
    for _ in range(halvings):
        middle = (low + high) / 2
        low, high = (middle, high) if holds(middle) else (low, middle)
    return low


def smallest(low, high, holds, halvings=HALVINGS):
    """Smallest value in [low, high] for which holds() is true, halving in ratio; inf if high fails."""
    if not holds(high):
        return math.inf
    if holds(low):
        return low
    for _ in range(halvings):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if holds(middle) else (middle, high)
    return high


def blocks_at_corner():
    """Every block measurement at this corner, with the CPU minutes of each, and the reasons for any missing."""
    blocks, cost = blockfit.measure_blocks()
    missing, noise, drift = [], {}, None
    try:
        began = spice.cpu_minutes()
        noise = blockfit.oscillator_noise(blockfit.start_period())
        cost["noise"] = spice.cpu_minutes() - began
    except blockfit.MissingMeasurement as error:
        missing.append(str(error))
    try:
        began = spice.cpu_minutes()
        drift = blockfit.drift(blocks["dco"]["pvt_bits_hz"][0])
        cost["drift"] = spice.cpu_minutes() - began
    except blockfit.MissingMeasurement as error:
        missing.append(str(error))
    return blocks, noise, drift, cost, missing


def model_figures(blocks, noise, drift, where, folder):
    """Every model case at this corner and the figures read from them."""
    quiet = parameters(blocks, {})
    modelrun.build(folder)
    base = modelrun.write_files(quiet, folder)
    step = quiet.mean_step_ps()
    amplitude = TONE_STEPS * step
    figures = {"model_tdc_step_ps": step, "model_trk_khz": quiet.trk_hz / 1e3, "model_acq_khz": quiet.acq_hz / 1e3,
               "model_fmid_mhz": quiet.pvt_map_hz[modelrun.PVT_MID] / 1e6, "model_ckr_cycles": quiet.ckr_cycles,
               "model_counter_settle_ps": quiet.counter_settle_ps, "model_tdc_bad_codes": quiet.bad_codes(),
               "model_tdc_stages": len(quiet.edges_ps)}
    figures |= launch.figures(blocks["launch"])

    # cold starts with the tones, and relock, on the quiet model
    cold, relock = cold_cases(base, amplitude, folder), relock_cases(base, quiet.trk_hz)
    results = modelrun.run_all(folder, cold + relock)
    # the tones leave the testbench's own lock window on purpose, so only the relock cases show its verdict
    for case in relock:
        print(f"case {case.name}: {results[case.name][0]}")
    figures["cold_lock_us"] = cold_lock_us(results, [case.name for case in cold])
    figures["relock_us"] = relock_us(results, [case.name for case in relock])
    figures |= tracking_figures(results, [case.name for case in cold], amplitude)
    errors = [modelrun.estimate_errors(folder, case.name) for case in cold]
    figures["kdco_trk_error_pct"] = max(abs(trk) for trk, _ in errors)
    figures["kdco_acq_error_pct"] = max(abs(acq) for _, acq in errors)

    # jitter with device noise
    spur, half = [], []
    if noise:
        noisy = parameters(blocks, noise)
        runs = modelrun.run_all(folder, jitter_cases(alignment_files(noisy, folder)))
        rate = modelrun.FREF_HZ * SUBSAMPLES
        jitter, above = [], []
        for name, (verdict, trace, sub) in runs.items():
            record = sub[-JITTER_RECORD:]
            jitter.append(modelrun.integrated_jitter(record, rate))
            above.append(modelrun.integrated_jitter(record, rate, low=20e3))
            print(f"case {name}: {verdict}; {jitter[-1]:.3f} ps rms")
        figures["jitter_ps"] = max(jitter)
        figures["jitter_best_ps"] = min(jitter)
        figures["jitter_from_20khz_ps"] = max(above)

    # reference spur of the quiet model, at the same alignments
    quiet_files = alignment_files(quiet, folder)
    for name, (verdict, trace, sub) in modelrun.run_all(folder, spur_cases(quiet_files)).items():
        record = sub[-SPUR_RECORD:]
        spur.append(modelrun.spur_dbc(record, modelrun.FREF_HZ * SUBSAMPLES, modelrun.FREF_HZ,
                                      FCW[0] * modelrun.FREF_HZ))
        half.append(modelrun.spur_dbc(record, modelrun.FREF_HZ * SUBSAMPLES, modelrun.FREF_HZ / 2,
                                      FCW[0] * modelrun.FREF_HZ))
        print(f"case {name}: reference spur {spur[-1]:.1f} dBc, at half the reference {half[-1]:.1f} dBc")
    figures["spur_dbc"] = max(spur)
    figures["spur_half_dbc"] = max(half)

    # drift ramp and supply cases
    if drift is not None:
        ramp = modelrun.run_all(folder, [ramp_case(base, drift, where, folder)])["drift"]
        print(f"case drift: {ramp[0]}")
        trace = ramp[1]
        ramping = (trace["cycle"] >= RAMP_FROM)
        tracking = ramping & (trace["mode"] == 3)
        figures["drift_phase_error_ps"] = float(np.max(np.abs(trace["error_ps"][ramping])))
        figures["drift_restarts"] = int(trace["restarts"][-1])
        figures["drift_static_shift_ps"] = float(np.max(np.abs(trace["shift_ps"][tracking]))) if tracking.any() else 999.0
        figures["drift_span_mhz"] = abs(condition(-40, where["vdd"] * 0.95, drift, where)[0]
                                        - condition(125, where["vdd"] * 1.05, drift, where)[0]) / 1e6
        figures["drift_acq_lowest"] = int(trace["acq"][ramping].min())
        figures["drift_acq_highest"] = int(trace["acq"][ramping].max())

        count = [0]

        def holds(millivolts, ramp_cycles):
            cases = []
            for sign in (1, -1):
                count[0] += 1
                cases.append(supply_case(base, drift, where, folder, f"supply{count[0]}", sign * millivolts, ramp_cycles))
            found = modelrun.run_all(folder, cases)
            worst = max(worst_after(found[case.name][1], SUPPLY_LOCK) for case in cases)
            print(f"supply {millivolts:.2f} mV over {ramp_cycles} cycles: worst {worst:.1f} ps")
            return held(found, [case.name for case in cases], SUPPLY_LOCK)

        figures["supply_step_mv"] = largest(*STEP_SEARCH_MV, lambda mv: holds(mv, 0))
        full = where["vdd"] * SUPPLY_SHARE * 1e3
        slew = smallest(*SLEW_SEARCH_US, lambda us: holds(full, round(us * 1e-6 / modelrun.TREF_S)))
        figures["supply_slew_held"] = int(math.isfinite(slew))
        if math.isfinite(slew):
            figures["supply_slew_us"] = slew
        else:
            print(f"model bench: no 5% supply ramp up to {SLEW_SEARCH_US[1]} us holds 20 ps, so supply_slew_us is "
                  "not printed", file=sys.stderr)

    return figures


def sizing(blocks, drift, where, folder):
    """DR-18 cases: how much of the drift the loop follows with today's banks and with coarser acquisition units.

    Each search scales the measured drift and finds the largest share that the ramp holds, with no restart and
    the phase error under 20 ps, by a fixed number of halvings.
    """
    quiet = parameters(blocks, {})
    modelrun.build(folder)
    span = abs(condition(-40, where["vdd"] * (1 - SUPPLY_SHARE), drift, where)[0]
               - condition(125, where["vdd"] * (1 + SUPPLY_SHARE), drift, where)[0])
    options = {"today": quiet, "coarse": replace(quiet, acq_hz=COARSE_ACQ_LSB * quiet.trk_hz)}

    def share(name):
        base = modelrun.write_files(options[name], folder, name)

        def holds(scale):
            case = ramp_case(base, drift, where, folder, f"sizing_{name}_{scale:.4f}", scale,
                             ramp_cycles=SIZING_RAMP_CYCLES)
            found = modelrun.run_all(folder, [case], workers=1)
            trace = found[case.name][1]
            worst = worst_after(trace, RAMP_FROM)
            print(f"sizing {name}: drift x{scale:.4f} ({scale * span / 1e6:.1f} MHz), largest error {worst:.1f} ps, "
                  f"{int(trace['restarts'][-1])} restarts, acquisition {int(trace['acq'].min())} to {int(trace['acq'].max())}")
            return held(found, [case.name], RAMP_FROM)

        return largest(SIZING_SEARCH[0], SIZING_SEARCH[1], holds, SIZING_HALVINGS)

    with ThreadPoolExecutor(2) as pool:
        shares = dict(zip(options, pool.map(share, options)))
    return {"sizing_span_mhz": span / 1e6, "sizing_today_share": shares["today"],
            "sizing_coarse_share": shares["coarse"], "sizing_coarse_unit_mhz": options["coarse"].acq_hz / 1e6}


def main(argv):
    where = spice.corner()
    folder = Path(where["dir"])
    blocks, noise, drift, cost, missing = blocks_at_corner()
    (folder / "blocks.json").write_text(json.dumps({"blocks": blocks, "noise": noise, "drift": drift}, indent=1,
                                                   default=float))
    if argv == ["sizing"]:
        if drift is None:
            raise ModelError("the sizing cases need the fixed-code drift at the corner")
        figures = sizing(blocks, drift, where, folder)
    else:
        figures = model_figures(blocks, noise, drift, where, folder)
    figures |= {f"{name}_cpu_minutes": value for name, value in cost.items()}
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A figure that needs a missing measurement is left out, so its row fails as not measured while the rest
    # are judged.
    for reason in missing:
        print(f"model bench: {reason}; its figures are not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, waveform.MeasurementError, tdcmeas.MeasureError, ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
