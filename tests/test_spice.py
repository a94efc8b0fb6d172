import re
import subprocess

import numpy as np
import pytest

from ragvane.spice import FATAL, SimulationError, braced_nodes, run, run_timed, with_listing, wrdata_commands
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


def long_line_deck(supplies_first):
    """A leaf on a 122-node instance line inside a subcircuit, under a header that defines the parameter vdd."""
    codes = " ".join(f"c{index}" for index in range(120))
    ports = f"vdd vss {codes}" if supplies_first else f"{codes} vdd vss"
    return "\n".join(["long instance line", ".param vdd=1.2",
                      f".subckt leaf {ports}", "R1 c0 vdd 1k", "R2 vdd vss 1k", ".ends",
                      f".subckt wrap {ports}", f"Xleaf {ports} leaf", ".ends",
                      "V1 vdd 0 1.2", f"Xtop {ports.replace('vss', '0')} wrap",
                      ".control", "op", "print v(c0)", ".endc", ".end", ""])


def test_long_line_with_supplies_last_fails(tmp_path, monkeypatch):
    corner_in(tmp_path, monkeypatch)
    with pytest.raises(SimulationError, match=r"brace.*xtop\.\{vdd\}"):
        run(long_line_deck(supplies_first=False), "late")


def test_long_line_with_supplies_first_runs(tmp_path, monkeypatch):
    corner_in(tmp_path, monkeypatch)
    log = run(long_line_deck(supplies_first=True), "early")
    assert re.search(r"v\(c0\)\s*=\s*1\.2", log)
    assert not (tmp_path / "early.lst").exists()


def test_braced_nodes_reads_element_lines_only():
    listing = """\t* title
     5 : r.xtop.xleaf.r1 c0 xtop.{vdd} 1k
     6 : r.xtop.xleaf.r2 vdd 0 1k
     7 : b.xdco.bpvt pvt 0 v = {1/vdd}*v(p0)
     8 : .model cmim_core c (cj={1.5e-15})
"""
    assert braced_nodes(listing.splitlines()) == ["r.xtop.xleaf.r1 c0 xtop.{vdd} 1k"]
    assert braced_nodes([]) == []


def test_deck_without_control_section_cannot_be_checked():
    with pytest.raises(SimulationError, match="control"):
        with_listing("no control\nR1 a 0 1k\n.end\n", "x.lst")
    assert "listing e > x.lst" in with_listing("deck\n.control\nop\n.endc\n.end\n", "x.lst").split("\n")[2]


def test_braced_nodes_refuse_an_element_line_cut_at_the_listing_width():
    long_model = "   9 : .model big nmos (" + "k=1 " * 1200 + ")\n"
    assert braced_nodes(long_model.splitlines()) == []
    long_source = "   7 : vstop0 stop0 vss pwl(" + "0.0 1.1 " * 600 + "\n"
    assert braced_nodes(long_source.splitlines()) == []
    cut = "   5 : a.x1.abridge [" + " node" * 900 + "\n"
    with pytest.raises(SimulationError, match="cut among its nodes"):
        braced_nodes(cut.splitlines())
