"""Tests of the single-edge TDC model (model/tdc.sv) in Icarus."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FREQ = 3.2e9
PERIOD = 1e12 / FREQ
STAGES = 56
APERTURE = 30.0
THRESHOLDS = [-10.0 + 20.0 * stage for stage in range(STAGES)]


def frefs(first=10037.0):
    return [first + n * 10037.0 for n in range(9)]


def expected(shifts, levels, first=10037.0, line=0.0):
    """Bits per fref edge, stage 55 first: normal, span and zero conversions in turn."""
    found = []
    for number, moment in enumerate(frefs(first), start=1):
        phase = FREQ * 1e-12 * moment
        to_edge = (math.floor(phase) + 1 - phase) * PERIOD
        if number % 3 == 2:
            delay = PERIOD + line + max(APERTURE - to_edge, 0.0)
        elif number % 3 == 0:
            delay = line
        else:
            delay = to_edge + line
        bits = [levels[stage] if levels[stage] >= 0 else int(delay < THRESHOLDS[stage] + shifts[stage])
                for stage in range(STAGES)]
        found.append("".join(str(bit) for bit in reversed(bits)))
    return found


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tdc_shape")
    sources = [ROOT / "model/oscillator_state.sv", ROOT / "model/tdc.sv", ROOT / "tests/cases/tb_tdc_shape.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_tdc_shape", "-o",
                           str(folder / "tb.vvp")] + [str(path) for path in sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    (folder / "edges.txt").write_text("".join(f"{value:.4f}\n" for value in THRESHOLDS))
    return folder


def run(folder, shape_text, *extra):
    shape = folder / "shape.txt"
    shape.write_text(shape_text)
    done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+tdc_edges={folder / 'edges.txt'}",
                           f"+tdc_shape={shape}", "+tdc_measured=1", *extra], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    lines = done.stdout.splitlines()
    return ([line.split()[2] for line in lines if line.startswith("BITS")],
            [line for line in lines if line.startswith("ASSERT")])


def shape_text(shifts, levels):
    return "".join(f"{shift:.4f} {level}\n" for shift, level in zip(shifts, levels))


def test_thresholds_shifts_and_stuck_stages_read_as_the_line(testbench):
    shifts = [(-1) ** stage * (2.0 + stage / 10) for stage in range(STAGES)]
    levels = [-1] * 40 + [1] * 12 + [0] * 4
    bits, asserts = run(testbench, shape_text(shifts, levels))
    assert not asserts
    assert bits == expected(shifts, levels)
    # the case tells a halved, doubled or turned shift apart
    for wrong in (0.5, 2.0, -1.0):
        assert expected([shift * wrong for shift in shifts], levels) != bits


def test_single_edge_thermometer_for_each_kind(testbench):
    bits, asserts = run(testbench, shape_text([0.0] * STAGES, [-1] * STAGES))
    assert not asserts and bits == expected([0.0] * STAGES, [-1] * STAGES)
    for word in bits:
        assert "01" not in word, word
    # the zero conversion reads code 1, and a span reads one period
    assert bits[2] == "1" * (STAGES - 1) + "0"
    assert bits[1].count("0") == math.ceil((PERIOD + 10.0) / 20.0)


def test_a_span_launched_inside_the_aperture_reads_long(testbench):
    # the second fref falls 5 ps before a ckv edge, so the span is pushed out by 25 ps
    first = 10037.0
    phase = FREQ * 1e-12 * (first + 10037.0)
    shift = ((math.floor(phase) + 1 - phase) * PERIOD - 5.0)
    bits, asserts = run(testbench, shape_text([0.0] * STAGES, [-1] * STAGES), f"+first_ps={first + shift:.4f}")
    assert not asserts
    assert bits == expected([0.0] * STAGES, [-1] * STAGES, first + shift)
    assert bits[1].count("0") == math.ceil((PERIOD + 25.0 + 10.0) / 20.0)


def test_line_offset_moves_every_kind(testbench):
    bits, asserts = run(testbench, shape_text([0.0] * STAGES, [-1] * STAGES), "+tdc_line_ps=45")
    assert not asserts and bits == expected([0.0] * STAGES, [-1] * STAGES, line=45.0)
    assert bits[2].count("0") == 3 and bits[0] != expected([0.0] * STAGES, [-1] * STAGES)[0]


def test_range_is_judged_on_the_last_stage_that_reads(testbench):
    # stages 0 to 9 reach 170 ps, less than the 312.5 ps period of a span conversion
    bits, asserts = run(testbench, shape_text([0.0] * STAGES, [-1] * 10 + [1] * 46))
    assert asserts and "range 170 ps" in asserts[0]


@pytest.mark.parametrize("text", [
    shape_text([0.0] * 55, [-1] * 55),
    shape_text([0.0] * STAGES, [-1] * 55 + [2]),
    shape_text([0.0] * STAGES, [-1] * 10 + [-2] + [-1] * 45),
    shape_text([0.0] * 10 + [300.0] + [0.0] * 45, [-1] * STAGES),
    shape_text([0.0] * STAGES, [1] + [-1] * 55),
    "1.0 -1\nabc -1\n" + shape_text([0.0] * 54, [-1] * 54),
])
def test_a_garbled_shape_asserts_and_stops(testbench, text):
    bits, asserts = run(testbench, text)
    assert asserts and not bits


def test_a_missing_shape_or_short_edge_file_asserts_and_stops(testbench, tmp_path):
    done = subprocess.run(["vvp", "-n", str(testbench / "tb.vvp"), f"+tdc_edges={testbench / 'edges.txt'}",
                           f"+tdc_shape={testbench / 'none.txt'}"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert "ASSERT tdc_model" in done.stdout and "BITS" not in done.stdout
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{value:.4f}\n" for value in THRESHOLDS[:50]))
    done = subprocess.run(["vvp", "-n", str(testbench / "tb.vvp"), f"+tdc_edges={short}"], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert "end at stage 50" in done.stdout and "BITS" not in done.stdout


# Launch table: the stop edge of a normal conversion leaves later near a ckv edge

LAUNCH = "200 0\n40 10\n20 300\n0 310\n"


def launched(folder, table, to_edge_ps, *extra):
    """The zeros of the first (normal) conversion, with fref to_edge_ps before a rising ckv edge."""
    path = folder / "launch.txt"
    path.write_text(table)
    first = 33 * PERIOD - to_edge_ps
    bits, asserts = run(folder, shape_text([0.0] * STAGES, [-1] * STAGES), f"+first_ps={first:.4f}",
                        f"+tdc_launch={path}", *extra)
    return (bits[0].count("0") if bits else None), asserts


def test_a_normal_conversion_leaves_as_late_as_the_table_gives(testbench):
    # 32 ps before the edge the table gives 126 ps, so D = 158 ps and stages 0 to 8 read 0
    zeros, asserts = launched(testbench, LAUNCH, 32.0, "+tdc_launch_period_ps=320")
    assert not asserts and zeros == 9
    # without the table D = 32 ps, and a doubled lateness puts D at 284 ps
    assert launched(testbench, "200 0\n0 0\n", 32.0, "+tdc_launch_period_ps=320")[0] == 3
    assert launched(testbench, "200 0\n40 20\n20 600\n0 620\n", 32.0, "+tdc_launch_period_ps=320")[0] == 15


def test_a_launch_on_the_following_edge_moves_with_the_period(testbench):
    # 10 ps before the edge the table gives 305 ps at its 320 ps period, 297.5 ps at 312.5 ps, so D = 307.5 ps
    zeros, asserts = launched(testbench, LAUNCH, 10.0, "+tdc_launch_period_ps=320")
    assert not asserts and zeros == 16
    # at the table's own period D would be 315 ps, past stage 15's threshold
    assert launched(testbench, LAUNCH, 10.0, "+tdc_launch_period_ps=312.5")[0] == 17


@pytest.mark.parametrize("table, extra", [
    ("200 0\n40 10\n60 300\n", "+tdc_launch_period_ps=320"),
    ("200 0\n40 x\n", "+tdc_launch_period_ps=320"),
    ("200 0\n", "+tdc_launch_period_ps=320"),
    (LAUNCH, "+name=none"),
    ("200 0\n-5 10\n", "+tdc_launch_period_ps=320"),
])
def test_a_garbled_launch_table_asserts_and_stops(testbench, table, extra):
    zeros, asserts = launched(testbench, table, 30.0, extra)
    assert asserts and zeros is None


def test_a_missing_launch_table_asserts_and_stops(testbench):
    done = subprocess.run(["vvp", "-n", str(testbench / "tb.vvp"), f"+tdc_edges={testbench / 'edges.txt'}",
                           f"+tdc_launch={testbench / 'none.txt'}", "+tdc_launch_period_ps=320"], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert "cannot open the launch table" in done.stdout and "BITS" not in done.stdout
