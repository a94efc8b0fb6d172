"""Loop model runs: parameter files, the Icarus testbench around the logic, and figures read from its traces."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ragvane import tuning

ROOT = Path(__file__).resolve().parent.parent
FREF_HZ = 100e6
TREF_S = 1 / FREF_HZ
PVT_CODES = 128
PVT_MID = 64
STAGES = 56
LOCK_PS = 20.0
SKEW_LIMIT_PS = 250.0
HALF_POWER_DB = 10 * math.log10(0.5)

RTL = ["tdc_decode", "tdc_normalise", "phase_detector", "loop_filter", "bank_encoder", "mode_sequencer",
       "reference_monitor", "lock_detect", "registers", "divider", "kdco_estimate", "ragvane_logic"]
MODELS = ["oscillator_state", "dco", "counter", "retimer", "tdc"]
TRACE_COLUMNS = ["cycle", "mode", "error_ps", "edge_ps", "phe", "period", "shift_ps", "pvt", "acq", "trk", "restarts"]

# TDC delay line against supply, relative to 1.20 V (the project's TDC at tt, from the plan review's DR-26)
TDC_STEP_BY_VDD = ((1.14, 11.37 / 10.17), (1.20, 1.0), (1.26, 9.25 / 10.17))


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Model parameters at one corner. Frequencies in Hz, times in ps."""
    pvt_map_hz: list
    acq_hz: float
    trk_hz: float
    edges_ps: list
    counter_settle_ps: float = 90.0
    ckr_cycles: int = 3
    noise: dict = field(default_factory=dict)
    measured_line: bool = False
    skews_ps: list = None
    levels: list = None
    launch: dict = None

    def __post_init__(self):
        if len(self.pvt_map_hz) != PVT_CODES or not all(math.isfinite(f) and f > 0 for f in self.pvt_map_hz):
            raise ModelError(f"the PVT map needs {PVT_CODES} positive frequencies")
        if len(self.edges_ps) != STAGES or not all(math.isfinite(t) for t in self.edges_ps):
            raise ModelError(f"the TDC needs {STAGES} code edges")
        if self.edges_ps[-1] - self.edges_ps[0] <= 0:
            raise ModelError("the TDC code edges do not rise")
        if self.bad_codes() and not self.measured_line:
            raise ModelError("a TDC code is not positive")
        if not (self.acq_hz > 0 and self.trk_hz > 0):
            raise ModelError("a fine-bank gain is not positive")
        if (self.skews_ps is None) != (self.levels is None):
            raise ModelError("the TDC's skews and stuck levels come together or not at all")
        if self.skews_ps is not None:
            if len(self.skews_ps) != STAGES or len(self.levels) != STAGES:
                raise ModelError(f"the TDC shape needs {STAGES} skews and {STAGES} levels")
            if not all(isinstance(t, (int, float)) and math.isfinite(t) and abs(t) < SKEW_LIMIT_PS
                       for t in self.skews_ps):
                raise ModelError(f"a TDC skew is not a number under {SKEW_LIMIT_PS:.0f} ps")
            if any(level not in (None, 0, 1) or isinstance(level, float) for level in self.levels):
                raise ModelError("a TDC stage level is not None, 0 or 1")
            if self.levels[0] is not None:
                raise ModelError("TDC stage 0 is stuck")
        if self.launch is not None:
            leads, late = self.launch.get("leads_ps", []), self.launch.get("lateness_ps", [])
            if (len(leads) < 2 or len(leads) != len(late) or not all(math.isfinite(x) for x in leads + late)
                    or any(b >= a for a, b in zip(leads, leads[1:])) or leads[-1] < 0
                    or not self.launch.get("period_ps", 0) > 0):
                raise ModelError("the launch table needs falling leads with one lateness each, and its period")

    def bad_codes(self):
        """Codes of the line that are not positive, which the model reads as bubbles."""
        return sum(1 for a, b in zip(self.edges_ps, self.edges_ps[1:]) if b <= a)

    def mean_step_ps(self):
        return (self.edges_ps[-1] - self.edges_ps[0]) / (STAGES - 1)


