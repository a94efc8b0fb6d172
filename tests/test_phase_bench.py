import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ragvane import phase, spice
from ragvane.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("phase_bench", ROOT / "benches/phase.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# fref positions

def test_positions_after_the_last_rising_edge():
    last, delay, period = phase.positions([130e-12, 260e-12], [0, 100e-12, 200e-12, 300e-12])
    assert list(last) == [1, 2]
    assert delay == pytest.approx([30e-12, 60e-12])
    assert period == pytest.approx([100e-12, 100e-12])


def test_positions_need_an_edge_either_side():
    with pytest.raises(MeasurementError):
        phase.positions([50e-12], [100e-12, 200e-12])
    with pytest.raises(MeasurementError):
        phase.positions([250e-12], [100e-12, 200e-12])


def test_positions_refuse_unordered_edges():
    with pytest.raises(MeasurementError):
        phase.positions([130e-12], [0, 200e-12, 100e-12])
    with pytest.raises(MeasurementError):
        phase.positions([float("nan")], [0, 100e-12])


# count and fraction join

def test_expected_phase_is_the_next_count_less_the_fraction():
    found = phase.expected_phase([5, 6, 7, 8], [1], [25e-12], [100e-12])
    assert found == pytest.approx([6.25])


def test_expected_phase_wraps_and_refuses_an_unknown_count():
    assert phase.expected_phase([30, 31, 0], [1], [90e-12], [100e-12]) == pytest.approx([31.9])
    with pytest.raises(MeasurementError):
        phase.expected_phase([5, -1, 7], [0], [25e-12], [100e-12])
    with pytest.raises(MeasurementError):
        phase.expected_phase([5, 6], [1], [25e-12], [100e-12])


def test_wrap_errors_count_whole_cycles_either_way():
    expected = np.array([6.25, 6.25, 6.25, 0.05])
    decoded = np.array([6.25, 7.25, 5.25, 31.95]) * 256
    whole, rest = phase.join_offsets(decoded, expected)
    assert list(whole) == [0, 1, -1, 0]
    assert rest[3] == pytest.approx(-0.1)
    assert phase.wrap_errors(decoded, expected) == 2


def test_wrap_errors_allow_a_fractional_miss():
    assert phase.wrap_errors([6.6 * 256], [6.25]) == 0
    assert phase.wrap_errors([6.8 * 256], [6.25]) == 1


def test_wrap_errors_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        phase.wrap_errors([8192], [0.0])
    with pytest.raises(MeasurementError):
        phase.wrap_errors([0, 256], [0.0])
    with pytest.raises(MeasurementError):
        phase.wrap_errors([0], [float("nan")])


def test_lock_error_removes_whole_cycles():
    assert phase.lock_error(np.array([266, -300, 10])) == pytest.approx([10 / 256, -44 / 256, 10 / 256])
    with pytest.raises(MeasurementError):
        phase.lock_error(np.array([0.5]))
    with pytest.raises(MeasurementError):
        phase.lock_error(np.array([5000]))


# settling position

def test_settle_position_on_a_clean_step():
    where = np.arange(0, 101, 10.0)
    error = np.where(where < 45, 0.02, -0.02)
    assert phase.settle_position(where, error) == (pytest.approx(45.0), 0)


def test_settle_position_does_not_depend_on_order():
    where = np.arange(0, 101, 10.0)
    error = np.where(where < 65, 0.02, -0.02)
    order = np.array([5, 0, 10, 3, 8, 1, 9, 2, 7, 4, 6])
    assert phase.settle_position(where[order], error[order])[0] == pytest.approx(65.0)
    assert phase.settle_position(where[::-1], error[::-1])[0] == pytest.approx(65.0)


def test_settle_position_averages_a_dither():
    where = np.arange(6.0)
    error = np.array([0.1, 0.1, -0.1, 0.1, -0.1, -0.1])
    settle, misplaced = phase.settle_position(where, error)
    assert misplaced == 1
    assert settle == pytest.approx(2.5)


def test_settle_position_refuses_a_reversed_or_missing_crossing():
    where = np.arange(0, 101, 10.0)
    with pytest.raises(MeasurementError):
        phase.settle_position(where, np.where(where < 45, -0.02, 0.02))
    with pytest.raises(MeasurementError):
        phase.settle_position(where, np.full(where.size, 0.02))
    with pytest.raises(MeasurementError):
        phase.settle_position(where[:3], [0.1, -0.1])


def test_bracket_gives_the_neighbours():
    where = [40.0, 0.0, 20.0, 60.0]
    assert phase.bracket(where, [-0.1, 0.1, 0.1, -0.1]) == (20.0, 40.0)


# static error and the worse FCW

def test_static_error_takes_the_end_farther_from_half():
    where = np.array([100.0, 150.0, 158.0, 166.0, 200.0])
    error = np.array([0.1, 0.1, 0.1, -0.1, -0.1])
    edges = np.array([20, 30, 32, 34, 40])
    found = phase.static_error(where, error, edges, 160.0)
    assert (found["below"], found["above"], found["misplaced"]) == (158.0, 166.0, 0)
    assert found["error"] == pytest.approx(6.0)
    found = phase.static_error(where, np.array([0.1, 0.1, -0.1, -0.1, -0.1]), edges, 160.0)
    assert (found["below"], found["above"]) == (150.0, 158.0)
    assert found["error"] == pytest.approx(-10.0)


def test_static_error_joins_the_sweep_and_fine_positions_in_any_order():
    where = np.array([166.0, 100.0, 200.0, 158.0, 150.0])
    error = np.array([-0.1, 0.1, -0.1, 0.1, 0.1])
    edges = np.array([34, 20, 40, 32, 30])
    assert phase.static_error(where, error, edges, 160.0)["error"] == pytest.approx(6.0)


def test_static_error_spans_every_tied_split():
    where = np.arange(6.0) * 10
    error = np.array([0.1, 0.1, -0.1, 0.1, -0.1, -0.1])
    found = phase.static_error(where, error, np.arange(6) * 2, 27.0)
    assert (found["below"], found["above"], found["misplaced"]) == (10.0, 40.0, 1)
    assert found["error"] == pytest.approx(-17.0)


def test_static_error_refuses_a_skipped_code_across_the_split():
    where = np.array([100.0, 150.0, 158.0, 166.0, 200.0])
    error = np.array([0.1, 0.1, 0.1, -0.1, -0.1])
    with pytest.raises(MeasurementError):
        phase.static_error(where, error, np.array([20, 30, 32, 36, 40]), 160.0)
    assert phase.static_error(where, error, np.array([20, 30, 32, 32, 40]), 160.0)["error"] == pytest.approx(6.0)


def test_static_error_refuses_garbled_input():
    where = np.array([100.0, 150.0, 200.0])
    error = np.array([0.1, -0.1, -0.1])
    with pytest.raises(MeasurementError):
        phase.static_error(where, error, np.array([1, 2]), 160.0)
    with pytest.raises(MeasurementError):
        phase.static_error(where, error, np.array([1.0, 2.0, 3.0]), 160.0)
    with pytest.raises(MeasurementError):
        phase.static_error(where, np.array([0.1, float("nan"), -0.1]), np.array([1, 2, 3]), 160.0)
    with pytest.raises(MeasurementError):
        phase.static_error(where, error, np.array([1, 2, 3]), float("nan"))
    with pytest.raises(MeasurementError):
        phase.static_error(where, np.array([0.1, 0.1, 0.1]), np.array([1, 2, 3]), 160.0)


def test_worst_keeps_the_larger_magnitude_and_its_sign():
    assert phase.worst([4.0, -9.0]) == -9.0
    assert phase.worst([-9.0, 4.0]) == -9.0
    assert phase.worst([12.0, -3.0]) == 12.0
    assert phase.worst([-3.0, 12.0]) == 12.0
    with pytest.raises(MeasurementError):
        phase.worst([])
    with pytest.raises(MeasurementError):
        phase.worst([1.0, float("nan")])


def test_hex_snapshot_puts_stage_zero_lowest():
    assert phase.hex_snapshot([1] + [0] * 55) == "00000000000001"
    assert phase.hex_snapshot([0] * 55 + [1]) == "80000000000000"
    assert phase.hex_snapshot(np.array([0] * 4 + [1] * 52)) == "fffffffffffff0"
    with pytest.raises(MeasurementError):
        phase.hex_snapshot([1] * 64)
    with pytest.raises(MeasurementError):
        phase.hex_snapshot([2] + [0] * 55)
    with pytest.raises(MeasurementError):
        phase.hex_snapshot([0.5] + [0] * 55)


# composed snapshots

STEPS = np.arange(56) * 10e-12 - 5e-12


def test_delays_give_the_normal_and_span_intervals():
    rising = [0, 100e-12, 200e-12, 310e-12, 420e-12]
    found = phase.delays([130e-12, 230e-12], rising)
    assert list(found["last"]) == [1, 2]
    assert found["position"] == pytest.approx([30e-12, 30e-12])
    assert found["delay"] == pytest.approx([70e-12, 80e-12])
    assert found["following"] == pytest.approx([110e-12, 110e-12])
    with pytest.raises(MeasurementError):
        phase.delays([330e-12], rising)


def test_snapshot_sets_every_stage_whose_threshold_lies_above_the_delay():
    bits = phase.snapshot(STEPS, 93.5e-12)
    assert bits == [0] * 10 + [1] * 46
    assert phase.snapshot(STEPS, -20e-12) == [1] * 56
    assert phase.snapshot(STEPS, 5e-12) == [0, 0] + [1] * 54


def test_snapshot_refuses_a_delay_beyond_the_line_and_garbled_thresholds():
    with pytest.raises(MeasurementError):
        phase.snapshot(STEPS, 600e-12)
    with pytest.raises(MeasurementError):
        phase.snapshot(STEPS, float("nan"))
    with pytest.raises(MeasurementError):
        phase.snapshot(STEPS[::-1], 93.5e-12)
    with pytest.raises(MeasurementError):
        phase.snapshot(STEPS[:55], 93.5e-12)
    with pytest.raises(MeasurementError):
        phase.snapshot(np.where(STEPS > 100e-12, np.nan, STEPS), 93.5e-12)


def test_composed_takes_each_kind_from_its_own_delay():
    module = bench()
    tdc = {"thresholds": STEPS, "zero_delay": 1e-12, "span_offset": -12e-12}
    assert module.composed(tdc, 93.5e-12, module.NORMAL, 0.0) == phase.hex_snapshot([0] * 10 + [1] * 46)
    # span: 322.6 - 12 = 310.6 ps, first 1 at stage 32
    assert module.composed(tdc, 93.5e-12, module.SPAN, 322.6e-12) == phase.hex_snapshot([0] * 32 + [1] * 24)
    assert module.composed(tdc, 93.5e-12, module.ZERO, 322.6e-12) == phase.hex_snapshot([0] * 1 + [1] * 55)
    with pytest.raises(MeasurementError):
        module.composed(tdc, 93.5e-12, 3, 322.6e-12)
    with pytest.raises(MeasurementError):
        module.composed({**tdc, "span_offset": 300e-12}, 93.5e-12, module.SPAN, 322.6e-12)


def test_tdc_pins_copy_the_input_stages_from_the_netlist():
    module = bench()
    netlist = (ROOT / "spice/tdc.spice").read_text()
    text = module.tdc_pins(netlist)
    lines = text.splitlines()
    assert lines[0] == ".subckt tdc_pins vdd vss fref ckv" and lines[-1] == ".ends tdc_pins"
    assert len(lines) == len(module.PIN_DEVICES) + 2
    assert "XMfclkan fclk_b fref vss vss sg13_lv_nmos w=0.5u" in text
    assert "XMcdummybp ckv_dummy_b ckv_dummy vdd vdd sg13_lv_pmos w=1.6u" in text
    assert "$" not in text
    with pytest.raises(MeasurementError):
        module.tdc_pins(netlist.replace("XMcclkan", "XMcclkzz"))
    with pytest.raises(MeasurementError):
        module.tdc_pins("* no subcircuit\n")


# schedules

def test_sweep_offsets_spread_evenly():
    module = bench()
    offsets = module.sweep_offsets(320.0)
    assert len(offsets) == 32
    assert np.diff(offsets) == pytest.approx(np.full(31, 10.0))
    assert offsets[0] == pytest.approx(5.0)


def test_learning_kinds_pair_each_phase_with_zeros():
    module = bench()
    kinds = module.learning_kinds()
    assert [phase_number for phase_number, kind in kinds if kind == module.SPAN] == list(range(32))
    assert [phase_number for phase_number, kind in kinds if kind == module.NORMAL] == list(range(32))
    assert [phase_number for phase_number, kind in kinds if kind == module.ZERO] == [0, 8, 16, 24]
    assert kinds[:3] == [(0, module.ZERO), (0, module.NORMAL), (0, module.SPAN)]


def test_learning_file_frames_each_span():
    module = bench()
    kinds = [module.ZERO, module.NORMAL, module.SPAN, module.NORMAL, module.SPAN]
    numbers, written = module.learning_file(kinds)
    assert numbers == [0, 1, 1, 2, 1, 3, 3, 4, 3]
    assert written == [1, 0, 0, 2, 0, 0, 0, 2, 0]
    with pytest.raises(MeasurementError):
        module.learning_file([module.ZERO, module.SPAN])


def test_fine_positions_lie_inside_the_bracket():
    module = bench()
    found = module.fine_positions(140e-12, 145e-12)
    assert found == pytest.approx([141e-12, 142e-12, 143e-12, 144e-12])
    assert module.fine_positions(140e-12, 140.5e-12) == pytest.approx([140.25e-12])
    with pytest.raises(MeasurementError):
        module.fine_positions(145e-12, 140e-12)
    with pytest.raises(MeasurementError):
        module.fine_positions(140e-12, float("nan"))


def test_place_keeps_offsets_and_room_between_edges():
    module = bench()
    period = 320e-12
    targets = module.place(80e-12, [50e-12, 10e-12, 300e-12], period)
    assert targets[0] >= module.FIRST
    for target, offset in zip(targets, [50e-12, 10e-12, 300e-12]):
        assert np.mod(target - 80e-12 - offset + period / 2, period) == pytest.approx(period / 2, abs=1e-15)
    assert np.all(np.diff(targets) >= module.HIGH + module.LOW)
    assert np.all(np.diff(targets) < module.HIGH + module.LOW + period)


# the bench's reading of ckr and the logic

def test_captures_take_the_falling_ckr_edge_of_each_fref():
    module = bench()
    edges = {"fref": np.array([0.0, 10.0]), "ckr_rise": np.array([3.0, 13.0]), "ckr_fall": np.array([6.0, 16.0])}
    assert list(module.captures(edges, 20.0)) == [6.0, 16.0]


def test_captures_pass_over_a_pulse_before_the_first_measured_edge():
    module = bench()
    edges = {"fref": np.array([0.0, 10.0]), "ckr_rise": np.array([1.0, 3.0, 13.0]),
             "ckr_fall": np.array([2.0, 6.0, 16.0])}
    assert list(module.captures(edges, 20.0, 1)) == [16.0]
    with pytest.raises(MeasurementError):
        module.captures(edges, 20.0)


def test_captures_refuse_a_missing_or_extra_pulse():
    module = bench()
    with pytest.raises(MeasurementError):
        module.captures({"fref": np.array([0.0, 10.0]), "ckr_rise": np.array([3.0]), "ckr_fall": np.array([6.0])}, 20.0)
    with pytest.raises(MeasurementError):
        module.captures({"fref": np.array([0.0]), "ckr_rise": np.array([3.0, 5.0]), "ckr_fall": np.array([4.0, 6.0])},
                        20.0)
    with pytest.raises(MeasurementError):
        module.captures({"fref": np.array([0.0, 10.0]), "ckr_rise": np.array([3.0, 13.0]),
                         "ckr_fall": np.array([11.0, 16.0])}, 20.0)


def thermometer(first, stages=56):
    """Single-edge TDC snapshot: stages from first on saw the stop edge first."""
    return [1 if stage >= first else 0 for stage in range(stages)]


def learning(span_first, zero_first=1):
    """A zero, three normal conversions, a span and a normal one, with the kind at the end of each line."""
    kinds = [(zero_first, 1), (16, 0), (16, 0), (16, 0), (span_first, 2), (16, 0)]
    return "".join(f"{phase.hex_snapshot(thermometer(first))} 3 2 {kind}\n" for first, kind in kinds)


def test_logic_decodes_a_known_snapshot(tmp_path):
    module = bench()
    binary = module.build_decoder(tmp_path)
    learn = tmp_path / "learn.txt"
    # zero at half step 1, span at half step 65: a period of 64 half steps, 32 steps
    learn.write_text(learning(33))
    decode = tmp_path / "decode.txt"
    decode.write_text(f"{phase.hex_snapshot(thermometer(17))} 7 6\n{phase.hex_snapshot(thermometer(30))} 7 6\n")
    estimate, rows = module.decode(binary, learn, decode, 2)
    assert estimate["period"] == 32 and estimate["steps"] == pytest.approx(32.0) and estimate["readings"] >= 16
    edge, fraction, use_rise, late, oscillator, phe_raw = rows[0]
    assert (edge, fraction, use_rise, late) == (33, 128, 1, 0)
    assert oscillator == 7 * 256 - 128
    # lock boundary at stage 17, half a period after the zero: R_R's fraction is 1 - 132/256
    assert phase.lock_error(np.array([phe_raw])) == pytest.approx([(124 + 128 - 256) / 256])
    edge, fraction, use_rise, late, oscillator, _ = rows[1]
    assert (edge, use_rise, late) == (59, 0, 1)
    assert oscillator == 6 * 256 + 256 - fraction


def test_logic_refuses_a_garbled_snapshot_file(tmp_path):
    module = bench()
    binary = module.build_decoder(tmp_path)
    learn = tmp_path / "learn.txt"
    learn.write_text(learning(33))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("zz not a snapshot\n")
    with pytest.raises(spice.SimulationError):
        module.decode(binary, learn, garbled, 1)
    with pytest.raises(spice.SimulationError):
        module.decode(binary, learn, tmp_path / "missing.txt", 1)
    # a span that reads nothing (all zeros) gives no period, and a learning line without its kind is garbled
    empty = tmp_path / "empty.txt"
    empty.write_text(learning(56))
    with pytest.raises(spice.SimulationError):
        module.decode(binary, empty, learn, 1)
    kindless = tmp_path / "kindless.txt"
    kindless.write_text(f"{phase.hex_snapshot(thermometer(16))} 3 2\n")
    with pytest.raises(spice.SimulationError):
        module.decode(binary, kindless, learn, 1)
