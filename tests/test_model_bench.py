"""Tests of the model bench's searches, schedules and figures (benches/model.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from ragvane import modelrun  # noqa: E402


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


def test_a_run_that_never_locks_counts_past_its_end():
    results = {"a": ("", trace([90] * model.COLD_CYCLES), None)}
    assert model.cold_lock_us(results, ["a"]) > model.COLD_CYCLES * 0.01


def test_relock_counts_from_the_reference_return():
    back = model.GAP_AT + model.GAP_CYCLES
    errors = [1] * model.GAP_AT + [150] * 40 + [3] * (model.GAP_AFTER - 40)
    cycles = list(range(1, model.GAP_AT + 1)) + list(range(back, back + model.GAP_AFTER))
    rows = [(cycle, 3, error, 0, 0, 31, 0, 64, 16, 32, 0) for cycle, error in zip(cycles, errors)]
    gap = np.array(rows, dtype=[(name, float) for name in modelrun.TRACE_COLUMNS])
    assert model.relock_us({"g": ("", gap, None)}, ["g"]) == pytest.approx(0.40)