def pvt_map(bits_hz, bits=7, mid=PVT_MID):
    """Frequency at every PVT code from mid-code and the codes one bit away from it.

    bits_hz[0] is the frequency at mid and bits_hz[1 + b] at mid with bit b flipped. Each bit adds its own
    capacitance, and the tank capacitance goes as 1/f^2, so the bits add up in 1/f^2.
    """
    if len(bits_hz) != bits + 1 or not all(math.isfinite(f) and f > 0 for f in bits_hz):
        raise ModelError(f"a PVT map needs {bits + 1} positive frequencies")
    base = bits_hz[0] ** -2
    moves = [f ** -2 - base for f in bits_hz[1:]]
    found = []
    for code in range(2 ** bits):
        inverse = base + sum(move for bit, move in enumerate(moves) if (code ^ mid) >> bit & 1)
        if inverse <= 0:
            raise ModelError(f"PVT code {code} has no positive capacitance")
        found.append(inverse ** -0.5)
    return found


def tdc_scale(vdd, corner_vdd):
    """TDC delays at vdd against those at the corner's supply."""
    supplies, steps = zip(*TDC_STEP_BY_VDD)
    return float(np.interp(vdd, supplies, steps) / np.interp(corner_vdd, supplies, steps))


def drift_hz(temp, vdd, temperatures, pushing, corner_temp, corner_vdd):
    """Oscillator drift at fixed codes against the corner's own condition.

    temperatures holds three (temp, Hz) points, through which a parabola runs; pushing is in Hz/V.
    """
    if len(temperatures) != 3:
        raise ModelError("the drift needs three temperatures")
    x, y = zip(*sorted(temperatures))
    fit = np.polyfit(x, y, 2)
    return float(np.polyval(fit, temp) - np.polyval(fit, corner_temp) + pushing * (vdd - corner_vdd))


# Files and runs

def write_files(parameters, folder, tag="model"):
    """Write the map and edge files and return the plusargs that load them."""
    folder = Path(folder)
    (folder / f"{tag}_pvt_map.txt").write_text("".join(f"{f:.3f}\n" for f in parameters.pvt_map_hz))
    (folder / f"{tag}_tdc_edges.txt").write_text("".join(f"{t:.4f}\n" for t in parameters.edges_ps))
    args = [f"+dco_pvt_map={folder / f'{tag}_pvt_map.txt'}", f"+tdc_edges={folder / f'{tag}_tdc_edges.txt'}",
            f"+dco_fmid_hz={parameters.pvt_map_hz[PVT_MID]:.3f}", f"+dco_acq_hz={parameters.acq_hz:.3f}",
            f"+dco_trk_hz={parameters.trk_hz:.3f}", f"+counter_settle_ps={parameters.counter_settle_ps:.2f}",
            f"+ckr_cycles={parameters.ckr_cycles}", f"+tdc_step_ps={parameters.mean_step_ps():.4f}"]
    if parameters.measured_line:
        args.append("+tdc_measured=1")
    if parameters.skews_ps is not None:
        shape = folder / f"{tag}_tdc_shape.txt"
        shape.write_text("".join(f"{skew:.4f} {-1 if level is None else int(level)}\n"
                                 for skew, level in zip(parameters.skews_ps, parameters.levels)))
        args.append(f"+tdc_shape={shape}")
    if parameters.launch is not None:
        table = folder / f"{tag}_tdc_launch.txt"
        table.write_text("".join(f"{lead:.3f} {late:.3f}\n" for lead, late in zip(parameters.launch["leads_ps"],
                                                                                 parameters.launch["lateness_ps"])))
        args += [f"+tdc_launch={table}", f"+tdc_launch_period_ps={parameters.launch['period_ps']:.3f}"]
    noise = parameters.noise
    if noise:
        args += [f"+dco_noise_dbc_hz={noise['white_dbc_hz_at_1mhz']:.3f}",
                 f"+dco_flicker_hz={noise['flicker_corner_hz']:.1f}"]
        if noise.get("tdc_rms_ps"):
            args.append(f"+tdc_rms_ps={noise['tdc_rms_ps']:.4f}")
        if noise.get("reference_dbc_hz") is not None:
            args.append(f"+ref_jitter_ps={reference_jitter_ps(noise['reference_dbc_hz']):.6f}")
    return args


