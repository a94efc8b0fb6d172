"""Deck assembly and ngspice runs for the signoff command benches."""

import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice prints these when a run is worthless, even where it exits 0
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|doAnalyses: |"
                   r"no such vector|unable to open|could not find a valid modelname|singular matrix|"
                   r"too few parameters for subcircuit", re.I | re.M)


def cpu_minutes():
    """CPU minutes of this process and of every child that has ended, ngspice runs included."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff runs this bench at, from its environment."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "COIL_Q", "HEADER", "NETLIST", "DIR")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp", "coil_q"):
        found[name] = float(found[name])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def deck(title, body, stdcells=False):
    """A whole deck: the corner's header and the cells' netlist, then the bench's own lines."""
    where = corner()
    lines = [title, f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    if stdcells:
        lines.append(f'.include "{os.path.expandvars(STDCELLS)}"')
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(text, name, minutes=60):
    """Run one deck in the bench's folder and return its log. A failed run raises."""
    return run_timed(text, name, minutes)[0]


def with_listing(text, listing):
    """The deck with its expanded listing written to the file listing, first thing in its control section."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index + 1] + [f"listing e > {listing}"] + lines[index + 1:])
    raise SimulationError("the deck has no control section for its expanded listing")


# ngspice cuts every line of a redirected listing at this many characters
LISTING_WIDTH = 4095


def braced_nodes(lines):
    """Element lines of an expanded listing (an iterable of its lines) that connect a node whose name holds a brace.

    On an instance line of over about 100 nodes ngspice takes a node that shares its name with a .param for
    that parameter, and the node it makes (xdco.{vdd}) floats. An element line cut at the listing's width
    before its first parameter could hide one, so it raises."""
    found = []
    for line in lines:
        number, colon, card = line.partition(" : ")
        card = card.strip()
        if not colon or not number.strip().isdigit() or not card or card[0] in ".*+":
            continue
        # the nodes come before the first parameter or value, so only a cut before that can hide one
        head = re.split(r"[=(]", card, maxsplit=1)[0]
        if len(card) >= LISTING_WIDTH and head == card:
            raise SimulationError(f"an element line of the expanded listing is cut among its nodes: {card[:60]}")
        words = head.split()
        if any("{" in word or "}" in word for word in words[1:]):
            found.append(card)
    return found


def run_timed(text, name, minutes=60):
    """run, also giving the CPU seconds and the wall seconds that ngspice took."""
    folder = Path(corner()["dir"])
    path = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    listing = folder / f"{name}.lst"
    listing.unlink(missing_ok=True)
    path.write_text(with_listing(text, listing.name))
    began = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)

        # Reap the child with wait4 for its own CPU time, since two runs can share this process.
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = code = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - began
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes")
    output = log.read_text(errors="replace")
    bad = FATAL.search(output)
    if code != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    if not listing.exists():
        raise SimulationError(f"{name}: ngspice wrote no expanded listing; see {log}")
    # The listing of a deck with long sources runs to a few hundred MB, so it is read a line at a time.
    with open(listing, errors="replace") as stream:
        braced = braced_nodes(stream)
    if braced:
        raise SimulationError(f"{name}: a node name holds a brace, so a parameter took a node's place: {braced[0]}")
    listing.unlink()
    return output, usage.ru_utime + usage.ru_stime, wall


def measures(text, names):
    """{name: value} for .meas results in a log. Every name must have been measured."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not hits:
            raise SimulationError(f"the measure {name} did not run")
        found[name] = float(hits[-1])
    return found


def wrdata_commands(filename, vectors):
    """Control lines that write vectors in the layout waveform.read_wrdata expects."""
    if not vectors:
        raise SimulationError("wrdata needs at least one vector")

    # the default 8 digits round edge times to 0.1 ps once a run passes 10 us
    return "\n".join(["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      f"wrdata {filename} " + " ".join(vectors)])
