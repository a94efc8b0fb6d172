"""Tests of the phase-noise measurements in ragvane/noise.py and the budget in model/noise.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ragvane import noise
from ragvane.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise as budget  # noqa: E402

F0 = 3.2e9
CHARGE = 50e-15
# a0, a1, b1, a2, b2 in rad/C: a mean, a fundamental and a second harmonic
TRUE_ISF = np.array([4e10, 2.0e11, -6e10, 0.0, 5e10])


def synthetic_run(kicks, charges, isf=TRUE_ISF, drift=0.0, recovery=0.3, settle_time=0.2e-9, stop=None, step=0.05e-12):
    """Zero crossings of a sine whose phase steps by g(phi) q at each kick.

    Part of each step (recovery) arrives with a time constant, as amplitude recovery does, and drift is a
    slow frequency creep in Hz per second that the kicked and the reference run share.
    """
    stop = stop or kicks[-1] + 1.5e-9
    time = np.arange(0, stop, step)
    theta = 2 * np.pi * (F0 * time + drift * time ** 2 / 2)
    for kick, charge in zip(kicks, charges):
        now = np.searchsorted(time, kick)
        jump = noise.isf_values(isf, theta[now] % (2 * np.pi)) * charge
        after = time >= kick
        shape = 1 - recovery * np.exp(-(time[after] - kick) / settle_time)
        theta[after] += jump * shape
    reference = 2 * np.pi * (F0 * time + drift * time ** 2 / 2)
    count = int(theta[-1] // np.pi)
    levels = np.pi * np.arange(1, count)
    kicked = np.interp(levels, theta, time)
    base = np.interp(levels[levels < reference[-1]], reference, time)
    rising = kicked[1::2]
    return kicked, base, rising


def schedule(count=24):
    kicks = noise.kick_times(count, period=1 / F0)
    charges = CHARGE * np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return kicks, charges


# ISF from kicks

def test_isf_from_kicks_recovers_a_known_sensitivity_with_a_reference():
    kicks, charges = schedule()
    kicked, base, rising = synthetic_run(kicks, charges, drift=2e14)
    fitted, _, _ = noise.isf_from_kicks(kicked, rising, kicks, charges, F0, reference=base)
    assert fitted[:5] == pytest.approx(TRUE_ISF, abs=2e9)
    assert np.all(np.abs(fitted[5:]) < 2e9)


def test_isf_from_kicks_without_a_reference_fits_the_drift():
    kicks, charges = schedule()
    kicked, _, rising = synthetic_run(kicks, charges, drift=2e14)
    fitted, _, _ = noise.isf_from_kicks(kicked, rising, kicks, charges, F0)
    assert fitted[:5] == pytest.approx(TRUE_ISF, abs=4e9)
    assert np.all(np.abs(fitted[5:]) < 4e9)


def test_isf_changes_sign_with_the_charge():
    kicks, charges = schedule()
    kicked, base, rising = synthetic_run(kicks, charges)
    fitted, _, _ = noise.isf_from_kicks(kicked, rising, kicks, -charges, F0, reference=base)
    assert fitted[:5] == pytest.approx(-TRUE_ISF, abs=2e9)


def test_kick_phases_follow_the_kick_within_the_cycle():
    rising = np.arange(20) / F0
    kicks = np.array([5.25, 9.5, 12.75]) / F0
    assert noise.kick_phases(rising, kicks) == pytest.approx([np.pi / 2, np.pi, 1.5 * np.pi], abs=1e-6)


def test_kick_steps_refuse_crowded_kicks_and_short_runs():
    kicks, charges = schedule(4)
    kicked, base, _ = synthetic_run(kicks, charges)
    with pytest.raises(MeasurementError):
        noise.kick_steps(kicked, np.array([kicks[0], kicks[0] + 0.1e-9]), settle=0.9e-9, reference=base)
    with pytest.raises(MeasurementError):
        noise.kick_steps(kicked[:5], kicks, reference=base[:5])
    with pytest.raises(MeasurementError):
        noise.kick_steps(kicked[kicked < kicks[-1] + 0.5e-9], kicks, reference=base)


def test_fit_isf_refuses_a_gap_and_garbled_values():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(MeasurementError):
        noise.fit_isf(phases, np.ones(24))
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    values = np.ones(24)
    values[3] = np.nan
    with pytest.raises(MeasurementError):
        noise.fit_isf(phases, values)
    with pytest.raises(MeasurementError):
        noise.fit_isf(phases[:8], np.ones(8))


def test_crossings_alternate_and_reject_a_flat_trace():
    time = np.linspace(0, 10e-9, 20001)
    half = 0.5 * np.sin(2 * np.pi * F0 * time)
    times, flags = noise.crossings(time, 0.7 + half, 0.7 - half)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 1 / (2 * F0)), rel=1e-3)
    assert flags[np.argmin(np.abs(times - 1 / F0))]
    with pytest.raises(MeasurementError):
        noise.crossings(time, np.full_like(time, 0.7), np.full_like(time, 0.7))


# Phase noise from sensitivity and device noise

def test_white_coefficient_of_a_sinusoidal_isf_matches_the_closed_form():
    points = 64
    phase = 2 * np.pi * np.arange(points) / points
    q_max, density = 2e-12, 1e-22
    modulated = np.cos(phase) / q_max * math.sqrt(density)

    # L = Gamma_rms^2 S / (2 q_max^2 w^2) with Gamma_rms^2 = 1/2
    expected = 0.5 * density / (2 * q_max ** 2 * (2 * np.pi) ** 2)
    assert noise.white_coefficient(modulated) == pytest.approx(expected, rel=1e-9)
    assert noise.flicker_coefficient(modulated) == pytest.approx(0, abs=expected * 1e-9)


def test_flicker_coefficient_takes_only_the_mean():
    points = 32
    phase = 2 * np.pi * np.arange(points) / points
    modulated = 3.0 + 5.0 * np.cos(phase)
    assert noise.flicker_coefficient(modulated) == pytest.approx(9.0 / (8 * np.pi ** 2))
    weights = (noise.harmonic_numbers(points) > 0).astype(float)
    assert noise.white_coefficient(modulated, weights) == pytest.approx(12.5 / (8 * np.pi ** 2))


def test_white_coefficient_refuses_garbled_weights():
    with pytest.raises(MeasurementError):
        noise.white_coefficient(np.ones(8), np.ones(7))
    with pytest.raises(MeasurementError):
        noise.white_coefficient(np.ones(8), -np.ones(8))
    with pytest.raises(MeasurementError):
        noise.white_coefficient(np.array([1.0, np.nan, 1.0, 1.0]))


def test_integration_of_a_flat_decade():
    frequency = np.array([1e6, 10e6])
    level = np.full(2, 1e-10)
    phase = noise.integrated_phase(frequency, level, 1e6, 10e6)
    assert phase == pytest.approx(math.sqrt(2 * 1e-10 * 9e6), rel=1e-3)
    assert noise.integrated_phase(frequency[::-1], level, 1e6, 10e6) == pytest.approx(phase)


def test_integration_of_a_falling_slope():
    frequency = np.geomspace(1e4, 1e8, 9)
    level = 1e2 / frequency ** 2
    expected = math.sqrt(2 * 1e2 * (1 / 1e4 - 1 / 5e7))
    assert noise.integrated_phase(frequency, level, 1e4, 5e7) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_garbled_input():
    frequency = np.array([1e6, 1e7])
    with pytest.raises(MeasurementError):
        noise.integrated_phase(frequency, np.array([1e-10, np.nan]), 1e6, 1e7)
    with pytest.raises(MeasurementError):
        noise.integrated_phase(frequency, np.array([1e-10]), 1e6, 1e7)
    with pytest.raises(MeasurementError):
        noise.integrated_phase(frequency, np.array([1e-10, 1e-10]), 1e5, 1e7)
    with pytest.raises(MeasurementError):
        noise.integrated_phase(np.array([1e6, 1e6]), np.array([1e-10, 1e-10]), 1e6, 1e6)


@pytest.mark.parametrize("corner", [3e5, 2e6])
def test_flicker_corner_in_both_orders(corner):
    frequency = np.geomspace(1e4, 1e8, 17)
    level = 1e3 / frequency ** 2 * (1 + corner / frequency)
    assert noise.flicker_corner(frequency, level) == pytest.approx(corner, rel=1e-6)
    assert noise.flicker_corner(frequency[::-1], level[::-1]) == pytest.approx(corner, rel=1e-6)


def test_flicker_corner_tells_two_unequal_sources_apart():
    frequency = np.geomspace(1e4, 1e8, 17)
    low = 1e3 / frequency ** 2 * (1 + 1e5 / frequency)
    high = 1e3 / frequency ** 2 * (1 + 1e6 / frequency)
    assert noise.flicker_corner(frequency, low) == pytest.approx(1e5, rel=1e-6)
    assert noise.flicker_corner(frequency, high) == pytest.approx(1e6, rel=1e-6)


def test_flicker_corner_refuses_garbled_input():
    frequency = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(frequency, np.zeros(5))
    with pytest.raises(MeasurementError):
        noise.flicker_corner(frequency[:2], np.ones(2))
    with pytest.raises(MeasurementError):
        noise.flicker_corner(frequency, 1 / frequency ** 3)
    with pytest.raises(MeasurementError):
        noise.flicker_corner(np.array([1e4, 1e4, 1e5]), np.ones(3))


# .noise readings

TABLE = """
                               Noise Spectral Density Curves  Tue Dec 22 04:17:17  2026
