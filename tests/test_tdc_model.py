"""Tests of the TDC model's line shape (model/tdc.sv) in Icarus."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FREQ = 3.2e9
FREFS = [n * 10037.0 for n in range(1, 9)]
DELAYS = [20.0 * stage for stage in range(64)]


def expected(skews, levels):
    """Bits per fref edge, stage 63 first, as the model should read them."""
    found = []
    for moment in FREFS:
        bits = []
        for stage in range(64):
            phase = FREQ * 1e-12 * (moment + DELAYS[stage])
            if levels[stage] >= 0:
                bits.append(levels[stage])
            else:
                bits.append(int(phase - math.floor(phase) < 0.5 + skews[stage] * FREQ * 1e-12))
        found.append("".join(str(bit) for bit in reversed(bits)))
    return found


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tdc_shape")
    sources = [ROOT / "model/oscillator_state.sv", ROOT / "model/tdc.sv", ROOT / "tests/cases/tb_tdc_shape.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_tdc_shape", "-o",
                           str(folder / "tb.vvp")] + [str(path) for path in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (folder / "edges.txt").write_text("".join(f"{delay:.4f}\n" for delay in DELAYS))
    return folder


def run(folder, shape_text):
    shape = folder / "shape.txt"
    shape.write_text(shape_text)
    done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+tdc_edges={folder / 'edges.txt'}",
                           f"+tdc_shape={shape}", "+tdc_measured=1"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    lines = done.stdout.splitlines()
    return ([line.split()[2] for line in lines if line.startswith("BITS")],
            [line for line in lines if line.startswith("ASSERT")])


def shape_text(skews, levels):
    return "".join(f"{skew:.4f} {level}\n" for skew, level in zip(skews, levels))


def test_skews_and_stuck_stages_read_as_the_line(testbench):
    skews = [(-1) ** stage * (10.0 + stage) for stage in range(64)]
    levels = [-1] * 40 + [1] * 20 + [0] * 4
    bits, asserts = run(testbench, shape_text(skews, levels))
    assert not asserts
    assert bits == expected(skews, levels)
    # the case tells a halved, doubled or turned skew apart
    for wrong in (0.5, 2.0, -1.0):
        assert expected([skew * wrong for skew in skews], levels) != bits


def test_without_a_shape_every_stage_reads_half_a_period(testbench):
    skews, levels = [0.0] * 64, [-1] * 64
    bits, asserts = run(testbench, shape_text(skews, levels))
    assert not asserts and bits == expected(skews, levels)


def test_range_is_judged_on_the_last_stage_that_reads(testbench):
    # stages 0 to 9 span 180 ps, less than the 312.5 ps period, while stage 63 lies at 1260 ps
    bits, asserts = run(testbench, shape_text([0.0] * 64, [-1] * 10 + [1] * 54))
    assert asserts and "range 180 ps" in asserts[0]


@pytest.mark.parametrize("text", [
    shape_text([0.0] * 63, [-1] * 63),
    shape_text([0.0] * 64, [-1] * 63 + [2]),
    shape_text([0.0] * 64, [-1] * 10 + [-2] + [-1] * 53),
    shape_text([0.0] * 10 + [300.0] + [0.0] * 53, [-1] * 64),
    shape_text([0.0] * 64, [1] + [-1] * 63),
    "1.0 -1\nabc -1\n" + shape_text([0.0] * 62, [-1] * 62),
])
def test_a_garbled_shape_asserts_and_stops(testbench, text):
    bits, asserts = run(testbench, text)
    assert asserts and not bits


def test_a_missing_shape_asserts_and_stops(testbench):
    done = subprocess.run(["vvp", "-n", str(testbench / "tb.vvp"), f"+tdc_edges={testbench / 'edges.txt'}",
                           f"+tdc_shape={testbench / 'none.txt'}"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert "ASSERT tdc_model" in done.stdout and "BITS" not in done.stdout
