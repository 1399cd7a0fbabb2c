"""Coefficients of the wiring estimate (alpf_wiring), fitted on Magic extractions of the generator's layouts."""

import argparse
import concurrent.futures
import copy
import json
import math
import os
import pathlib
import re
import subprocess
import tempfile

import klayout.db as db
import numpy as np
from scipy.optimize import lsq_linear

from .. import size, sizing
from . import DBU, alpf, alpf_wiring, layers, route

ROOT = pathlib.Path(__file__).resolve().parents[2]
SIZING = ROOT / "blocks" / "alpf" / "sizing.toml"
CASES = ROOT / "tests" / "cases"
# sizings that the fit must hold: the committed stage and the first cut, both signed off
REFERENCES = ("committed", "case_first_cut")
KIT = "ihp-sg13g2"

# the commands of the sign-off extraction, on a layout flattened the way sign-off flattens it
MAGIC = """crashbackups stop
drc off
gds read flat.gds
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o flat.spice
quit -noprompt
"""
PIN_PURPOSES = {purpose for _, purpose in layers.PIN.values()}
LABEL_PURPOSES = {purpose for _, purpose in layers.LABEL.values()}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
VALUE = re.compile(r"^([-+0-9.eE]+)([afpn]?)$")

# a route counts as laid where the estimate lays it within these distances (um), and a floorplan as the
# generator's where the boxes agree within the last
MOVED_HEIGHT = 2.0
MOVED_SPAN = 10.0
SAME_BOX = 1.0
# relative error, against at least this share of the net's whole capacitance
FLOOR = 0.05

# the committed sizing with one group scaled: (section, class, key): factor
VARIATIONS = {
    "follower_short": {("mos", "follower", "l_um"): 0.5},
    "follower_long": {("mos", "follower", "l_um"): 2.0},
    "follower_longer": {("mos", "follower", "l_um"): 3.0},
    "follower_fewer": {("mos", "follower", "fingers"): 0.5},
    "follower_narrow": {("mos", "follower", "w_um"): 0.5},
    "follower_more": {("mos", "follower", "fingers"): 2.0},
    "pair_short": {("mos", "pair", "l_um"): 0.5},
    "pair_long": {("mos", "pair", "l_um"): 2.0},
    "pair_fewer": {("mos", "pair", "fingers"): 0.5},
    "pair_narrow": {("mos", "pair", "w_um"): 0.5},
    "mirror_short": {("mos", name, "l_um"): 0.3 for name in ("reference", "follower_source", "tail_source")},
    "mirror_wide": {("mos", name, "w_um"): 2.5 for name in ("reference", "follower_source", "tail_source")},
    "cascode_long": {("mos", name, "l_um"): 2.5 for name in ("reference_cascode", "follower_cascode", "tail_cascode")},
    "cascode_wide": {("mos", name, "w_um"): 3.0 for name in ("reference_cascode", "follower_cascode", "tail_cascode")},
    "load_long": {("rppd", "load", "l_um"): 2.0},
    "degeneration_long": {("rppd", "degeneration", "l_um"): 3.0},
    "capacitor_small": {("cmim", "pole", "w_um"): 0.6, ("cmim", "pole", "l_um"): 0.6},
    "capacitor_large": {("cmim", "pole", "w_um"): 1.4, ("cmim", "pole", "l_um"): 1.4},
}


def on_grid(value):
    return round(round(value / 0.01) * 0.01, 6)


def variation(stage, changes):
    data = copy.deepcopy(stage)
    for (section, name, key), factor in changes.items():
        part = data[section][name]
        if key == "fingers":
            part["fingers"] = max(1, round(part["fingers"] * factor))
            part["fingers"] += part["fingers"] % 2 if name == "pair" else 0
        elif section == "mos" and key == "w_um":
            part["w_um"] = round(on_grid(part["w_um"] / part["fingers"] * factor) * part["fingers"], 6)
        else:
            part[key] = on_grid(part[key] * factor)

    # the generator draws fingers on the 10 nm grid
    for part in data["mos"].values():
        part["w_um"] = round(on_grid(part["w_um"] / part["fingers"]) * part["fingers"], 6)
    return sizing.check(data)


