"""DCO bench: coverage, PVT code overlap, swing, core current, fine-bank gains, supply pushing and drift."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import spice, tuning, waveform  # noqa: E402

# PVT codes whose frequency is pinned by transients, at both fine-bank ends
PINS = (0, 32, 64, 96, 127)



def main():
    where = spice.corner()
    codes = range(2 ** tuning.PVT_BITS)

    # small-signal capacitance at every PVT code
    capacitance = tuning.capacitances([tuning.Codes(code) for code in codes])

    # transients, longest decks first so that the two workers finish together
    step = where["vdd"] * tuning.SUPPLY_STEP
    conditions = {"dco_supply_low": {"vdd": where["vdd"] - step}, "dco_supply_high": {"vdd": where["vdd"] + step}}
    conditions |= {f"dco_drift_{name}": value for name, value in tuning.drift_conditions().items()}
    schedules = {"dco_gain": tuning.gain_schedule(tuning.PVT_MID)}
    schedules |= {f"dco_pin{code}": [tuning.fine_codes(code, "large"), tuning.fine_codes(code, "small")]
                  for code in PINS}
    schedules |= {name: [tuning.Codes(tuning.PVT_MID)] for name in conditions}
    found = tuning.measure_all(schedules, 20, conditions)

    pinned = {end: {code: found[f"dco_pin{code}"][index].frequency for code in PINS}
              for index, end in enumerate(tuning.ENDS)}
    result = tuning.fit(capacitance, pinned)
    low = result.frequency("large", capacitance)
    high = result.frequency("small", capacitance)

    own = [window for code in PINS for window in found[f"dco_pin{code}"]] + found["dco_gain"]
    acq, trk = tuning.gains(found["dco_gain"])
    supply = {"low": found["dco_supply_low"][0], "high": found["dco_supply_high"][0]}
    drift = {name: found[f"dco_drift_{name}"][0].frequency for name in tuning.drift_conditions()}

    figures = {
        "fmin_ghz": pinned["large"][PINS[0]] / 1e9,
        "fmax_ghz": pinned["small"][PINS[-1]] / 1e9,
        "overlap_mhz": tuning.overlap(low, high) / 1e6,
        "fit_error_mhz": tuning.fit_error(result, capacitance, pinned) / 1e6,
        "holdout_error_mhz": tuning.holdout_error(capacitance, pinned) / 1e6,
        "swing_min_v": min(window.swing for window in own),
        "swing_max_v": max(window.swing for window in own),
        "core_current_ma": float(np.mean([window.tail for window in own])) * 1e3,
        "acq_mhz_per_unit": acq / 1e6,
        "trk_khz_per_unit": trk / 1e3,
        "pvt_lsb_mhz": (pinned["large"][PINS[-1]] - pinned["large"][PINS[0]]) / (PINS[-1] - PINS[0]) / 1e6,
        "pushing_mhz_per_v": tuning.pushing(supply, step) / 1e6,
    }
    figures |= {f"drift_{name}_mhz": (drift[name] - drift["room"]) / 1e6 for name in ("cold", "hot", "low", "high")}
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
