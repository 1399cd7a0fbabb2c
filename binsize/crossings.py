"""Crossings study of the alpf stage: its benches at every crossing of the specification's ranges."""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import shlex
import tomllib

from . import cli, files, headroom, ngspice, size, verify, xschem
from .stages import alpf

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("bcs", "wcs")
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)
BIASES = (0.8, 1.2)

SPECIFICATION_ROWS = ("gain_min", "gain_max", "idd", "noise")
BIAS_ROWS = ("gain_min", "gain_max", "headroom")
BENCHES = ("op", "headroom", "ac", "noise")
FIGURES = {"op": ["idd_ua", "ibias_v"], "ac": ["gain_min_db", "gain_max_db"], "noise": ["vn_uvrms"]}


class CrossingsError(ValueError):
    pass


def rows(path=alpf.LIMITS):
    """Rows that the study judges: bench, figure, bound, min or max, and the one supply it is judged at.

    The specification's rows come from its limits file, and the headroom row is the sizer's.
    """
    try:
        spec = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text())["spec"]}
        found = {}
        for name in SPECIFICATION_ROWS:
            row = spec[name]
            bench, figure = row["figure"].split(".")
            kind = "min" if "min" in row else "max"
            found[name] = (bench, figure, float(row[kind]), kind, row.get("at", {}).get("vdd"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingsError(f"{path}: no usable specification rows ({type(error).__name__}: {error})") from None
    found["headroom"] = ("headroom", "headroom_v", size.HEADROOM_V, "min", None)
    return {name: found[name] for name in ("gain_min", "gain_max", "idd", "headroom", "noise")}


ROWS = rows()


def name_of(process, passives, temperature, vdd, ibias=1.0):
    name = f"{process}_{passives}_{temperature:+d}c_{vdd:.1f}v"
    return name if ibias == 1.0 else f"{name}_{ibias:.1f}ua"


def points():
    """The 90 crossings: MOS corner, passives, temperature and supply."""
    return [dict(process=process, passives=passives, temperature=temperature, vdd=vdd, ibias=1.0,
                 name=name_of(process, passives, temperature, vdd))
            for process, passives, temperature, vdd in itertools.product(PROCESSES, PASSIVES, TEMPERATURES, SUPPLIES)]


def deck_at(text, point):
    """A bench deck moved from tt to a crossing, with the bias current of the point."""
    text = verify.moved(text, point["process"], point["passives"], point["passives"], point["vdd"], point["temperature"])
    if point["ibias"] != 1.0:
        text = text.replace(".control", f".param ibias_dc={point['ibias']:g}u\n.control", 1)
    return text


def corner(point):
    """The headroom bench's corner header of a crossing, with the bias current of the point."""
    bias = {"ibias_dc": f"{point['ibias']:g}u"} if point["ibias"] != 1.0 else {}
    return headroom.header(point["process"], point["passives"], point["passives"], point["vdd"], point["temperature"],
                           **bias)


def simulate(point, benches, netlist, include, folder, stage=None):
    """Figures of one point, or the first error of its runs under 'error'."""
    found = {}
    try:
        for bench in benches:
            run = folder / point["name"] / bench
            if bench == "headroom":
                run.mkdir(parents=True, exist_ok=True)
                (run / "corner.inc").write_text(corner(point))
                found.update(headroom.measure(netlist, run / "corner.inc", run, stage))
                continue
            text = deck_at((verify.BENCHES / f"{bench}.sp").read_text(), point)
            deck = verify.place_bench(run, bench, netlist, include, text)
            values = ngspice.run(deck, FIGURES[bench])
            found.update({name: values[name] for name in FIGURES[bench]})
    except (ngspice.SimulationError, verify.VerifyError, headroom.HeadroomError) as error:
        return {"error": str(error)}
    return checked(point, found)


def checked(point, found):
    """The op figures with the least headroom added, or an error where ibias sits outside the supply."""
    if "ibias_v" in found and not 0.0 <= found["ibias_v"] <= point["vdd"]:
        return {"error": f"false operating point, v(ibias) = {found['ibias_v']:.4g} V"}
    if "pair_headroom_v" in found:
        found["headroom_v"] = min(found["pair_headroom_v"], found["tail_headroom_v"], found["follower_source_headroom_v"])
    return found


def judge(point, figures, only=None):
    """Per row: (figure, margin) where the point's benches measure it; a failed run fails every row."""
    verdicts = {}
    for row, (bench, figure, bound, kind, vdd) in ROWS.items():
        if (only and row not in only) or (vdd is not None and point["vdd"] != vdd):
            continue
        if "error" in figures:
            verdicts[row] = (None, None)
        elif figure in figures:
            value = figures[figure]
            verdicts[row] = (value, value - bound if kind == "min" else bound - value)
    return verdicts


def failing(verdicts):
    return [row for row, (_, margin) in verdicts.items() if margin is None or margin < 0]


def worst(results, row):
    """The point with the least margin on a row, a failed run first, whatever the order of the points."""
    judged = [(name, verdicts[row]) for name, verdicts in results.items() if row in verdicts]
    if not judged:
        return None
    return min(judged, key=lambda item: (item[1][1] is not None, item[1][1] if item[1][1] is not None else 0.0, item[0]))


def run(netlist, include, folder, jobs, stage, with_bias=True):
    base = points()
    results, figures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {point["name"]: pool.submit(simulate, point, BENCHES, netlist, include, folder, stage)
                   for point in base}
        for point in base:
            figures[point["name"]] = futures[point["name"]].result()
            results[point["name"]] = judge(point, figures[point["name"]])

        # the bias current at tt and at the worst points of the gain and headroom rows
        extra = []
        if with_bias:
            chosen = {worst(results, row)[0] for row in BIAS_ROWS}
            starts = [dict(process="tt", passives="typ", temperature=27, vdd=3.3)]
            starts += [dict((key, point[key]) for key in ("process", "passives", "temperature", "vdd"))
                       for point in base if point["name"] in chosen]
            for start, ibias in itertools.product(starts, BIASES):
                point = dict(start, ibias=ibias, name=name_of(start["process"], start["passives"], start["temperature"],
                                                              start["vdd"], ibias))
                extra.append((point, pool.submit(simulate, point, BENCHES, netlist, include, folder, stage)))
        bias = {}
        for point, future in extra:
            bias[point["name"]] = (point, future.result())
    return base, results, figures, bias


def report(base, results, figures, bias, command, commit, sizing):
    lines = ["# alpf crossings", "",
             f"Generated by `{command}` at commit {commit}; do not edit. The op, headroom, ac and noise benches ran "
             f"on the schematic of `{sizing}` at every crossing of MOS corner, passives (RES and CAP together), "
             f"temperature and supply. The supply current is judged at {ROWS['idd'][4]:g} V only. Headroom is the "
             "least VSD less VDSAT of the pair, the tail devices and the follower current sources, against the "
             f"sizer's {size.HEADROOM_V:g} V. A point whose ibias pin settles outside 0 V to its supply has a false "
             "operating point and fails.", "",
             "## Worst point of each row", "", "| Row | Bound | Worst point | Figure | Points that miss |", "|---|---|---|---|---|"]
    for row, (_, figure, bound, kind, _) in ROWS.items():
        found = worst(results, row)
        misses = sum(1 for verdicts in results.values() if row in verdicts and row in failing(verdicts))
        shown = "failed" if found is None or found[1][0] is None else f"{found[1][0]:.4g}"
        lines.append(f"| {row} | {'at least' if kind == 'min' else 'at most'} {bound:g} | {found[0] if found else '-'} | "
                     f"{shown} | {misses} |")
    lines += ["", "## Every point", "", "| Point | Least gain (dB) | Greatest gain (dB) | Supply (uA) | Headroom (V) | "
              "Noise (uVrms) | Misses |", "|---|---|---|---|---|---|---|"]
    for point in base:
        values = figures[point["name"]]
        if "error" in values:
            lines.append(f"| {point['name']} | failed: {values['error'][:80]} | | | | | all |")
            continue
        missed = ", ".join(failing(results[point["name"]])) or "none"
        lines.append(f"| {point['name']} | {values['gain_min_db']:.2f} | {values['gain_max_db']:.2f} | "
                     f"{values['idd_ua']:.2f} | {values['headroom_v']:.3f} | {values['vn_uvrms']:.3f} | {missed} |")
    lines += ["", "## Bias current", "",
              "The specification states its rows at the nominal 1 uA, so these points judge headroom only and report "
              "gain, noise and current. They run at tt and at the worst points of the least gain, the greatest gain "
              "and the headroom above.", "",
              "| Point | Least gain (dB) | Greatest gain (dB) | Supply (uA) | Headroom (V) | Noise (uVrms) | Misses |",
              "|---|---|---|---|---|---|---|"]
    for name, (point, values) in bias.items():
        if "error" in values:
            lines.append(f"| {name} | failed: {values['error'][:80]} | | | | | headroom |")
            continue
        missed = ", ".join(failing(judge(point, values, only=("headroom",)))) or "none"
        lines.append(f"| {name} | {values['gain_min_db']:.2f} | {values['gain_max_db']:.2f} | {values['idd_ua']:.2f} | "
                     f"{values['headroom_v']:.3f} | {values['vn_uvrms']:.3f} | {missed} |")
    return "\n".join(lines) + "\n"


def unrun(figures, bias):
    """Points that gave no figures, each with the first error of its runs, the crossings first."""
    found = [(name, values["error"]) for name, values in figures.items() if "error" in values]
    found += [(name, values["error"]) for name, (_, values) in bias.items() if "error" in values]
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize crossings", description="the stage's benches at every crossing")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizing", nargs="?", default="blocks/alpf/sizing.toml")
    parser.add_argument("-j", "--jobs", type=cli.job_count, default=os.cpu_count() or 1)
    parser.add_argument("--runs", default="build/crossings", help="folder of the run folders")
    parser.add_argument("--report", default="reports/alpf/crossings.md")
    options = parser.parse_args(argv)
    command = "binsize crossings " + " ".join(shlex.quote(word) for word in argv)
    folder = pathlib.Path(options.runs).resolve()
    try:
        files.writable(options.report)
    except files.OutputError as error:
        raise SystemExit(f"binsize crossings: --report {error}") from None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        stage = xschem.write(options.sizing, folder / "alpf.sch", folder / "alpf.spice", folder / "sizing.inc")
    except (OSError, xschem.XschemError, verify.sizing.SizingError) as error:
        raise SystemExit(f"binsize crossings: {error}") from None
    base, results, figures, bias = run(folder / "alpf.spice", folder / "sizing.inc", folder, options.jobs, stage)
    with files.replacing(options.report) as stream:
        stream.write(report(base, results, figures, bias, command, verify.commit(), options.sizing).encode())
    failed = [name for name, verdicts in results.items() if failing(verdicts)]
    for name in failed:
        print(f"{name}: misses {', '.join(failing(results[name]))}")
    starved = [name for name, (point, values) in bias.items() if failing(judge(point, values, only=("headroom",)))]
    for name in starved:
        print(f"{name}: misses headroom")
    print(f"{options.report}: {len(base)} points, {len(failed)} miss a row; {len(bias)} bias points, "
          f"{len(starved)} short of headroom")

    # a missed row is a finding of the study; a point without figures is a study that did not run
    broken = unrun(figures, bias)
    if broken:
        for name, error in broken:
            print(f"{name}: no figures: {error}")
        raise SystemExit(f"binsize crossings: {len(broken)} of {len(base) + len(bias)} points gave no figures: "
                         + ", ".join(name for name, _ in broken))
