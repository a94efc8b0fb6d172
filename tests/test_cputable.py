from pathlib import Path

import pytest

from ragvane import cputable

CASES = Path(__file__).parent / "cases" / "cpu"


def test_reads_each_run_and_sums_the_whole():
    runs = cputable.read_runs(CASES / "good")
    assert runs[("dco", "typical")] == {"cpu_minutes": 7.25}
    assert runs[("loop", "typical")]["transistor_cpu_minutes"] == 15.0
    assert runs[("tdc", "fast")] == {}
    text = cputable.table(runs)
    assert "55.2" in text.splitlines()[-1]
    assert "1 runs printed no cpu_minutes" in text


def test_rows_keep_bench_and_corner_apart():
    text = cputable.table(cputable.read_runs(CASES / "good")).splitlines()
    slow = next(line for line in text if line.startswith("dco") and "slow" in line)
    assert "12.5" in slow and "7.2" not in slow


def test_garbled_figure_fails():
    with pytest.raises(cputable.TableError, match="no number"):
        cputable.read_runs(CASES / "garbled")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cputable.TableError, match="no bench run"):
        cputable.read_runs(tmp_path / "absent")


def test_negative_time_fails(tmp_path):
    folder = tmp_path / "dco" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_minutes = -3\n")
    with pytest.raises(cputable.TableError, match="not a CPU time"):
        cputable.read_runs(tmp_path)
