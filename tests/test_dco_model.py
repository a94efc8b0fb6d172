"""Tests of the DCO model's device noise (model/dco.sv) and the counter model (model/counter.sv) in Icarus."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ragvane import modelrun

ROOT = Path(__file__).resolve().parent.parent
RATE = 8e8
LEVEL_DBC_HZ = -100.0


def build(folder, top, sources):
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(folder / f"{top}.vvp")]
                          + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / f"{top}.vvp"


@pytest.fixture(scope="module")
def noise_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dco_noise")
    return folder, build(folder, "tb_dco_noise", ["model/oscillator_state.sv", "model/dco.sv",
                                                  "tests/cases/tb_dco_noise.sv"])


def record(bench, name, *args):
    folder, program = bench
    out = folder / f"{name}.txt"
    done = subprocess.run(["vvp", "-n", str(program), f"+out={out}"] + list(args), capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert "DONE errors 0" in done.stdout, done.stdout
    return np.loadtxt(out)


def band_ratio(samples, low, high, carrier_hz):
    """Measured time-error power in [low, high] against white FM of LEVEL_DBC_HZ at 1 MHz, sampled at RATE."""
    frequencies, density = modelrun.phase_spectrum(samples, RATE)
    inside = (frequencies >= low) & (frequencies < high)
    scale = 2 * 10 ** (LEVEL_DBC_HZ / 10) * 1e12 * 1e24 / (2 * math.pi * carrier_hz) ** 2
    white = scale * (math.pi / RATE) ** 2 / np.sin(math.pi * frequencies[inside] / RATE) ** 2
    return float(np.sum(density[inside]) / np.sum(white))


def carrier():
    return 1 / (2 * math.pi * math.sqrt(1e-9 * 1 / (1e-9 * (2 * math.pi * 3.12e9) ** 2)))


def test_white_noise_meets_its_level_at_any_step(noise_bench):
    for step in ("1000", "10000"):
        samples = record(noise_bench, f"white{step}", f"+dco_noise_dbc_hz={LEVEL_DBC_HZ}", f"+dco_noise_step_ps={step}",
                         "+samples=65536")
        assert band_ratio(samples, 20e6, 100e6, carrier()) == pytest.approx(1.0, abs=0.08)


def test_flicker_rises_close_in_and_leaves_the_top_of_the_band(noise_bench):
    white = record(noise_bench, "white", f"+dco_noise_dbc_hz={LEVEL_DBC_HZ}", "+samples=65536")
    flicker = record(noise_bench, "flicker", f"+dco_noise_dbc_hz={LEVEL_DBC_HZ}", "+dco_flicker_hz=3e6",
                     "+samples=65536")
    close = band_ratio(flicker, 100e3, 1e6, carrier()) / band_ratio(white, 100e3, 1e6, carrier())
    assert close > 3.0

    # A flicker kicked into the phase every 10 ns adds a sawtooth of about a tenth of the white level here
    assert band_ratio(flicker, 20e6, 100e6, carrier()) < 1.08


def test_no_noise_without_its_level(noise_bench):
    assert np.max(np.abs(record(noise_bench, "quiet", "+dco_flicker_hz=3e6", "+samples=2048"))) < 1e-6


def expected_toggles():
    """Times of each change of the counter's top bit in tb_counter, from the phase it is given.

    The bit follows the highest block of 16 cycles that the phase has reached, so a jump back does not move it.
    """
    segments = [(0.0, 7000.0, 0.0, 3.2e9), (7000.0, 20000.0, 0.0, 3.52e9), (20000.0, 30000.0, 0.5, 3.52e9),
                (30000.0, 34400.0, 9.0, 3.52e9), (34400.0, 40000.0, -0.5, 3.52e9)]
    found, phase, block = [], 0.0, 0
    for start, stop, jump, frequency in segments:
        phase += jump
        if math.floor(phase / 16) > block:
            found.append(start)
            block = math.floor(phase / 16)
        end = phase + frequency * 1e-12 * (stop - start)
        for multiple in range(block + 1, math.floor(end / 16) + 1):
            found.append(start + (16 * multiple - phase) / (frequency * 1e-12))
        block = max(block, math.floor(end / 16))
        phase = end
    return found


def test_counter_top_follows_frequency_changes_and_phase_jumps_and_never_steps_back(tmp_path):
    program = build(tmp_path, "tb_counter", ["model/oscillator_state.sv", "model/counter.sv", "tests/cases/tb_counter.sv"])
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    toggles = [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("TOP") and
               float(line.split()[2]) > 0]
    levels = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("TOP") and
              float(line.split()[2]) > 0]
    expected = expected_toggles()
    assert len(toggles) == len(expected) == 9
    assert toggles == pytest.approx(expected, abs=0.01)
    assert levels == [1, 0] * 4 + [1]
