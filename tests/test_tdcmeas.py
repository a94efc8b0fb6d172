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


def test_rising_and_expected_edges():
    assert tdcmeas.rising_edges([1, 0, 0, 1, 1, 0, 1]) == [3, 6]
    thresholds = [10.0 * index for index in range(8)]
    assert tdcmeas.expected_edges(thresholds, [25.0, 52.0, 90.0, -5.0]) == [3, 6]


def test_conversion_matches():
    thresholds = [10.0 * index for index in range(12)]
    bits = [0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    assert tdcmeas.conversion_matches(bits, thresholds, [25.0])
    assert tdcmeas.conversion_matches(bits[-1:] + bits[:-1], thresholds, [25.0])
    assert not tdcmeas.conversion_matches(bits[-2:] + bits[:-2], thresholds, [25.0])
    # a rising edge where none was expected
    assert not tdcmeas.conversion_matches(bits[:7] + [1, 0, 0, 0, 0], thresholds, [25.0])
    # a falling ckv edge seen as a rising one
    assert not tdcmeas.conversion_matches([1 - bit for bit in bits], thresholds, [25.0])
    # next to either end an edge may go unseen
    assert tdcmeas.conversion_matches([0] * 12, thresholds, [105.0])


# following an edge down the stop line

def line(steps, period=PERIOD, edges=6):
    """Crossings of each stage for rising edges every period from 1 ns, with the given delay per stage."""
    found, delay = [], 0.0
    for step in steps:
        delay += step
        found.append([1e-9 + delay + number * period for number in range(edges)])
    return found


def test_follow_edge_gives_each_stage_delay():
    delays, lost = tdcmeas.follow_edge(line([20 * PS, 30 * PS, 30 * PS]), 1e-9, PERIOD)
    assert lost is None
    assert delays == [pytest.approx(20 * PS), pytest.approx(50 * PS), pytest.approx(80 * PS)]


def test_follow_edge_finds_where_the_edge_is_lost():
    crossing = line([20 * PS] * 5)
    crossing[3] = crossing[3][2:]
    delays, lost = tdcmeas.follow_edge(crossing, 1e-9, PERIOD)
    assert lost == 3 and len(delays) == 3
    # the first of two losses counts, in either order
    crossing[1] = crossing[1][1:]
    assert tdcmeas.follow_edge(crossing, 1e-9, PERIOD)[1] == 1
    crossing = line([20 * PS] * 5)
    crossing[1], crossing[3] = crossing[1][2:], crossing[3][1:]
    assert tdcmeas.follow_edge(crossing, 1e-9, PERIOD)[1] == 1


def test_follow_edge_stage_without_crossings_is_lost():
    crossing = line([20 * PS] * 4)
    crossing[2] = []
    assert tdcmeas.follow_edge(crossing, 1e-9, PERIOD) == ([pytest.approx(20 * PS), pytest.approx(40 * PS)], 2)


def test_follow_edge_allows_a_whole_period_before_stage_0_only():
    crossing = line([200 * PS, 200 * PS])
    delays, lost = tdcmeas.follow_edge(crossing, 1e-9, PERIOD)
    assert lost == 1 and delays == [pytest.approx(200 * PS)]


@pytest.mark.parametrize("crossing, edge, period", [
    (None, 1e-9, PERIOD), ([], 1e-9, PERIOD), ([[1e-9, math.nan]], 1e-9, PERIOD),
    ([[2e-9, 1.5e-9]], 1e-9, PERIOD), ([[1e-9]], math.inf, PERIOD), ([[1e-9]], 1e-9, 0.0),
    ([[1e-9]], 1e-9, -PERIOD), ([["1e-9"]], 1e-9, PERIOD)])
def test_follow_edge_refuses_missing_or_garbled_input(crossing, edge, period):
    with pytest.raises(MeasureError):
        tdcmeas.follow_edge(crossing, edge, period)


# stop node high time

def test_high_skew_of_a_stretched_and_a_shrunk_pulse():
    times, values = square(PERIOD, PERIOD / 2 + 40 * PS, 10 * PS, 8)
    rising, falling = (tdcmeas.crossings(times, values, 0.5, True), tdcmeas.crossings(times, values, 0.5, False))
    assert tdcmeas.high_skew(rising, falling, 0.0, times[-1], PERIOD) == pytest.approx(40 * PS, abs=0.1 * PS)
    # the low time of the same node is the high time of its inverse
    assert tdcmeas.high_skew(falling, rising, 0.0, times[-1], PERIOD) == pytest.approx(-40 * PS, abs=0.1 * PS)


def test_high_skew_takes_the_median():
    rising = [0.0, 1000 * PS, 2000 * PS]
    falling = [150 * PS, 1300 * PS, 2170 * PS]
    assert tdcmeas.high_skew(rising, falling, 0.0, 3000 * PS, PERIOD) == pytest.approx(170 * PS - PERIOD / 2)
    assert tdcmeas.high_skew(rising, falling, 0.0, 1500 * PS, PERIOD) == pytest.approx(225 * PS - PERIOD / 2)


def test_high_skew_needs_a_whole_pulse_in_the_window():
    with pytest.raises(MeasureError):
        tdcmeas.high_skew([100 * PS], [], 0.0, 1e-9, PERIOD)
    with pytest.raises(MeasureError):
        tdcmeas.high_skew([100 * PS], [300 * PS], 0.0, 200 * PS, PERIOD)


@pytest.mark.parametrize("rising, falling, start, end, period", [
    (None, [1e-10], 0.0, 1e-9, PERIOD), ([0.0], [math.nan], 0.0, 1e-9, PERIOD), ([2e-10, 1e-10], [3e-10], 0.0, 1e-9, PERIOD),
    ([0.0], [1e-10], 1e-9, 0.0, PERIOD), ([0.0], [1e-10], 0.0, 1e-9, 0.0), ([0.0], [1e-10], 0.0, math.nan, PERIOD)])
def test_high_skew_refuses_missing_or_garbled_input(rising, falling, start, end, period):
    with pytest.raises(MeasureError):
        tdcmeas.high_skew(rising, falling, start, end, period)


# stuck stages

def test_stuck_from_finds_the_first_stuck_stage_and_its_level():
    reads = [[0, 1, 0, 1, 1, 1], [1, 0, 1, 0, 1, 1], [0, 0, 1, 1, 1, 1]]
    assert tdcmeas.stuck_from(reads) == (4, 1)
    low = [[1 - bit for bit in bits] for bits in reads]
    assert tdcmeas.stuck_from(low) == (4, 0)


def test_stuck_from_needs_every_conversion_and_one_level():
    # stage 5 reads 0 in one conversion only
    assert tdcmeas.stuck_from([[0, 1, 1, 1, 1, 1], [1, 0, 1, 1, 1, 0]]) == (6, None)
    # stages 3 and on read one level each but not the same one
    assert tdcmeas.stuck_from([[0, 1, 1, 0, 1, 1], [1, 0, 1, 0, 1, 1]]) == (4, 1)
    assert tdcmeas.stuck_from([[1, 1, 1], [1, 1, 1]]) == (0, 1)
    assert tdcmeas.stuck_from([[True, False, True], [False, True, True]]) == (2, 1)


@pytest.mark.parametrize("reads", [None, [], [[]], [[0, 1], [0, 1, 1]], [[0, 2, 1]], [[0, None, 1]], [[0, 0.5, 1]]])
def test_stuck_from_refuses_missing_or_garbled_reads(reads):
    with pytest.raises(MeasureError):
        tdcmeas.stuck_from(reads)


# where a conversion stops agreeing with the thresholds

def test_first_mismatch_of_a_conversion_that_agrees():
    thresholds = [10.0 * index for index in range(12)]
    assert tdcmeas.first_mismatch([0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0], thresholds, [25.0]) == 12
    # within one code still agrees, and stages past the thresholds are not read
    assert tdcmeas.first_mismatch([0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 1], thresholds, [25.0]) == 12


def test_first_mismatch_takes_the_earlier_of_two_in_either_order():
    thresholds = [10.0 * index for index in range(16)]
    # the edge for 25 shows at 3, the one for 95 shows at 13 and not 10
    bits = [0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1]
    assert tdcmeas.first_mismatch(bits, thresholds, [25.0, 95.0]) == 10
    # the edge for 25 shows at 6, the one for 95 where expected
    bits = [0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1]
    assert tdcmeas.first_mismatch(bits, thresholds, [25.0, 95.0]) == 3


def test_first_mismatch_refuses_short_input():
    with pytest.raises(MeasureError):
        tdcmeas.first_mismatch([0, 1], [10.0], [5.0])
    with pytest.raises(MeasureError):
        tdcmeas.first_mismatch([0, 1], [10.0, 20.0, 30.0], [15.0])
