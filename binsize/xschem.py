"""xschem schematics of the stages, netlisted in batch with the kit's xschemrc."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from . import files, sizing
from .ngspice import KIT, SimulationError, kit_file


class XschemError(RuntimeError):
    pass


def rcfile(kit=KIT):
    try:
        path, root = kit_file(kit, "libs.tech", "xschem", "xschemrc")
    except SimulationError as error:
        raise XschemError(str(error)) from None
    if not path.is_file():
        raise XschemError(f"kit {kit} has no xschemrc under {root} ({path} is missing)")
    return path


def netlist(schematic, out, kit=KIT):
    """Netlist a schematic as a .subckt of its own name into the file out, and return its text.

    Symbols are looked up in the kit's library and then in the schematic's own folder, where
    xschem runs. A missing
    xschem, a non-zero exit, an error line or a netlist without its .subckt raises XschemError
    with xschem's own message.
    """
    schematic = pathlib.Path(schematic).resolve()
    out = pathlib.Path(out).resolve()
    if not schematic.is_file():
        raise XschemError(f"{schematic}: no such schematic")
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    rc = rcfile(kit)

    # xschem exits with no netlist and no message when this folder is missing
    pathlib.Path(os.path.expanduser("~"), ".xschem").mkdir(parents=True, exist_ok=True)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)

    # under -q xschem keeps its messages (an undriven node, a file it cannot open) for the log only
    with tempfile.TemporaryDirectory() as scratch:
        log = pathlib.Path(scratch) / "xschem.log"
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                   "-l", str(log), "-o", str(out.parent), "-N", out.name, str(schematic)]
        done = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True,
                              env=dict(os.environ, PDK=kit))
        logged = log.read_text(errors="replace") if log.is_file() else ""
    said = [line.strip() for line in (done.stdout + "\n" + done.stderr + "\n" + logged).splitlines() if line.strip()]
    problems = [line for line in said if "error" in line.lower() or "not found" in line.lower()]
    if done.returncode or problems:
        first = (problems or said or [f"exit status {done.returncode}"])[0]
        out.unlink(missing_ok=True)
        raise XschemError(f"xschem failed on {schematic.name}: {first}")
    if not out.is_file():
        raise XschemError(f"xschem wrote no netlist of {schematic.name}")
    text = out.read_text()
    missing = [line.strip("* ") for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        out.unlink(missing_ok=True)
        raise XschemError(f"xschem found no symbol in {schematic.name}: {missing[0]}")
    if f".subckt {schematic.stem} " not in text or ".ends" not in text:
        out.unlink(missing_ok=True)
        raise XschemError(f"xschem's netlist of {schematic.name} holds no .subckt {schematic.stem}")
    return text


# instances of the alpf stage: name, sizing class and nets (drain, gate, source, bulk)
MIRROR_SOURCES = {"MR": "reference", "M3": "follower_source", "M4": "follower_source", "M7": "tail_source"}
STAGE_MOS = (
    ("MR", "reference", ("nr", "pg", "vdd", "vdd")),
    ("MRC", "reference_cascode", ("pg", "ibias", "nr", "vdd")),
    ("M3", "follower_source", ("n3", "pg", "vdd", "vdd")),
    ("M3C", "follower_cascode", ("fp", "ibias", "n3", "vdd")),
    ("M4", "follower_source", ("n4", "pg", "vdd", "vdd")),
    ("M4C", "follower_cascode", ("fn", "ibias", "n4", "vdd")),
    ("M1", "follower", ("vss", "inp", "fp", "fp")),
    ("M2", "follower", ("vss", "inn", "fn", "fn")),
    ("M7", "tail_source", ("n7", "pg", "vdd", "vdd")),
    ("M8", "tail_cascode", ("tail", "ibias", "n7", "vdd")),
    ("M5", "pair", ("outn", "fp", "sp", "sp")),
    ("M6", "pair", ("outp", "fn", "sn", "sn")),
)
STAGE_RPPD = (
    ("R5", "bias", ("pg", "ibias")),
    ("R1", "degeneration", ("tail", "sp")),
    ("R2", "degeneration", ("tail", "sn")),
    ("R3", "load", ("outp", "vss")),
    ("R4", "load", ("outn", "vss")),
)
STAGE_CMIM = (("C1", "pole", ("outp", "outn")),)
PINS = (("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"), ("ibias", "ipin"),
        ("vdd", "iopin"), ("vss", "iopin"))


def size(value):
    return f"{value:g}u"


def devices(stage):
    """Every instance of a checked sizing: name, model, nets in pin order, and its parameters.

    With an rppd in the mirror sources, each device of the gate line gets one in series with its
    source, scaled to the device's units so that every drop is equal.
    """
    found = []
    for name, kind, (drain, gate, source, bulk) in STAGE_MOS:
        if name in MIRROR_SOURCES and "mirror_source" in stage["rppd"]:
            source = f"{name.lower()}_s"
        device = stage["mos"][kind]
        found.append({"name": name, "model": "sg13_hv_pmos", "class": kind, "nets": (drain, gate, source, bulk),
                      "w": device["w_um"], "l": device["l_um"], "ng": device["fingers"], "m": device["units"]})
    for name, kind, nets in STAGE_RPPD:
        part = stage["rppd"][kind]
        found.append({"name": name, "model": "rppd", "class": kind, "nets": (*nets, "vss"),
                      "w": part["w_um"], "l": part["l_um"], "m": 1})
    resistors = sizing.mirror_resistors(stage)
    for device, kind in MIRROR_SOURCES.items() if resistors else ():
        part = resistors[kind]
        found.append({"name": f"RS{device[1:]}", "model": "rppd", "class": "mirror_source",
                      "nets": ("vdd", f"{device.lower()}_s", "vss"), "w": part["w_um"], "l": part["l_um"], "m": 1})
    for name, kind, nets in STAGE_CMIM:
        part = stage["cmim"][kind]
        found.append({"name": name, "model": "cap_cmim", "class": kind, "nets": nets,
                      "w": part["w_um"], "l": part["l_um"], "m": 1})
    return found


def label(x, y, net, number, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} sig_type=std_logic lab={net}}}"


def schematic(stage, source):
    """The text of alpf.sch: kit symbols joined by net labels, one column per device."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{generated by binsize schematic alpf {source}; edit the sizing, not this file}} "
             f"0 -200 0 0 0.4 0.4 {{}}"]
    labels = 0
    for index, (name, kind) in enumerate(PINS):
        lines.append(f"C {{{kind}.sym}} {index * 120} -120 0 0 {{name=p{index + 1} lab={name}}}")

    for index, device in enumerate(devices(stage)):
        x, y = (index % 8) * 240, 100 + (index // 8) * 240
        if device["model"] == "sg13_hv_pmos":
            lines.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 0 {{name={device['name']} "
                         f"l={size(device['l'])} w={size(device['w'])} ng={device['ng']} m={device['m']} "
                         f"model=sg13_hv_pmos spiceprefix=X}}")
            points = ((x + 20, y + 30, 1), (x - 20, y, 0), (x + 20, y - 30, 1), (x + 20, y, 1))
        else:
            body = f" body={device['nets'][2]} b=0" if device["model"] == "rppd" else ""
            lines.append(f"C {{sg13g2_pr/{device['model']}.sym}} {x} {y} 0 0 {{name={device['name']} "
                         f"w={size(device['w'])} l={size(device['l'])} model={device['model']}{body} "
                         f"spiceprefix=X m={device['m']}}}")
            points = ((x, y - 30, 1), (x, y + 30, 1))
        for (px, py, flip), net in zip(points, device["nets"]):
            labels += 1
            lines.append(label(px, py, net, labels, flip))
    return "\n".join(lines) + "\n"


def parameters(stage):
    """The benches' parameters of a sizing: the inputs' DC level and the bias current."""
    return f".param vin_dc={stage['bias']['vin_dc_v']:g} ibias_dc={stage['bias']['ibias_ua']:g}u\n"


def conditions(stage, source):
    return f"* generated by binsize schematic alpf {source}; edit the sizing, not this file\n" + parameters(stage)


def write(sizing_path, sch, netlist_path, include, kit=KIT, cell="alpf"):
    """Check a sizing, write alpf.sch and the benches' sizing include, and netlist it with xschem as a
    .subckt named cell.

    Nothing is written unless the sizing is sound and xschem netlists the schematic.
    """
    stage = sizing.load(sizing_path)
    source = display(sizing_path)
    text = schematic(stage, source)
    with tempfile.TemporaryDirectory() as scratch:
        trial = pathlib.Path(scratch) / f"{cell}.sch"
        trial.write_text(text)
        spice = netlist(trial, pathlib.Path(scratch) / f"{cell}.spice", kit)
    for path, content in ((sch, text), (include, conditions(stage, source)), (netlist_path, spice)):
        pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
        with files.replacing(path) as stream:
            stream.write(content.encode())
    return stage


def cell_name(text):
    """An argparse type for a .subckt name: a letter, then letters, digits and underscores."""
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a cell name (a letter, then letters, digits or _)")
    return text


def display(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(pathlib.Path.cwd().resolve()))
    except ValueError:
        return path.name


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize schematic",
                                     description="xschem schematic and netlist of a stage from its sizing")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizing", nargs="?", default="blocks/alpf/sizing.toml")
    parser.add_argument("--sch", default="blocks/alpf/alpf.sch", help="schematic to write")
    parser.add_argument("--netlist", default="build/netlist/alpf.spice", help="xschem's netlist of it")
    parser.add_argument("--include", default="blocks/alpf/benches/sizing.inc",
                        help="the benches' include of the sizing's vin_dc and bias current")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--cell", type=cell_name, default="alpf", help="name of the netlist's .subckt")
    options = parser.parse_args(argv)
    try:
        write(options.sizing, options.sch, options.netlist, options.include, options.kit, options.cell)
    except (sizing.SizingError, XschemError) as error:
        raise SystemExit(f"binsize schematic: {error}") from None
    for path in (options.sch, options.include, options.netlist):
        print(path)
