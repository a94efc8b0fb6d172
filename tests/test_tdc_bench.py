"""Tests of the tdc bench's line reading and threshold search (benches/tdc.py) on a small made-up line."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

from ragvane.tdcmeas import MeasureError

PS = 1e-12
VDD = 1.2
GRID = 2 * PS
STAGES = 6
PERIOD = 312.5 * PS
END = 20e-9


@pytest.fixture
def bench(monkeypatch):
    spec = importlib.util.spec_from_file_location("tdc_bench_under_test",
                                                  Path(__file__).resolve().parent.parent / "benches/tdc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "STAGES", STAGES)
    monkeypatch.setattr(module, "NODES", STAGES + 2)
    return module


def grid():
    return [index * GRID for index in range(int(END / GRID) + 1)]


def levels(intervals):
    """A wave on the grid that is high inside any of the (start, end) intervals, with 10 ps ramps."""
    found = []
    for moment in grid():
        level = 0.0
        for start, end in intervals:
            level = max(level, min(max((moment - start) / (10 * PS) + 0.5, 0.0), 1.0)
                        * min(max((end - moment) / (10 * PS) + 0.5, 0.0), 1.0))
        found.append(level * VDD)
    return found


def inverse(wave):
    return [VDD - value for value in wave]


FREFS = (1.0e-9, 9.4e-9)
# the second fref falls 131.5 ps before an edge of the same ckv
DELAYS = (94 * PS, 131.5 * PS)
START, STOP = 40 * PS, 30 * PS


def make_table(bench, leads=(0.0, 0.0)):
    """Two conversions, normal then span: fref, a 3.2 GHz ckv whose first rising edge comes DELAYS after
    each fref, start and stop lines of 40 and 30 ps a stage launched 100 ps after fref and after that ckv
    edge (plus leads), and the latch enable from fref until 300 ps after the start edge leaves the line."""
    table = {"times": grid()}
    table["v(fref)"] = levels([(fref, fref + 4.3e-9) for fref in FREFS])
    first = [fref + delay for fref, delay in zip(FREFS, DELAYS)]
    table["v(ckv)"] = levels([(first[0] + (number - 3) * PERIOD, first[0] + (number - 3) * PERIOD + PERIOD / 2)
                              for number in range(int(END / PERIOD))])
    for line, step, launch in (("start", START, [fref + 100 * PS for fref in FREFS]),
                               ("stop", STOP, [moment + 100 * PS + lead for moment, lead in zip(first, leads)])):
        for index in range(STAGES + 2):
            wave = levels([(moment + index * step, moment + 4.5e-9 + index * step) for moment in launch])
            table[f"v(xtdc.{line}{index})"] = wave if index % 2 == 0 else inverse(wave)
    table["v(xtdc.en)"] = levels([(fref + 50 * PS, fref + 100 * PS + (STAGES + 1) * START + 300 * PS) for fref in FREFS])
    for index in range(STAGES):
        table[f"v(q{index})"] = [0.0] * len(table["times"])
    table["i(vtdc)"] = [-1e-3] * len(table["times"])
    return table


HIGH = 3.25e-9


def test_schedule_puts_each_fraction_before_a_ckv_edge(bench):
    edges = bench.schedule(HIGH)
    for moment, (mode, fraction) in zip(edges, bench.CONVERSIONS):
        # the ckv source rises at half an edge past every period
        phase = (moment - bench.EDGE / 2) % bench.PERIOD
        assert phase == pytest.approx((1 - fraction) * bench.PERIOD)
    assert edges[0] >= bench.FIRST
    # the normal conversion's lines return before the next one, the others only wait for the capture
    assert bench.CONVERSIONS[0][0] == "normal"
    assert 2 * HIGH + bench.RETURN <= edges[1] - edges[0] < 2 * HIGH + bench.RETURN + bench.PERIOD
    assert HIGH + bench.LOW <= edges[2] - edges[1] < HIGH + bench.LOW + bench.PERIOD


def test_capture_windows_follow_fref_and_end_at_the_next(bench):
    edges = bench.schedule(HIGH)
    captures, stop = bench.windows(edges, HIGH)
    assert captures[0] == (pytest.approx(edges[0] + HIGH + bench.CAPTURE), pytest.approx(edges[1] - bench.EDGE / 2))
    assert stop == pytest.approx(edges[-1] + HIGH + bench.LOW)
    assert captures[-1][1] == pytest.approx(stop - bench.EDGE / 2)


def test_modes_change_only_between_conversions(bench):
    edges = bench.schedule(HIGH)
    captures, stop = bench.windows(edges, HIGH)
    for bit in ("span", "zero"):
        points = bench.mode_points(edges, bit)
        for (mode, fraction), moment, (start, end) in zip(bench.CONVERSIONS, edges, captures):
            level = [value for when, value in points if when <= moment][-1]
            assert level == int(mode == bit)
            assert all(not moment - 0.2e-9 < when < end - bench.MODE_LEAD for when, value in points[1:])


def test_high_time_follows_the_corner(bench, monkeypatch):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"corner": "slow"})
    assert bench.high_time() == 4.6e-9
    monkeypatch.setattr(bench.spice, "corner", lambda: {"corner": "unknown"})
    with pytest.raises(MeasureError, match="no fref high time"):
        bench.high_time()


def test_every_corner_and_crossing_has_a_high_time(bench):
    root = Path(__file__).resolve().parent.parent
    names = set()
    for config in ("signoff/ragvane.limits.toml", "benches/crossings.toml"):
        with open(root / config, "rb") as stream:
            names |= {corner["name"] for corner in tomllib.load(stream)["corner"]}
    assert names == set(bench.HIGH)


def test_conversions_give_delay_period_and_lead(bench, monkeypatch):
    monkeypatch.setattr(bench, "CONVERSIONS", (("normal", 0.3), ("span", 0.55)))
    found = bench.conversions(make_table(bench, leads=(0.0, 5 * PS)), VDD)
    assert [item["mode"] for item in found] == ["normal", "span"]
    assert [item["delay"] for item in found] == [pytest.approx(delay, abs=1 * PS) for delay in DELAYS]
    assert found[0]["period"] == pytest.approx(PERIOD, abs=1 * PS)
    assert found[0]["lead"] == pytest.approx(DELAYS[0], abs=1 * PS)
    assert found[1]["lead"] == pytest.approx(DELAYS[1] + 5 * PS, abs=1 * PS)


def test_conversions_refuse_a_missing_fref_edge(bench, monkeypatch):
    table = make_table(bench)
    with pytest.raises(MeasureError, match="2 fref edges"):
        bench.conversions(table, VDD)
    monkeypatch.setattr(bench, "CONVERSIONS", (("normal", 0.3), ("span", 0.55)))
    del table["v(xtdc.stop0)"]
    with pytest.raises(MeasureError, match="stop0"):
        bench.conversions(table, VDD)


def test_snapshot_reads_levels_and_flags_a_midway_output(bench):
    table = make_table(bench)
    table["v(q2)"] = [VDD] * len(table["times"])
    assert bench.snapshot(table, 5e-9, 6e-9, VDD) == ([0, 0, 1, 0, 0, 0], True)
    table["v(q4)"] = [VDD / 2] * len(table["times"])
    assert bench.snapshot(table, 5e-9, 6e-9, VDD)[1] is False


def test_snapshot_flags_an_output_that_changes_inside_the_window(bench):
    table = make_table(bench)
    table["v(q1)"] = levels([(5.5e-9, END)])
    assert bench.snapshot(table, 5e-9, 5.4e-9, VDD) == ([0] * STAGES, True)
    assert bench.snapshot(table, 5e-9, 6e-9, VDD)[1] is False


def test_lines_return_at_the_later_last_node(bench):
    table = make_table(bench)
    # the stop line returns 4.5 ns after its launch plus 7 stages of 30 ps, after the start line
    later = FREFS[0] + DELAYS[0] + 100 * PS + 4.5e-9 + 7 * STOP
    assert bench.returned(table, FREFS[0], VDD) == pytest.approx(later, abs=1 * PS)
    table["v(xtdc.start7)"] = table["v(xtdc.start7)"][:2000] + [table["v(xtdc.start7)"][2000]] * (len(grid()) - 2000)
    with pytest.raises(MeasureError, match="no event"):
        bench.returned(table, FREFS[0], VDD)


def recorded_line(bench, monkeypatch):
    monkeypatch.setattr(bench, "CONVERSIONS", (("normal", 0.3), ("span", 0.55)))
    table = make_table(bench)
    return bench.recorded(table, bench.conversions(table, VDD), VDD)


def test_recorded_line_leads_and_margin(bench, monkeypatch):
    line = recorded_line(bench, monkeypatch)
    # the stop edge trails by the delay less 10 ps a stage, at taps two nodes down the line
    assert [item["lead"] for item in line["stages"]] == [
        pytest.approx(DELAYS[0] - (stage + 2) * (START - STOP), abs=1 * PS) for stage in range(STAGES)]
    assert line["margin"] == pytest.approx(300 * PS, abs=1 * PS)
    assert line["normal"]["delay"] == pytest.approx(DELAYS[0], abs=1 * PS)


def test_copy_deck_places_every_edge_in_order(bench, monkeypatch):
    line = recorded_line(bench, monkeypatch)
    monkeypatch.setattr(bench.spice, "deck", lambda title, body, stdcells=False: body)
    text, before, end = bench.copy_deck(line, [(0, -bench.FAR, 3 * PS), (5, bench.FAR, -3 * PS)], 0)
    assert "tdc_arbiter_rise" in text and "tdc_arbiter_fall" in text
    for row in text.split("\n"):
        if row.startswith("V") and "pwl(" in row:
            words = row.split("pwl(")[1].rstrip(")").split()
            moments = [float(word) for word in words[0::2]]
            assert all(later > earlier for earlier, later in zip(moments, moments[1:]))
            assert moments[-1] < end
    assert 0 < before < end


def fake_arbiter(flips, hold):
    """Copies that read 1 while the lead is below their stage's flip, moved by hold towards the previous
    conversion's reading."""
    def decide(line, cases, run, vdd):
        found = []
        for stage, before, lead in cases:
            previous = int(before < flips[stage])
            found.append((previous, int(lead < flips[stage] + (hold if previous else -hold))))
        return found
    return decide