def reference_jitter_ps(floor_dbc_hz):
    """rms edge jitter of a reference whose phase noise is a white floor, in ps, over 0 to fref/2."""
    return math.sqrt(10 ** (floor_dbc_hz / 10) * FREF_HZ) / (2 * math.pi * FREF_HZ) * 1e12


def build(folder):
    """Compile tb_loop with the models and the RTL into folder."""
    command = (["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_loop", "-o", str(Path(folder) / "tb_loop.vvp")]
               + [str(ROOT / f"model/{name}.sv") for name in MODELS] + [str(ROOT / "tests/rtl/tb_loop.sv")]
               + [str(ROOT / f"rtl/{name}.sv") for name in RTL])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model testbench did not build: {done.stderr.strip()[:400]}")


@dataclass
class Case:
    name: str
    args: list
    subtrace: bool = False


def run(folder, case):
    """Run one case. Returns (verdict line, trace array, subtrace array or None)."""
    folder = Path(folder)
    trace = folder / f"{case.name}_trace.txt"
    sub = folder / f"{case.name}_sub.txt"
    args = [f"+name={case.name}", f"+trace={trace}"] + ([f"+subtrace={sub}"] if case.subtrace else []) + case.args
    done = subprocess.run(["vvp", "-n", str(folder / "tb_loop.vvp")] + args, capture_output=True, text=True,
                          cwd=ROOT, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{case.name}.log").write_text(log)
    if done.returncode != 0 or "$finish called" not in log:
        raise ModelError(f"{case.name}: the model run did not reach its end (see {case.name}.log)")
    asserts = [line for line in log.splitlines() if line.startswith("ASSERT")]
    if asserts:
        raise ModelError(f"{case.name}: model assertion: {asserts[0]}")
    verdict = [line for line in log.splitlines() if line.startswith(("PASS ", "FAIL "))]
    return "; ".join(verdict), read_trace(trace), (read_subtrace(sub) if case.subtrace else None)


def estimate_errors(folder, name):
    """(tracking, acquisition) error of a case's K_DCO estimate in percent, from its log; inf for a case whose
    estimate never became valid."""
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    found = re.search(rf"(?m)^ESTIMATE {re.escape(name)}: tracking ([-+0-9.]+)% acquisition ([-+0-9.]+)%$",
                      path.read_text())
    if not found:
        return math.inf, math.inf
    return float(found.group(1)), float(found.group(2))


def run_all(folder, cases, workers=2):
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip([case.name for case in cases], pool.map(lambda case: run(folder, case), cases)))


def read_trace(path):
    """Structured array of a trace. A missing, empty or garbled trace fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != TRACE_COLUMNS:
        raise ModelError(f"{path.name} has no trace header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(TRACE_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path.name}: line {number} is garbled")
        rows.append(tuple(values))
    if not rows:
        raise ModelError(f"{path.name} holds no cycle")
    return np.array(rows, dtype=[(name, float) for name in TRACE_COLUMNS])


def read_subtrace(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ModelError(f"{path.name} is garbled") from None
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} is empty or not finite")
    return table


# Figures

def settle_cycle(cycles, errors, modes=None, limit=LOCK_PS, tracking=3):
    """First cycle from which |error| stays within limit (and the mode is tracking) to the end, or None."""
    cycles, errors = np.asarray(cycles), np.asarray(errors, dtype=float)
    if cycles.size == 0 or cycles.size != errors.size:
        raise ModelError("no phase errors to judge settling by")
    good = np.abs(errors) <= limit
    if modes is not None:
        good &= np.asarray(modes) == tracking
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    return int(cycles[bad[-1] + 1]) if bad.size else int(cycles[0])


def tone(samples, frequency, rate):
    """Complex amplitude of one tone in samples, fitted by least squares together with an offset and a slope."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8 or not np.all(np.isfinite(samples)):
        raise ModelError("too few samples for a tone")
    index = np.arange(samples.size)
    angle = 2 * np.pi * frequency * index / rate
    basis = np.column_stack([np.ones(samples.size), index / samples.size, np.cos(angle), np.sin(angle)])
    fit = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return complex(fit[2], -fit[3])


