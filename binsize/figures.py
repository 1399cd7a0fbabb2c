"""Datasheet plots of the hv devices from the gm/ID tables."""

import math
import pathlib
import shlex

import numpy as np

from . import files, lookup

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNER = "tt"
VSB = 0.0
VDS = 1.65
LENGTHS = (1.0, 2.0, 5.0, 20.0)
POINTS = 60
MARGIN = 0.02
DPI = 100
BOLTZMANN = 1.380649e-23

PLOTS = ("gm_id", "gain", "ft", "noise")


class FigureError(RuntimeError):
    pass


def lengths(table):
    """The device's shortest L followed by the fixed lengths, all on the table's L axis."""
    shortest = float(table.axes["l"][0])
    return [shortest] + [value for value in LENGTHS if table.axes["l"][0] < value <= table.axes["l"][-1]]


def sweep(table, length):
    low, high = table.gm_id_range(length, VSB, VDS)
    ratios = np.linspace(low * (1 + MARGIN), high * (1 - MARGIN), POINTS)
    rows = [table.by_gm_id(float(ratio), length, VDS, VSB) for ratio in ratios]
    curves = {name: np.array([row[name] for row in rows]) for name in ("gm_id", "id", "gm", "gds", "cgg",
                                                                       "thermal", "flicker")}

    kelvin = table.temperature + 273.15
    curves["gain"] = curves["gm"] / curves["gds"]
    curves["ft"] = curves["gm"] / (2 * math.pi * curves["cgg"])
    curves["gamma"] = curves["thermal"] / (4 * BOLTZMANN * kelvin * curves["gm"])
    # per-um flicker over per-um gm squared is the input-referred density times W
    curves["flicker_input"] = curves["flicker"] / curves["gm"] ** 2
    return curves


def draw(name, curves, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(5.6, 6.4 if name == "noise" else 4.2), dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    if name == "noise":
        upper, lower = figure.subplots(2, 1, sharex=True)
        axes = [upper, lower]
    else:
        axes = [figure.subplots()]

    for length, curve in curves.items():
        label = f"L = {length:.3g} µm"
        if name == "gm_id":
            axes[0].semilogx(curve["id"], curve["gm_id"], label=label)
        elif name == "gain":
            axes[0].semilogy(curve["gm_id"], curve["gain"], label=label)
        elif name == "ft":
            axes[0].semilogy(curve["gm_id"], curve["ft"], label=label)
        else:
            axes[0].plot(curve["gm_id"], curve["gamma"], label=label)
            axes[1].semilogy(curve["gm_id"], curve["flicker_input"], label=label)

    if name == "gm_id":
        axes[0].set_xlabel("ID/W (A/µm)")
        axes[0].set_ylabel("gm/ID (S/A)")
    elif name == "gain":
        axes[0].set_ylabel("gm/gds")
    elif name == "ft":
        axes[0].set_ylabel("fT = gm/(2π Cgg) (Hz)")
    else:
        axes[0].set_ylabel("γ = S_thermal/(4kT gm)")
        axes[1].set_ylabel("S_flicker(1 Hz)/gm² · W (V²·µm/Hz)")
    if name != "gm_id":
        axes[-1].set_xlabel("gm/ID (S/A)")

    for each in axes:
        each.grid(True, which="major", alpha=0.4)
        each.grid(True, which="minor", alpha=0.15)
    axes[0].legend(fontsize="small")
    figure.suptitle(title, fontsize="medium")
    return figure


def save(figure, path, metadata):
    with files.replacing(path) as stream:
        figure.savefig(stream, format="png", dpi=DPI, metadata=metadata)
    return path


def figures(folder, output, command):
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise FigureError("matplotlib is not installed (pip install binsize[plot])") from None

    # every table is read before the first plot is written
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise FigureError(f"{folder}: no such folder of tables")
    try:
        loaded = {device: lookup.Table(folder / f"{device}_{CORNER}.npz", device=device, corner=CORNER)
                  for device in DEVICES}
        swept = {device: {length: sweep(table, length) for length in lengths(table)}
                 for device, table in loaded.items()}
    except (lookup.TableError, lookup.RangeError) as error:
        raise FigureError(str(error)) from None

    output = pathlib.Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for device, table in loaded.items():
        bias = f"{CORNER} {table.temperature:g} °C, VSB = {VSB:g} V, VDS = {VDS:g} V"
        source = table.path.as_posix()
        for name in PLOTS:
            figure = draw(name, swept[device], f"{device}, {bias}")
            metadata = {"Software": command,
                        "Description": f"{device} {name}, {bias}, from {source}"}
            written.append(save(figure, output / f"{device}_{name}.png", metadata))
    return written


def main(argv=None):
    import argparse
    import sys

    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m binsize.figures",
                                     description="datasheet plots of the hv devices from the gm/ID tables")
    parser.add_argument("--tables", default="data/gmid", help="folder of the tables")
    parser.add_argument("--out", default="doc/figures", help="folder of the plots")
    options = parser.parse_args(argv)
    command = " ".join(["python -m binsize.figures"] + [shlex.quote(word) for word in argv])
    try:
        written = figures(options.tables, options.out, command)
    except FigureError as error:
        raise SystemExit(f"binsize.figures: {error}") from None
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
