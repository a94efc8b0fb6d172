import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "benches"))

import logic  # noqa: E402

END = "tests/rtl/tb_loop.sv:256: $finish called at 8005000000 (1fs)\n"
LOOP = ("cold", "tb_loop", ["+fcw=31"])
BAD = ("bad", "tb_loop", ["+expect_cal_fail=1"])


def test_pass_and_fail_lines():
    assert logic.verdict("cold", "PASS cold: within 8.0 ps\n" + END, 0) == ("pass", "within 8.0 ps")
    outcome, detail = logic.verdict("cold", "PASS cold: x\nFAIL cold: not locked\n" + END, 0)
    assert outcome == "fail" and "not locked" in detail


def test_model_assertion_fails_a_case():
    outcome, detail = logic.verdict("cold", "ASSERT dco_model at 5: unknown bank control\nPASS cold: x\n" + END, 0)
    assert outcome == "fail" and "unknown bank control" in detail


def test_missing_verdict_or_crash_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.verdict("cold", END, 0)
    with pytest.raises(logic.BenchError):
        logic.verdict("cold", "PASS cold: x\n", 0)
    with pytest.raises(logic.BenchError):
        logic.verdict("cold", "PASS cold: x\n" + END, 1)
    with pytest.raises(logic.BenchError):
        logic.verdict("cold", "PASS other: x\n" + END, 0)


def test_unknown_count():
    assert logic.unknown_checks("reset", "RESET reset: 3 of 805 checks saw an unknown output\n") == 3
    with pytest.raises(logic.BenchError):
        logic.unknown_checks("reset", "PASS reset: 805 checks\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_checks("reset", "RESET reset: 0 of 0 checks saw an unknown output\n")


def test_listed_miss_counts_only_while_it_fails():
    results = {"cold": ("fail", "", LOOP), "bad": ("pass", "", BAD)}
    assert logic.summary(results, {"cold": "why"})["failures"] == 0
    assert logic.summary(results, {})["failures"] == 1
    results = {"cold": ("pass", "", LOOP), "bad": ("pass", "", BAD)}
    assert logic.summary(results, {"cold": "why"})["failures"] == 1
    assert logic.summary(results, {"gone": "why"})["failures"] == 1


def test_bad_target_flag_in_both_outcomes():
    assert logic.summary({"cold": ("pass", "", LOOP), "bad": ("pass", "", BAD)}, {})["bad_target_flagged"] == 1
    assert logic.summary({"cold": ("pass", "", LOOP), "bad": ("fail", "", BAD)}, {})["bad_target_flagged"] == 0
    with pytest.raises(logic.BenchError):
        logic.summary({"cold": ("pass", "", LOOP)}, {})


def test_garbled_case_list():
    assert logic.read_cases("# c\ncold tb_loop +fcw=31\n\nreset tb_reset\n")[0] == LOOP
    with pytest.raises(logic.BenchError):
        logic.read_cases("cold +fcw=31\n")
    with pytest.raises(logic.BenchError):
        logic.read_cases("cold tb_loop fcw=31\n")
    with pytest.raises(logic.BenchError):
        logic.read_cases("cold tb_loop\ncold tb_reset\n")
    with pytest.raises(logic.BenchError):
        logic.read_misses("cold\n")
