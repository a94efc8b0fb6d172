import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from ragvane.waveform import MeasurementError  # noqa: E402


def errors_from(first, step, count=11):
    return [first + step * cycle for cycle in range(count)]


def phe_with(value, count=11):
    # two cycles of pipeline fill, two of stale pre-realignment values, then the realigned error
    return [0.0, 0.0, 0.0, 2.6, 3.8] + [value] * (count - 5)


def test_lagging_ckv_pulled_earlier_is_right():
    moved, right = loop.correction(errors_from(150, -2.0), phe_with(0.2))
    assert moved == pytest.approx(-10.0)
    assert right == 1


def test_leading_ckv_pushed_later_is_right():
    moved, right = loop.correction(errors_from(150, 3.0), phe_with(-0.1875))
    assert moved == pytest.approx(15.0)
    assert right == 1


def test_move_with_the_error_is_wrong_sign():
    assert loop.correction(errors_from(150, 2.0), phe_with(0.2))[1] == 0
    assert loop.correction(errors_from(150, -2.0), phe_with(-0.2))[1] == 0


def test_judged_from_the_first_realigned_sample_not_the_stale_ones():
    # the stale values are positive, the realigned one negative
    errors = errors_from(150, 1.0)
    assert loop.correction(errors, phe_with(-0.25))[1] == 1


def test_no_realigned_sample_fails():
    with pytest.raises(MeasurementError):
        loop.correction(errors_from(150, 1.0, 5), phe_with(0.2, 5))
    phe = phe_with(0.2)
    phe[loop.REALIGNED] = None
    with pytest.raises(MeasurementError):
        loop.correction(errors_from(150, 1.0), phe)


def test_whole_cycle_error_after_realignment_fails():
    with pytest.raises(MeasurementError):
        loop.correction(errors_from(150, 1.0), phe_with(1.5))
    with pytest.raises(MeasurementError):
        loop.correction(errors_from(150, 1.0), phe_with(0.0))


# Start placement

PERIOD = 1 / 3.1e9


def probe_edges(fref_at, count=40, first=0.2e-9):
    return {"ckv": first + PERIOD * np.arange(count), "fref": np.array([fref_at])}


def test_placement_puts_fref_the_fraction_before_a_rising_edge():
    edges = probe_edges(10.0e-9)
    delay = loop.placement(edges, 10.0e-9, 0.28)
    following = edges["ckv"][edges["ckv"] > delay][0]
    assert (following - delay) / PERIOD == pytest.approx(0.28, abs=1e-6)
    assert 10.0e-9 <= delay < 10.0e-9 + PERIOD


@pytest.mark.parametrize("fraction", [0.7, 0.2])
def test_placement_follows_the_fraction_either_way(fraction):
    edges = probe_edges(10.0e-9)
    delay = loop.placement(edges, 10.0e-9, fraction)
    following = edges["ckv"][edges["ckv"] > delay][0]
    assert (following - delay) / PERIOD == pytest.approx(fraction, abs=1e-6)


def test_placement_moves_with_the_guess():
    edges = probe_edges(10.0e-9)
    assert loop.placement(edges, 12.0e-9, 0.28) - loop.placement(edges, 10.0e-9, 0.28) == pytest.approx(2.0e-9)


def test_placement_needs_fref_and_ckv_edges_before_it():
    with pytest.raises(MeasurementError):
        loop.placement({"ckv": probe_edges(10e-9)["ckv"], "fref": np.array([])}, 10e-9, 0.28)
    with pytest.raises(MeasurementError):
        loop.placement(probe_edges(1.0e-9), 1.0e-9, 0.28)


# Count samples and PHE readout, on piecewise-constant buses

VDD = 1.2


class Trace:
    """Node voltages that step at given instants, on a fine time grid."""

    def __init__(self, stop, step=1e-12):
        self.time = np.arange(0, stop, step)
        self.columns = {}

    def bus(self, names, changes):
        """changes: [(instant, value)], the first at time zero; bit k of value drives names[k]."""
        for bit, name in enumerate(names):
            level = np.zeros_like(self.time)
            for instant, value in changes:
                level[self.time >= instant] = VDD * (value >> bit & 1)
            self.columns[name] = level