--------------------------------------------------------------------------------
Index   frequency       onoise_spectrum
--------------------------------------------------------------------------------
0	1.000000e+03	{low:e}
1	1.000000e+09	{high:e}
"""


def test_white_and_flicker_from_a_noise_table():
    white, flicker = 1e-21, 3e-15
    log = TABLE.format(low=math.sqrt(white + flicker / 1e3), high=math.sqrt(white + flicker / 1e9))
    (frequency, density), = noise.parse_spectra(log, 1)
    assert noise.white_and_flicker(frequency, density) == pytest.approx((white, flicker), rel=1e-5)


def test_parse_spectra_refuses_a_missing_table_and_garbled_rows():
    log = TABLE.format(low=1e-9, high=1e-10)
    with pytest.raises(MeasurementError):
        noise.parse_spectra(log, 2)
    with pytest.raises(MeasurementError):
        noise.parse_spectra(log.replace("1.000000e+09\t", "garbled "), 1)
    with pytest.raises(MeasurementError):
        noise.parse_spectra("no noise analysis ran", 1)


NETLIST = """* cells
.subckt dco_core tank_p tank_n vbn vdd vss
XMt tail vbn vss vss sg13_lv_nmos w=320u l=0.26u
+ ng=40
.ends dco_core
.subckt other a b
XMt a b a a sg13_lv_pmos w=1u l=1u
.ends other
"""


def test_instance_line_joins_continuations_and_keeps_to_its_subcircuit():
    line = noise.instance_line(NETLIST, "dco_core", "XMt")
    assert line.endswith("ng=40") and "sg13_lv_nmos" in line
    assert "pmos" in noise.instance_line(NETLIST, "other", "xmt")
    with pytest.raises(MeasurementError):
        noise.instance_line(NETLIST, "dco_core", "XMn1")


def test_coil_constants_match_the_coil_netlist():
    text = (ROOT / "spice" / "coil.spice").read_text()
    assert "L1 p mid 1.0n" in text
    assert "6.2832 * 3.15e9 * 1.0e-9 / coil_q" in text
    assert "Rp subp vss 500" in text and "Cp p subp 20f" in text


# Budget

def test_tdc_quantization_level():
    # 11 ps at 3.2 GHz and 100 MHz: (2 pi 0.0352)^2 / 12 / 1e8
    level = budget.tdc_level(11e-12, 3.2e9)
    assert 10 * math.log10(level) == pytest.approx(-103.90, abs=0.02)


def test_reference_noise_points():
    assert 10 * math.log10(budget.reference_noise(np.array([1e4]))[0]) == pytest.approx(-150 + 30.10, abs=0.01)
    assert 10 * math.log10(budget.reference_noise(np.array([1e9]))[0]) == pytest.approx(-160 + 30.10, abs=0.01)


def test_jitter_of_flat_noise_through_no_loop():
    frequency = np.geomspace(1e4, 5e7, 50)
    level = np.full(frequency.size, 1e-12)
    jitter = budget.jitter_seconds(frequency, level, 3.2e9)
    assert jitter == pytest.approx(math.sqrt(2e-12 * (5e7 - 1e4)) / (2 * np.pi * 3.2e9), rel=1e-3)


def test_loop_shapes_in_band_and_out_of_band_noise_the_right_way():
    frequency = np.array([1e4, 1e5, 3e7])
    low, high = budget.loop_shapes(frequency)
    assert low[0] == pytest.approx(1, abs=0.02) and high[0] < 1e-3
    assert high[-1] == pytest.approx(1, abs=0.2) and low[-1] < 0.05


def test_time_domain_loop_matches_the_shaped_spectrum_without_quantization():
    white, carrier = 30.0, 3.2e9
    frequency = np.geomspace(1e4, 5e7, 400)
    _, high = budget.loop_shapes(frequency)
    expected = budget.jitter_seconds(frequency, white / frequency ** 2 * high, carrier)
    phase = budget.time_domain(white, carrier, 0.0, cycles=2 ** 17)
    assert budget.sampled_jitter(phase, carrier) == pytest.approx(expected, rel=0.15)


def test_time_domain_quantizer_reads_half_a_step_either_side():
    phase = budget.time_domain(1e-6, 3.2e9, 11e-12, cycles=4096)
    step = 11e-12 * 3.2e9
    assert np.all(np.abs(phase[1000:]) < step)
    assert np.ptp(phase[1000:]) > step / 20
    assert budget.sampled_jitter(phase, 3.2e9, segments=1, start=1e5) > 0.1e-12


@pytest.mark.parametrize("frequency", [2.9e9, 3.125e9, 3.4e9])
def test_kick_times_step_evenly_through_the_cycle(frequency):
    period = 1 / frequency
    kicks = noise.kick_times(20, 5 * period, 4e-9, period)
    phases = np.sort((kicks - 4e-9) / period % 1)
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    assert gaps.max() < 1 / 6
    assert np.diff(kicks).min() > 4 * period


def test_result_takes_a_source_from_its_spectrum_and_splits_it_at_1mhz():
    frequency = np.geomspace(1e3, 1e9, 25)
    level = 1e2 + 1e7 / frequency
    result = noise.Result(3.2e9, 1.0, {}, {"coil": 1.0, "bias": 99.0}, {"coil": 0.0, "bias": 1e7}, 0.0, {},
                          {"bias": (frequency, level)})
    found = result.noise(np.array([1e4, 1e6]))
    assert found["bias"] == pytest.approx((1e2 + 1e7 / np.array([1e4, 1e6])) / np.array([1e4, 1e6]) ** 2, rel=1e-6)
    summary = result.summary()
    assert summary["total_dbc_hz_at_1mhz"] == pytest.approx(10 * math.log10((1 + 1e2 + 10) / 1e12), abs=1e-3)
    assert summary["white_dbc_hz_at_1mhz"] == pytest.approx(10 * math.log10((1 + 1e2) / 1e12), abs=1e-3)
    assert summary["flicker_corner_hz"] == pytest.approx(1e7 / 101, rel=1e-3)


def test_start_period_is_the_median_rising_period_after_the_lead():
    time = np.arange(0, 6e-9 + 1e-13, 2e-12)
    period = 1 / 3.1e9
    phase = 2 * np.pi * time / period

    # a slower start before the lead must not count
    phase = np.where(time < 2e-9, phase * 0.9, phase - 2 * np.pi * 0.1 * 2e-9 / period)
    found = noise.start_period(time, 0.5 * np.sin(phase), -0.5 * np.sin(phase), lead=2e-9, length=4e-9)
    assert found == pytest.approx(period, rel=1e-4)


def test_start_period_refuses_a_short_or_flat_run():
    time = np.arange(0, 5e-9, 2e-12)
    wave = np.sin(2 * np.pi * 3.1e9 * time)
    with pytest.raises(MeasurementError):
        noise.start_period(time, wave, -wave)
    with pytest.raises(MeasurementError):
        noise.start_period(np.arange(0, 7e-9, 2e-12), np.zeros(3500), np.zeros(3500))
