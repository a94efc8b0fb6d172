"""Tests of the loop model's files, runs and figures (ragvane/modelrun.py)."""

import math
import shutil

import numpy as np
import pytest

from ragvane import modelrun
from ragvane.modelrun import ModelError

L_HENRY = 1e-9


def tank_hz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(L_HENRY * capacitance))


def known_bank():
    """A PVT bank whose bits are off their binary weights by different amounts, and its exact map."""
    weights = [1.00, 1.05, 0.96, 1.02, 0.97, 1.04, 0.99]
    unit = 2.0e-15

    def capacitance(code):
        return 2.3e-12 + sum(unit * (1 << bit) * weights[bit] for bit in range(7) if not code >> bit & 1)

    exact = [tank_hz(capacitance(code)) for code in range(128)]
    bits = [exact[64]] + [exact[64 ^ (1 << bit)] for bit in range(7)]
    return bits, exact


def uniform_parameters(step=10.0):
    bits, _ = known_bank()
    return modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(bits), acq_hz=1.6e6, trk_hz=60e3,
                               edges_ps=[5.0 + step * index for index in range(modelrun.STAGES)])


# PVT map

def test_pvt_map_rebuilds_every_code_from_single_bits():
    bits, exact = known_bank()
    found = modelrun.pvt_map(bits)
    assert np.allclose(found, exact, rtol=1e-12, atol=0)

    # bit 0 and bit 1 swapped would move code 65 by a twentieth of an LSB
    swapped = [bits[0], bits[2], bits[1]] + bits[3:]
    assert abs(modelrun.pvt_map(swapped)[65] - exact[65]) > 1e5


def test_pvt_map_rejects_short_or_garbled_input():
    bits, _ = known_bank()
    with pytest.raises(ModelError):
        modelrun.pvt_map(bits[:7])
    with pytest.raises(ModelError):
        modelrun.pvt_map([math.nan] + bits[1:])


def test_parameter_files(tmp_path):
    parameters = uniform_parameters(step=9.5)
    args = modelrun.write_files(parameters, tmp_path, "case")
    assert f"+tdc_edges={tmp_path / 'case_tdc_edges.txt'}" in args
    assert "+tdc_step_ps=9.5000" in args and "+tdc_measured=1" not in args
    edges = [float(line) for line in (tmp_path / "case_tdc_edges.txt").read_text().split()]
    assert edges[:2] == [5.0, 14.5] and len(edges) == modelrun.STAGES
    assert len((tmp_path / "case_pvt_map.txt").read_text().split()) == 128


def test_parameters_reject_a_code_that_is_not_positive():
    edges = [10.0 * index for index in range(modelrun.STAGES)]
    edges[20] = edges[19]
    bits, _ = known_bank()
    with pytest.raises(ModelError):
        modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(bits), acq_hz=1.6e6, trk_hz=60e3, edges_ps=edges)
    measured = modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(bits), acq_hz=1.6e6, trk_hz=60e3, edges_ps=edges,
                                   measured_line=True)
    assert measured.bad_codes() == 1
    with pytest.raises(ModelError):
        modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(bits)[:100], acq_hz=1.6e6, trk_hz=60e3,
                            edges_ps=[10.0 * index for index in range(modelrun.STAGES)])


def test_launch_table_file_and_its_period(tmp_path):
    table = {"leads_ps": [240.0, 36.0, 20.0], "lateness_ps": [-6.1, 6.8, 280.6], "period_ps": 322.58}
    parameters = modelrun.Parameters(**{**uniform_parameters().__dict__, "launch": table})
    args = modelrun.write_files(parameters, tmp_path, "case")
    assert f"+tdc_launch={tmp_path / 'case_tdc_launch.txt'}" in args and "+tdc_launch_period_ps=322.580" in args
    lines = [line.split() for line in (tmp_path / "case_tdc_launch.txt").read_text().splitlines()]
    assert lines == [["240.000", "-6.100"], ["36.000", "6.800"], ["20.000", "280.600"]]
    # a clean launch passes no table
    assert not any(arg.startswith("+tdc_launch") for arg in modelrun.write_files(uniform_parameters(), tmp_path))


