"""Tests of the model's adapter to other blocks' measurements (ragvane/blockfit.py)."""

import sys
import types

import pytest

from ragvane import blockfit, tuning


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


def test_model_parameters_take_the_carried_line():
    bits = [3.12e9, 3.11e9, 3.10e9, 3.08e9, 3.05e9, 2.99e9, 2.87e9, 3.2e9]
    line = {"edges": [-12e-12 + 18.5e-12 * index for index in range(64)],
            "skews": [8.5e-12] * 22 + [0.0] * 42, "levels": [None] * 22 + [1] * 42, "carried": 22}
    blocks = {"dco": {"pvt_bits_hz": bits, "acq_hz": 0.48e6, "trk_hz": 55e3},
              "clock": {"ckr_delay_ps": 200.0, "ckv_period_ps": 322.0, "counter_settle_ps": 125.0},
              "tdc": line}
    parameters = blockfit.model_parameters(blocks)
    assert parameters.edges_ps[1] == pytest.approx(6.5)
    assert parameters.skews_ps[0] == pytest.approx(8.5) and parameters.skews_ps[22] == 0.0
    assert parameters.levels == line["levels"] and parameters.measured_line
    with pytest.raises(KeyError):
        blockfit.model_parameters(dict(blocks, tdc={"edges": line["edges"]}))
