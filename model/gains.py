"""Loop gains of the Ragvane filter gears, sized on the closed-loop response."""

import argparse
import math
import sys

import numpy as np

FREF_HZ = 100e6
LATENCY_CYCLES = 2
ZERO_RATIO = 5.0
KDCO_TRACK_HZ = 60e3
KDCO_ACQ_HZ = 2.4e6
KDCO_SPREAD = (0.8, 1.0, 1.2)

# Fixed point of the RTL gains: alpha in sixteenths, rho in 256ths
ALPHA_SCALE = 16
RHO_SCALE = 256

# Gear name, bank gain, target closed-loop -3 dB point
GEARS = (
    ("acquisition", KDCO_ACQ_HZ, 3.0e6),
    ("tracking gear 1", KDCO_TRACK_HZ, 5.0e6),
    ("tracking gear 2", KDCO_TRACK_HZ, 2.0e6),
)

# The -3 dB point is taken at exactly half power
HALF_POWER_DB = 10 * math.log10(0.5)

BANDWIDTH_TARGET_HZ = 2.0e6
BANDWIDTH_TOLERANCE = 0.30
PEAKING_LIMIT_DB = 2.0


def _check_positive(**values):
    for name, value in values.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")


def open_loop(freq_hz, alpha, rho, kdco_hz, fref_hz=FREF_HZ, latency=LATENCY_CYCLES):
    """Open-loop gain L(z) of the phase loop at the given frequencies.

    PHE is in cycles and the filter output in bank LSB. The DCO integrates
    frequency into phase over one reference cycle (z^-1 / (1 - z^-1)), and the
    bank code follows the phase sample after `latency` more cycles.
    """
    _check_positive(kdco_hz=kdco_hz, fref_hz=fref_hz, alpha=alpha)
    if rho < 0 or not math.isfinite(rho):
        raise ValueError(f"rho must be zero or positive, got {rho!r}")
    if latency < 0 or int(latency) != latency:
        raise ValueError(f"latency must be a whole number of cycles, got {latency!r}")
    freq_hz = np.asarray(freq_hz, dtype=float)
    if np.any(freq_hz <= 0) or np.any(freq_hz > fref_hz / 2):
        raise ValueError("frequencies must lie in (0, fref/2]")
    z = np.exp(2j * np.pi * freq_hz / fref_hz)
    filt = alpha + rho / (1 - 1 / z)
    return (kdco_hz / fref_hz) * filt * z ** -(1 + latency) / (1 - 1 / z)


def closed_loop(freq_hz, alpha, rho, kdco_hz, fref_hz=FREF_HZ, latency=LATENCY_CYCLES):
    """Reference-to-output phase transfer L / (1 + L)."""
    loop = open_loop(freq_hz, alpha, rho, kdco_hz, fref_hz, latency)
    return loop / (1 + loop)


def _grid(fref_hz):
    return np.logspace(3, math.log10(fref_hz / 2), 6000)


def bandwidth(alpha, rho, kdco_hz, fref_hz=FREF_HZ, latency=LATENCY_CYCLES):
    """First frequency where |H| falls to -3 dB, refined by bisection."""
    freq = _grid(fref_hz)
    mag = 20 * np.log10(np.abs(closed_loop(freq, alpha, rho, kdco_hz, fref_hz, latency)))
    below = np.nonzero(mag < HALF_POWER_DB)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point below fref/2")
    low, high = freq[below[0] - 1], freq[below[0]]
    for _ in range(60):
        mid = math.sqrt(low * high)
        value = 20 * np.log10(abs(closed_loop(mid, alpha, rho, kdco_hz, fref_hz, latency)))
        if value < HALF_POWER_DB:
            high = mid
        else:
            low = mid
    return math.sqrt(low * high)


