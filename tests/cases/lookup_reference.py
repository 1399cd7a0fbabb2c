"""Writes lookup_reference.toml from the binsize that is first on the path.

PYTHONPATH=<tree at the commit> python tests/cases/lookup_reference.py <commit>
"""

import json
import math
import pathlib
import sys

from binsize import lookup, sizing
from binsize.stages import alpf

ROOT = pathlib.Path(__file__).resolve().parents[2]
TARGET = ROOT / "tests" / "cases" / "lookup_reference.toml"

TABLES = [("sg13_hv_pmos", "tt"), ("sg13_hv_pmos", "ss_cold"), ("sg13_hv_pmos", "ff_hot"),
          ("sg13_hv_nmos", "tt"), ("sg13_hv_nmos", "ff_cold")]

# strong, moderate and weak inversion; the ends of the range are added at every point
GM_ID = (4.0, 12.0, 22.0)
END = 1e-4

POINT = lookup.QUANTITIES + ("vgs", "gm_id", "flicker_exponent")
CLASSES = ("MR", "MRC", "M3", "M3C", "M7", "M8", "M1", "M5")
FIGURES = ("gain", "pole_hz", "cin_f", "idd_a", "thd_db", "thd_series_db", "follower_factor", "noise_uvrms")
NOISE = ("followers", "pair", "degeneration", "load", "follower_sources", "sensor_resistors", "reference")
NODES = ("pg", "ibias", "fp", "nr", "n3", "n7", "sp", "tail", "outp")
DEVICE = ("gm_id", "gm", "gds", "vsd", "headroom")
STAGE = (FIGURES + tuple(f"noise.{name}" for name in NOISE) + tuple(f"density.{name}" for name in NOISE)
         + tuple(f"nodes.{name}" for name in NODES)
         + tuple(f"{device}.{name}" for device in CLASSES for name in DEVICE))


def positions(table):
    """Points off the nodes, on them, next to the ends of the axes and on their ends."""
    l, vsb, vds = (table.axes[axis] for axis in lookup.AXES)
    return [(1.2, 0.3, 1.4), (2.0, 0.0, 1.2), (0.55, 1.0, 0.15), (l[0], vsb[0], vds[0]), (l[-1], vsb[-1], vds[-1]),
            (l[0], vsb[-1], vds[-1]), (l[-1], vsb[0], vds[0])]


def points():
    for device, corner in TABLES:
        table = lookup.load(device, corner)
        for l, vsb, vds in positions(table):
            l, vsb, vds = float(l), float(vsb), float(vds)
            low, high = table.gm_id_range(l, vsb, vds)
            for gm_id in [value for value in GM_ID if low < value < high] + [low * (1 + END), high * (1 - END)]:
                found = table.by_gm_id(gm_id, l, vds, vsb)
                yield {"device": device, "corner": corner, "at": [l, vsb, vds, gm_id], "range": [low, high],
                       "values": [found[name] for name in POINT]}


def figure(prediction, name):
    group, _, key = name.rpartition(".")
    if group in ("noise", "density", "nodes"):
        return {"noise": prediction.noise, "density": prediction.density_1khz, "nodes": prediction.nodes}[group][key]
    if group:
        return prediction.devices[group][key]
    return getattr(prediction, key)


def stages():
    paths = sorted((ROOT / "tests" / "cases").glob("*.toml"))
    for path in paths:
        try:
            stage = sizing.load(path)
        except sizing.SizingError:
            continue
        for corner in alpf.corners():
            row = {"sizing": str(path.relative_to(ROOT)), "corner": corner}
            try:
                found = alpf.evaluate(stage, corner)
            except (lookup.RangeError, alpf.ModelError) as error:
                yield row | {"error": type(error).__name__}
                continue
            yield row | {"values": [figure(found, name) for name in STAGE]}


def value(item):
    if isinstance(item, (list, tuple)):
        return "[" + ", ".join(value(each) for each in item) + "]"
    if isinstance(item, str):
        return json.dumps(item)
    number = float(item)
    if math.isnan(number):
        return "nan"
    text = f"{number:.12g}"
    return text if any(mark in text for mark in ".ein") else text + ".0"


def main(commit):
    lines = [f"# written by python tests/cases/lookup_reference.py {commit} with binsize at commit {commit} "
             "first on PYTHONPATH", f"commit = {json.dumps(commit)}", f"point = {value(POINT)}",
             f"stage = {value(STAGE)}"]
    for kind, rows in (("points", points()), ("stages", stages())):
        for row in rows:
            lines += ["", f"[[{kind}]]"] + [f"{key} = {value(each)}" for key, each in row.items()]
            print(kind, row.get("sizing", row.get("device")), row["corner"], flush=True)
    TARGET.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
