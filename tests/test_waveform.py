from pathlib import Path

import numpy as np
import pytest

from ragvane.waveform import (UNKNOWN, MeasurementError, average_power, count_errors, differential_edges, edges,
                              first_rising, frequency, period, phase_errors, read_bus, read_wrdata, slope,
                              start_error, tdc_step, wander)

CASES = Path(__file__).parent / "cases"
PULSE = CASES / "pulse_rc.txt"
FREF = 100e6
PS = 1e-12


def clock(frequency, count, delay=lambda t: 0.0 * t, start=0.0):
    """Rising edge times of an ideal clock, each moved later by delay(t)."""
    ideal = start + np.arange(count) / frequency
    return ideal + delay(ideal)


def reference(cycles, offset=1.37e-9):
    return offset + np.arange(cycles) / FREF


# wrdata reader

def test_read_wrdata_gives_columns_by_name_in_any_case():
    time, columns = read_wrdata(PULSE, ["v(a)", "V(B)", "i(vdd)"])
    assert time.size == 68 and time[-1] == pytest.approx(200e-12)
    assert columns["v(a)"][13] == pytest.approx(1.2)
    assert columns["V(B)"][-1] == pytest.approx(1.36497227e-02)
    assert np.all(columns["i(vdd)"] == pytest.approx(-0.6e-3))


def garble(lines):
    lines[5] = lines[5].replace("1.60000000e-13", "1.6O000000e-13")


def ragged(lines):
    lines[7] = lines[7].rsplit(maxsplit=1)[0]


def nan(lines):
    lines[9] = lines[9].replace("-6.00000000e-04", "nan")


def backwards(lines):
    lines[11], lines[12] = lines[12], lines[11]


def paired_time_columns(lines):
    lines[0] = " time v(a) time v(b) time i(vdd)"


def header_only(lines):
    del lines[1:]


def empty(lines):
    del lines[:]


@pytest.mark.parametrize("damage, message", [(garble, "not a number"), (ragged, "3 values against 4"), (nan, "NaN"),
                                             (backwards, "does not increase"), (paired_time_columns, "wr_singlescale"),
                                             (header_only, "no data"), (empty, "empty")])
def test_read_wrdata_damaged_file_raises(tmp_path, damage, message):
    lines = PULSE.read_text().splitlines()
    damage(lines)
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_file_or_column_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasurementError, match="no column v\\(ckv\\)"):
        read_wrdata(PULSE, ["v(a)", "v(ckv)"])


# Edges

def test_edges_of_ngspice_pulse_rising_and_falling_differ():
    time, columns = read_wrdata(PULSE, ["v(a)"])
    rising = edges(time, columns["v(a)"], 0.6, 0.2)
    falling = edges(time, columns["v(a)"], 0.6, 0.2, falling=True)
    assert rising == pytest.approx([10e-12], abs=1e-15)
    assert falling == pytest.approx([110e-12], abs=1e-15)


def test_edges_of_sine_fall_half_a_period_after_rises():
    f = 3.1e9
    time = np.arange(0, 5e-9, 6e-12)
    signal = 0.6 + 0.5 * np.sin(2 * np.pi * f * time)
    rising = edges(time, signal, 0.6, 0.1)
    falling = edges(time, signal, 0.6, 0.1, falling=True)
    assert rising == pytest.approx(np.arange(1, 16) / f, abs=0.05 * PS)
    assert falling == pytest.approx((np.arange(0, 15) + 0.5) / f, abs=0.05 * PS)


def test_hysteresis_turns_ringing_at_threshold_into_one_edge():
    time = np.arange(9) * 1e-12
    signal = np.array([0.0, 0.55, 0.65, 0.55, 0.65, 0.58, 0.7, 1.0, 1.2])
    assert edges(time, signal, 0.6, 0.0).size == 3
    assert edges(time, signal, 0.6, 0.4) == pytest.approx([5.5e-12])
    assert edges(time, signal[::-1], 0.6, 0.4, falling=True) == pytest.approx([6.5e-12])


