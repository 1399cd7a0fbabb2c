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
PROBLEM = re.compile(r"(?i)^\s*(error\b.*|.*\berror:.*|.*\bfailed!?\s*$|warning from checkvalid.*|.*can't find model.*"
                     r"|.*simulation interrupted.*|.*timestep too small.*|.*singular matrix.*|.*no convergence.*)")


class SimulationError(RuntimeError):
    pass


def kit_folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / kit
    init = folder / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"kit {kit} has no ngspice set-up under {root} ({init} is missing)")
    return folder


def prepare(folder, kit=KIT):
    """Copy the kit's .spiceinit into a run folder and return the environment for ngspice."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")


def parse(text):
    """Every 'name = number' line of a run, the last value of each name winning."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(deck, figures=(), kit=KIT):
    """Run a deck in batch in its own folder and return its printed figures.

    Any ngspice error, failed measure, non-zero exit or missing or non-finite figure raises
    SimulationError with the deck's name and the first line that went wrong.
    """
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    environment = prepare(deck.parent, kit)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + "\n" + done.stderr
    (deck.parent / f"{deck.stem}.out").write_text(text)
    problems = [line.strip() for line in text.splitlines() if PROBLEM.match(line)]
    if problems:
        raise SimulationError(f"{deck.name}: {problems[0]}")
    if done.returncode:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}")
    values = parse(done.stdout)
    for name in figures:
        if name not in values:
            raise SimulationError(f"{deck.name}: no figure {name} was printed")
        if not math.isfinite(values[name]):
            raise SimulationError(f"{deck.name}: {name} is {values[name]}")
    return values