@pytest.mark.parametrize("table", [
    {"leads_ps": [20.0, 36.0], "lateness_ps": [1.0, 2.0], "period_ps": 322.0},
    {"leads_ps": [36.0, 20.0], "lateness_ps": [1.0], "period_ps": 322.0},
    {"leads_ps": [36.0, 20.0], "lateness_ps": [1.0, math.nan], "period_ps": 322.0},
    {"leads_ps": [36.0, -2.0], "lateness_ps": [1.0, 2.0], "period_ps": 322.0},
    {"leads_ps": [36.0, 20.0], "lateness_ps": [1.0, 2.0]},
    {"leads_ps": [36.0], "lateness_ps": [1.0], "period_ps": 322.0},
])
def test_a_garbled_launch_table_is_refused(table):
    with pytest.raises(ModelError):
        modelrun.Parameters(**{**uniform_parameters().__dict__, "launch": table})


def test_estimate_errors_read_from_a_case_log(tmp_path):
    (tmp_path / "cold31_05.log").write_text("x\nESTIMATE cold31_05: tracking -2.209% acquisition +0.017%\nPASS\n")
    assert modelrun.estimate_errors(tmp_path, "cold31_05") == (-2.209, 0.017)
    # another case's line, or none, is an estimate that never became valid
    (tmp_path / "cold31_06.log").write_text("ESTIMATE cold31_05: tracking -2.209% acquisition +0.017%\n")
    assert modelrun.estimate_errors(tmp_path, "cold31_06") == (math.inf, math.inf)
    with pytest.raises(ModelError):
        modelrun.estimate_errors(tmp_path, "cold31_07")


def shaped(skews, levels):
    bits, _ = known_bank()
    return modelrun.Parameters(pvt_map_hz=modelrun.pvt_map(bits), acq_hz=0.5e6, trk_hz=60e3,
                               edges_ps=[5.0 + 15.0 * index for index in range(modelrun.STAGES)], measured_line=True,
                               skews_ps=skews, levels=levels)


def test_shape_file_holds_skew_and_level_per_stage(tmp_path):
    skews = [8.5 + 0.5 * index for index in range(22)] + [0.0] * (modelrun.STAGES - 22)
    levels = [None] * 22 + [1] * (modelrun.STAGES - 24) + [0, 0]
    args = modelrun.write_files(shaped(skews, levels), tmp_path, "slow")
    assert f"+tdc_shape={tmp_path / 'slow_tdc_shape.txt'}" in args
    lines = [line.split() for line in (tmp_path / "slow_tdc_shape.txt").read_text().splitlines()]
    assert len(lines) == modelrun.STAGES
    assert lines[0] == ["8.5000", "-1"] and lines[21] == ["19.0000", "-1"]
    assert lines[22] == ["0.0000", "1"] and lines[-1] == ["0.0000", "0"]
    # a line without a shape passes none
    assert not any(arg.startswith("+tdc_shape") for arg in modelrun.write_files(uniform_parameters(), tmp_path))


@pytest.mark.parametrize("skews, levels", [
    ([0.0] * modelrun.STAGES, None), (None, [None] * modelrun.STAGES), ([0.0] * (modelrun.STAGES - 1), [None] * modelrun.STAGES), ([0.0] * modelrun.STAGES, [None] * (modelrun.STAGES - 1)),
    ([0.0] * (modelrun.STAGES - 1) + [math.nan], [None] * modelrun.STAGES), ([0.0] * 10 + [250.0] + [0.0] * (modelrun.STAGES - 11), [None] * modelrun.STAGES),
    ([0.0] * 10 + [-250.0] + [0.0] * (modelrun.STAGES - 11), [None] * modelrun.STAGES), ([0.0] * modelrun.STAGES, [None] * (modelrun.STAGES - 1) + [2]),
    ([0.0] * modelrun.STAGES, [None] * (modelrun.STAGES - 1) + [0.5]), ([0.0] * modelrun.STAGES, [1] + [None] * (modelrun.STAGES - 1)),
    ([0.0] * (modelrun.STAGES - 1) + ["1"], [None] * modelrun.STAGES)])