@pytest.mark.parametrize("hold", [0.0, 2 * PS])
def test_thresholds_from_the_copies_and_their_history(bench, monkeypatch, hold):
    line = recorded_line(bench, monkeypatch)
    flips = [(-3 + 1.5 * stage) * PS for stage in range(STAGES)]
    monkeypatch.setattr(bench, "decide", fake_arbiter(flips, hold))
    after_one, after_zero = bench.thresholds(line, VDD)
    for stage, item in enumerate(line["stages"]):
        base = DELAYS[0] + flips[stage] - item["lead"]
        assert after_one[stage] == pytest.approx(base + hold, abs=0.4 * PS)
        assert after_zero[stage] == pytest.approx(base - hold, abs=0.4 * PS)
    assert bench.tdcmeas.largest_shift(after_one, after_zero) == pytest.approx(2 * hold, abs=0.8 * PS)


def test_narrow_brackets_search_again_only_where_the_flip_lies_outside(bench, monkeypatch):
    line = recorded_line(bench, monkeypatch)
    flips = [1.0 * PS] * STAGES
    flips[5] = 6.3 * PS
    calls = []
    fake = fake_arbiter(flips, 0.0)

    def counted(line, cases, run, vdd):
        calls.append(len(cases))
        return fake(line, cases, run, vdd)

    monkeypatch.setattr(bench, "decide", counted)
    after_one, after_zero = bench.thresholds(line, VDD)
    for stage, item in enumerate(line["stages"]):
        assert after_one[stage] == pytest.approx(DELAYS[0] + flips[stage] - item["lead"], abs=0.26 * PS)
    assert line["searched_again"] == 2
    # pilot, narrow and whole-bracket rounds, each with one case for every stage and previous read
    assert calls == [4] * bench.HALVINGS + [8] * bench.NARROW_HALVINGS + [2] * bench.HALVINGS


def test_thresholds_fail_when_a_copy_never_flips(bench, monkeypatch):
    line = recorded_line(bench, monkeypatch)
    flips = [0.0] * STAGES
    flips[3] = 30 * PS
    monkeypatch.setattr(bench, "decide", fake_arbiter(flips, 0.0))
    with pytest.raises(MeasureError, match="no flip"):
        bench.thresholds(line, VDD)


def test_thresholds_fail_when_the_previous_conversion_is_not_the_inverse(bench, monkeypatch):
    line = recorded_line(bench, monkeypatch)
    monkeypatch.setattr(bench, "decide", lambda line, cases, run, vdd: [(1, 1) for case in cases])
    with pytest.raises(MeasureError, match="previous conversion"):
        bench.thresholds(line, VDD)