def bandwidth_and_peaking(frequencies, gains):
    """(-3 dB frequency, peaking in dB) from a measured closed-loop transfer, |H| at rising frequencies.

    The -3 dB point is interpolated in log frequency at the first fall through half power after the last
    point above it. Peaking is the largest gain, and 0 where none exceeds 1.
    """
    frequencies, gains = np.asarray(frequencies, dtype=float), np.asarray(gains, dtype=float)
    if frequencies.size < 2 or frequencies.size != gains.size or np.any(np.diff(frequencies) <= 0):
        raise ModelError("a transfer needs rising frequencies with one gain each")
    if np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise ModelError("a transfer gain is not positive")
    decibels = 20 * np.log10(gains)
    above = np.flatnonzero(decibels >= HALF_POWER_DB)
    if above.size == 0 or above[-1] == decibels.size - 1:
        raise ModelError("the measured transfer does not fall through -3 dB inside the tones")
    low = above[-1]
    share = (HALF_POWER_DB - decibels[low]) / (decibels[low + 1] - decibels[low])
    corner = 10 ** (math.log10(frequencies[low]) + share * (math.log10(frequencies[low + 1]) - math.log10(frequencies[low])))
    return float(corner), max(0.0, float(decibels.max()))


def phase_spectrum(samples, rate):
    """(frequencies, one-sided density in ps^2/Hz) of a time-error record, Hann window, linear trend removed."""
    samples = np.asarray(samples, dtype=float).ravel()
    if samples.size < 64 or not np.all(np.isfinite(samples)):
        raise ModelError("a spectrum needs at least 64 finite samples")
    index = np.arange(samples.size)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft(samples * window)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    return np.fft.rfftfreq(samples.size, 1 / rate), density


def integrated_jitter(samples, rate, low=10e3, high=50e6):
    """rms time error in the band [low, high], from a record sampled at rate (each bin counted by its overlap).

    The record must resolve low: its bins must be at most half of low wide.
    """
    frequencies, density = phase_spectrum(samples, rate)
    width = frequencies[1]
    if width > low / 2:
        raise ModelError(f"the record's {width:.0f} Hz bins cannot resolve {low:.0f} Hz")
    if high > rate / 2:
        raise ModelError("the band runs past half the sample rate")
    overlap = np.clip(np.minimum(frequencies + width / 2, high) - np.maximum(frequencies - width / 2, low), 0, None)
    return float(math.sqrt(np.sum(density * overlap)))


def spur_dbc(samples, rate, frequency, carrier_hz):
    """Level of the sideband at frequency offset from the carrier, from a time-error record in ps.

    The record must hold a whole number of the spur's periods, so the tone sits on a bin of the Hann window.
    """
    samples = np.asarray(samples, dtype=float).ravel()
    periods = samples.size * frequency / rate
    if abs(periods - round(periods)) > 1e-6:
        raise ModelError("the record does not hold a whole number of the spur's periods")
    index = np.arange(samples.size)
    samples = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(samples.size)
    amplitude_ps = 2 * abs(np.sum(samples * window * np.exp(-2j * np.pi * frequency * index / rate))) / np.sum(window)
    radians = 2 * math.pi * carrier_hz * amplitude_ps * 1e-12
    return 20 * math.log10(max(radians, 1e-12) / 2)


