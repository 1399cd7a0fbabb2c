"""Noise terms of the alpf stage from ngspice alone, for the checks of the model's contributors."""

import pathlib
import shutil
import tempfile

from binsize import characterise, ngspice, sizing, verify, xschem
from tests.test_benches import CASES, bench_copy

FOLLOWER_SOURCES = ("xm3", "xm3c", "xm4", "xm4c")

# the gate-line source resistors of M3 and M4 go with them, because they would hang from vdd alone
SOURCE_RESISTORS = ("xrs3", "xrs4")
SOURCE_NODES = ("n3", "n4", "m3_s", "m4_s")


def run_folder(tmp_path, prefix):
    return pathlib.Path(tempfile.mkdtemp(prefix=prefix, dir=tmp_path))


def bench_noise(folder, netlist, include, corner):
    """Integrated input noise (V^2) of the noise bench on a netlist.

    A corner sets the MOS library and the temperature, and the resistors and capacitors stay typical.
    """
    deck = bench_copy(folder, "noise", netlist)
    shutil.copy(include, deck.parent)
    library, temperature = characterise.CORNERS[corner]
    deck.write_text(verify.moved(deck.read_text(), library.removeprefix("mos_"), "typ", "typ", 3.3, temperature))
    return (ngspice.run(deck, ["vn_uvrms"])["vn_uvrms"] * 1e-6) ** 2


def ideal_sources(text, current_ua):
    """The stage's netlist with noiseless DC sources of the same current in place of M3, M3C, M4, M4C."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt alpf "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    inside = lines[start + 1:end]
    names = [line.split()[0].lower() if line.split() else "" for line in inside]
    missing = [name for name in FOLLOWER_SOURCES if name not in names]
    if missing:
        raise ValueError(f"the netlist has no {', '.join(missing)}")

    body = [line for line, name in zip(inside, names) if name not in FOLLOWER_SOURCES + SOURCE_RESISTORS]
    left = sorted({word for line in body for word in line.lower().split()[1:]} & set(SOURCE_NODES))
    if left:
        raise ValueError(f"{', '.join(left)} still connected without the follower current sources")
    sources = [f"I3 vdd fp dc {current_ua:g}u", f"I4 vdd fn dc {current_ua:g}u"]
    return "\n".join(lines[:start + 1] + body + sources + lines[end:]) + "\n"


def current_source_term(tmp_path, sizing_path, corner="tt"):
    """Integrated input noise (V^2, 100 Hz to 10 kHz) of the stage written from a sizing (total), of
    the same stage with ideal follower current sources (ideal), and their difference (term).
    """
    stage = sizing.load(sizing_path)
    folder = run_folder(tmp_path, f"{pathlib.Path(sizing_path).stem}_{corner}_")
    out = folder / "stage"
    xschem.write(sizing_path, out / "alpf.sch", out / "alpf.spice", out / "sizing.inc")
    ideal = out / "ideal_sources.spice"
    ideal.write_text(ideal_sources((out / "alpf.spice").read_text(), stage["bias"]["follower_ua"]))

    total = bench_noise(folder / "total", out / "alpf.spice", out / "sizing.inc", corner)
    without = bench_noise(folder / "ideal", ideal, out / "sizing.inc", corner)
    return {"total": total, "ideal": without, "term": total - without}


def follower_term(tmp_path, width_um, length_um, fingers, current_a, corner="tt"):
    """Integrated noise (V^2, 100 Hz to 10 kHz) at the source of one follower fed from the sensor,
    referred to the sensor source.
    """
    library, temperature = characterise.CORNERS[corner]
    deck = run_folder(tmp_path, f"follower_{width_um:g}_{length_um:g}_{corner}_") / "follower_term.sp"
    deck.write_text((CASES / "follower_term.sp").read_text().format(
        library=library, temperature=temperature, width=f"{width_um:g}", length=f"{length_um:g}",
        fingers=fingers, current=f"{current_a:g}"))
    return ngspice.run(deck, ["vn2"])["vn2"]
