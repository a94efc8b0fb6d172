"""Logic bench: the RTL in Icarus around the real-number models, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/rtl/cases"
MISSES = ROOT / "tests/rtl/misses"
RTL = ["tdc_decode", "tdc_normalise", "phase_detector", "loop_filter", "bank_encoder", "mode_sequencer",
       "reference_monitor", "lock_detect", "registers", "divider", "kdco_estimate", "ragvane_logic"]
MODELS = ["oscillator_state", "dco", "counter", "retimer", "tdc"]
WORKERS = 2


class BenchError(RuntimeError):
    pass


def read_cases(text):
    """[(name, testbench, [plusargs])] from the case list. A line without a testbench is garbled."""
    cases = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 2 or words[1] not in ("tb_loop", "tb_reset") or not all(word.startswith("+") for word in words[2:]):
            raise BenchError(f"garbled case line: {line}")
        cases.append((words[0], words[1], words[2:]))
    names = [case[0] for case in cases]
    if len(set(names)) != len(names):
        raise BenchError("a case name appears twice")
    return cases


def read_misses(text):
    """{name: reason} of the listed misses. A miss must give its reason."""
    misses = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BenchError(f"the listed miss {name} gives no reason")
        misses[name] = reason.strip()
    return misses


def verdict(name, log, returncode):
    """One case's outcome: ('pass' or 'fail', detail). A log without a verdict means the simulation failed."""
    if returncode != 0:
        raise BenchError(f"{name}: vvp exited with {returncode}")
    if "$finish called" not in log:
        raise BenchError(f"{name}: the simulation did not reach its end")
    failures = re.findall(rf"(?m)^FAIL {re.escape(name)}: (.*)$", log)
    asserts = re.findall(r"(?m)^ASSERT (.*)$", log)
    passed = re.search(rf"(?m)^PASS {re.escape(name)}: (.*)$", log)
    if failures or asserts:
        return "fail", "; ".join(failures + [f"model assertion: {text}" for text in asserts[:3]])
    if not passed:
        raise BenchError(f"{name}: the simulation ended without a verdict")
    return "pass", passed.group(1)


def unknown_checks(name, log):
    """Checks of the reset test that saw an unknown output."""
    found = re.search(rf"(?m)^RESET {re.escape(name)}: (\d+) of (\d+) checks saw an unknown output$", log)
    if not found or int(found.group(2)) == 0:
        raise BenchError(f"{name}: the reset test printed no count of its checks")
    return int(found.group(1))


def summary(results, misses):
    """Figures from {name: (outcome, detail, case)}. Only a listed case may fail without counting."""
    failures = sum(1 for name, (outcome, _, _) in results.items() if outcome == "fail" and name not in misses)
    failures += sum(1 for name, (outcome, _, _) in results.items() if outcome == "pass" and name in misses)
    failures += sum(1 for name in misses if name not in results)
    flagged = [name for name, (outcome, _, case) in results.items() if "+expect_cal_fail=1" in case[2]]
    if not flagged:
        raise BenchError("no case has a target outside the PVT bank")
    return {"failures": failures, "cases": len(results),
            "bad_target_flagged": int(all(results[name][0] == "pass" for name in flagged))}


def build(folder, rtl_folder=ROOT / "rtl"):
    rtl = [str(Path(rtl_folder) / f"{name}.sv") for name in RTL]
    models = [str(ROOT / f"model/{name}.sv") for name in MODELS]
    common = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
    builds = [common + ["-s", "tb_loop", "-o", str(folder / "tb_loop.vvp")] + models
              + [str(ROOT / "tests/rtl/tb_loop.sv")] + rtl,
              common + ["-s", "tb_reset", "-o", str(folder / "tb_reset.vvp"), str(ROOT / "tests/rtl/tb_reset.sv"),
                        str(Path(rtl_folder) / "ragvane_cosim.sv")] + rtl]
    for command in builds:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"build failed: {done.stderr.strip()[:400]}")


def run_case(folder, case):
    name, bench, plusargs = case
    done = subprocess.run(["vvp", "-n", str(folder / f"{bench}.vvp"), f"+name={name}"] + plusargs,
                          capture_output=True, text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


def main():
    # signoff refuses figures from a command that reads neither
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            raise BenchError(f"not run by signoff: {variable} unset")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        Path(os.environ[variable]).read_text()
    folder = Path(os.environ["SIGNOFF_DIR"])

    cases = read_cases(CASES.read_text())
    misses = read_misses(MISSES.read_text())
    build(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip([case[0] for case in cases], pool.map(lambda case: run_case(folder, case), cases)))

    results, unknown = {}, 0
    for case in cases:
        name = case[0]
        log, returncode = logs[name]
        outcome, detail = verdict(name, log, returncode)
        if case[1] == "tb_reset":
            unknown += unknown_checks(name, log)
        results[name] = (outcome, detail, case)
        shown = "miss (listed)" if outcome == "fail" and name in misses else outcome
        print(f"case {name}: {shown}, {detail}")

    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    figures = summary(results, misses) | {"unknown_outputs": unknown, "cpu_minutes": round(used / 60, 2)}
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
