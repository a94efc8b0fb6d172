"""Each period, K_DCO and band case of the logic bench fails against the deliberate bug that it guards."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BUGS = ROOT / "tests/cases"
CORNERS = ["period31_fast", "period31_typical", "period31_slow", "period32_fast", "period32_typical", "period32_slow"]
GUARDS = [("bug_whole_steps.diff", name) for name in CORNERS] + [
    ("bug_no_skip.diff", "period_edge31"),
    ("bug_no_hold.diff", "quiet31"),
    ("bug_no_refine.diff", "preset_span_off"),
] + [("bug_kdco_fixed_ends.diff", name) for name in ["aperture31", "aperture32", "aperture32_late", "aperture_search",
                                                      "aperture_slow", "aperture_slow_late"]] + [
    ("bug_kdco_unguarded.diff", name) for name in ["guard31", "guard32", "guard_slow"]] + [
    ("bug_search_wrapped.diff", name) for name in ["band_out31", "band_out31_far", "band_out32", "band_out32_far",
                                                    "band_out31_slow", "band_out32_slow", "band_out31_fast"]] + [
    ("bug_flag_one_sided.diff", name) for name in ["band_out32", "band_out32_far", "band_out32_slow",
                                                    "band_out32_fast"]]


def cases():
    return {case[0]: case for case in logic.read_cases(logic.CASES.read_text())}


def outcome(folder, case):
    log, returncode = logic.run_case(folder, case)
    return logic.verdict(case[0], log, returncode)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Testbenches built from rtl/ and from a patched copy of it for each bug."""
    folders = {}
    clean = tmp_path_factory.mktemp("clean")
    logic.build(clean)
    folders[None] = clean
    for bug in sorted({bug for bug, _ in GUARDS}):
        folder = tmp_path_factory.mktemp(bug.split(".")[0])
        shutil.copytree(ROOT / "rtl", folder / "rtl")
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(BUGS / bug)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        logic.build(folder, folder / "rtl")
        folders[bug] = folder
    return folders


def test_every_bug_says_what_it_is():
    for bug, _ in GUARDS:
        first = (BUGS / bug).read_text().splitlines()[0]
        assert "deliberate test bug" in first.lower(), bug


def test_each_guarded_case_is_listed():
    listed = cases()
    for _, name in GUARDS:
        assert name in listed, name


@pytest.mark.parametrize("bug,name", GUARDS)
def test_case_passes_clean_and_fails_with_its_bug(builds, bug, name):
    case = cases()[name]
    assert outcome(builds[None], case)[0] == "pass"
    assert outcome(builds[bug], case)[0] == "fail"


def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "broken.diff").write_text("deliberate test bug, broken on purpose\n--- a/rtl/none.sv\n+++ b/rtl/none.sv\n"
                                          "@@ -1 +1 @@\n-x\n+y\n")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(tmp_path / "broken.diff")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0
