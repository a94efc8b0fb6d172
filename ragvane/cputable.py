"""CPU minutes of every bench run that signoff made, read from the runs' logs."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w*cpu_minutes)\s*=\s*(\S+)\s*$", re.M)
LOGS = ("command.log", "run.log")


class TableError(RuntimeError):
    pass


def read_runs(spec):
    """{(bench, point): {figure: minutes}} from each run folder under spec/BENCH/POINT."""
    runs = {}
    for folder in sorted(Path(spec).glob("*/*")):
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not folder.is_dir() or not logs:
            continue
        found = {}
        for name, word in FIGURE.findall(logs[0].read_text(errors="replace")):
            try:
                found[name] = float(word)
            except ValueError:
                raise TableError(f"{logs[0]}: {name} = {word} is no number") from None
            if not found[name] >= 0:
                raise TableError(f"{logs[0]}: {name} = {word} is not a CPU time")
        runs[(folder.parent.name, folder.name)] = found
    if not runs:
        raise TableError(f"no bench run under {spec}")
    return runs


def table(runs):
    lines = [f"{'bench':<12} {'run':<24} {'cpu_minutes':>11}  parts"]
    total = 0.0
    for (bench, point), found in sorted(runs.items()):
        whole = found.get("cpu_minutes")
        parts = ", ".join(f"{name} {value:.1f}" for name, value in found.items() if name != "cpu_minutes")
        lines.append(f"{bench:<12} {point:<24} {'not printed' if whole is None else f'{whole:.1f}':>11}  {parts}")
        total += whole or 0.0
    missing = sum(found.get("cpu_minutes") is None for found in runs.values())
    lines.append(f"{'total':<12} {'':<24} {total:>11.1f}  ({missing} runs printed no cpu_minutes)")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: cputable.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(read_runs(argv[0])))
    except TableError as error:
        print(f"cpu table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