def sampling_case(fraction, late_value=19, early_value=11, counter=5):
    """One fref edge fraction of a period before ckv edge k + 1, with the retimer's samples set by then."""
    ckv = 0.1e-9 + PERIOD * np.arange(30)
    fref = ckv[10] + (1 - fraction) * PERIOD
    capture = fref + 2 * PERIOD
    trace = Trace(ckv[-1] + PERIOD)
    trace.bus(loop.COUNT, [(0, counter)])
    trace.bus(loop.EARLY, [(0, 0), (fref + 0.5 * PERIOD, early_value)])
    trace.bus(loop.LATE, [(0, 0), (fref + 0.5 * PERIOD, late_value)])
    edges = {"ckv": ckv, "fref": np.array([fref]), "capture": np.array([capture])}
    return trace, edges


def test_samples_take_the_early_sample_when_fref_sits_mid_cycle():
    trace, edges = sampling_case(0.5)
    instants, values = loop.samples(trace.time, trace.columns, edges, VDD)
    assert list(values) == [5, 11]
    assert instants[1] == pytest.approx(edges["ckv"][11] + PERIOD / 2)
    assert instants[0] == pytest.approx(edges["ckv"][8] + PERIOD / 2)


def test_samples_take_the_late_sample_near_an_edge_either_side():
    trace, edges = sampling_case(0.9)
    instants, values = loop.samples(trace.time, trace.columns, edges, VDD)
    assert values[1] == 19 and instants[1] == pytest.approx(edges["ckv"][10] + PERIOD / 2)

    trace, edges = sampling_case(0.1)
    instants, values = loop.samples(trace.time, trace.columns, edges, VDD)
    assert values[1] == 19 and instants[1] == pytest.approx(edges["ckv"][11] + PERIOD / 2)


def test_samples_fail_when_the_run_ends_before_the_capture():
    trace, edges = sampling_case(0.5)
    edges["capture"] = np.array([])
    with pytest.raises(MeasurementError):
        loop.samples(trace.time, trace.columns, edges, VDD)


def phe_case(words):
    """One fref edge and capture per word, the logic's PHE bus changing just before each capture."""
    fref = 1e-9 + 2e-9 * np.arange(len(words))
    trace = Trace(fref[-1] + 2e-9)
    names = [f"drive_phe{bit}" for bit in range(13)]
    trace.bus(names, [(0, 0)] + [(edge + 0.5e-9, word) for edge, word in zip(fref, words)])
    return trace, {"fref": fref, "capture": fref + 0.8e-9}


def test_logic_phe_reads_signed_cycles_at_each_capture():
    trace, edges = phe_case([35, (1 << 13) - 35, 0, (1 << 13) - 256])
    assert loop.logic_phe(trace.time, trace.columns, edges, VDD) == pytest.approx([35 / 256, -35 / 256, 0, -1])


def test_logic_phe_of_a_midway_bit_is_none():
    trace, edges = phe_case([35, 35])
    trace.columns["drive_phe3"][trace.time > 2.5e-9] = VDD / 2
    assert loop.logic_phe(trace.time, trace.columns, edges, VDD) == [35 / 256, None]


def test_logic_phe_needs_a_capture_after_every_fref_edge():
    trace, edges = phe_case([35, 35])
    edges["capture"] = edges["capture"][:1]
    with pytest.raises(MeasurementError):
        loop.logic_phe(trace.time, trace.columns, edges, VDD)


# Settled PHE

