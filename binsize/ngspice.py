"""Batch ngspice runs on the IHP kit, one thread and one run folder each."""

import math
import os
import pathlib
import re
import shutil
import subprocess

KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")
PROBLEM = re.compile(r"(?i)^\s*(error\b.*|.*\berror:.*|.*\bfailed!?\s*$|warning from checkvalid.*|.*can't find model.*"
                     r"|.*simulation interrupted.*|.*timestep too small.*|.*singular matrix.*|.*no convergence.*)")

# one thread, because OSDI models otherwise start a thread per core in every run; the iteration
# limits are ngspice's defaults, written out so that every run is bounded by counts
LIMITS = "set num_threads=1\noption itl1=100 itl2=50 itl4=10\n"


class SimulationError(RuntimeError):
    pass


def kit_file(kit, *parts):
    """A file of a kit under PDK_ROOT, and PDK_ROOT; the file need not exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return pathlib.Path(root, kit, *parts), root


def kit_folder(kit=KIT):
    init, root = kit_file(kit, "libs.tech", "ngspice", ".spiceinit")
    folder = init.parents[2]
    if not init.is_file():
        raise SimulationError(f"kit {kit} has no ngspice set-up under {root} ({init} is missing)")
    return folder


def prepare(folder, kit=KIT):
    """Copy the kit's .spiceinit with one thread and the iteration limits into a run folder.

    Returns the environment for ngspice.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_folder(kit) / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n" + LIMITS)
    return dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")


def parse(text, source="output"):
    """Every 'name = number' line of a run, the last value of each name winning.

    A line of the same shape whose value is not a number (nan, inf, a word) raises SimulationError.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
        elif ASSIGNMENT.match(line):
            raise SimulationError(f"{source}: unparsed line: {line.strip()}")
    return found


def program():
    """The ngspice on PATH; SimulationError where there is none."""
    found = shutil.which("ngspice")
    if found is None:
        raise SimulationError("ngspice is not on PATH")
    return found


def execute(deck, kit=KIT):
    """Run a deck in batch in its own folder and return what ngspice printed on stdout.

    Any ngspice error or non-zero exit raises SimulationError with the deck's name and the first
    line that went wrong. The whole output is kept beside the deck as NAME.out.
    """
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    try:
        environment = prepare(deck.parent, kit)
    except SimulationError as error:
        raise SimulationError(f"{deck.name}: {error}") from None
    try:
        done = subprocess.run([program(), "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True)
    except (SimulationError, OSError) as error:
        raise SimulationError(f"{deck.name}: {error}") from None
    text = done.stdout + "\n" + done.stderr
    (deck.parent / f"{deck.stem}.out").write_text(text)
    problems = [line.strip() for line in text.splitlines() if PROBLEM.match(line)]
    if problems:
        raise SimulationError(f"{deck.name}: {problems[0]}")
    if done.returncode:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}")
    return done.stdout


def run(deck, figures=(), kit=KIT):
    """Run a deck and return its printed figures; a missing or non-finite figure raises SimulationError."""
    deck = pathlib.Path(deck)
    values = parse(execute(deck, kit), deck.name)
    for name in figures:
        if name not in values:
            raise SimulationError(f"{deck.name}: no figure {name} was printed")
        if not math.isfinite(values[name]):
            raise SimulationError(f"{deck.name}: {name} is {values[name]}")
    return values


def version():
    """The first line that ngspice prints of its version."""
    try:
        done = subprocess.run([program(), "-v"], capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"ngspice -v: {error}") from None
    for line in done.stdout.splitlines():
        if "ngspice" in line:
            return line.strip("* ").strip()
    raise SimulationError("ngspice -v printed no version")
