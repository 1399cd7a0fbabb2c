"""Headroom of the alpf stage's pair and current sources, finger by finger, on a schematic or extracted netlist."""

import argparse
import math
import os
import pathlib
import shutil

from . import ngspice, sizing, xschem

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "alpf" / "benches"
CELL = "alpf"
MODEL = "sg13_hv_pmos"

# figure, devices, and whether VDSAT is taken off each finger's VSD
FIGURES = (
    ("vsd_tail_source_v", ("M7",), False),
    ("vsd_tail_cascode_v", ("M8",), False),
    ("pair_headroom_v", ("M5", "M6"), True),
    ("tail_headroom_v", ("M7", "M8"), True),
    ("follower_source_headroom_v", ("M3", "M3C", "M4", "M4C"), True),
)
MEASURED = tuple(dict.fromkeys(device for _, devices, _ in FIGURES for device in devices))


class HeadroomError(RuntimeError):
    pass


def devices(stage):
    """Nets (drain, gate, source, bulk) of every MOS device of the stage, as the schematic writer connects them."""
    return {device["name"]: device["nets"] for device in xschem.devices(stage) if device["model"] == MODEL}


def instances(text, cell=CELL):
    """(instance, nets) of every sg13_hv_pmos in the .subckt of the cell, names and nets in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside, seen = [], False, False
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1:2] == [cell]
            seen |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if terminals[-1:] != [MODEL]:
                continue
            if len(terminals) != 5:
                raise HeadroomError(f"{words[0]}: {len(terminals) - 1} terminals, not 4")
            found.append((words[0], tuple(terminals[:4])))
    if not seen:
        raise HeadroomError(f"no .subckt {cell} in the netlist")
    return found


def base(net):
    return net.split("__")[0]


def classify(found, table):
    """Fingers of each device of the table, by the base names of their nets; dummies are left out."""
    known = {net for nets in table.values() for net in nets}
    lookup = {}
    for name, (drain, gate, source, bulk) in table.items():
        lookup[(drain, gate, source, bulk)] = name

        # a MOS is symmetric, and the extraction writes some fingers with their source first
        lookup.setdefault((source, gate, drain, bulk), name)

    fingers = {name: [] for name in table}
    for instance, nets in found:
        bases = tuple(base(net) for net in nets)
        if len(set(bases)) == 1:
            continue
        unknown = [net for net in bases if net not in known]
        if unknown:
            raise HeadroomError(f"{instance}: net {unknown[0]} is not a net of the stage")
        if bases not in lookup:
            raise HeadroomError(f"{instance}: nets {' '.join(bases)} are no device of the stage")
        fingers[lookup[bases]].append(instance)
    missing = [name for name, listed in fingers.items() if not listed]
    if missing:
        raise HeadroomError(f"the netlist has no instance of {', '.join(missing)}")
    return fingers


def header(process, res, cap, vdd, temp, **params):
    """A corner header of the kind that signoff supplies, for runs outside signoff."""
    lines = [f".lib cornerMOShv.lib mos_{process}", f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}",
             f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def deck(folder, netlist, corner, stage, fingers):
    """Write the headroom deck and the benches' includes into folder; returns the deck and its measured fingers."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stage.inc", "sensor.inc"):
        shutil.copy(BENCHES / name, folder / name)
    (folder / "sizing.inc").write_text(xschem.parameters(stage))

    measured = [(instance, device) for device in MEASURED for instance in fingers[device]]
    probes = []
    for index, (instance, _) in enumerate(measured):
        probes += [f"let vds_{index} = @n.xdut.{instance}.nsg13_hv_pmos[vds]",
                   f"let vdss_{index} = @n.xdut.{instance}.nsg13_hv_pmos[vdss]",
                   f"print vds_{index} vdss_{index}"]

    # the corner comes last, so that its parameters win over the defaults of the includes
    lines = ["alpf headroom of the pair and the current sources", f'.include "{pathlib.Path(netlist).resolve()}"',
             ".include stage.inc", ".include sensor.inc", f'.include "{pathlib.Path(corner).resolve()}"', "",
             "* the extracted stage met a singular matrix at ss_cold on a node inside Rs, whose side of the",
             "* stage floats while the tail cascode is off, so the solver starts the tail near its level",
             ".nodeset v(xdut.tail)={vdd-1.5}", "",
             ".control", "set num_threads=1", "set numdgt=10", "op", *probes, ".endc", ".end"]
    path = folder / "headroom.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, measured


def reading(values, measured, name):
    """Each measured finger's (VSD, VDSAT) from a run's printed values."""
    found = {}
    for index, (instance, device) in enumerate(measured):
        pair = (values.get(f"vds_{index}"), values.get(f"vdss_{index}"))
        if None in pair or not all(map(math.isfinite, pair)):
            raise HeadroomError(f"{name}: no VDS and VDSAT of {instance} ({device})")
        found[instance] = pair
    return found


def figures(found, fingers):
    """The five figures: each the least over the fingers of its devices."""
    result = {}
    for name, listed, headroom in FIGURES:
        result[name] = min(found[instance][0] - headroom * found[instance][1]
                           for device in listed for instance in fingers[device])
    return result


def run(path, measured, fingers):
    """Run a written deck and return its figures."""
    values = ngspice.parse(ngspice.execute(path), path.name)
    return figures(reading(values, measured, path.name), fingers)


def measure(netlist, corner, folder, stage):
    """Figures of a netlist at the corner of a header file, run in folder."""
    fingers = classify(instances(pathlib.Path(netlist).read_text()), devices(stage))
    return run(*deck(folder, netlist, corner, stage, fingers), fingers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m binsize.headroom",
                                     description="VSD less VDSAT of the alpf stage's pair and current sources")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist with the .subckt alpf; default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd of the corner; default: $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder; default: $SIGNOFF_DIR")
    parser.add_argument("--sizing", default="blocks/alpf/sizing.toml")
    options = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(options, name):
            raise SystemExit(f"binsize.headroom: no {name}; give --{name} or set SIGNOFF_{name.upper()}")
    try:
        found = measure(options.netlist, options.header, options.dir, sizing.load(options.sizing))
    except (HeadroomError, ngspice.SimulationError, sizing.SizingError) as error:
        raise SystemExit(f"binsize.headroom: {error}") from None
    except OSError as error:
        raise SystemExit(f"binsize.headroom: {error.filename}: {error.strerror}") from None
    for name, value in found.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
