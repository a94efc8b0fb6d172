import numpy as np
import pytest

from ragvane import tuning
from ragvane.waveform import MeasurementError


def sine_windows(frequencies, amplitude=0.5, step=1e-12):
    """A differential sine stepping through frequencies one tuning window each, phase continuous."""
    stop = tuning.LEAD + len(frequencies) * tuning.STEP
    time = np.arange(0, stop + step, step)
    index = np.clip(((time - tuning.LEAD) // tuning.STEP).astype(int), 0, len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[index]) * step
    half = amplitude * np.sin(phase) / 2
    return time, 0.7 + half, 0.7 - half, np.full_like(time, 5e-3)


def test_windows_read_each_frequency_and_swing():
    time, positive, negative, tail = sine_windows([3.0e9, 3.2e9, 3.1e9], amplitude=0.9)
    found = tuning.windows(time, positive, negative, tail, 3)
    assert [value[0] for value in found] == pytest.approx([3.0e9, 3.2e9, 3.1e9], rel=2e-4)
    assert [value[1] for value in found] == pytest.approx([0.9] * 3, rel=1e-3)
    assert [value[2] for value in found] == pytest.approx([5e-3] * 3)


def test_windows_see_a_swapped_pair_as_the_same_frequency():
    time, positive, negative, tail = sine_windows([3.1e9])
    ahead = tuning.windows(time, positive, negative, tail, 1)[0][0]
    swapped = tuning.windows(time, negative, positive, tail, 1)[0][0]
    assert swapped == pytest.approx(ahead, rel=1e-4)


def test_windows_fail_on_a_dead_or_short_run():
    time, positive, negative, tail = sine_windows([3.1e9, 3.1e9])
    with pytest.raises(MeasurementError):
        tuning.windows(time, positive, positive, tail, 2)
    with pytest.raises(MeasurementError):
        tuning.windows(time, positive, negative, tail, 3)


def test_overlap_takes_the_worst_pair_in_either_order():
    low = [3.00e9, 3.01e9, 3.02e9]
    high = [3.03e9, 3.015e9, 3.05e9]
    assert tuning.overlap(low, high) == pytest.approx(-5e6)
    assert tuning.overlap(low[::-1][::-1], high) == tuning.overlap(low, high)
    assert tuning.overlap([3.00e9, 3.02e9, 3.01e9], [3.03e9, 3.05e9, 3.015e9]) == pytest.approx(1e7)


def test_overlap_refuses_mismatched_lists():
    with pytest.raises(ValueError):
        tuning.overlap([3e9, 3.1e9], [3e9])


def test_gains_are_per_unit_and_refuse_a_reversed_bank():
    codes = tuning.gain_schedule(64)
    found = [tuning.Window(c, f, 1.0, 5e-3) for c, f in zip(codes, [3.00e9, 3.2048e9, 3.110e9, 3.1138e9])]
    acq, trk = tuning.gains(found)
    assert acq == pytest.approx(204.8e6 / 128)
    assert trk == pytest.approx(3.8e6 / 64)
    reversed_found = [tuning.Window(c, f, 1.0, 5e-3) for c, f in zip(codes, [3.2048e9, 3.00e9, 3.110e9, 3.1138e9])]
    with pytest.raises(MeasurementError):
        tuning.gains(reversed_found)


def test_tracking_code_takes_up_the_residue_either_way():
    assert tuning.tracking_code(3.1e9, 3.1e9 - 0.6e6, 60e3) == 42
    assert tuning.tracking_code(3.1e9, 3.1e9 + 0.6e6, 60e3) == 22
    assert tuning.tracking_code(3.1e9, 3.1e9 - 0.6e6, 30e3) == 52
    assert tuning.tracking_code(3.1e9, 3.1e9 - 5e6, 60e3) == tuning.TRK_UNITS
    assert tuning.tracking_code(3.1e9, 3.1e9 + 5e6, 60e3) == 0


@pytest.mark.parametrize("target, frequency, gain", [(3.1e9, float("nan"), 60e3), (3.1e9, 3.1e9, 0.0),
                                                     (3.1e9, 3.1e9, -60e3), (None, 3.1e9, 60e3)])
def test_tracking_code_refuses_a_garbled_input(target, frequency, gain):
    with pytest.raises((ValueError, TypeError)):
        tuning.tracking_code(target, frequency, gain)


def test_codes_map_to_inverter_inputs():
    levels = tuning.Codes(5, 2, 1, 1).inputs()
    assert [levels[f"p{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert (levels["a0"], levels["a1"], levels["a2"]) == (1, 1, 0)
    assert (levels["t0"], levels["t1"], levels["td"]) == (1, 0, 1)
    with pytest.raises(ValueError):
        tuning.Codes(128)


def lc_frequencies(capacitance, extra, inductance=1.0e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * (np.asarray(capacitance) + extra)))


def test_fit_recovers_an_lc_tank_between_its_pins():
    capacitance = np.linspace(1.0e-12, 0.1e-12, 128)
    truth = {"large": lc_frequencies(capacitance, 1.6e-12), "small": lc_frequencies(capacitance, 1.5e-12)}
    pinned = {end: {code: truth[end][code] for code in (0, 40, 90, 127)} for end in truth}
    result = tuning.fit(capacitance, pinned)
    for end in truth:
        assert result.frequency(end, capacitance) == pytest.approx(truth[end], abs=1e3)
    assert tuning.fit_error(result, capacitance, pinned) < 1e3
    assert tuning.holdout_error(capacitance, pinned) < 1e3


def test_fit_error_and_holdout_see_a_bad_pin():
    capacitance = np.linspace(1.0e-12, 0.1e-12, 128)
    truth = lc_frequencies(capacitance, 1.6e-12)
    pinned = {"large": {code: truth[code] for code in (0, 32, 64, 96, 127)}}
    pinned["large"][64] += 5e6
    result = tuning.fit(capacitance, pinned)
    assert 1e6 < tuning.fit_error(result, capacitance, pinned) < 5e6
    assert tuning.holdout_error(capacitance, pinned) == pytest.approx(5e6, rel=0.1)


def test_fit_keeps_the_ends_apart():
    capacitance = np.linspace(1.0e-12, 0.1e-12, 128)
    pinned = {"large": {code: lc_frequencies(capacitance, 1.6e-12)[code] for code in (0, 64, 127)},
              "small": {code: lc_frequencies(capacitance, 1.5e-12)[code] for code in (0, 64, 127)}}
    result = tuning.fit(capacitance, pinned)
    assert result.frequency("small", capacitance[64]) - result.frequency("large", capacitance[64]) > 50e6
    assert tuning.overlap(result.frequency("large", capacitance), result.frequency("small", capacitance)) > 0


def test_fit_refuses_too_few_pins():
    capacitance = np.linspace(1.0e-12, 0.1e-12, 128)
    with pytest.raises(ValueError):
        tuning.fit(capacitance, {"large": {0: 3.0e9, 127: 3.4e9}})
    with pytest.raises(ValueError):
        tuning.holdout_error(capacitance, {"large": {0: 3.0e9, 127: 3.4e9}})


def test_capacitances_are_read_in_order_and_garbage_fails():
    text = "Circuit\ncapacitance 1 -2.5E-13\ncapacitance 0 4.5E-13\nNote: done\n"
    assert list(tuning.read_capacitances(text, 2)) == pytest.approx([4.5e-13, -2.5e-13])
    for bad in ("capacitance 0 4.5E-13\n", "capacitance 0 4.5E-13\ncapacitance 0 1e-13\n",
                "capacitance 0 4.5E-13\ncapacitance 1 nan\n", "capacitance 0 x\ncapacitance 1 1e-13\n",
                "capacitance 0 1e-13\ncapacitance 2 1e-13\n"):
        with pytest.raises(MeasurementError):
            tuning.read_capacitances(bad, 2)


def test_capacitance_deck_steps_only_the_changed_pins(monkeypatch):
    monkeypatch.setattr(tuning.spice, "corner", lambda: {"vdd": 1.2})
    body = tuning.capacitance_body([tuning.Codes(0), tuning.Codes(1), tuning.Codes(2)])
    assert body.count("ac lin 1 3.15e+09") == 3
    assert "alter Vp0 dc=1.2" in body and "alter Vp1 dc=1.2" in body and "alter Vp0 dc=0" in body
    assert "Iac tank_n tank_p" in body
    with pytest.raises(ValueError):
        tuning.capacitance_body([])


def test_conditions_set_parameters_before_the_reset_and_temperature_after():
    lines = tuning.condition_commands({"temp": 125, "coil_q": 8, "vdd": 1.14})
    assert lines == ["alterparam vdd=1.14", "alterparam coil_q=8", "reset", "option temp=125"]
    assert tuning.condition_commands({"temp": -40}) == ["option temp=-40"]
    assert tuning.condition_commands(None) == []
    with pytest.raises(ValueError):
        tuning.condition_commands({"tmep": 27})


def test_drift_conditions_follow_the_corners_coil_q():
    found = tuning.drift_conditions()
    assert (found["cold"]["coil_q"], found["room"]["coil_q"], found["hot"]["coil_q"]) == (10, 10, 8)
    assert found["low"]["vdd"] == pytest.approx(1.14) and found["high"]["vdd"] == pytest.approx(1.26)
    assert tuning.coil_q_at(76) == pytest.approx(9.0)


def test_pushing_has_the_sign_of_the_change():
    found = {"low": tuning.Window(tuning.Codes(64), 3.142e9, 1.0, 5e-3),
             "high": tuning.Window(tuning.Codes(64), 3.121e9, 1.0, 5e-3)}
    assert tuning.pushing(found, 0.06) == pytest.approx(-175e6)
    swapped = {"low": found["high"], "high": found["low"]}
    assert tuning.pushing(swapped, 0.06) == pytest.approx(175e6)
    with pytest.raises(ValueError):
        tuning.pushing(found, 0)


def test_fit_refuses_a_garbled_pin():
    capacitance = np.linspace(1.0e-12, 0.1e-12, 128)
    good = {0: 3.0e9, 64: 3.2e9, 127: 3.4e9}
    for bad in ({**good, 64: float("nan")}, {**good, 64: -3.2e9}, {**good, 128: 3.4e9}):
        with pytest.raises(ValueError):
            tuning.fit(capacitance, {"large": bad})


def test_drift_runs_each_condition_once_and_names_the_results(monkeypatch):
    calls = {}

    def fake(schedules, minutes, conditions):
        calls.update(conditions)
        return {name: [tuning.Window(schedule[0], 3.1e9 + conditions[name]["temp"] * 1e5, 1.0, 5e-3)]
                for name, schedule in schedules.items()}

    monkeypatch.setattr(tuning, "measure_all", fake)
    found = tuning.drift()
    assert sorted(found) == ["cold", "high", "hot", "low", "room"]
    assert found["cold"].frequency < found["room"].frequency < found["hot"].frequency
    assert found["hot"].codes == tuning.Codes(tuning.PVT_MID)
    assert calls["drift_hot"] == {"temp": 125, "vdd": 1.2, "coil_q": 8.0}
