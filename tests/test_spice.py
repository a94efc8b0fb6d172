import subprocess

import numpy as np
import pytest

from ragvane.spice import FATAL, SimulationError, run, run_timed, wrdata_commands
from ragvane.waveform import average_power, edges, read_wrdata


def test_wrdata_commands_round_trip_through_ngspice(tmp_path):
    vectors = ["v(clock)", "i(vdd)"] + [f"v(n{i})" for i in range(60)]
    deck = ["wrdata round trip", "Vdd vdd 0 1.2", "Rload vdd 0 1k", "Vclock clock 0 pulse(0 1.2 50p 20p 20p 140p 320p)"]
    deck += [f"R{i} n{i} 0 1k\nI{i} 0 n{i} {i}m" for i in range(60)]
    deck += [".control", "set num_threads=1", "tran 1p 1n", wrdata_commands("out.txt", vectors), ".endc", ".end", ""]
    (tmp_path / "round.cir").write_text("\n".join(deck))
    subprocess.run(["ngspice", "-b", "round.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    time, columns = read_wrdata(tmp_path / "out.txt", vectors)
    assert columns["v(n59)"] == pytest.approx(np.full_like(time, 59.0))
    assert edges(time, columns["v(clock)"], 0.6, 0.2) == pytest.approx([60e-12, 380e-12, 700e-12], abs=0.01e-12)
    assert average_power(time, np.full_like(time, 1.2), columns["i(vdd)"], 0, 1e-9) == pytest.approx(1.44)


def test_wrdata_commands_need_a_vector():
    with pytest.raises(SimulationError):
        wrdata_commands("out.txt", [])


def corner_in(folder, monkeypatch):
    for name, value in {"CORNER": "typical", "PROCESS": "tt", "VDD": "1.2", "TEMP": "27", "COIL_Q": "10",
                        "HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(folder)}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_run_timed_gives_log_and_cpu_time(tmp_path, monkeypatch):
    corner_in(tmp_path, monkeypatch)
    deck = ["timed run", "V1 a 0 sin(0 1 1g)", "R1 a b 1k", "C1 b 0 1p",
            ".control", "set num_threads=1", "tran 1p 20n", "print v(b)[10]", ".endc", ".end", ""]
    log, cpu, wall = run_timed("\n".join(deck), "timed")
    assert "v(b)[10]" in log.lower()
    assert 0 < cpu <= wall + 0.5
    assert (tmp_path / "timed.log").read_text() == log


def test_subcircuit_with_too_few_parameters_fails(tmp_path, monkeypatch):
    corner_in(tmp_path, monkeypatch)
    deck = ["short instance", ".subckt pair a b c", "R1 a b 1k", "R2 b c 1k", ".ends",
            "V1 in 0 1", "X1 in out pair", "R3 out 0 1k", ".control", "op", ".endc", ".end", ""]
    with pytest.raises(SimulationError, match="(?i)too few parameters"):
        run("\n".join(deck), "short")


def test_run_that_finds_no_model_fails(tmp_path, monkeypatch):
    corner_in(tmp_path, monkeypatch)
    deck = ["no model", "V1 in 0 1", "M1 in in 0 0 nosuchmodel w=1u l=1u", ".control", "op", ".endc", ".end", ""]
    with pytest.raises(SimulationError):
        run("\n".join(deck), "nomodel")


@pytest.mark.parametrize("line", ['Too few parameters for subcircuit type "pair" (instance: xx1)',
                                  "Error: no such vector v(nowhere)", "doAnalyses: TRAN:  Timestep too small"])
def test_fatal_pattern_knows_ngspice_failures(line):
    assert FATAL.search("Circuit: deck\n" + line + "\n")


def test_fatal_pattern_passes_a_clean_log():
    assert not FATAL.search("Circuit: deck\nNote: Starting dynamic gmin stepping\nTotal analysis time = 1.2\n")