def test_differential_edges_swap_with_the_pair():
    f = 3.1e9
    time = np.arange(0, 2e-9, 3e-12)
    tank = 0.4 * np.sin(2 * np.pi * f * time)
    straight = differential_edges(time, 0.9 + tank, 0.9 - tank, 0.1)
    swapped = differential_edges(time, 0.9 - tank, 0.9 + tank, 0.1)
    assert straight == pytest.approx(np.arange(1, 7) / f, abs=0.05 * PS)
    assert swapped == pytest.approx((np.arange(0, 6) + 0.5) / f, abs=0.05 * PS)


def test_edges_with_nan_or_short_trace_raise():
    time = np.arange(4) * 1e-12
    with pytest.raises(MeasurementError):
        edges(time, [0.0, np.nan, 1.2, 1.2], 0.6, 0.1)
    with pytest.raises(MeasurementError):
        edges(time, [0.0, 1.2, 1.2], 0.6, 0.1)


# Frequency

def test_frequency_and_period_follow_the_window_in_either_order():
    for early, late in ((3.1e9, 3.2e9), (3.2e9, 3.1e9)):
        first = np.arange(311) / early
        train = np.concatenate([first, first[-1] + np.arange(1, 321) / late])
        assert frequency(train, stop=first[-1]) == pytest.approx(early, rel=1e-9)
        assert period(train, start=first[-1]) == pytest.approx(1 / late, rel=1e-9)


def test_frequency_needs_two_edges_in_a_window():
    train = clock(3.1e9, 10)
    with pytest.raises(MeasurementError):
        frequency(train, start=train[3] - 1e-12, stop=train[3] + 1e-12)
    with pytest.raises(MeasurementError):
        period(train, start=train[5], stop=train[2])


# Phase error

def test_phase_step_on_sine_reads_as_wander_of_the_step():
    f = 3.1e9
    cycles = 30
    step_time = reference(cycles)[25] - 4e-9

    def delay(t):
        return 5 * PS * np.clip((t - step_time) / 1e-9, 0, 1)

    time = np.arange(0, 301e-9, 2e-12)
    signal = 0.6 + 0.6 * np.sin(2 * np.pi * f * (time - delay(time)))
    ckv = edges(time, signal, 0.6, 0.2)
    errors = phase_errors(reference(cycles), ckv, 31)
    assert wander(errors) == pytest.approx(5.0, abs=0.1)
    assert errors[-1] - errors[0] == pytest.approx(5.0, abs=0.1)
    assert np.ptp(errors[:25]) < 0.1


def test_phase_error_ramps_when_fcw_does_not_match_ckv():
    ckv = clock(3.2e9, 400)
    fref = reference(10)
    assert np.ptp(phase_errors(fref, ckv, 32)) == pytest.approx(0.0, abs=1e-3)
    assert np.diff(phase_errors(fref, ckv, 31)) == pytest.approx(-1e12 / 3.2e9)


def test_start_error_is_distance_to_the_settled_value_either_sign():
    for sign in (1, -1):
        ckv = clock(3.1e9, 31 * 40 + 40, lambda t: 20 * PS + sign * 60 * PS * np.exp(-t / 30e-9))
        errors = phase_errors(reference(38, offset=0.5 / 3.1e9), ckv, 31)
        assert start_error(errors) == pytest.approx(60 * np.exp(-1 / 3.1e9 / 30e-9), abs=0.01)


def test_skipped_or_extra_ckv_edge_raises():
    ckv = clock(3.1e9, 31 * 12)
    fref = reference(10)
    with pytest.raises(MeasurementError, match="missing or extra"):
        phase_errors(fref, np.delete(ckv, 150), 31)
    with pytest.raises(MeasurementError, match="missing or extra"):
        phase_errors(fref, np.sort(np.append(ckv, ckv[150] + 40 * PS)), 31)
    with pytest.raises(MeasurementError, match="missing or extra"):
        phase_errors(np.delete(reference(11), 5), ckv, 31)


