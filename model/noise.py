#!/usr/bin/env python3
"""Jitter budget by source at one corner: DCO phase noise from the schematic, TDC and reference from the plan."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import gains  # noqa: E402
from ragvane import noise, spice, tuning  # noqa: E402

FREF_HZ = gains.FREF_HZ
FCW = 32
START_HZ = 10e3
STOP_HZ = 50e6
BUDGET_PS = 2.5

# Crystal oscillator: -150 dBc/Hz at 10 kHz falling as 1/f onto a -160 dBc/Hz floor
REFERENCE_FLOOR = 1e-16
REFERENCE_AT_10K = 1e-15

# TDC step at slow in the plan. The tdc bench gives no slow figure yet.
TDC_STEP_S = 11e-12

CODES = {"top": 127, "mid": 64}
GROUPS = ("tail_thermal", "tail_flicker", "pair", "coil", "pvt_pullups", "pvt_switches", "bias")


def tdc_level(step, carrier, fref=FREF_HZ):
    """In-band L(f) of a TDC's quantization, white at the reference rate."""
    return (2 * np.pi * step * carrier) ** 2 / 12 / fref


def reference_noise(frequency, fcw=FCW):
    """The reference's L(f) as it reaches the output, times FCW squared."""
    frequency = np.asarray(frequency, dtype=float)
    own = REFERENCE_FLOOR + (REFERENCE_AT_10K - REFERENCE_FLOOR) * 1e4 / frequency
    return own * fcw ** 2


def loop_gains():
    """alpha and rho of tracking gear 2 as the RTL holds them."""
    _, kdco, target = gains.GEARS[-1]
    alpha, rho = gains.design(target, kdco)
    alpha_int, rho_int = gains.quantise(alpha, rho)
    return alpha_int / gains.ALPHA_SCALE, rho_int / gains.RHO_SCALE, kdco


def loop_shapes(frequency, kdco_scale=1.0):
    """|H|^2 (reference and TDC to the output) and |1 - H|^2 (DCO to the output) at the given offsets."""
    alpha, rho, kdco = loop_gains()
    closed = gains.closed_loop(np.asarray(frequency, dtype=float), alpha, rho, kdco * kdco_scale)
    return np.abs(closed) ** 2, np.abs(1 - closed) ** 2


def jitter_seconds(frequency, level, carrier, start=START_HZ, stop=STOP_HZ):
    return noise.integrated_phase(frequency, level, start, stop) / (2 * np.pi * carrier)


def budget(result, tdc_step=TDC_STEP_S, kdco_scale=1.0):
    """Jitter in seconds rms of each source through the loop.

    The DCO's sources and the reference come from their spectra through the loop's transfer functions. The
    TDC comes from the time-domain loop with the lock point on a code boundary, where PHE reads half a step
    either side and the loop settles into a limit cycle that no device noise in the spectrum would show.
    """
    frequency = np.geomspace(START_HZ, STOP_HZ, 400)
    low, high = loop_shapes(frequency, kdco_scale)
    carrier = FCW * FREF_HZ
    jitter = {name: jitter_seconds(frequency, level * high, carrier) for name, level in result.noise(frequency).items()}
    jitter["reference"] = jitter_seconds(frequency, reference_noise(frequency) * low, carrier)
    jitter["tdc"] = sampled_jitter(time_domain(0.0, carrier, tdc_step, kdco_scale=kdco_scale), carrier)
    linear = jitter_seconds(frequency, np.full(frequency.size, tdc_level(tdc_step, carrier)) * low, carrier)
    together = sampled_jitter(time_domain(sum(result.white.values()), carrier, tdc_step, kdco_scale=kdco_scale),
                              carrier)
    return jitter, {"tdc_linear": linear, "tdc_with_dco_white": together}


def time_domain(white, carrier, tdc_step, cycles=2 ** 17, seed=1, kdco_scale=1.0):
    """Output phase of the tracking loop, one sample a reference cycle, in output cycles.

    The DCO adds white FM of L(f) = white / f^2, and PHE is quantized with the lock point on a code
    boundary, so it reads half a step either side (tdc_step 0 leaves it unquantized).
    """
    alpha, rho, kdco = loop_gains()
    gain = kdco * kdco_scale / FREF_HZ
    random = np.random.default_rng(seed)
    increments = random.normal(0.0, math.sqrt(white / FREF_HZ), cycles)
    step = tdc_step * carrier
    phase = np.zeros(cycles)
    codes = np.zeros(cycles)
    integrator = 0.0
    for n in range(cycles - 1):
        error = -phase[n]
        if step > 0:
            error = step * (math.floor(error / step) + 0.5)
        integrator += rho * error
        codes[n] = alpha * error + integrator
        applied = codes[n - 2] if n >= 2 else 0.0
        phase[n + 1] = phase[n] + gain * applied + increments[n]
    return phase


