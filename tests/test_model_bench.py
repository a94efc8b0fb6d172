"""Tests of the model bench's searches, schedules and figures (benches/model.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from ragvane import modelrun  # noqa: E402
from ragvane.modelrun import ModelError  # noqa: E402


def test_largest_value_that_holds():
    found = model.largest(0.5, 60.0, lambda mv: mv <= 3.3)
    assert 3.3 - 60 / 2 ** model.HALVINGS <= found <= 3.3
    assert model.largest(0.5, 60.0, lambda mv: True) == 60.0
    assert model.largest(0.5, 60.0, lambda mv: False) == 0.0


def test_smallest_value_that_holds():
    found = model.smallest(0.5, 100.0, lambda us: us >= 12.0)
    assert 12.0 <= found <= 12.0 * (200 ** (1 / 2 ** model.HALVINGS))
    assert model.smallest(0.5, 100.0, lambda us: True) == 0.5
    assert model.smallest(0.5, 100.0, lambda us: False) == float("inf")


def test_schedule_ramps_every_cycle(tmp_path):
    path = tmp_path / "ramp.txt"
    model.write_schedule(path, [(1, 0.0, 1.0), (3, 10.0, 1.0), (5, 30.0, 1.1)])
    lines = [line.split() for line in path.read_text().splitlines()]
    assert [int(line[0]) for line in lines] == [1, 2, 3, 4, 5]
    assert [float(line[1]) for line in lines] == [0.0, 5.0, 10.0, 20.0, 30.0]
    assert float(lines[3][2]) == pytest.approx(1.05)


def trace(errors, modes=None, start=1):
    rows = [(start + index, 3 if modes is None else modes[index], error, 0, 0, 31, 0, 64, 16, 32, 0)
            for index, error in enumerate(errors)]
    return np.array(rows, dtype=[(name, float) for name in modelrun.TRACE_COLUMNS])


def test_cold_lock_is_the_worst_case_in_either_order():
    fast = trace([90] * 300 + [2] * 900)
    slow = trace([90] * 500 + [2] * 700)
    results = {"a": ("", fast, None), "b": ("", slow, None)}
    assert model.cold_lock_us(results, ["a", "b"]) == pytest.approx(5.01)
    assert model.cold_lock_us(results, ["b", "a"]) == pytest.approx(5.01)


def test_a_run_that_never_locks_counts_to_the_tones():
    results = {"a": ("", trace([90] * model.TONES_FROM), None)}
    assert model.cold_lock_us(results, ["a"]) == pytest.approx(model.TONES_FROM * 0.01)


def test_cold_lock_is_read_before_the_tones():
    # the tones move the phase by tens of ps, which must not count against the lock
    errors = [90] * 300 + [2] * (model.TONES_FROM - 300) + [35] * 400
    results = {"a": ("", trace(errors), None)}
    assert model.cold_lock_us(results, ["a"]) == pytest.approx(3.01)


def test_relock_counts_from_the_reference_return():
    back = model.GAP_AT + model.GAP_CYCLES
    errors = [1] * model.GAP_AT + [150] * 40 + [3] * (model.GAP_AFTER - 40)
    cycles = list(range(1, model.GAP_AT + 1)) + list(range(back, back + model.GAP_AFTER))
    rows = [(cycle, 3, error, 0, 0, 31, 0, 64, 16, 32, 0) for cycle, error in zip(cycles, errors)]
    gap = np.array(rows, dtype=[(name, float) for name in modelrun.TRACE_COLUMNS])
    assert model.relock_us({"g": ("", gap, None)}, ["g"]) == pytest.approx(0.40)


# Tones

def test_tone_windows_follow_each_other_and_hold_two_periods():
    windows, end = model.tone_windows()
    assert windows[0][1] == model.TONES_FROM
    for (frequency, start, first, last), following in zip(windows, windows[1:] + [(None, end, None, None)]):
        assert first == start + model.TONE_SETTLE and following[1] == last
        assert (last - first) * modelrun.TREF_S * frequency >= 2 - 1e-9
        assert last - first >= model.TONE_RECORD


def test_tones_file_lists_each_start_and_the_end(tmp_path):
    model.write_tones(tmp_path / "tones.txt")
    lines = [line.split() for line in (tmp_path / "tones.txt").read_text().splitlines()]
    windows, end = model.tone_windows()
    assert [int(line[0]) for line in lines] == [window[1] for window in windows] + [end]
    assert [float(line[1]) for line in lines] == list(model.TONES_HZ) + [0.0]


def toned(gain_at, lag_at=lambda frequency: 0.0, modes=3, amplitude=30.0):
    """A cold start's trace whose DCO follows each tone with the given gain and phase lag."""
    windows, end = model.tone_windows()
    cycles = np.arange(1, end + 1)
    edge = np.zeros(cycles.size)
    for frequency, start, first, last in windows:
        inside = (cycles >= start) & (cycles < last)
        angle = 2 * np.pi * frequency * (cycles[inside] - start) * modelrun.TREF_S
        # edge_ps is the DCO's lag less the reference's modulation
        edge[inside] = amplitude * (gain_at(frequency) * np.sin(angle - lag_at(frequency)) - np.sin(angle)) + 7.0
    rows = [(c, modes, 0.0, e, 0, 31, 0, 64, 64, 32, 0) for c, e in zip(cycles, edge)]
    return np.array(rows, dtype=[(name, float) for name in modelrun.TRACE_COLUMNS])