def sampled(generator):
    """A sizing from the sizer's own variables, widths and lengths drawn log-uniform over the ranges it reaches."""
    follower_units = int(generator.integers(4, 15))
    tail_units = int(generator.integers(8, 31))
    unit = size.IBIAS_UA / size.REFERENCE_UNITS * 1e-6

    def density(current, low, high):
        return math.log10(current / math.exp(generator.uniform(math.log(low), math.log(high))))

    values = {
        "follower_units": follower_units, "tail_units": tail_units,
        "follower_l_um": math.exp(generator.uniform(math.log(0.4), math.log(4.0))),
        "follower_density": density(follower_units * unit, 100.0, 800.0),
        "pair_l_um": math.exp(generator.uniform(math.log(0.5), math.log(8.0))),
        "pair_density": density(tail_units * unit / 2, 50.0, 800.0),
        "mirror_l_um": generator.uniform(1.0, 10.0), "mirror_density": density(unit, 1.0, 10.0),
        "cascode_l_um": generator.uniform(0.4, 3.0), "cascode_density": density(unit, 1.0, 10.0),
        "rs_kohm": generator.uniform(5.0, 50.0), "rl_kohm": generator.uniform(50.0, 250.0),
        "cl_pf": generator.uniform(1.0, 8.0), "vin_dc_v": 0.3,
        "mirror_drop_v": generator.choice([0.0, generator.uniform(0.1, 0.45)]),
    }
    return size.stage_of([values[name] for name, *_ in size.VARIABLES], rounded=True)


def sizings(count, seed):
    found = {"committed": sizing.load(SIZING)}
    for path in sorted(CASES.glob("*.toml")):
        try:
            found["case_" + path.stem] = sizing.load(path)
        except sizing.SizingError as error:
            print(f"{path.name}: left out ({error})")
    for name, changes in VARIATIONS.items():
        found["committed_" + name] = variation(found["committed"], changes)
    generator = np.random.default_rng(seed)
    for number in range(count):
        found[f"sampled_{number:03d}"] = sampled(generator)
    return found


# drawing by alpf.draw, with the router's ports and trunks kept

class RecordingRouter(route.Router):
    made = []

    def __init__(self, cell):
        super().__init__(cell)
        self.ports = {}
        self.laid = {}
        RecordingRouter.made.append(self)

    def connect(self, net, ports):
        self.ports[net] = list(ports)
        return super().connect(net, ports)

    def commit(self, net, drops, trunk, trunk_y):
        self.laid[net] = {"y": trunk_y * DBU, "left": trunk.left * DBU, "right": trunk.right * DBU}
        return super().commit(net, drops, trunk, trunk_y)


def drawn(stage):
    router, alpf.Router = alpf.Router, RecordingRouter
    RecordingRouter.made = []
    try:
        layout = alpf.draw(stage)
    finally:
        alpf.Router = router
    # the routers of the floorplans that draw threw away have lost their layouts
    recorder = next(made for made in RecordingRouter.made if not made.cell._destroyed() and made.cell.layout() is layout)
    return layout, recorder


def flattened(layout, recorder):
    """The top cell flat, its nets labelled at their first port, without the pin shapes that Magic reads as metal."""
    top = layout.top_cell()
    named = {text.text_string for index in layout.layer_indexes() for text in top.shapes(index).each(db.Shapes.STexts)}
    for net, ports in recorder.ports.items():
        if net not in named:
            metal, area = ports[0]
            top.shapes(layout.layer(*layers.LABEL[metal])).insert(db.Text(net, area.center().x, area.center().y))
    for index in layout.layer_indexes():
        purpose = layout.get_info(index).datatype
        for cell in [top] + [layout.cell(child) for child in top.called_cells()]:
            if purpose in PIN_PURPOSES:
                cell.shapes(index).clear()
            elif purpose in LABEL_PURPOSES and cell.cell_index() != top.cell_index():
                cell.shapes(index).clear(db.Shapes.STexts)
    top.flatten(True)
    top.name = "flat"
    return layout


