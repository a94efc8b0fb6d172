"""Tests of the TDC bench's measurement helpers (ragvane/tdcmeas.py)."""

import math

import pytest

from ragvane import tdcmeas
from ragvane.tdcmeas import MeasureError

PS = 1e-12
PERIOD = 312.5 * PS


def square(period, high, delay, count, edge=2 * PS, step=1 * PS):
    """(times, values) of a 0 to 1 square wave rising at delay + k period, high for high, on a fixed grid."""
    times = [index * step for index in range(int((delay + count * period) / step) + 2)]
    values = []
    for moment in times:
        phase = (moment - delay) % period if moment >= delay else period
        if phase < edge:
            values.append(phase / edge)
        elif phase < high:
            values.append(1.0)
        elif phase < high + edge:
            values.append(1.0 - (phase - high) / edge)
        else:
            values.append(0.0)
    return times, values


# wrdata tables

def test_read_table_gives_columns_by_lower_case_name(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("time V(A) v(b)\n0 0.0 1.2\n1e-12 0.6 1.1\n2e-12 1.2 1.0\n")
    names, columns = tdcmeas.read_table(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert columns["v(a)"] == [0.0, 0.6, 1.2]
    assert columns["v(b)"][2] == 1.0


@pytest.mark.parametrize("text", ["", "time\n0\n1\n", "time v(a)\n0 0\n1e-12\n", "time v(a)\n0 0\n1e-12 nan\n",
                                  "time v(a)\n0 0\n", "time v(a)\n0 0\n1e-12 O.5\n"])
def test_read_table_refuses_a_short_or_garbled_table(tmp_path, text):
    path = tmp_path / "line.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tdcmeas.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        tdcmeas.read_table(tmp_path / "none.txt")


# edges and levels

def test_crossings_interpolate_either_direction():
    times = [0.0, 10 * PS, 20 * PS, 30 * PS]
    values = [0.0, 1.2, 1.2, 0.0]
    assert tdcmeas.crossings(times, values, 0.3, True) == [pytest.approx(2.5 * PS)]
    assert tdcmeas.crossings(times, values, 0.3, False) == [pytest.approx(27.5 * PS)]
    assert tdcmeas.crossings(times, values, 1.5, True) == []


def test_first_after_and_none_after():
    events = [1.0, 2.0, 3.0]
    assert tdcmeas.first_after(events, 2.0) == 2.0
    assert tdcmeas.first_after(events, 2.1) == 3.0
    with pytest.raises(MeasureError):
        tdcmeas.first_after(events, 3.5)


def test_value_at_interpolates_inside_only():
    times, values = [0.0, 10 * PS, 20 * PS], [0.0, 1.0, 3.0]
    assert tdcmeas.value_at(times, values, 15 * PS) == pytest.approx(2.0)
    assert tdcmeas.value_at(times, values, 2.5 * PS) == pytest.approx(0.25)
    with pytest.raises(MeasureError):
        tdcmeas.value_at(times, values, 21 * PS)


def test_settled_gives_the_last_moment_between_the_levels():
    times = [index * PS for index in range(10)]
    values = [0.0, 0.5, 1.2, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert tdcmeas.settled(times, values, 0.0, 9 * PS, 0.12, 1.08) == pytest.approx(4 * PS)
    # an earlier pass between the levels does not hide the later one
    assert tdcmeas.settled(times, values[:3] + [1.2] * 7, 0.0, 9 * PS, 0.12, 1.08) == pytest.approx(2 * PS)
    assert tdcmeas.settled(times, [1.2] * 10, 3 * PS, 9 * PS, 0.12, 1.08) == 3 * PS


def test_held_level_reads_a_rail_held_from_start_to_end():
    times = [index * 10 * PS for index in range(10)]
    high = [0.0, 0.6, 1.2, 1.2, 1.15, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert tdcmeas.held_level(times, high, 20 * PS, 90 * PS, 1.2) == 1
    assert tdcmeas.held_level(times, [1.2 - value for value in high], 20 * PS, 90 * PS, 1.2) == 0
    # the window opens before the output has settled
    assert tdcmeas.held_level(times, high, 5 * PS, 90 * PS, 1.2) is None


def test_held_level_refuses_a_dip_or_a_late_change():
    times = [index * 10 * PS for index in range(10)]
    dip = [1.2, 1.2, 1.2, 1.2, 0.9, 1.2, 1.2, 1.2, 1.2, 1.2]
    assert tdcmeas.held_level(times, dip, 0.0, 90 * PS, 1.2) is None
    assert tdcmeas.held_level(times, dip, 50 * PS, 90 * PS, 1.2) == 1
    late = [0.0] * 8 + [1.2, 1.2]
    assert tdcmeas.held_level(times, late, 0.0, 90 * PS, 1.2) is None
    assert tdcmeas.held_level(times, late, 0.0, 65 * PS, 1.2) == 0
    with pytest.raises(MeasureError):
        tdcmeas.held_level(times, late, 0.0, 95 * PS, 1.2)


# codes

def test_code_widths():
    assert tdcmeas.code_widths([0.0, 10.0, 25.0]) == [10.0, 15.0]
    with pytest.raises(MeasureError):
        tdcmeas.code_widths([1.0])


def test_usable_range_takes_the_longest_good_run_in_either_order():
    thresholds = [0.0, 10.0, 22.0, 21.0, 30.0, 45.0, 60.0, 70.0]
    span, widest = tdcmeas.usable_range(thresholds, 20.0)
    assert span == pytest.approx(49.0) and widest == pytest.approx(15.0)
    mirrored = [-value for value in reversed(thresholds)]
    span, widest = tdcmeas.usable_range(mirrored, 20.0)
    assert span == pytest.approx(49.0) and widest == pytest.approx(15.0)
    # a code over the limit splits the run
    span, widest = tdcmeas.usable_range([0.0, 10.0, 35.0, 40.0], 20.0)
    assert span == pytest.approx(10.0) and widest == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        tdcmeas.usable_range([0.0, 30.0, 60.0], 20.0)

# snapshots

def test_thermometer_reads_the_first_one_of_a_clean_snapshot():
    assert tdcmeas.thermometer([0, 0, 0, 1, 1, 1]) == 3
    assert tdcmeas.thermometer([1, 1, 1, 1]) == 0
    assert tdcmeas.thermometer([0, 0, 0, 0]) == 4
    assert tdcmeas.thermometer([True, False, True]) is None
    # a bubble or the inverse order is no thermometer
    assert tdcmeas.thermometer([0, 0, 1, 0, 1, 1]) is None
    assert tdcmeas.thermometer([1, 1, 0, 0]) is None
    with pytest.raises(MeasureError):
        tdcmeas.thermometer([0, 2, 1])


def test_expected_code_counts_the_thresholds_below_the_delay():
    thresholds = [-5.0, 5.0, 15.0, 25.0]
    assert tdcmeas.expected_code(thresholds, 0.0) == 1
    assert tdcmeas.expected_code(thresholds, 16.0) == 3
    assert tdcmeas.expected_code(thresholds, -9.0) == 0
    assert tdcmeas.expected_code(thresholds, 40.0) == 4
    with pytest.raises(MeasureError):
        tdcmeas.expected_code([0.0, 10.0, 5.0], 1.0)


def test_conversion_ok_wants_the_edge_where_the_thresholds_put_it():
    thresholds = [10.0 * index - 5.0 for index in range(8)]
    bits = [0, 0, 0, 1, 1, 1, 1, 1]
    assert tdcmeas.conversion_ok(bits, thresholds, 20.0, 1.0) == (3, 3, True)
    # one stage late or early is wrong away from a threshold
    assert tdcmeas.conversion_ok([0] + bits[:-1], thresholds, 20.0, 1.0) == (4, 3, False)
    assert tdcmeas.conversion_ok(bits[1:] + [1], thresholds, 20.0, 1.0) == (2, 3, False)
    # next to a threshold either neighbour is right, from either side
    assert tdcmeas.conversion_ok(bits, thresholds, 25.5, 1.0)[2]
    assert tdcmeas.conversion_ok([0] + bits[:-1], thresholds, 25.5, 1.0)[2]
    assert tdcmeas.conversion_ok(bits, thresholds, 24.5, 1.0)[2]
    assert not tdcmeas.conversion_ok([0, 0] + bits[:-2], thresholds, 24.5, 1.0)[2]
    # a bubble fails even at the right edge
    assert tdcmeas.conversion_ok([0, 0, 0, 1, 0, 1, 1, 1], thresholds, 20.0, 1.0)[2] is False
    with pytest.raises(MeasureError):
        tdcmeas.conversion_ok(bits[:-1], thresholds, 20.0, 1.0)


def test_largest_shift_in_either_order():
    first, second = [1.0, 2.0, 3.0], [1.5, 2.0, 0.5]
    assert tdcmeas.largest_shift(first, second) == pytest.approx(2.5)
    assert tdcmeas.largest_shift(second, first) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        tdcmeas.largest_shift(first, second[:2])


# bisection

def test_halving_finds_a_flip_from_the_reads():
    flip = 3.3
    brackets = [(-12.0, 12.0), (-12.0, 12.0)]
    for _ in range(8):
        reads = [int((low + high) / 2 < flip) for low, high in brackets[:1]] + [1]
        brackets = tdcmeas.halve(brackets, reads)
    assert tdcmeas.flip(brackets[0], (-12.0, 12.0), 24.0 / 2 ** 8) == pytest.approx(flip, abs=0.1)
    # a stage that always reads 1 flips past the bracket, which fails
    with pytest.raises(MeasureError):
        tdcmeas.flip(brackets[1], (-12.0, 12.0), 24.0 / 2 ** 8)
    with pytest.raises(MeasureError):
        tdcmeas.halve(brackets, [1])


def test_halving_moves_the_low_end_on_a_one():
    assert tdcmeas.halve([(0.0, 8.0), (0.0, 8.0)], [1, 0]) == [(4.0, 8.0), (0.0, 4.0)]


# power

def test_energy_of_a_constant_and_a_pulse():
    times = [index * PS for index in range(101)]
    assert tdcmeas.energy(times, [-1e-3] * 101, 1.2, 0.0, 100 * PS) == pytest.approx(1.2e-3 * 100 * PS)
    pulse = [-2e-3 if 40 <= index <= 60 else 0.0 for index in range(101)]
    assert tdcmeas.energy(times, pulse, 1.0, 0.0, 100 * PS) == pytest.approx(2e-3 * 21 * PS, rel=0.06)
    # only the window counts
    assert tdcmeas.energy(times, pulse, 1.0, 0.0, 30 * PS) == 0.0
    with pytest.raises(MeasureError):
        tdcmeas.energy(times, pulse, 1.0, 50 * PS, 120 * PS)


# threshold file

def test_thresholds_file_round_trip(tmp_path):
    path = tmp_path / "thresholds.txt"
    found = [(-5.0 + 10.0 * index) * PS for index in range(6)]
    tdcmeas.write_thresholds(path, found)
    assert len(path.read_text().split("\n")) == 7
    assert tdcmeas.read_thresholds(path, 6) == [pytest.approx(value, rel=1e-6) for value in found]


@pytest.mark.parametrize("text", ["1e-12\n2e-12\n", "1e-12\n2e-12\nx\n", "1e-12\n3e-12\n2e-12\n", "1e-12\nnan\n3e-12\n"])
def test_thresholds_file_refuses_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "thresholds.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tdcmeas.read_thresholds(path, 3)


def test_thresholds_file_missing(tmp_path):
    with pytest.raises(OSError):
        tdcmeas.read_thresholds(tmp_path / "none.txt", 3)