def test_settled_reads_the_largest_phe_of_the_judged_cycles_in_steps():
    codes = list(range(10, 35))
    delays = [30 + 8.0 * code for code in codes]
    phe = [0.4] * 15 + [0.0125, -0.0125] * 4 + [-0.05, 0.0125]
    steps, step = loop.settled([0.0] * 25, phe, delays, codes, 320.0)
    assert step == pytest.approx(8.0)
    assert steps == pytest.approx(0.05 * 320 / 8)
    reversed_phe = phe[:15] + phe[15:][::-1]
    assert loop.settled([0.0] * 25, reversed_phe, delays, codes, 320.0)[0] == pytest.approx(2.0)


def test_settled_fails_on_an_unknown_phe_or_too_few_codes():
    codes = list(range(10, 35))
    delays = [30 + 8.0 * code for code in codes]
    phe = [0.0125] * 25
    phe[-3] = None
    with pytest.raises(MeasurementError):
        loop.settled([0.0] * 25, phe, delays, codes, 320.0)
    with pytest.raises(MeasurementError):
        loop.settled([0.0] * 25, [0.0125] * 25, delays, [20, 21] * 12 + [20], 320.0)


def snapshot_case(firsts, modes=None):
    """Snapshots whose first 1 is at firsts, and the TDC mode pins ("", "span" or "zero") set before each fref."""
    fref = 1e-9 + 2e-9 * np.arange(len(firsts))
    trace = Trace(fref[-1] + 2e-9)
    for stage, name in enumerate(loop.TDC):
        level = np.zeros_like(trace.time)
        for edge, first in zip(fref, firsts):
            level[trace.time >= edge + 0.3e-9] = VDD * (stage >= first)
        trace.columns[name] = level
    for name in loop.MODES:
        level = np.zeros_like(trace.time)
        for edge, mode in zip(fref, modes or [""] * len(firsts)):
            level[trace.time >= edge - 1e-9] = VDD * (name == f"tdc_{mode}")
        trace.columns[name] = level
    return trace, {"fref": fref, "capture": fref + 0.8e-9}


def test_tdc_codes_read_each_captured_snapshot():
    trace, edges = snapshot_case([23, 41, 9])
    assert loop.tdc_codes(trace.time, trace.columns, edges, VDD) == [23, 41, 9]


def test_tdc_codes_leave_out_span_and_zero_conversions():
    trace, edges = snapshot_case([23, 47, 41, 2, 9], ["", "span", "", "zero", ""])
    assert loop.tdc_codes(trace.time, trace.columns, edges, VDD) == [23, None, 41, None, 9]


def test_tdc_codes_refuse_a_midway_mode_pin():
    trace, edges = snapshot_case([23, 41])
    trace.columns["tdc_zero"][:] = VDD / 2
    with pytest.raises(MeasurementError):
        loop.tdc_codes(trace.time, trace.columns, edges, VDD)


def test_tdc_codes_refuse_a_midway_stage():
    trace, edges = snapshot_case([23, 41])
    trace.columns["tq30"][:] = VDD / 2
    with pytest.raises(MeasurementError):
        loop.tdc_codes(trace.time, trace.columns, edges, VDD)


# Preset inputs of the logic

PRESET = {"pvt": 84, "acq": 63, "trk": 45, "zero_reading": 5, "span_reading": 67}


def test_logic_inputs_end_with_the_preset_codes_and_readings_most_significant_first():
    nodes = loop.logic_inputs(PRESET)
    assert len(nodes) == 112
    bits = "".join("1" if node == "d_high" else "0" for node in nodes[-37:])
    assert bits == f"{84:07b}{63:07b}{45:07b}{5:08b}{67:08b}"
    swapped = loop.logic_inputs(PRESET | {"acq": 45, "trk": 63})
    assert swapped[-30:-16] != nodes[-30:-16]
    readings = loop.logic_inputs(PRESET | {"zero_reading": 67, "span_reading": 5})
    assert readings[-16:] != nodes[-16:]


def test_logic_inputs_refuse_a_code_wider_than_its_input():
    with pytest.raises(ValueError):
        loop.logic_inputs(PRESET | {"trk": 128})
    with pytest.raises(ValueError):
        loop.logic_inputs(PRESET | {"span_reading": 256})
    with pytest.raises(KeyError):
        loop.logic_inputs({"pvt": 84, "acq": 63, "trk": 45})


