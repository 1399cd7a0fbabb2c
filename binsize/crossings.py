"""Crossings study of the alpf stage: the op, ac and noise benches at every crossing of the specification's ranges."""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import shlex

from . import files, ngspice, verify

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("bcs", "wcs")
TEMPERATURES = (-40, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)
BIASES = (0.8, 1.2)

# rows that the study judges: figure, bound, and whether the bound is a least or a greatest value
ROWS = {
    "gain_min": ("ac", "gain_min_db", 8.5, "min"),
    "gain_max": ("ac", "gain_max_db", 11.5, "max"),
    "idd": ("op", "idd_ua", 20.0, "max"),
    "headroom": ("op", "headroom_v", 0.1, "min"),
    "noise": ("noise", "vn_uvrms", 6.0, "max"),
}
FIGURES = {"op": ["idd_ua", "pair_headroom_v", "tail_headroom_v", "follower_source_headroom_v"],
           "ac": ["gain_min_db", "gain_max_db"], "noise": ["vn_uvrms"]}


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


def simulate(point, benches, netlist, include, folder):
    """Figures of one point, or the first error of its runs under 'error'."""
    found = {}
    try:
        for bench in benches:
            text = deck_at((verify.BENCHES / f"{bench}.sp").read_text(), point)
            deck = verify.place_bench(folder / point["name"] / bench, bench, netlist, include, text)
            values = ngspice.run(deck, FIGURES[bench])
            found.update({name: values[name] for name in FIGURES[bench]})
    except (ngspice.SimulationError, verify.VerifyError) as error:
        return {"error": str(error)}
    if "pair_headroom_v" in found:
        found["headroom_v"] = min(found["pair_headroom_v"], found["tail_headroom_v"], found["follower_source_headroom_v"])
    return found


def judge(point, figures):
    """Per row: (figure, margin) where the point's benches measure it; a failed run fails every row."""
    verdicts = {}
    for row, (bench, figure, bound, kind) in ROWS.items():
        if row == "idd" and point["vdd"] != 3.3:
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


def run(netlist, include, folder, jobs, with_bias=True):
    base = points()
    results, figures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {point["name"]: pool.submit(simulate, point, ("op", "ac", "noise"), netlist, include, folder)
                   for point in base}
        for point in base:
            figures[point["name"]] = futures[point["name"]].result()
            results[point["name"]] = judge(point, figures[point["name"]])

        # the bias current at tt and at the two points of least gain or headroom margin
        extra = []
        if with_bias:
            ranked = sorted((min((margin for row, (_, margin) in results[point["name"]].items()
                                  if row in ("gain_min", "gain_max", "headroom") and margin is not None),
                                 default=-1e9), point["name"]) for point in base)
            chosen = [name for _, name in ranked[:2]]
            starts = [dict(process="tt", passives="typ", temperature=27, vdd=3.3)]
            starts += [dict((key, point[key]) for key in ("process", "passives", "temperature", "vdd"))
                       for point in base if point["name"] in chosen]
            for start, ibias in itertools.product(starts, BIASES):
                point = dict(start, ibias=ibias, name=name_of(start["process"], start["passives"], start["temperature"],
                                                              start["vdd"], ibias))
                extra.append((point, pool.submit(simulate, point, ("op", "ac", "noise"), netlist, include, folder)))
        bias = {}
        for point, future in extra:
            bias[point["name"]] = (point, future.result())
    return base, results, figures, bias


def report(base, results, figures, bias, command, commit):
    lines = ["# alpf crossings", "",
             f"Generated by `{command}` at commit {commit}; do not edit. The op, ac and noise benches ran on the "
             "schematic of the committed sizing at every crossing of MOS corner, passives (RES and CAP together), "
             "temperature and supply. The supply current is judged at 3.3 V only. Headroom is the least VSD less "
             "VDSAT of the pair, the tail devices and the follower current sources, against the sizer's 0.1 V.", "",
             "## Worst point of each row", "", "| Row | Bound | Worst point | Figure | Points that miss |", "|---|---|---|---|---|"]
    for row, (_, figure, bound, kind) in ROWS.items():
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
              "gain, noise and current.", "",
              "| Point | Least gain (dB) | Greatest gain (dB) | Supply (uA) | Headroom (V) | Noise (uVrms) |",
              "|---|---|---|---|---|---|"]
    for name, (point, values) in bias.items():
        if "error" in values:
            lines.append(f"| {name} | failed: {values['error'][:80]} | | | | |")
            continue
        lines.append(f"| {name} | {values['gain_min_db']:.2f} | {values['gain_max_db']:.2f} | {values['idd_ua']:.2f} | "
                     f"{values['headroom_v']:.3f} | {values['vn_uvrms']:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    from . import xschem

    parser = argparse.ArgumentParser(prog="binsize crossings", description="the stage's benches at every crossing")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizing", nargs="?", default="blocks/alpf/sizing.toml")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--runs", default="build/crossings", help="folder of the run folders")
    parser.add_argument("--report", default="reports/alpf/crossings.md")
    options = parser.parse_args(argv)
    command = "binsize crossings " + " ".join(shlex.quote(word) for word in argv)
    folder = pathlib.Path(options.runs).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        xschem.write(options.sizing, folder / "alpf.sch", folder / "alpf.spice", folder / "sizing.inc")
    except (xschem.XschemError, verify.sizing.SizingError) as error:
        raise SystemExit(f"binsize crossings: {error}") from None
    base, results, figures, bias = run(folder / "alpf.spice", folder / "sizing.inc", folder, options.jobs)
    with files.replacing(options.report) as stream:
        stream.write(report(base, results, figures, bias, command, verify.commit()).encode())
    failed = [name for name, verdicts in results.items() if failing(verdicts)]
    for name in failed:
        print(f"{name}: misses {', '.join(failing(results[name]))}")
    print(f"{options.report}: {len(base)} points, {len(failed)} miss a row")
