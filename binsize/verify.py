"""Prediction check of the alpf stage: the model against ngspice on netlists written from sizing files."""

import argparse
import math
import pathlib
import re
import shlex
import shutil
import subprocess

from . import files, ngspice, sizing, xschem
from .stages import alpf

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "alpf" / "benches"
LIMIT = 0.10
DEFAULT_SIZINGS = ("blocks/alpf/sizing.toml", "tests/cases/first_cut.toml",
                   "tests/cases/sizing_follower_half_area.toml", "tests/cases/sizing_follower_small.toml",
                   "tests/cases/sizing_tail_up_half.toml", "tests/cases/sizing_rs_low.toml",
                   "tests/cases/sizing_noisy_sources.toml", "tests/cases/sizing_mirror_sources.toml")
BRANCH_CORNERS = ("tt", "ss_hot_rc_low", "ff_cold_rc_high")
HOT = "ss_hot_rc_low"
SIGNAL_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6")
BRANCHES = {"MR": "mr_id", "M3": "m3_id", "M4": "m4_id", "M7": "m7_id"}

# ngspice's output density of each device, and the contributor of the model that it belongs to
CONTRIBUTOR = {"xm1": "followers", "xm2": "followers", "xm3": "follower_sources", "xm3c": "follower_sources",
               "xm4": "follower_sources", "xm4c": "follower_sources", "xm5": "pair", "xm6": "pair",
               "xr1": "degeneration", "xr2": "degeneration", "xr3": "load", "xr4": "load",
               "rbp": "sensor_resistors", "rbn": "sensor_resistors", "xmr": "reference", "xmrc": "reference",
               "xr5": "reference", "xm7": "reference", "xm8": "reference", "xc1": "load"}
SOURCE_RESISTORS = {"xrs3": "follower_sources", "xrs4": "follower_sources", "xrsr": "reference", "xrs7": "reference"}
DEVICE_DENSITY = re.compile(r"^onoise_(?:n\.xdut\.(\w+)\.(?:nsg13_hv_pmos|nr1)|(rb[pn])|r\.xdut\.(\w+)\.r1)\s*=\s*"
                            rf"({ngspice.NUMBER})\s*$")


class VerifyError(RuntimeError):
    pass


def judge(model, simulated, limit=LIMIT):
    """Relative difference of the model from ngspice, and whether it is within the limit."""
    if not (math.isfinite(model) and math.isfinite(simulated)) or simulated == 0:
        raise VerifyError(f"no comparison of {model!r} with {simulated!r}")
    difference = model / simulated - 1

    # a difference of exactly the limit is within it on either side, whatever the rounding
    return difference, abs(difference) <= limit * (1 + 1e-9)


def moved(text, process, res, cap, vdd, temp):
    """A bench deck moved from tt to other libraries, supply and temperature."""
    swaps = {".lib cornerMOShv.lib mos_tt": f".lib cornerMOShv.lib mos_{process}",
             ".lib cornerRES.lib res_typ": f".lib cornerRES.lib res_{res}",
             ".lib cornerCAP.lib cap_typ": f".lib cornerCAP.lib cap_{cap}",
             ".param vdd=3.3": f".param vdd={vdd:g}\n.temp {temp:g}"}
    for old, new in swaps.items():
        if text.count(old) != 1:
            raise VerifyError(f"the bench does not hold '{old}' once")
        text = text.replace(old, new)
    return text


def at_corner(text, corner):
    """A bench deck moved from tt to a corner of the specification."""
    return moved(text, corner_process(corner), corner.res, corner.cap, corner.vdd, corner.temp)


def corner_process(corner):
    return next(process for (process, _), table in alpf.TABLES.items() if table == corner.table)


def place_bench(run, bench, netlist, include, text):
    """A bench deck written into the run folder run, beside a copy of the netlist and the includes."""
    deck_folder = run / "blocks" / "alpf" / "benches"
    if run.exists():
        shutil.rmtree(run)
    deck_folder.mkdir(parents=True)
    for path in BENCHES.glob("*.inc"):
        shutil.copy(path, deck_folder)
    shutil.copy(include, deck_folder / "sizing.inc")
    stage = run / "build" / "netlist"
    stage.mkdir(parents=True)
    shutil.copy(netlist, stage / "alpf.spice")
    deck = deck_folder / f"{bench}.sp"
    deck.write_text(text)
    return deck