def largest_gap(model_ps, transistor_ps, judged=10):
    """Largest gap between two per-cycle phase-error trajectories, in percent of the transistor run's initial step.

    Both start at the same cycle. The initial step is the first error's distance from the mean of the last
    judged cycles, as in the loop bench's start error.
    """
    model_ps, transistor_ps = np.asarray(model_ps, dtype=float), np.asarray(transistor_ps, dtype=float)
    if transistor_ps.size < judged + 1 or model_ps.size < transistor_ps.size:
        raise ModelError(f"trajectories of {transistor_ps.size} and {model_ps.size} cycles cannot be compared")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(transistor_ps))):
        raise ModelError("a trajectory holds a value that is not a number")
    step = abs(transistor_ps[0] - transistor_ps[-judged:].mean())
    if step <= 0:
        raise ModelError("the transistor run starts at its lock point, so it has no step to compare")
    return float(100 * np.max(np.abs(model_ps[:transistor_ps.size] - transistor_ps)) / step)


def read_cycles(path):
    """Per-cycle phase error of a loop bench run, from its <run>_cycles.csv."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "cycle,phase_error_ps,logic_phe_cycles":
        raise ModelError(f"{path.name} has no cycles header")
    errors = []
    for number, line in enumerate(lines[1:], 1):
        words = line.split(",")
        try:
            if len(words) != 3 or int(words[0]) != number:
                raise ValueError
            errors.append(float(words[1]))
        except ValueError:
            raise ModelError(f"{path.name}: line {number + 1} is garbled") from None
    if not errors:
        raise ModelError(f"{path.name} holds no cycle")
    return np.array(errors)


def agreement(codes, start_fraction, parameters, transistor_ps, folder, fcw=31, release_ps=5000.0):
    """Largest gap between the model and a transistor loop run, in percent of the run's initial step.

    codes holds the run's preset pvt, acq and trk codes (trk at mid where absent) and, where known, the frequency
    measured at pvt and acq with the tracking bank at mid, which the model's PVT map is moved to meet. start_fraction is the share of a ckv cycle from the first fref edge to the
    next rising ckv edge. transistor_ps is the run's per-cycle phase error (a list, or a <run>_cycles.csv path).
    The model runs from the same codes and phase, with reset released release_ps after time zero, in folder.
    """
    if isinstance(transistor_ps, (str, Path)):
        transistor_ps = read_cycles(transistor_ps)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    if not 0 <= start_fraction < 1:
        raise ModelError(f"start fraction {start_fraction} is not a share of a cycle")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "frequency" in codes:
        at_codes = parameters.pvt_map_hz[codes["pvt"]] + (codes["acq"] - tuning.ACQ_MID) * parameters.acq_hz
        offset = codes["frequency"] - at_codes
        parameters = replace(parameters, pvt_map_hz=[f + offset for f in parameters.pvt_map_hz], noise={})
    else:
        parameters = replace(parameters, noise={})
    build(folder)
    args = write_files(parameters, folder, "agreement")
    trk = codes.get("trk", tuning.TRK_MID)
    frequency = (parameters.pvt_map_hz[codes["pvt"]] + (codes["acq"] - tuning.ACQ_MID) * parameters.acq_hz
                 + (trk - tuning.TRK_MID) * parameters.trk_hz)
    args += [f"+fcw={fcw}", "+preset=1", f"+preset_pvt={codes['pvt']}", f"+preset_acq={codes['acq']}",
             f"+preset_trk={trk}",
             f"+first_edge_ps={start_fraction * 1e12 / frequency:.4f}", f"+release_ps={release_ps:.1f}",
             f"+cycles={transistor_ps.size}", f"+lock_by={transistor_ps.size}"]
    _, trace, _ = run(folder, Case("agreement", args))
    return largest_gap(trace["edge_ps"], transistor_ps)