def first_order(corner_hz):
    return lambda frequency: 1 / math.sqrt(1 + (frequency / corner_hz) ** 2)


def test_transfer_reads_each_tone_of_a_known_response():
    gains = model.transfer(toned(first_order(2.0e6), lambda f: math.atan(f / 2.0e6)), 30.0)
    assert gains == pytest.approx([first_order(2.0e6)(f) for f in model.TONES_HZ], rel=1e-3)
    # read against half the amplitude, the 0.707 at 2 MHz would read 2 * 0.707 - 1
    assert model.transfer(toned(first_order(2.0e6)), 15.0)[3] == pytest.approx(math.sqrt(2) - 1, rel=1e-3)


def test_transfer_of_a_start_that_leaves_gear_2_is_none():
    assert model.transfer(toned(first_order(2.0e6), modes=2), 30.0) is None


def test_tracking_figures_take_the_start_farthest_from_2_mhz_in_either_order():
    results = {"a": ("", toned(first_order(1.8e6)), None), "b": ("", toned(first_order(2.9e6)), None),
               "c": ("", toned(first_order(1.3e6)), None)}
    for names in (["a", "b", "c"], ["c", "b", "a"]):
        found = model.tracking_figures(results, names, 30.0)
        assert found["bandwidth_mhz"] == pytest.approx(2.9, rel=0.03)
        assert found["bandwidth_lowest_mhz"] == pytest.approx(1.3, rel=0.03)
        assert found["bandwidth_highest_mhz"] == pytest.approx(2.9, rel=0.03)
    assert model.tracking_figures(results, ["a", "c"], 30.0)["bandwidth_mhz"] == pytest.approx(1.3, rel=0.03)


def test_tracking_figures_take_the_largest_peaking_and_fail_a_broken_start():
    peaked = lambda f: 1.3 if 0.9e6 < f < 1.1e6 else first_order(2.0e6)(f)
    results = {"a": ("", toned(first_order(2.0e6)), None), "b": ("", toned(peaked), None),
               "c": ("", toned(first_order(2.0e6), modes=1), None)}
    found = model.tracking_figures(results, ["a", "b"], 30.0)
    assert found["peaking_db"] == pytest.approx(20 * math.log10(1.3), rel=1e-2)
    broken = model.tracking_figures(results, ["a", "c"], 30.0)
    assert broken["bandwidth_mhz"] == 0.0 and broken["peaking_db"] == 99.0


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tones")
    modelrun.build(folder)
    return folder


@pytest.mark.parametrize("text", ["300 1e6\n200 2e6\n", "300 abc\n", "300 -1e6\n", ""])
def test_garbled_or_empty_tones_stop_the_case(testbench, text):
    (testbench / "tones.txt").write_text(text)
    case = modelrun.Case("tones", ["+fcw=31", "+preset=1", "+cycles=50", "+lock_by=50",
                                   f"+tones={testbench / 'tones.txt'}", "+ref_pm_ps=20"])
    with pytest.raises(ModelError, match="tones"):
        modelrun.run(testbench, case)


def test_missing_tones_stop_the_case(testbench):
    case = modelrun.Case("tones", ["+fcw=31", "+preset=1", "+cycles=50", "+lock_by=50",
                                   f"+tones={testbench / 'none.txt'}", "+ref_pm_ps=20"])
    with pytest.raises(ModelError, match="cannot open the tones"):
        modelrun.run(testbench, case)