def sampled_jitter(phase, carrier, start=START_HZ, stop=STOP_HZ, segments=8):
    """rms jitter in seconds from start to stop of phase samples (cycles) at the reference rate."""
    phase = np.asarray(phase, dtype=float)
    length = phase.size // segments
    if length < FREF_HZ / start:
        raise ValueError("the record is too short to resolve the lowest offset")
    window = np.hanning(length)
    power = np.zeros(length // 2 + 1)
    for index in range(segments):
        piece = phase[index * length:(index + 1) * length]
        piece = (piece - piece.mean()) * window
        power += np.abs(np.fft.rfft(piece)) ** 2
    density = 2 * power / segments / (FREF_HZ * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(length, 1 / FREF_HZ)
    inside = (frequency >= start) & (frequency <= stop)
    variance = np.sum(density[inside]) * (frequency[1] - frequency[0])
    return math.sqrt(variance) / carrier


def plot(runs, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.geomspace(1e4, 1e8, 200)
    figure, axes = plt.subplots(1, len(runs), figsize=(9, 3.6), sharey=True, dpi=80)
    for axis, (label, result) in zip(np.atleast_1d(axes), runs.items()):
        levels = result.noise(offsets)
        total = sum(levels.values())
        axis.semilogx(offsets, 10 * np.log10(total), color="0.75", label="total", lw=4)
        for name in GROUPS:
            if name in levels and np.any(levels[name] > 0):
                axis.semilogx(offsets, 10 * np.log10(np.maximum(levels[name], 1e-30)), label=name, lw=1)
        axis.set_title(f"{label} code, {result.frequency / 1e9:.3f} GHz", fontsize=9)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.set_ylim(-170, -50)
        axis.grid(True, which="both", lw=0.3)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("L(f) free running (dBc/Hz)", fontsize=8)
    np.atleast_1d(axes)[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"DCO phase noise by source, {corner} corner, schematic (estimate from device noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", default=str(ROOT / "doc" / "plots" / "noise_slow.png"))
    parser.add_argument("--kicks", type=int, default=24)
    parser.add_argument("--tdc-step-ps", type=float, default=TDC_STEP_S * 1e12)
    args = parser.parse_args(argv)

    where = spice.corner()

    # each measurement runs its kicked and reference transients side by side, so the codes go one at a time
    runs = {label: noise.measure(tuning.Codes(code), ("tank_p", "tail", "a6"), args.kicks, 5e-12, True,
                                 f"noise_{label}")
            for label, code in CODES.items()}

    print(f"corner {where['corner']}: schematic DCO, phase noise and random jitter are estimates from device "
          f"noise and the impulse sensitivity, not simulated jitter")
    figures, record = {}, {}
    for label, result in runs.items():
        summary = result.summary()
        print(f"\n{label} code {CODES[label]}: {result.frequency / 1e9:.4f} GHz, swing {result.swing:.3f} V, "
              f"L(1 MHz) {summary['total_dbc_hz_at_1mhz']:.1f} dBc/Hz (1/f^2 part "
              f"{summary['white_dbc_hz_at_1mhz']:.1f}), 1/f^3 corner {summary['flicker_corner_hz'] / 1e3:.0f} kHz")
        for node, coefficients in result.isf.items():
            grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
            values = noise.isf_values(coefficients, grid)
            print(f"  ISF {node}: rms {np.sqrt(np.mean(values ** 2)):.3e} rad/C, mean {coefficients[0]:.3e} rad/C")
        print("  source         L(1 MHz) dBc/Hz")
        for name, level in result.noise([1e6]).items():
            if level[0] > 0:
                print(f"  {name:14s} {noise.dbc(float(level[0])):14.1f}")

        jitter, checks = budget(result, args.tdc_step_ps * 1e-12)
        total = math.sqrt(sum(value ** 2 for value in jitter.values()))
        print(f"  jitter 10 kHz to 50 MHz through tracking gear 2 at nominal K_DCO, TDC step {args.tdc_step_ps:g} ps "
              f"(random jitter is an estimate from device noise):")
        for name, value in jitter.items():
            flag = "  over a tenth of the budget" if value > BUDGET_PS * 1e-12 / 10 else ""
            print(f"    {name:14s} {value * 1e12:7.3f} ps rms  {100 * (value / total) ** 2:5.1f}% of the variance{flag}")
        print(f"    {'total':14s} {total * 1e12:7.3f} ps rms against {BUDGET_PS} ps")
        figures[f"{label}_l1mhz_dbc_hz"] = summary["total_dbc_hz_at_1mhz"]
        figures[f"{label}_white_l1mhz_dbc_hz"] = summary["white_dbc_hz_at_1mhz"]
        figures[f"{label}_flicker_corner_khz"] = summary["flicker_corner_hz"] / 1e3
        figures[f"{label}_jitter_estimate_ps"] = total * 1e12
        figures.update({f"{label}_{name}_ps": value * 1e12 for name, value in jitter.items()})
        record[label] = {"codes": CODES[label], "frequency_hz": result.frequency, "swing_v": result.swing,
                         "white": result.white, "flicker": result.flicker, "jitter_s": jitter, "checks": checks,
                         "spectra": {name: [list(map(float, values)) for values in spectrum]
                                     for name, spectrum in (result.spectra or {}).items()},
                         "isf": {node: list(values) for node, values in result.isf.items()}}
        print(f"  TDC as white quantization noise instead: {checks['tdc_linear'] * 1e12:.3f} ps; time-domain loop with "
              f"the DCO's white noise and the quantizer together: {checks['tdc_with_dco_white'] * 1e12:.3f} ps")

    (Path(where["dir"]) / "noise_budget.json").write_text(json.dumps(record, indent=1))
    used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))
    figures["cpu_minutes"] = used / 60
    print()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    path = Path(args.plot)
    path.parent.mkdir(parents=True, exist_ok=True)
    plot(runs, path, where["corner"])
    print(f"plot written to {path} ({os.path.getsize(path) / 1e3:.0f} kB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