def test_shape_refuses_one_without_the_other_or_garbled_values(skews, levels):
    with pytest.raises(ModelError):
        shaped(skews, levels)


def test_shape_takes_skews_either_side_within_the_limit():
    found = shaped([249.0] + [-249.0] * (modelrun.STAGES - 1), [None] * (modelrun.STAGES - 1) + [0])
    assert found.skews_ps[0] == 249.0 and found.levels[-1] == 0


# Drift and supply

# The first loop's fixed-code drift at tt: +35.8 MHz at -40 C and -28.3 MHz at 125 C against 27 C, -8.6 MHz
# more when hot from the coil's Q, and -173 MHz/V with the supply.
FIXTURE = {"cold": (-40, 3.12e9 + 35.8e6), "room": (27, 3.12e9), "hot": (125, 3.12e9 - 28.3e6 - 8.6e6)}
PUSHING = -173e6


def test_drift_follows_the_first_loop_numbers():
    at = lambda temp, vdd, corner=(27, 1.2): modelrun.drift_hz(temp, vdd, FIXTURE.values(), PUSHING, *corner)
    assert at(-40, 1.2) == pytest.approx(35.8e6)
    assert at(125, 1.2) == pytest.approx(-36.9e6)
    assert at(27, 1.26) == pytest.approx(-10.38e6)

    # from the slow corner (125 C, 1.14 V) the cold, high-supply end lies 72.7 MHz up and 20.8 MHz down
    assert at(-40, 1.26, (125, 1.14)) == pytest.approx(72.7e6 - 20.76e6)


def test_drift_needs_three_temperatures():
    with pytest.raises(ModelError):
        modelrun.drift_hz(27, 1.2, list(FIXTURE.values())[:2], PUSHING, 27, 1.2)


def test_tdc_slows_as_the_supply_falls():
    assert modelrun.tdc_scale(1.14, 1.20) == pytest.approx(11.37 / 10.17)
    assert modelrun.tdc_scale(1.26, 1.20) == pytest.approx(9.25 / 10.17)
    assert modelrun.tdc_scale(1.20, 1.14) == pytest.approx(10.17 / 11.37)


def test_reference_floor_to_edge_jitter():
    # -160 dBc/Hz over 50 MHz is 1e-4 rad rms, 0.159 ps at 100 MHz
    assert modelrun.reference_jitter_ps(-160) == pytest.approx(0.159155, rel=1e-4)


# Settling

def test_settle_cycle_finds_the_last_excursion():
    cycles = np.arange(1, 11)
    errors = [80, 40, 25, 10, -21, 5, 3, -2, 1, 0]
    assert modelrun.settle_cycle(cycles, errors) == 6
    assert modelrun.settle_cycle(cycles, errors[::-1]) is None
    assert modelrun.settle_cycle(cycles, [0] * 10, modes=[3] * 7 + [2] + [3] * 2) == 9


def test_settle_cycle_rejects_unequal_input():
    with pytest.raises(ModelError):
        modelrun.settle_cycle(np.arange(5), [0, 1, 2])


# Transfer, bandwidth and peaking

def test_tone_reads_amplitude_over_a_trend():
    index = np.arange(800)
    samples = 3.0 * np.sin(2 * np.pi * 1e6 * index / 100e6 + 0.3) + 0.05 * index
    assert abs(modelrun.tone(samples, 1e6, 100e6)) == pytest.approx(3.0, rel=2e-3)


