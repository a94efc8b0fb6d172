"""Tests of the tdc bench's line reading for the model (benches/tdc.py) on a small made-up line."""

import importlib.util
from pathlib import Path

import pytest

from ragvane.tdcmeas import MeasureError

PS = 1e-12
VDD = 1.2
GRID = 2 * PS
STAGES = 8
STOP_STEP = 40 * PS


@pytest.fixture
def bench(monkeypatch):
    spec = importlib.util.spec_from_file_location("tdc_bench_under_test",
                                                  Path(__file__).resolve().parent.parent / "benches/tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    # three conversions 3 ns apart on an eight-stage line
    monkeypatch.setattr(module, "STAGES", STAGES)
    monkeypatch.setattr(module, "CONVERSIONS", 3)
    monkeypatch.setattr(module, "READ", 2.9e-9)
    monkeypatch.setattr(module, "CAPTURE", 2.5e-9)
    return module


FREFS = (1e-9, 4e-9, 7e-9)
END = 10e-9


def levels(intervals):
    """A wave on the grid that is high inside any of the (start, end) intervals."""
    times = [index * GRID for index in range(int(END / GRID) + 1)]
    return [VDD if any(start <= moment < end for start, end in intervals) else 0.0 for moment in times]


def clock_intervals(delay, high, period):
    return [(delay + number * period, delay + number * period + high) for number in range(int(END / period) + 1)]


def inverse(intervals):
    found, last = [], -1.0
    for start, end in intervals:
        found.append((last, start))
        last = end
    return found + [(last, 2 * END)]


def make_table(skews, bits, lost=None, period=312.5e-12):
    """A line whose stop node of stage i carries ckv 40 ps later per stage, reading ckv high for half a period
    plus skews[i], and whose stages read bits[conversion][i]. From stage lost on the stop nodes stay low."""
    table = {"times": [index * GRID for index in range(int(END / GRID) + 1)]}
    table["v(ckv)"] = levels(clock_intervals(100 * PS, period / 2, period))
    table["v(fref)"] = levels([(fref, fref + 1e-9) for fref in FREFS])
    for index in range(STAGES + 1):
        pulses = [(fref + 50 * PS * (index + 1), fref + 1.5e-9) for fref in FREFS]
        table[f"v(xtdc.start{index})"] = levels(pulses if index % 2 else inverse(pulses))
    for index in range(STAGES):
        node = f"v(xtdc.stop{index + 1})"
        if lost is not None and index >= lost:
            table[node] = levels([])
            continue
        high = clock_intervals(100 * PS + (index + 1) * STOP_STEP, period / 2 + skews[index], period)
        # a rising ckv edge falls on the stop node of an even stage
        table[node] = levels(high if index % 2 else inverse(high))
    for index in range(STAGES):
        table[f"v(q{index})"] = levels([(fref, fref + 3e-9) for fref, read in zip(FREFS, bits) if read[index]])
    return table


def whole_flips(bench):
    return lambda table, conversions, crossing, vdd, stages: ([bench.GUESS] * stages, [bench.SPAN] * stages, stages,
                                                              None)


def fake_thresholds(step):
    calls = []

    def thresholds(table, conversions, crossing, pin, delays, vdd, stages, guesses, spans):
        calls.append((stages, len(delays)))
        return [-10 * PS + index * step for index in range(stages)]
    return thresholds, calls


READING = [[0, 1, 1, 0, 0, 1, 1, 0], [1, 0, 0, 1, 1, 0, 0, 1], [0, 0, 1, 1, 0, 0, 1, 1]]
SKEWS = [5 * PS, -10 * PS, 15 * PS, 20 * PS, 30 * PS, -25 * PS, 40 * PS, 60 * PS]


def test_stop_edges_follow_the_edge_down_a_whole_line(bench):
    pin, crossing, delays = bench.stop_edges(make_table(SKEWS, READING), VDD)
    assert len(delays) == STAGES
    steps = [later - earlier for earlier, later in zip([0.0] + delays, delays)]
    assert steps == [pytest.approx(STOP_STEP, abs=GRID + 0.5 * PS)] * STAGES


def test_stop_edges_strict_fails_where_partial_reports(bench):
    table = make_table(SKEWS, READING, lost=5)
    with pytest.raises(MeasureError, match="lost before xtdc.stop6"):
        bench.stop_edges(table, VDD)
    pin, crossing, delays, lost = bench.stop_edges(table, VDD, partial=True)
    assert lost == 5 and len(delays) == 5


def test_reads_give_each_conversion_in_order(bench):
    table = make_table(SKEWS, READING)
    assert bench.reads(table, bench.arrivals(table, VDD), VDD) == READING


def test_model_line_of_a_whole_line(bench, monkeypatch):
    thresholds, calls = fake_thresholds(50 * PS)
    monkeypatch.setattr(bench, "thresholds", thresholds)
    monkeypatch.setattr(bench, "flip_guesses", whole_flips(bench))
    line = bench.model_line(make_table(SKEWS, READING), VDD)
    assert calls == [(STAGES, STAGES)]
    assert line["carried"] == STAGES and line["levels"] == [None] * STAGES
    assert line["edges"] == [pytest.approx(-10 * PS + index * 50 * PS) for index in range(STAGES)]
    # skews in the sense of ckv high, on inverted and plain stop nodes alike
    assert line["skews"] == [pytest.approx(skew, abs=1 * PS) for skew in SKEWS]


def test_model_line_carries_the_stages_before_the_stuck_ones(bench, monkeypatch):
    thresholds, calls = fake_thresholds(90 * PS)
    monkeypatch.setattr(bench, "thresholds", thresholds)
    monkeypatch.setattr(bench, "flip_guesses", whole_flips(bench))
    monkeypatch.setattr(bench.tdcmeas, "first_mismatch", lambda bits, found, delays: len(found))
    reads = [bits[:5] + [1, 1, 1] for bits in READING]
    line = bench.model_line(make_table(SKEWS, reads, lost=6), VDD)
    assert calls == [(5, 6)]
    assert line["carried"] == 5
    assert line["levels"] == [None] * 5 + [1, 1, 1]
    assert line["edges"] == [pytest.approx(-10 * PS + index * 90 * PS) for index in range(STAGES)]
    assert line["skews"][:5] == [pytest.approx(skew, abs=1 * PS) for skew in SKEWS[:5]]
    assert line["skews"][5:] == [0.0, 0.0, 0.0]


def test_model_line_extrapolates_at_the_mean_step(bench, monkeypatch):
    monkeypatch.setattr(bench, "thresholds", lambda *args: [0.0, 100 * PS, 150 * PS, 360 * PS])
    monkeypatch.setattr(bench, "flip_guesses", whole_flips(bench))
    monkeypatch.setattr(bench.tdcmeas, "first_mismatch", lambda bits, found, delays: len(found))
    reads = [bits[:4] + [0, 0, 0, 0] for bits in READING]
    line = bench.model_line(make_table(SKEWS, reads), VDD)
    assert line["levels"] == [None] * 4 + [0] * 4
    assert line["edges"][4:] == [pytest.approx((360 + 120 * step) * PS) for step in (1, 2, 3, 4)]


def test_model_line_refuses_a_line_that_stops_before_its_stages_stick(bench, monkeypatch):
    monkeypatch.setattr(bench, "thresholds", fake_thresholds(90 * PS)[0])
    reads = [bits[:6] + [1, 1] for bits in READING]
    with pytest.raises(MeasureError, match="lost before xtdc.stop5"):
        bench.model_line(make_table(SKEWS, reads, lost=4), VDD)


def test_model_line_needs_two_stages_and_a_period(bench, monkeypatch):
    monkeypatch.setattr(bench, "thresholds", fake_thresholds(90 * PS)[0])
    monkeypatch.setattr(bench, "flip_guesses", whole_flips(bench))
    monkeypatch.setattr(bench.tdcmeas, "first_mismatch", lambda bits, found, delays: len(found))
    reads = [[bits[0]] + [1] * 7 for bits in READING]
    with pytest.raises(MeasureError, match="only 1 stages"):
        bench.model_line(make_table(SKEWS, reads), VDD)
    # five stages of 60 ps span 240 ps, less than a period at 3.1 GHz
    monkeypatch.setattr(bench, "thresholds", fake_thresholds(60 * PS)[0])
    reads = [bits[:5] + [1, 1, 1] for bits in READING]
    with pytest.raises(MeasureError, match="less than a period"):
        bench.model_line(make_table(SKEWS, reads), VDD)


def test_model_line_refuses_a_missing_wave(bench, monkeypatch):
    monkeypatch.setattr(bench, "thresholds", fake_thresholds(90 * PS)[0])
    table = make_table(SKEWS, READING)
    del table["v(q3)"]
    with pytest.raises(MeasureError, match="q3"):
        bench.model_line(table, VDD)


def test_model_line_stops_where_the_conversions_disagree(bench, monkeypatch):
    thresholds, calls = fake_thresholds(90 * PS)
    monkeypatch.setattr(bench, "thresholds", thresholds)
    monkeypatch.setattr(bench, "flip_guesses", whole_flips(bench))
    # the worst conversion counts, wherever it comes
    agreed = iter([6, 5, 7])
    monkeypatch.setattr(bench.tdcmeas, "first_mismatch", lambda bits, found, delays: next(agreed))
    reads = [bits[:7] + [1] for bits in READING]
    line = bench.model_line(make_table(SKEWS, reads), VDD)
    assert calls == [(7, 8)]
    assert line["carried"] == 5 and line["levels"] == [None] * 5 + [1] * 3
    assert line["edges"][5] == pytest.approx(-10 * PS + 5 * 90 * PS)


def test_model_line_holds_stages_whose_copies_never_flip(bench, monkeypatch):
    thresholds, calls = fake_thresholds(100 * PS)
    monkeypatch.setattr(bench, "thresholds", thresholds)
    monkeypatch.setattr(bench, "flip_guesses", lambda table, conversions, crossing, vdd, stages: (
        [bench.GUESS] * 5, [bench.SPAN] * 5, 5, 0))
    monkeypatch.setattr(bench.tdcmeas, "first_mismatch", lambda bits, found, delays: len(found))
    reads = [bits[:7] + [1] for bits in READING]
    line = bench.model_line(make_table(SKEWS, reads), VDD)
    assert calls == [(5, 8)]
    assert line["carried"] == 5 and line["levels"] == [None] * 5 + [0, 0, 1]


# scanning for flips away from GUESS

def sampler(flips):
    """A fake sampler copy per stage: it reads 1 while the shift lies within any (start, end) of its stage."""
    def decisions(cases, run, vdd):
        return [any(start < (item["shift"] - start) % PERIOD + start < end for start, end in flips[item["stage"]])
                for item in cases]
    return decisions


PERIOD = 312.5 * PS


def test_flip_guesses_scans_only_stages_that_miss_their_window(bench, monkeypatch):
    cases = [{"stage": index, "low": -bench.SPAN, "high": bench.SPAN} for index in range(4)]
    monkeypatch.setattr(bench, "stage_cases", lambda *args: [dict(item) for item in cases])
    flips = {0: [(-210 * PS, -90 * PS)], 1: [(-150 * PS, 10 * PS)],
             2: [(-210 * PS, -90 * PS), (-45 * PS, -15 * PS)], 3: [(-400 * PS, 400 * PS)]}
    runs = []
    decisions = sampler(flips)
    monkeypatch.setattr(bench, "decisions", lambda cases, run, vdd: runs.append(run) or decisions(cases, run, vdd))
    guesses, spans, reading, level = bench.flip_guesses(None, None, None, VDD, 4)
    assert runs == ["_ends", "_scan"]
    assert reading == 3 and level == 1
    # stage 0 flips 90 ps before GUESS, found within half a scan step and searched within one
    assert guesses[0] == pytest.approx(bench.GUESS - 90 * PS, abs=bench.SCAN_STEP / 2)
    assert spans[0] == bench.SCAN_STEP
    assert guesses[1] == bench.GUESS and spans[1] == bench.SPAN
    # a short run of high reads inside the low phase is not the flip
    assert guesses[2] == pytest.approx(bench.GUESS - 90 * PS, abs=bench.SCAN_STEP / 2)


def test_flip_guesses_leaves_a_line_that_flips_in_its_windows(bench, monkeypatch):
    cases = [{"stage": index, "low": -bench.SPAN, "high": bench.SPAN} for index in range(3)]
    monkeypatch.setattr(bench, "stage_cases", lambda *args: [dict(item) for item in cases])
    monkeypatch.setattr(bench, "decisions", sampler({index: [(-150 * PS, 0.0)] for index in range(3)}))
    assert bench.flip_guesses(None, None, None, VDD, 3) == ([bench.GUESS] * 3, [bench.SPAN] * 3, 3, None)