def test_phase_errors_beyond_the_last_ckv_edge_or_odd_fcw_raise():
    with pytest.raises(MeasurementError, match="run past"):
        phase_errors(reference(10), clock(3.1e9, 31 * 9 + 5), 31)
    for fcw in (31.5, np.nan, 0):
        with pytest.raises(MeasurementError, match="FCW"):
            phase_errors(reference(10), clock(3.1e9, 400), fcw)


def test_start_error_takes_the_mean_of_the_last_ten_as_lock_point():
    settled = [6.0, 14.0, 8.0, 12.0, 10.0, 10.0, 9.0, 11.0, 7.0, 13.0]
    assert start_error([70.0, 40.0, 20.0] + settled) == pytest.approx(60.0)
    assert start_error([70.0, 40.0, 20.0] + settled[::-1]) == pytest.approx(60.0)


@pytest.mark.parametrize("tail, expected", [([3, -4, 9, 0, 1, 2, 2, 1, 0, 5], 13),
                                            ([5, 9, 0, 1, 2, 2, 1, -4, 0, 3], 13),
                                            ([1] * 9 + [8], 7),
                                            ([8] + [1] * 9, 7)])
def test_wander_takes_peak_to_peak_of_the_last_ten(tail, expected):
    assert wander([100.0, -100.0] + tail) == pytest.approx(expected)


def test_wander_and_start_error_refuse_short_or_nan_input():
    with pytest.raises(MeasurementError):
        wander([1.0] * 9)
    with pytest.raises(MeasurementError):
        wander([1.0] * 9 + [np.nan])
    with pytest.raises(MeasurementError):
        start_error([1.0] * 10)


# Count samples

def test_read_bus_is_lsb_first_and_flags_a_midway_bit():
    time = np.array([0.0, 1e-9, 2e-9])
    vdd = 1.2
    bits = [[0.0, 0.0, 0.3 * vdd], [vdd, vdd, 0.0], [vdd, vdd, 0.75 * vdd], [0.0, 0.0, 0.0], [vdd, vdd, vdd]]
    assert list(read_bus(time, bits, [0.5e-9, 2e-9], vdd)) == [0b10110, 0b10100]
    bits[0][2] = 0.5 * vdd
    assert list(read_bus(time, bits, [0.5e-9, 2e-9], vdd)) == [0b10110, UNKNOWN]
    with pytest.raises(MeasurementError):
        read_bus(time, bits, [2.5e-9], vdd)


def counting_case(first=30):
    ckv = clock(3.1e9, 31 * 22, start=0.11e-9)
    instants = reference(20) + 5e-9
    counted = np.searchsorted(ckv, instants, side="right")
    return ckv, instants, (first + counted - counted[0]) % 32


def test_count_errors_zero_on_a_true_count_across_the_wrap():
    ckv, instants, samples = counting_case()
    assert samples[1] == (30 + 31) % 32
    assert count_errors(ckv, instants, samples) == 0


def test_count_errors_counts_each_wrong_or_unknown_cycle():
    ckv, instants, samples = counting_case()
    samples[1] = (samples[1] + 3) % 32
    samples[4] = (samples[4] + 1) % 32
    samples[11] = UNKNOWN
    samples[17] = (samples[17] - 1) % 32
    assert count_errors(ckv, instants, samples) == 4

    # a constant offset is not an error
    shifted = np.where(samples == UNKNOWN, UNKNOWN, (samples + 9) % 32)
    assert count_errors(ckv, instants, shifted) == 4


def test_count_errors_catches_a_count_off_by_one_edge_every_cycle():
    ckv, instants, samples = counting_case()
    drifting = (samples + np.arange(samples.size)) % 32
    assert count_errors(ckv, instants, drifting) == samples.size - 1


def test_count_errors_refuses_unusable_input():
    ckv, instants, samples = counting_case()
    unknown_first = samples.copy()
    unknown_first[0] = UNKNOWN
    with pytest.raises(MeasurementError, match="first sample"):
        count_errors(ckv, instants, unknown_first)
    with pytest.raises(MeasurementError, match="missing or extra"):
        count_errors(np.delete(ckv, 200), instants, samples)
    with pytest.raises(MeasurementError):
        count_errors(ckv, instants, samples[:-1])
    with pytest.raises(MeasurementError):
        count_errors(ckv, instants, np.where(samples == samples[3], 32, samples))


