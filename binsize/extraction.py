"""The stage's figures on its schematic and after extraction side by side, with the wiring capacitance of its inputs."""

import argparse
import csv
import json
import math
import pathlib
import re
import tomllib

from . import files, ngspice, sizing, verify, xschem
from .ngspice import NUMBER
from .stages import alpf as model

ROWS = ("gain_min", "gain_max", "noise", "noise_typical", "cin", "thd", "idd", "psrr", "pole_loaded", "pole_unloaded")
CONFIG = pathlib.Path("signoff/alpf.toml")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
CAPACITOR = re.compile(rf"^c\S*\s+(\S+)\s+(\S+)\s+({NUMBER})([a-z]?)\S*\s*$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


def values(path, netlist):
    """Figures of one kind of netlist from a values.csv of signoff, by row and corner."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise ExtractionError(f"{path}: unreadable ({error.strerror or error})") from None
    found = {}
    for number, line in enumerate(lines, start=2):
        if None in line or set(line) != {"row", "where", "value", "unit", "netlist"} or None in line.values():
            raise ExtractionError(f"{path}:{number}: not a line of row, where, value, unit and netlist")
        if line["netlist"] != netlist:
            continue
        try:
            value = float(line["value"])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ExtractionError(f"{path}:{number}: {line['value']!r} is not a number")
        found[(line["row"], line["where"].split()[0])] = (value, line["unit"])
    return found


def limits(config=CONFIG):
    """Bound and unit of every row, from the configuration and the limits file it includes."""
    config = pathlib.Path(config)
    try:
        data = tomllib.loads(config.read_text())
        rows = list(data.get("spec", []))
        if "include" in data:
            rows += tomllib.loads(pathlib.Path(data["include"]).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"{config}: no usable rows ({error})") from None
    found = {}
    for row in rows:
        bound = (f"at least {row['min']:g}" if "min" in row else "") + (", " if "min" in row and "max" in row else "")
        bound += f"at most {row['max']:g}" if "max" in row else ""
        found[row["name"]] = (bound, row.get("unit", ""))
    return found


def net_capacitance(netlist, net):
    """Capacitance (F) of every capacitor of a netlist with a terminal on net or one of its pieces (net__*), by far end.

    A capacitor between two pieces of the net is its own and not counted.
    """
    netlist = pathlib.Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ExtractionError(f"{netlist}: unreadable ({error.strerror or error})") from None

    def base(name):
        return name.split("__")[0].lower()

    found = {}
    for line in text.splitlines():
        if not line[:1].lower() == "c" or line.lower().startswith(("cap_", ".")):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise ExtractionError(f"{netlist}: unparsed capacitor: {line.strip()}")
        first, second = base(match[1]), base(match[2])
        if match[4].lower() not in SUFFIXES:
            raise ExtractionError(f"{netlist}: unknown unit in {line.strip()}")
        value = float(match[3]) * SUFFIXES[match[4].lower()]
        if first == second or net not in (first, second):
            continue
        other = second if first == net else first
        found[other] = found.get(other, 0.0) + value
    return found


def unlaid_cin(sizing_path, folder):
    """The cin bench at tt on the schematic with every MOS at pre_layout=0 (pF).

    The kit's hv MOS model adds an estimate of its layout's overlap and fringe capacitance unless
    pre_layout is 0, as the extracted netlist sets it, so this is the schematic that the extracted
    stage adds its wiring to.
    """
    folder = pathlib.Path(folder)
    netlist, include = folder / "alpf.spice", folder / "sizing.inc"
    xschem.write(sizing_path, folder / "alpf.sch", netlist, include)
    text = netlist.read_text()
    devices = re.findall(r"sg13_hv_pmos [^\n]*", text)
    if not devices:
        raise ExtractionError(f"{netlist}: no sg13_hv_pmos")
    netlist.write_text(re.sub(r"(sg13_hv_pmos [^\n]*)", r"\1 pre_layout=0", text))
    corner = model.corners()["tt"]
    return verify.run_bench(folder, "cin", netlist, include, corner, ["cin_pf"])[1]["cin_pf"]


def wiring_estimate(inputs, follower_gain):
    """The input capacitance (F) that each input's wiring adds under the cin bench's differential drive.

    A capacitor to the follower source moves with the input by the follower's gain, one to the other
    input or its follower source sees twice or 1 + gain times the pin's swing, and one to any other
    net is taken as to ground.
    """
    found = {}
    for net, far in inputs.items():
        other = "inn" if net == "inp" else "inp"
        source, other_source = ("fp", "fn") if net == "inp" else ("fn", "fp")
        total = 0.0
        for name, value in far.items():
            moved = {source: follower_gain, other: -1.0, other_source: -follower_gain}.get(name, 0.0)
            total += value * (1 - moved)
        found[net] = total
    return found


def figures(path, names=("alpf.area_um2", "alpf.wiring_fF")):
    """Named figures of a signoff report.json."""
    path = pathlib.Path(path)
    try:
        found = json.loads(path.read_text())["figures"]
        return {name: float(found[name]) for name in names}
    except OSError as error:
        raise ExtractionError(f"{path}: unreadable ({error.strerror or error})") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ExtractionError(f"{path}: no figure {error} in a signoff report") from None


def report(schematic, extracted, bounds, corners, run, inputs, areas, cin=None, totals=None, rows=ROWS):
    """The markdown report: every row at every corner on both netlists, the input nets' capacitance and the area split."""
    lines = ["# alpf after extraction", "", run, ""]
    if totals:
        lines += [f"The layout's area is {totals['alpf.area_um2']:.0f} um2 (signoff's alpf.area_um2, the bounding box) "
                  f"and its extracted wiring capacitance {totals['alpf.wiring_fF']:.0f} fF (alpf.wiring_fF).", ""]
    lines += ["| Row | Bound | Corner | Schematic | Extracted | Extracted less schematic |", "|---|---|---|---|---|---|"]
    for row in rows:
        bound, unit = bounds.get(row, ("", ""))
        if not any((row, corner) in extracted or (row, corner) in schematic for corner in corners):
            raise ExtractionError(f"{row}: no figure at any corner")
        for corner in corners:
            if (row, corner) not in extracted and (row, corner) not in schematic:
                continue
            if (row, corner) not in extracted or (row, corner) not in schematic:
                missing = "extracted" if (row, corner) not in extracted else "schematic"
                raise ExtractionError(f"{row} at {corner}: no {missing} figure")
            before, after = schematic[(row, corner)][0], extracted[(row, corner)][0]
            lines.append(f"| {row} | {bound} {unit} | {corner} | {before:.5g} | {after:.5g} | {after - before:+.4g} |")
    lines += ["", "Capacitance of the extracted input nets (every capacitor with a terminal on a piece of the net, "
              "by the net at its other end, fF):", "", "| Input | Far net | Capacitance (fF) |", "|---|---|---|"]
    for net, found in inputs.items():
        for other, value in sorted(found.items(), key=lambda item: -item[1]):
            lines.append(f"| {net} | {other} | {value * 1e15:.3f} |")
        lines.append(f"| {net} | all | {sum(found.values()) * 1e15:.3f} |")
    if cin:
        unlaid, follower_gain = cin
        estimate = wiring_estimate(inputs, follower_gain)
        worst = max(estimate.values())
        measured = extracted[("cin", "tt")][0] * 1e-12 - unlaid * 1e-12
        lines += ["", f"At tt the cin bench gives {schematic[('cin', 'tt')][0]:.4g} pF on the schematic, "
                  f"{unlaid:.4g} pF on the schematic with every MOS at pre_layout=0 (the kit's model then leaves out "
                  f"its estimate of the layout's overlap and fringe capacitance, as in the extracted netlist) and "
                  f"{extracted[('cin', 'tt')][0]:.4g} pF after extraction. The extracted stage adds "
                  f"{measured * 1e15:.2f} fF to the schematic at pre_layout=0. Estimated from the capacitors above, "
                  f"each to ground but the follower source's, which moves with the pin by the follower's gain of "
                  f"{follower_gain:.4f} (the model at tt), and the other input's, which moves against it, the wiring "
                  f"adds " + " and ".join(f"{value * 1e15:.2f} fF at {net}" for net, value in estimate.items())
                  + f"; the bench reports the larger input, so {worst * 1e15:.2f} fF, "
                  f"{measured / worst:.3f} times the measured change."]
    lines += ["", "Area by group: the box of each group of the layout against the drawn area of its devices "
              "(gates W L, resistor bodies, the capacitor); routing is what the groups' boxes leave of the stage's "
              "box.", "", "| Group | Box (um2) | Devices (um2) | Box over devices |", "|---|---|---|---|"]
    for name, found in areas.items():
        ratio = f"{found['box_um2'] / found['device_um2']:.2f}" if found["device_um2"] else ""
        lines.append(f"| {name} | {found['box_um2']:.0f} | {found['device_um2']:.0f} | {ratio} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m binsize.extraction",
                                     description="the stage's figures on its schematic and after extraction side by side")
    parser.add_argument("--extracted", required=True, help="values.csv of a signoff run with the layout")
    parser.add_argument("--schematic", required=True, action="append", help="values.csv of schematic runs")
    parser.add_argument("--netlist", required=True, help="an extracted netlist of that run (cells.spice)")
    parser.add_argument("--figures", required=True, help="report.json of that run")
    parser.add_argument("--sizing", default="blocks/alpf/sizing.toml")
    parser.add_argument("--run", required=True, help="the sentence that names the runs")
    parser.add_argument("--out", default="reports/alpf/extraction.md")
    parser.add_argument("--runs", default="build/extraction", help="folder of the cin run at pre_layout=0")
    options = parser.parse_args(argv)
    from .layout import alpf as layout

    try:
        files.writable(options.out)
        extracted = values(options.extracted, "layout")
        schematic = {}
        for path in options.schematic:
            schematic.update(values(path, "schematic"))
        inputs = {net: net_capacitance(options.netlist, net) for net in ("inp", "inn")}
        for net, found in inputs.items():
            if not found:
                raise ExtractionError(f"{options.netlist}: no capacitor on {net}")
        stage = sizing.load(options.sizing)
        areas = layout.areas(layout.draw(stage), stage)
        prediction = model.evaluate(stage, "tt")
        m1 = prediction.devices["M1"]
        follower_gain = 1 - (prediction.cin_f - m1["cgd"]) / (m1["cgs"] + m1["cgb"])
        unlaid = unlaid_cin(options.sizing, pathlib.Path(options.runs))
        text = report(schematic, extracted, limits(), list(model.corners()), options.run, inputs, areas,
                      (unlaid, follower_gain), figures(options.figures))
    except (ExtractionError, files.OutputError, sizing.SizingError, ngspice.SimulationError, verify.VerifyError,
            xschem.XschemError, ValueError) as error:
        raise SystemExit(f"binsize.extraction: {error}") from None
    with files.replacing(options.out) as stream:
        stream.write(text.encode())
    print(options.out)


if __name__ == "__main__":
    main()
