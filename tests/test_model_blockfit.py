"""Tests of the model's adapter to other blocks' measurements (ragvane/blockfit.py)."""

import sys
import types

import pytest

from ragvane import blockfit, modelrun, tuning


def test_noise_function_missing_or_short(monkeypatch):
    monkeypatch.setitem(sys.modules, "ragvane.noise", types.ModuleType("ragvane.noise"))
    with pytest.raises(blockfit.MissingMeasurement):
        blockfit.oscillator_noise()
    short = types.ModuleType("ragvane.noise")
    short.oscillator_noise = lambda: {"white_dbc_hz_at_1mhz": -115.0}
    monkeypatch.setitem(sys.modules, "ragvane.noise", short)
    with pytest.raises(blockfit.MissingMeasurement):
        blockfit.oscillator_noise()


def test_noise_function_passes_its_figures(monkeypatch):
    full = types.ModuleType("ragvane.noise")
    full.oscillator_noise = lambda: {"white_dbc_hz_at_1mhz": -115.0, "flicker_corner_hz": 2e5, "tdc_rms_ps": 0.3}
    monkeypatch.setitem(sys.modules, "ragvane.noise", full)
    assert blockfit.oscillator_noise()["tdc_rms_ps"] == 0.3


def test_drift_function_missing(monkeypatch):
    monkeypatch.delattr(tuning, "drift", raising=False)
    with pytest.raises(blockfit.MissingMeasurement):
        blockfit.drift()


def test_drift_reads_the_windows(monkeypatch):
    window = lambda hz: types.SimpleNamespace(frequency=hz)
    found = {"cold": window(3.16e9), "room": window(3.12e9), "hot": window(3.08e9),
             "low": window(3.125e9), "high": window(3.115e9)}
    monkeypatch.setattr(tuning, "drift", lambda: found, raising=False)
    monkeypatch.setattr(tuning, "pushing", lambda windows, step: (windows["high"].frequency
                                                                 - windows["low"].frequency) / (2 * step), raising=False)
    monkeypatch.setattr(tuning, "NOMINAL_VDD", 1.2, raising=False)
    monkeypatch.setattr(tuning, "SUPPLY_STEP", 0.05, raising=False)
    monkeypatch.setattr(tuning, "drift_conditions", lambda: {"cold": {"temp": -40}, "room": {"temp": 27},
                                                             "hot": {"temp": 125}}, raising=False)
    drift = blockfit.drift()
    assert drift["temperature"]["hot"] == (125, 3.08e9)
    assert drift["pushing_hz_per_v"] == pytest.approx(-10e6 / 0.12)


def test_model_parameters_take_the_measured_thresholds():
    bits = [3.12e9, 3.11e9, 3.10e9, 3.08e9, 3.05e9, 2.99e9, 2.87e9, 3.2e9]
    tdc = {"thresholds": [-6e-12 + 10.5e-12 * index for index in range(modelrun.STAGES)],
           "zero_delay": -3e-12, "span_offset": -11e-12}
    blocks = {"dco": {"pvt_bits_hz": bits, "acq_hz": 0.48e6, "trk_hz": 55e3},
              "clock": {"ckr_delay_ps": 200.0, "ckv_period_ps": 322.0, "counter_settle_ps": 125.0},
              "tdc": tdc}
    parameters = blockfit.model_parameters(blocks)
    assert parameters.edges_ps[1] == pytest.approx(4.5)
    assert len(parameters.edges_ps) == modelrun.STAGES and parameters.skews_ps is None
    assert not parameters.measured_line
    with pytest.raises(KeyError):
        blockfit.model_parameters(dict(blocks, tdc={"edges": tdc["thresholds"]}))
    falling = dict(tdc, thresholds=tdc["thresholds"][:10] + [tdc["thresholds"][9]] + tdc["thresholds"][11:])
    with pytest.raises(modelrun.ModelError):
        blockfit.model_parameters(dict(blocks, tdc=falling))


def drift_setup(monkeypatch, corner):
    window = lambda hz: types.SimpleNamespace(frequency=hz)
    frequencies = {"cold": 3.16e9, "room": 3.12e9, "hot": 3.08e9, "low": 3.125e9, "high": 3.115e9}
    runs = []

    def measure_all(schedules, minutes, conditions):
        runs.extend(schedules)
        assert set(schedules) == set(conditions)
        return {name: [window(frequencies[name.removeprefix("drift_")])] for name in schedules}

    monkeypatch.setattr(tuning, "measure_all", measure_all)
    monkeypatch.setattr(tuning, "drift", lambda: {name: window(hz) for name, hz in frequencies.items()})
    monkeypatch.setattr(blockfit.spice, "corner", lambda: corner)
    return runs


def test_drift_takes_the_corner_own_condition_from_the_pvt_run(monkeypatch):
    runs = drift_setup(monkeypatch, {"temp": 27.0, "vdd": 1.2, "coil_q": 10.0})
    drift = blockfit.drift(3.1234e9)
    assert sorted(runs) == ["drift_cold", "drift_high", "drift_hot", "drift_low"]
    assert drift["temperature"]["room"] == (27, 3.1234e9)
    assert drift["temperature"]["cold"] == (-40, 3.16e9)
    assert drift["pushing_hz_per_v"] == pytest.approx(-10e6 / 0.12)


def test_drift_runs_every_condition_away_from_typical(monkeypatch):
    runs = drift_setup(monkeypatch, {"temp": 125.0, "vdd": 1.08, "coil_q": 8.0})
    drift = blockfit.drift(3.0e9)
    assert runs == []
    assert drift["temperature"]["room"] == (27, 3.12e9) and drift["temperature"]["hot"] == (125, 3.08e9)


def test_own_condition_needs_every_quantity():
    where = {"temp": 27.0, "vdd": 1.2, "coil_q": 10.0}
    assert blockfit.own_condition({"temp": 27, "vdd": 1.2, "coil_q": 10.0}, where)
    assert not blockfit.own_condition({"temp": 27, "vdd": 1.26, "coil_q": 10.0}, where)
    assert not blockfit.own_condition({"temp": 27, "vdd": 1.2, "coil_q": 9.9}, where)
    with pytest.raises(KeyError):
        blockfit.own_condition({"temp": 27, "vdd": 1.2}, where)


def test_noise_gets_the_start_period_only_where_known(monkeypatch):
    seen = []
    full = types.ModuleType("ragvane.noise")
    full.oscillator_noise = lambda **given: seen.append(given) or {"white_dbc_hz_at_1mhz": -115.0,
                                                                  "flicker_corner_hz": 2e5}
    monkeypatch.setitem(sys.modules, "ragvane.noise", full)
    blockfit.oscillator_noise()
    blockfit.oscillator_noise(3.2e-10)
    assert seen == [{}, {"period": 3.2e-10}]


def test_start_period_only_from_a_run_of_the_same_step(monkeypatch):
    other = types.ModuleType("ragvane.noise")
    other.OSCILLATOR_STEP, other.LEAD = tuning.MAX_STEP / 2, tuning.LEAD
    monkeypatch.setitem(sys.modules, "ragvane.noise", other)
    assert blockfit.start_period() is None