def run_bench(folder, bench, netlist, include, corner, figures):
    """One bench at one corner in its own folder."""
    text = at_corner((BENCHES / f"{bench}.sp").read_text(), corner)
    deck = place_bench(folder / f"{bench}_{corner.name}", bench, netlist, include, text)
    return deck, ngspice.run(deck, figures)


def contributions(deck):
    """Input-referred density of every device at 1 kHz (V/rtHz), from the printed spectrum."""
    text = (deck.parent / f"{deck.stem}.out").read_text()
    values = ngspice.parse(text, deck.name)
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    found = {}
    for line in text.splitlines():
        match = DEVICE_DENSITY.match(line.strip())
        if match:
            name = next(group for group in match.groups()[:3] if group)
            if name not in CONTRIBUTOR | SOURCE_RESISTORS:
                raise VerifyError(f"{deck.name}: a density of {name}, which belongs to no contributor")
            found[name] = float(match[4]) / gain
    missing = sorted(set(CONTRIBUTOR) - set(found))
    if missing:
        raise VerifyError(f"{deck.name}: no density of {', '.join(missing)}")
    return found


def simulate(stage_path, folder, corners):
    """ngspice figures of one sizing: benches at tt, branch currents at three corners, noise hot."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist, include = folder / "alpf.spice", folder / "sizing.inc"
    xschem.write(stage_path, folder / "alpf.sch", netlist, include)
    found = {}
    for name in BRANCH_CORNERS:
        corner = corners[name]
        found[name] = run_bench(folder, "devices", netlist, include, corner,
                                [f"{device.lower()}_gm" for device in SIGNAL_DEVICES] + list(BRANCHES.values()) + ["idd"])[1]
    tt = corners["tt"]
    found["tt"] |= run_bench(folder, "ac", netlist, include, tt, ["gain_1k_db"])[1]
    found["tt"] |= run_bench(folder, "noise", netlist, include, tt, ["vn_uvrms", "vn_1k_nv"])[1]
    deck, _ = run_bench(folder, "noise_split", netlist, include, tt, ["inoise_spectrum", "onoise_spectrum"])
    found["split"] = contributions(deck)
    found[HOT] |= run_bench(folder, "noise", netlist, include, corners[HOT], ["vn_uvrms"])[1]
    return found


def compare(stage_path, folder, corners):
    """Rows of (figure, corner, model, ngspice, difference, within the limit, gating)."""
    stage = sizing.load(stage_path)
    simulated = simulate(stage_path, folder, corners)
    predictions = {name: alpf.evaluate(stage, corners[name]) for name in BRANCH_CORNERS}
    rows = []

    def add(figure, corner, model, measured, gating=True):
        difference, within = judge(model, measured)
        rows.append((figure, corner, model, measured, difference, within, gating))

    tt = predictions["tt"]
    for device in SIGNAL_DEVICES:
        add(f"gm {device} (uS)", "tt", tt.devices[device]["gm"] * 1e6, simulated["tt"][f"{device.lower()}_gm"] * 1e6)
    add("gain at 1 kHz (V/V)", "tt", tt.gain, 10 ** (simulated["tt"]["gain_1k_db"] / 20))
    add("integrated noise (uVrms)", "tt", tt.noise_uvrms, simulated["tt"]["vn_uvrms"])
    for name in BRANCH_CORNERS:
        prediction = predictions[name]
        currents = {"MR": stage["bias"]["ibias_ua"], "M3": stage["bias"]["follower_ua"],
                    "M4": stage["bias"]["follower_ua"], "M7": stage["bias"]["tail_ua"]}
        for device, figure in BRANCHES.items():
            add(f"current {device} (uA)", name, currents[device], simulated[name][figure] * 1e6)
        add("supply current (uA)", name, prediction.idd_a * 1e6, simulated[name]["idd"] * 1e6)
    add("integrated noise (uVrms)", HOT, predictions[HOT].noise_uvrms if HOT in predictions
        else alpf.evaluate(stage, corners[HOT]).noise_uvrms, simulated[HOT]["vn_uvrms"], gating=False)

    # contributors at 1 kHz, model beside ngspice's per-device densities
    split = {}
    for device, density in simulated["split"].items():
        contributor = (CONTRIBUTOR | SOURCE_RESISTORS)[device]
        split[contributor] = split.get(contributor, 0.0) + density ** 2
    contributors = [(name, tt.density_1khz.get(name, 0.0), split.get(name, 0.0)) for name in tt.density_1khz]
    return rows, contributors, (tt.noise_uvrms, simulated["tt"]["vn_uvrms"])


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (done.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def report(results, command):
    lines = ["# alpf prediction check", "",
             f"Generated by `{command}` at commit {commit()}; do not edit. The model (`binsize.stages.alpf` on the "
             "gm/ID tables) is compared with ngspice on the netlist that xschem writes from each sizing. "
             f"A figure fails where the two differ by more than {LIMIT:.0%}, except the noise at {HOT}, which is "
             "reported and listed without failing.", ""]
    for path, (rows, contributors, _) in results.items():
        lines += [f"## {path}", "", "| Figure | Corner | Model | ngspice | Difference | Verdict |", "|---|---|---|---|---|---|"]
        for figure, corner, model, measured, difference, within, gating in rows:
            verdict = "within" if within else ("fails" if gating else "miss, listed")
            lines.append(f"| {figure} | {corner} | {model:.4g} | {measured:.4g} | {difference:+.1%} | {verdict} |")
        total_model = sum(model for _, model, _ in contributors)
        total_spice = sum(spice for _, _, spice in contributors)
        lines += ["", "Noise density at 1 kHz and tt, referred to the sensor source, by contributor. ngspice's "
                  "figures are its per-device contributions, which add in power to its total.", "",
                  "| Contributor | Model (nV/rtHz) | Model share | ngspice (nV/rtHz) | ngspice share |", "|---|---|---|---|---|"]
        for name, model, spice in contributors:
            lines.append(f"| {name.replace('_', ' ')} | {math.sqrt(model) * 1e9:.2f} | {model / total_model:.1%} | "
                         f"{math.sqrt(spice) * 1e9:.2f} | {spice / total_spice:.1%} |")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize verify",
                                     description="the stage model against ngspice on sizing files")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizings", nargs="*", default=list(DEFAULT_SIZINGS))
    parser.add_argument("--runs", default="build/verify", help="folder of the run folders")
    parser.add_argument("--report", help="markdown report to write, e.g. reports/alpf/prediction.md")
    options = parser.parse_args(argv)
    command = "binsize verify " + " ".join(shlex.quote(word) for word in argv)
    try:
        if options.report:
            files.writable(options.report)
    except files.OutputError as error:
        raise SystemExit(f"binsize verify: --report {error}") from None
    corners = alpf.corners()
    results, failed = {}, []
    try:
        for path in options.sizings:
            folder = pathlib.Path(options.runs) / pathlib.Path(path).stem
            rows, contributors, totals = compare(path, folder, corners)
            results[path] = (rows, contributors, totals)
            for figure, corner, model, measured, difference, within, gating in rows:
                mark = "ok" if within else ("FAIL" if gating else "miss")
                print(f"{mark:4} {path}: {figure} at {corner}: model {model:.4g}, ngspice {measured:.4g} ({difference:+.1%})")
                if gating and not within:
                    failed.append(f"{path}: {figure} at {corner}")
    except (sizing.SizingError, xschem.XschemError, ngspice.SimulationError, alpf.ModelError,
            alpf.lookup.RangeError, alpf.lookup.TableError, VerifyError) as error:
        raise SystemExit(f"binsize verify: {error}") from None
    if options.report:
        with files.replacing(options.report) as stream:
            stream.write(report(results, command).encode())
    if failed:
        raise SystemExit(f"binsize verify: {len(failed)} figures differ by more than {LIMIT:.0%}: " + "; ".join(failed))