def read_extraction(path):
    """Capacitors between named nets (F), by net and far net, of Magic's flat netlist."""
    devices, capacitors = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*.+":
            continue
        parts = line.split()
        if parts[0][0] in "Cc":
            match = VALUE.match(parts[3])
            if not match:
                raise ValueError(f"{path}: unread capacitor {line}")
            capacitors.append((parts[1], parts[2], float(match[1]) * UNITS[match[2]]))
        elif parts[0][0] in "Xx":
            nodes = [part for part in parts[1:] if "=" not in part]
            devices.append((nodes[:-1], nodes[-1]))

    # pg is the gate of the mirror devices, whose drains are the cascodes' labelled sources
    gates = {}
    for nodes, model in devices:
        if model == "sg13_hv_pmos" and nodes[1] != "ibias" and {nodes[0], nodes[2]} & {"nr", "n3", "n4", "n7"}:
            gates[nodes[1]] = gates.get(nodes[1], 0) + 1
    if not gates:
        raise ValueError(f"{path}: no mirror device")
    names = {max(gates, key=gates.get): "pg"}
    table = {}
    for first, second, value in capacitors:
        first, second = names.get(first, first), names.get(second, second)
        if first == second or "#" in first or "#" in second:
            continue
        for one, other in ((first, second), (second, first)):
            table.setdefault(one, {})
            table[one][other] = table[one].get(other, 0.0) + value
    return table


def extract(name, stage, folder):
    """Draw, extract and tabulate one sizing, or take the table that an earlier run left in folder for it."""
    out = folder / f"{name}.json"
    folder.mkdir(parents=True, exist_ok=True)
    if out.is_file():
        kept = json.loads(out.read_text())
        if kept["stage"] == json.loads(json.dumps(stage)):
            return kept
    layout, recorder = drawn(stage)
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "magic", f"{KIT}.magicrc")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = pathlib.Path(scratch)
        flattened(layout, recorder).write(str(scratch / "flat.gds"))
        (scratch / "extract.tcl").write_text(MAGIC)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=scratch,
                              capture_output=True, text=True, timeout=1800)
        if not (scratch / "flat.spice").is_file():
            raise RuntimeError(f"{name}: Magic wrote no netlist (exit {done.returncode}): {done.stderr[-400:]}")
        table = read_extraction(scratch / "flat.spice")
    box = layout.top_cell().dbbox()
    result = {"stage": stage, "table": table, "laid": recorder.laid, "box": [box.width(), box.height()]}
    out.write_text(json.dumps(result))
    return result


def extract_all(found, folder, jobs):
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(extract, name, stage, folder): name for name, stage in found.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except (RuntimeError, ValueError, route.RoutingError, subprocess.TimeoutExpired) as error:
                print(f"{name}: left out ({error})")
    return dict(sorted(results.items()))


# the fit: one least-squares problem over every shape, since several shapes can give the same pair of nets

def moved(result):
    """Routed nets that the router laid away from where the estimate lays them, for lack of room."""
    stage = result["stage"]
    plan = alpf_wiring.floorplan(stage)
    estimated = alpf_wiring.routes(stage, plan)
    found = set()
    for net, laid in result["laid"].items():
        if net in estimated:
            guess = estimated[net]
            if (abs(laid["y"] - guess["y"]) > MOVED_HEIGHT
                    or abs((laid["right"] - laid["left"]) - (guess["right"] - guess["left"])) > MOVED_SPAN):
                found.add(net)
    return found


def same_floorplan(result):
    plan = alpf_wiring.floorplan(result["stage"])
    width = max(box[2] for box in plan.boxes.values()) - min(box[0] for box in plan.boxes.values())
    height = max(box[3] for box in plan.boxes.values())
    return abs(width - result["box"][0]) < SAME_BOX and abs(height - result["box"][1]) < SAME_BOX