def test_bandwidth_of_a_first_order_response():
    frequencies = np.geomspace(0.1e6, 10e6, 60)
    gains = 1 / np.abs(1 + 1j * frequencies / 2e6)
    corner, peaking = modelrun.bandwidth_and_peaking(frequencies, gains)
    assert corner == pytest.approx(2e6, rel=0.01)
    assert peaking == 0.0


def test_peaking_is_the_largest_gain_wherever_it_lies():
    frequencies = np.array([0.5e6, 1e6, 2e6, 3e6])
    low = modelrun.bandwidth_and_peaking(frequencies, [1.3, 1.1, 0.9, 0.5])
    high = modelrun.bandwidth_and_peaking(frequencies, [1.1, 1.3, 0.9, 0.5])
    assert low[1] == pytest.approx(20 * math.log10(1.3))
    assert high[1] == pytest.approx(20 * math.log10(1.3))


def test_bandwidth_needs_a_fall_through_half_power():
    with pytest.raises(ModelError):
        modelrun.bandwidth_and_peaking([1e6, 2e6], [1.0, 0.9])
    with pytest.raises(ModelError):
        modelrun.bandwidth_and_peaking([2e6, 1e6], [1.0, 0.5])
    with pytest.raises(ModelError):
        modelrun.bandwidth_and_peaking([1e6, 2e6], [1.0, 0.0])


# Jitter and spur

RATE = 800e6
COUNT = 20480 * 8


def test_jitter_of_a_tone_inside_and_outside_the_band():
    time = np.arange(COUNT) / RATE
    inside = 2.0 * np.sin(2 * np.pi * 1e6 * time)
    outside = 2.0 * np.sin(2 * np.pi * 80e6 * time)
    assert modelrun.integrated_jitter(inside, RATE) == pytest.approx(2 / math.sqrt(2), rel=0.02)
    assert modelrun.integrated_jitter(outside, RATE) < 0.01


def test_jitter_of_white_noise_is_its_share_of_the_band():
    samples = np.random.default_rng(7).normal(0, 1.0, COUNT)
    share = (50e6 - 10e3) / (RATE / 2)
    assert modelrun.integrated_jitter(samples, RATE) == pytest.approx(math.sqrt(share), rel=0.03)


def test_jitter_needs_a_record_that_resolves_ten_kilohertz():
    with pytest.raises(ModelError):
        modelrun.integrated_jitter(np.zeros(8192), RATE)
    with pytest.raises(ModelError):
        modelrun.integrated_jitter(np.zeros(10), RATE)


def test_spur_of_a_known_phase_modulation():
    # 0.1 ps peak at 100 MHz on a 3.1 GHz carrier is 1.948 mrad, a sideband at -60.2 dBc
    time = np.arange(COUNT) / RATE
    samples = 0.1 * np.cos(2 * np.pi * 100e6 * time)
    expected = 20 * math.log10(2 * math.pi * 3.1e9 * 0.1e-12 / 2)
    assert modelrun.spur_dbc(samples, RATE, 100e6, 3.1e9) == pytest.approx(expected, abs=0.05)
    with pytest.raises(ModelError):
        modelrun.spur_dbc(samples[:-3], RATE, 100e6, 3.1e9)


# Agreement

def test_largest_gap_in_share_of_the_step():
    transistor = np.concatenate([np.linspace(100, 0, 11), np.zeros(14)])
    early = transistor.copy()
    early[2] += 7.0
    late = transistor.copy()
    late[-3] -= 12.0
    assert modelrun.largest_gap(early, transistor) == pytest.approx(7.0)
    assert modelrun.largest_gap(late, transistor) == pytest.approx(12.0)


def test_largest_gap_rejects_short_or_broken_trajectories():
    transistor = np.linspace(100, 0, 25)
    with pytest.raises(ModelError):
        modelrun.largest_gap(transistor[:10], transistor)
    with pytest.raises(ModelError):
        modelrun.largest_gap(np.full(25, math.nan), transistor)
    with pytest.raises(ModelError):
        modelrun.largest_gap(np.zeros(25), np.zeros(25))


