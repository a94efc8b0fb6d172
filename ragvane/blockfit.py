"""Block measurements that the loop model takes from other benches, at the calling bench's corner."""

import importlib
import importlib.util
import math
import types
from pathlib import Path

from ragvane import clockpath, launch, modelrun, spice, tuning, waveform

TDC_BENCH = spice.ROOT / "benches/tdc.py"


class MissingMeasurement(RuntimeError):
    pass


def dco(minutes=20):
    """Oscillator at the corner: PVT bit frequencies for a code map, and the fine-bank gains at mid-code.

    The PVT map is built from code 64 and the seven codes that differ from it in one bit, so eight windows give
    all 128 codes with each bit's own weight (see pvt_map in ragvane/modelrun.py).
    """
    mid = tuning.PVT_MID
    single = [tuning.Codes(mid)] + [tuning.Codes(mid ^ (1 << bit)) for bit in range(tuning.PVT_BITS)]
    found = tuning.measure_all({"model_pvt": single, "model_gain": tuning.gain_schedule(mid)}, minutes)
    acq, trk = tuning.gains(found["model_gain"])
    return {"pvt_bits_hz": [window.frequency for window in found["model_pvt"]],
            "acq_hz": acq, "trk_hz": trk, "swing": found["model_pvt"][0].swing}


def _tdc_bench():
    spec = importlib.util.spec_from_file_location("ragvane_tdc_bench", TDC_BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def tdc():
    """The TDC at the corner as the tdc bench measures it: {'thresholds': seconds of fref-to-ckv delay, stage 0
    first, 'zero_delay' and 'span_offset': the delays at which the zero and span conversions read, the span's
    against one ckv period}. Every stage must have a threshold above the one before."""
    return _tdc_bench().measure()


def launch_table():
    """The first launcher's lateness near a ckv edge (ragvane/launch.py), against its launch at the lead of the tdc
    bench's normal conversion, where the thresholds are measured."""
    bench = _tdc_bench()
    fraction = dict((mode, share) for mode, share in bench.CONVERSIONS)["normal"]
    return launch.measure(fraction * bench.PERIOD)


def clock_path():
    """Counter settling, ckr delay after its ckv edge and the retimer's figures (clock-path runs)."""
    return clockpath.measure()


def _noise_module():
    try:
        return importlib.import_module("ragvane.noise")
    except ModuleNotFoundError:
        raise MissingMeasurement("ragvane/noise.py is missing, so the oscillator's device noise is unknown") from None


def start_period():
    """The noise run's start period, read from the first window of dco()'s PVT run, or None.

    That window is the noise deck's circuit at the same codes and step from the same start, so its first
    cycles give the same period as the noise run's own short transient. None where the steps or leads differ.
    """
    noise = _noise_module()
    if getattr(noise, "OSCILLATOR_STEP", None) != tuning.MAX_STEP or getattr(noise, "LEAD", None) != tuning.LEAD:
        return None
    time, columns = waveform.read_wrdata(Path(spice.corner()["dir"]) / "model_pvt.txt", tuning.VECTORS)
    return noise.start_period(time, columns["v(tank_p)"], columns["v(tank_n)"])


def oscillator_noise(period=None):
    """The DCO's device noise at the corner: white_dbc_hz_at_1mhz and flicker_corner_hz at least.

    period is the start period from start_period(), where known.
    """
    noise = _noise_module()
    function = getattr(noise, "oscillator_noise", None)
    if function is None:
        raise MissingMeasurement("ragvane.noise has no oscillator_noise()")
    found = function() if period is None else function(period=period)
    for key in ("white_dbc_hz_at_1mhz", "flicker_corner_hz"):
        if key not in found:
            raise MissingMeasurement(f"oscillator_noise() gave no {key}")
    return found


def own_condition(condition, where):
    """True where a drift condition is the corner's own temperature, supply and coil Q."""
    return all(abs(condition[key] - where[key]) <= 1e-9 * max(1.0, abs(where[key])) for key in ("temp", "vdd", "coil_q"))


def drift(corner_mid_hz=None):
    """Fixed-code drift at the corner's process: {'cold', 'room', 'hot': (temp, Hz)} and pushing in Hz/V.

    Temperatures follow the coil's Q as the corners do. Missing on a tree without the fixed-code drift runs.
    corner_mid_hz is the frequency at mid-code that dco() measured in the first window of its PVT run. That
    window is the drift deck at the corner's own condition (as room is at typical), so the condition that
    matches it takes this frequency and is not run again.
    """
    function = getattr(tuning, "drift", None)
    pushing = getattr(tuning, "pushing", None)
    if function is None or pushing is None:
        raise MissingMeasurement("ragvane.tuning has no fixed-code drift function (drift and pushing)")
    conditions = tuning.drift_conditions()
    where = spice.corner() if corner_mid_hz is not None else None
    own = [name for name, condition in conditions.items() if where is not None and own_condition(condition, where)]
    if own:
        runs = {f"drift_{name}": condition for name, condition in conditions.items() if name not in own}
        measured = tuning.measure_all({name: [tuning.Codes(tuning.PVT_MID)] for name in runs}, 20, runs)
        found = {name.removeprefix("drift_"): windows[0] for name, windows in measured.items()}
        found |= {name: types.SimpleNamespace(frequency=corner_mid_hz) for name in own}
    else:
        found = function()
    step = tuning.NOMINAL_VDD * tuning.SUPPLY_STEP
    return {"temperature": {name: (conditions[name]["temp"], found[name].frequency) for name in ("cold", "room", "hot")},
            "pushing_hz_per_v": pushing(found, step)}


def measure_blocks():
    """({'clock', 'dco', 'tdc', 'launch'}: measurements, {name: CPU minutes}) at the calling bench's corner."""
    blocks, cost = {}, {}
    for name, function in (("clock", clock_path), ("dco", dco), ("tdc", tdc), ("launch", launch_table)):
        began = spice.cpu_minutes()
        blocks[name] = function()
        cost[name] = spice.cpu_minutes() - began
    return blocks, cost


def model_parameters(blocks, noise=None):
    """modelrun.Parameters from measure_blocks(), with the oscillator noise where given."""
    clock = blocks["clock"]
    ckr_cycles = clockpath.CKR_CYCLES + math.ceil(clock["ckr_delay_ps"] / clock["ckv_period_ps"])
    return modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(blocks["dco"]["pvt_bits_hz"]),
                               acq_hz=blocks["dco"]["acq_hz"], trk_hz=blocks["dco"]["trk_hz"],
                               edges_ps=[t * 1e12 for t in blocks["tdc"]["thresholds"]],
                               counter_settle_ps=clock["counter_settle_ps"], ckr_cycles=ckr_cycles,
                               noise=noise or {}, launch=blocks.get("launch"))
