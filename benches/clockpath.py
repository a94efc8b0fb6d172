"""Clock path bench: ckv buffer, counter and retimer with a sine tank and placed fref edges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragvane import clockpath, spice, waveform  # noqa: E402


def main():
    try:
        figures = clockpath.measure()
    except (spice.SimulationError, waveform.MeasurementError, ValueError) as error:
        print(f"clockpath bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