def test_read_cycles(tmp_path):
    good = tmp_path / "run_cycles.csv"
    good.write_text("cycle,phase_error_ps,logic_phe_cycles\n1,80.5,\n2,60.25,0.1\n")
    assert list(modelrun.read_cycles(good)) == [80.5, 60.25]
    garbled = tmp_path / "garbled_cycles.csv"
    garbled.write_text("cycle,phase_error_ps,logic_phe_cycles\n1,80.5,\n3,x,\n")
    with pytest.raises(ModelError):
        modelrun.read_cycles(garbled)
    with pytest.raises(ModelError):
        modelrun.read_cycles(tmp_path / "missing.csv")


def test_read_trace_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "case_trace.txt"
    path.write_text(" ".join(modelrun.TRACE_COLUMNS) + "\n1 0 1.0 2.0 0 64 0.0 64 16 32 0\n2 0 1.0\n")
    with pytest.raises(ModelError):
        modelrun.read_trace(path)
    path.write_text("1 0 1.0 2.0 0 64 0.0 64 16 32 0\n")
    with pytest.raises(ModelError):
        modelrun.read_trace(path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_agreement_against_the_model_itself(tmp_path):
    parameters = uniform_parameters()
    codes = {"pvt": 60, "acq": 64}
    probe = modelrun.agreement(codes, 0.28, parameters, np.linspace(300, 0, 30), tmp_path / "probe")
    assert probe > 0
    own = modelrun.read_trace(tmp_path / "probe" / "agreement_trace.txt")["edge_ps"]
    assert modelrun.agreement(codes, 0.28, parameters, own, tmp_path / "same") == pytest.approx(0.0, abs=1e-6)
    shifted = own.copy()
    shifted[12] += 0.1 * abs(own[0] - own[-10:].mean())
    assert modelrun.agreement(codes, 0.28, parameters, shifted, tmp_path / "shifted") == pytest.approx(10.0, rel=1e-3)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_agreement_presets_the_tracking_code_with_mid_as_default(tmp_path):
    parameters = uniform_parameters()
    pvt = int(np.argmin(np.abs(np.array(parameters.pvt_map_hz) - 3.2e9)))
    modelrun.agreement({"pvt": pvt, "acq": 64}, 0.28, parameters, np.linspace(300, 0, 30), tmp_path / "mid", fcw=32)
    own = modelrun.read_trace(tmp_path / "mid" / "agreement_trace.txt")["edge_ps"]
    same = {"pvt": pvt, "acq": 64, "trk": 32}
    assert modelrun.agreement(same, 0.28, parameters, own, tmp_path / "same", fcw=32) == pytest.approx(0.0, abs=1e-6)
    # 16 tracking LSB (about 1 MHz) from the first cycle moves the pull-in by several picoseconds
    up = modelrun.agreement({"pvt": pvt, "acq": 64, "trk": 48}, 0.28, parameters, own, tmp_path / "up", fcw=32)
    assert up > 5.0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("acq", [40, 64, 90])
def test_agreement_moves_the_map_to_the_measured_frequency_about_the_bank_mid(tmp_path, acq):
    parameters = uniform_parameters()
    measured = parameters.pvt_map_hz[60] + 1.0e6
    codes = {"pvt": 60, "acq": acq, "frequency": measured}
    modelrun.agreement(codes, 0.28, parameters, np.linspace(300, 0, 12), tmp_path)
    moved = [float(line) for line in (tmp_path / "agreement_pvt_map.txt").read_text().split()]
    # The map holds the fine banks at mid (acquisition 64), so code 60 lands (acq - 64) units below the measurement.
    assert moved[60] + (acq - 64) * 1.6e6 == pytest.approx(measured, abs=0.01)
    assert moved[61] - moved[60] == pytest.approx(parameters.pvt_map_hz[61] - parameters.pvt_map_hz[60], abs=0.01)