def fit(results):
    columns = [(name, term) for name, names, _, _ in alpf_wiring.SHAPES for term in names]
    index = {column: number for number, column in enumerate(columns)}
    pairs = {}
    for name, names, fixed, members in alpf_wiring.SHAPES:
        for net, far, quantities in members:
            pairs.setdefault(tuple(sorted((net, far))), []).append((name, names, fixed, quantities))
    rows, targets, weights, rest, keys = [], [], [], [], []
    for sample, result in results.items():
        if not same_floorplan(result):
            print(f"{sample}: left out of the fit, as the generator chose another floorplan than the estimate")
            continue
        terms = alpf_wiring.terms(result["stage"])
        away = moved(result)
        for (net, far), uses in pairs.items():
            routed = {part for *_, quantities in uses for quantity in quantities if quantity.startswith("route.")
                      for part in quantity.split(".") if part in alpf_wiring.ROUTED}
            if routed & away:
                continue
            line = np.zeros(len(columns))
            fixed_part = 0.0
            for name, names, fixed, quantities in uses:
                for term, quantity in zip(names, quantities):
                    line[index[(name, term)]] += terms[quantity]
                if fixed:
                    fixed_part += alpf_wiring.GATE_OVER_WELL_AF * 1e-3 * terms[fixed]
            value = result["table"].get(net, {}).get(far, 0.0) * 1e15
            total = sum(result["table"].get(net, {}).values()) * 1e15
            rows.append(line)
            targets.append(value)
            rest.append(fixed_part)
            weights.append(1 / max(value, FLOOR * total, 1e-3))
            keys.append((sample, net, far))
    rows, targets, weights, rest = map(np.array, (rows, targets, weights, rest))
    solution = lsq_linear(rows * weights[:, None], (targets - rest) * weights, bounds=(0, np.inf), method="bvls").x
    coefficients = {}
    for (name, term), value in zip(columns, solution):
        coefficients.setdefault(name, {})[term] = float(f"{value:.4g}")
    predicted = rows @ solution + rest
    return coefficients, keys, targets, predicted


def summary(results, coefficients, keys, targets, predicted):
    print(f"{len(results)} extracted layouts")
    print(f"{'pair':14} {'samples':>7} {'mean fF':>8} {'rms %':>6} {'worst %':>8}")
    by_pair = {}
    for (sample, net, far), value, guess in zip(keys, targets, predicted):
        by_pair.setdefault((net, far), []).append((value, guess, sample))
    for (net, far), found in by_pair.items():
        errors = [(guess - value) / max(value, 1e-3) for value, guess, _ in found]
        worst = max(range(len(errors)), key=lambda number: abs(errors[number]))
        print(f"{net + '-' + far:14} {len(found):7d} {np.mean([value for value, _, _ in found]):8.2f} "
              f"{100 * math.sqrt(np.mean(np.square(errors))):6.1f} {100 * errors[worst]:+8.1f} ({found[worst][2]})")
    alpf_wiring.COEFFICIENTS.update(coefficients)
    print(f"\n{'net':6} {'rms % of the total':>18} {'worst %':>8}")
    for net in alpf_wiring.NETS:
        errors = []
        for result in results.values():
            total = sum(result["table"].get(net, {}).values())
            errors.append(sum(alpf_wiring.estimate(result["stage"])[net].values()) / total - 1)
        print(f"{net:6} {100 * math.sqrt(np.mean(np.square(errors))):18.1f} {100 * max(errors, key=abs):+8.1f}")


def constants(coefficients, width=120):
    """The coefficients as the COEFFICIENTS block of alpf_wiring."""
    lines = ["COEFFICIENTS = {"]
    for name, values in coefficients.items():
        line = f'    "{name}": {{'
        for number, (term, value) in enumerate(values.items()):
            item = f'"{term}": {value!r}' + (", " if number < len(values) - 1 else "},")
            if len(line) + len(item) > width:
                lines.append(line.rstrip())
                line = "        "
            line += item
        lines.append(line)
    return "\n".join(lines + ["}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m binsize.layout.wiring_fit",
                                     description="fit the wiring estimate's coefficients on extracted layouts")
    parser.add_argument("--folder", default="build/wiring_fit", help="where the extracted tables are kept")
    parser.add_argument("--samples", type=int, default=120, help="sizings drawn from the sizer's variables")
    parser.add_argument("--seed", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=3, help="Magic runs at a time")
    options = parser.parse_args(argv)
    found = sizings(options.samples, options.seed)
    results = extract_all(found, pathlib.Path(options.folder), options.jobs)
    missing = [name for name in REFERENCES if name not in results]
    if missing or len(results) < len(found) / 2:
        raise SystemExit(f"wiring_fit: {len(results)} of {len(found)} sizings extracted"
                         + (f", not {', '.join(missing)}" if missing else ""))
    coefficients, *fitted = fit(results)
    summary(results, coefficients, *fitted)
    print("\n" + constants(coefficients))


if __name__ == "__main__":
    main()
