"""The DCO model's PVT map file and frequency scale, as the logic bench's band cases use them."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

MAP = ROOT / "tests/cases/pvt_map_typical.txt"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dco")
    logic.build(folder)
    return folder


def first_frequency_mhz(folder, *plusargs):
    log, _ = logic.run_case(folder, ("dco", "tb_loop", ["+fcw=31", "+verbose=1", "+cycles=2", *plusargs]))
    found = re.search(r"^dco n=1 .* pvt=64 acq=64 trk=32 f=([0-9.]+) MHz", log, re.M)
    assert found, log[:400]
    return float(found.group(1)), log


def map_code_64():
    numbers = [line for line in MAP.read_text().splitlines() if line and not line.startswith("#")]
    assert len(numbers) == 128
    return float(numbers[64]) / 1e6


def test_map_with_its_comment_lines_gives_code_64(built):
    found, log = first_frequency_mhz(built, f"+dco_pvt_map={MAP}", f"+dco_fmid_hz={map_code_64() * 1e6}")
    assert abs(found - map_code_64()) < 0.01
    assert "ASSERT" not in log


@pytest.mark.parametrize("scale", [0.87806, 1.14025])
def test_scale_moves_the_frequency_by_its_factor(built, scale):
    found, log = first_frequency_mhz(built, f"+dco_pvt_map={MAP}", f"+dco_fmid_hz={map_code_64() * 1e6}",
                                     f"+dco_scale={scale}")
    assert abs(found - map_code_64() * scale) < 0.01
    assert "ASSERT" not in log


@pytest.mark.parametrize("text", ["# only a comment\n", "3.1e9\nnot a number\n" + "3.1e9\n" * 126, ""])
def test_short_or_garbled_map_fails_the_case(built, tmp_path, text):
    broken = tmp_path / "map.txt"
    broken.write_text(text)
    log, code = logic.run_case(built, ("dco", "tb_loop", ["+fcw=31", "+cycles=2", f"+dco_pvt_map={broken}"]))
    assert "ends or has no number at code" in log
    assert logic.verdict("dco", log, code)[0] == "fail"


def test_missing_map_or_scale_out_of_range_fails(built, tmp_path):
    log, _ = logic.run_case(built, ("dco", "tb_loop", ["+fcw=31", "+cycles=2", f"+dco_pvt_map={tmp_path / 'none'}"]))
    assert "cannot open the PVT map" in log
    log, _ = logic.run_case(built, ("dco", "tb_loop", ["+fcw=31", "+cycles=2", "+dco_scale=0"]))
    assert "frequency scale" in log