def test_preset_drives_the_tracking_units_below_the_code_small():
    held = loop.large_set({"pvt": 84, "acq": 63, "trk": 45})
    assert "t44" not in held and "t45" in held and "t63" in held
    assert "a62" not in held and "a63" in held


def test_settled_position_is_fref_after_its_edge_less_half_a_period():
    # fref 40 ps before the next edge of a 320 ps period sits 280 ps after the last one, 120 ps late
    delays = [300.0] * 25 + [40.0] * loop.JUDGED
    assert loop.settled_position(delays, 320.0) == pytest.approx(120.0)
    assert loop.settled_position([200.0] * loop.JUDGED, 320.0) == pytest.approx(-40.0)


def test_settled_position_averages_the_judged_cycles_only():
    delays = [10.0] * 5 + [150.0, 170.0] * (loop.JUDGED // 2)
    assert loop.settled_position(delays, 320.0) == pytest.approx(0.0)


@pytest.mark.parametrize("delays, period", [([160.0] * (loop.JUDGED - 1), 320.0), ([160.0] * loop.JUDGED, 0.0),
                                            ([160.0] * (loop.JUDGED - 1) + [float("nan")], 320.0),
                                            ([160.0] * (loop.JUDGED - 1) + [330.0], 320.0)])
def test_settled_position_refuses_short_garbled_or_outside_delays(delays, period):
    with pytest.raises(MeasurementError):
        loop.settled_position(delays, period)


# Preset readings of the TDC

THRESHOLDS = [-6e-12 + 10.5e-12 * stage for stage in range(len(loop.TDC))]


def test_reading_is_twice_the_first_stage_above_less_one():
    assert loop.reading(THRESHOLDS, 0.0) == 1
    assert loop.reading(THRESHOLDS, 100e-12) == 2 * 11 - 1
    assert loop.reading(THRESHOLDS, -10e-12) == 0
    assert loop.reading(THRESHOLDS, 1e-9) == 111


def test_preset_readings_follow_the_frequency_and_the_offsets():
    tdc = {"thresholds": THRESHOLDS, "zero_delay": -3e-12, "span_offset": -11e-12}
    found = loop.preset_readings(tdc, 3.1e9)
    # 322.6 - 11 = 311.6 ps lies above stage 30 (309 ps) and below stage 31 (319.5 ps)
    assert found == {"zero_reading": 1, "span_reading": 61}
    assert loop.preset_readings(tdc, 3.2e9)["span_reading"] < found["span_reading"]
    swapped = loop.preset_readings({**tdc, "zero_delay": -11e-12, "span_offset": -3e-12}, 3.1e9)
    assert swapped["zero_reading"] == 0 and swapped["span_reading"] == 63


@pytest.mark.parametrize("thresholds", [THRESHOLDS[:-1], THRESHOLDS[:5] + [THRESHOLDS[4]] + THRESHOLDS[6:],
                                        THRESHOLDS[:-1] + [float("nan")]])
def test_reading_refuses_a_short_or_falling_or_garbled_line(thresholds):
    with pytest.raises(MeasurementError):
        loop.reading(thresholds, 100e-12)


def test_tdc_states_hold_every_latch_at_a_stored_zero_and_every_qb_high_once():
    cards = loop.tdc_states().splitlines()
    assert all(card.startswith(".ic ") for card in cards)
    items = [item for card in cards for item in card.split()[1:]]
    levels = dict(item.split("=") for item in items)
    assert len(levels) == len(items) == 2 * len(loop.TDC) + 4
    for stage in range(len(loop.TDC)):
        assert levels[f"v(xtdc.xarbiter{stage}.high)"] == "0"
        assert levels[f"v(xtdc.xarbiter{stage}.low)"] == "{vdd}"
    for name in ("ref", "twin", "first", "second"):
        assert levels[f"v(xtdc.xlaunch_{name}.qb)"] == "{vdd}"