def peaking(alpha, rho, kdco_hz, fref_hz=FREF_HZ, latency=LATENCY_CYCLES):
    """Largest closed-loop gain in dB up to fref/2 (0 when none)."""
    freq = _grid(fref_hz)
    mag = 20 * np.log10(np.abs(closed_loop(freq, alpha, rho, kdco_hz, fref_hz, latency)))
    return max(0.0, float(mag.max()))


def rho_for(alpha, kdco_hz, fref_hz=FREF_HZ, ratio=ZERO_RATIO):
    """Integral gain that puts the PI zero at 1/ratio of the type-I crossover."""
    _check_positive(alpha=alpha, kdco_hz=kdco_hz, fref_hz=fref_hz, ratio=ratio)
    return alpha * alpha * kdco_hz / (ratio * fref_hz)


def design(target_hz, kdco_hz, fref_hz=FREF_HZ, latency=LATENCY_CYCLES, ratio=ZERO_RATIO):
    """alpha and rho that give the target -3 dB point, zero at 1/ratio of crossover."""
    _check_positive(target_hz=target_hz, kdco_hz=kdco_hz, fref_hz=fref_hz, ratio=ratio)
    low, high = 1e-3, 1e5
    for _ in range(80):
        alpha = math.sqrt(low * high)
        try:
            found = bandwidth(alpha, rho_for(alpha, kdco_hz, fref_hz, ratio), kdco_hz, fref_hz, latency)
        except ValueError:
            found = math.inf
        if found < target_hz:
            low = alpha
        else:
            high = alpha
    alpha = math.sqrt(low * high)
    return alpha, rho_for(alpha, kdco_hz, fref_hz, ratio)


def quantise(alpha, rho):
    """Integer gains as the RTL holds them."""
    return round(alpha * ALPHA_SCALE), round(rho * RHO_SCALE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kdco-hz", type=float, default=KDCO_TRACK_HZ,
                        help="nominal tracking-bank gain in Hz per LSB")
    args = parser.parse_args(argv)
    _check_positive(kdco_hz=args.kdco_hz)
    scale = args.kdco_hz / KDCO_TRACK_HZ

    failed = False
    print(f"reference {FREF_HZ / 1e6:g} MHz, latency {LATENCY_CYCLES} cycles, "
          f"zero at 1/{ZERO_RATIO:g} of the type-I crossover")
    for name, kdco_nominal, target in GEARS:
        kdco = kdco_nominal * scale
        alpha, rho = design(target, kdco)
        alpha_int, rho_int = quantise(alpha, rho)
        alpha_q, rho_q = alpha_int / ALPHA_SCALE, rho_int / RHO_SCALE
        print(f"\n{name}: K_DCO {kdco / 1e3:g} kHz/LSB, target {target / 1e6:g} MHz")
        print(f"  alpha = {alpha:.2f}  rho = {rho:.4f}")
        print(f"  fixed point: ALPHA = {alpha_int} (alpha {alpha_q:.4f}), "
              f"RHO = {rho_int} (rho {rho_q:.4f})")
        print("  K_DCO/nominal  bandwidth_MHz  peaking_dB  (fixed-point gains)")
        for factor in KDCO_SPREAD:
            bw = bandwidth(alpha_q, rho_q, kdco * factor)
            pk = peaking(alpha_q, rho_q, kdco * factor)
            print(f"  {factor:13.1f}  {bw / 1e6:13.3f}  {pk:10.2f}")
        if name == "tracking gear 2":
            bw = bandwidth(alpha_q, rho_q, kdco)
            pk = peaking(alpha_q, rho_q, kdco)
            if abs(bw - BANDWIDTH_TARGET_HZ) > BANDWIDTH_TOLERANCE * BANDWIDTH_TARGET_HZ:
                print(f"FAIL: bandwidth {bw / 1e6:.3f} MHz outside 2.0 MHz +-30%")
                failed = True
            if pk >= PEAKING_LIMIT_DB:
                print(f"FAIL: peaking {pk:.2f} dB not under {PEAKING_LIMIT_DB} dB")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"gains: {error}", file=sys.stderr)
        sys.exit(2)