# Supply power

def test_average_power_of_a_supply_is_positive_and_follows_the_window():
    time = np.linspace(0, 20e-9, 201)
    current = np.where(time < 10e-9, -5e-3, -10e-3)
    voltage = np.full_like(time, 1.2)
    assert average_power(time, voltage, current, 1e-9, 9e-9) == pytest.approx(6.0)
    assert average_power(time, voltage, current, 11e-9, 19e-9) == pytest.approx(12.0)
    assert average_power(time, voltage, current[::-1], 1e-9, 9e-9) == pytest.approx(12.0)


def test_average_power_of_ngspice_supply():
    time, columns = read_wrdata(PULSE, ["i(vdd)"])
    assert average_power(time, np.full_like(time, 1.2), columns["i(vdd)"], 0, 200e-12) == pytest.approx(0.72)


def test_average_power_refuses_reversed_sign_or_empty_window():
    time = np.linspace(0, 20e-9, 201)
    voltage = np.full_like(time, 1.2)
    current = np.full_like(time, -5e-3)
    with pytest.raises(MeasurementError, match="sign"):
        average_power(time, voltage, -current, 0, 20e-9)
    with pytest.raises(MeasurementError):
        average_power(time, voltage, current, 5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        average_power(time, voltage, current, 5.01e-9, 5.05e-9)
    with pytest.raises(MeasurementError):
        average_power(time, voltage, current, 15e-9, 25e-9)


# Phase slope

def test_slope_of_the_last_ten_follows_sign_and_size():
    errors = [300.0] * 5 + [100 + 1.3 * cycle for cycle in range(10)]
    assert slope(errors) == pytest.approx(1.3)
    assert slope([100 - 2.6 * cycle for cycle in range(12)]) == pytest.approx(-2.6)


def test_slope_refuses_short_or_nan_input():
    with pytest.raises(MeasurementError):
        slope([1.0] * 9)
    with pytest.raises(MeasurementError):
        slope([1.0] * 9 + [float("nan")])


# TDC snapshots

def snapshot(first, second=None, stages=64, low_first=6):
    """ckv levels along the line: high until low_first, low up to first, high again, low again at second."""
    levels = [1] * low_first + [0] * (first - low_first) + [1] * (stages - first)
    if second is not None:
        levels[second - 4:second] = [0] * 4
    return levels


def test_first_rising_is_the_first_stage_seeing_ckv_high_again():
    assert first_rising(snapshot(23)) == 23
    assert first_rising(snapshot(23, second=60)) == 23
    assert first_rising([0] * 10 + [1] * 54) == 10


def test_first_rising_votes_out_a_single_bubble():
    levels = snapshot(30)
    levels[15] = 1
    assert first_rising(levels) == 30


def test_first_rising_without_an_edge_is_none():
    assert first_rising([1] * 64) is None
    assert first_rising([1] * 20 + [0] * 44) is None


def test_first_rising_refuses_a_garbled_snapshot():
    with pytest.raises(MeasurementError):
        first_rising([0, 1, 2, 1])
    with pytest.raises(MeasurementError):
        first_rising([[0, 1], [1, 0]])


def test_tdc_step_is_the_slope_of_delay_against_code():
    codes = [10, 14, 19, 23, 24, 24, 25]
    delays = [33 + 8.1 * code for code in codes]
    assert tdc_step(delays, codes) == pytest.approx(8.1)
    assert tdc_step([33 + 4.05 * code for code in codes], codes) == pytest.approx(4.05)


def test_tdc_step_skips_snapshots_without_an_edge():
    assert tdc_step([100, 120, 140, 500], [10, 12, 14, None]) == pytest.approx(10)


def test_tdc_step_refuses_too_few_codes_or_a_reversed_line():
    with pytest.raises(MeasurementError):
        tdc_step([100, 101, 110], [10, 10, 11])
    with pytest.raises(MeasurementError):
        tdc_step([100, 120, 140], [14, 12, 10])
    with pytest.raises(MeasurementError):
        tdc_step([100, 120], [10, 12, 14])
