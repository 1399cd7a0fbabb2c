"""The stage's figures on its schematic and after extraction side by side, with its extracted wiring against the estimate."""

import argparse
import concurrent.futures
import csv
import io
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
CELLS = ("alpf", "alpf_first_cut")
NETS = ("inp", "inn", "fp", "fn", "outp", "outn", "pg", "tail", "ibias")
INPUTS = ("inp", "inn")
COMPARED = ("inp", "inn", "pg")
SWITCH_CORNERS = ("ss_hot_rc_low", "ss_hot_rc_high")
AGREEMENT = 0.005
BENCH_SIZING = verify.BENCHES / "sizing.inc"
BEFORE = pathlib.Path("reports/alpf/capacitors_079377a.csv")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
CAPACITOR = re.compile(rf"^c\S*\s+(\S+)\s+(\S+)\s+({NUMBER})([a-z]?)\S*\s*$", re.IGNORECASE)

# nets without a label are named by position, which moves with every layout, so they are summed
# as one far net
POSITIONAL = re.compile(r"^net_n?\d+(?:_n?\d+)*$")
UNNAMED = "unnamed"

TABLE_HEADER = "| Cell | Net | Far net | Extracted (fF) | Estimate (fF) |"
TABLE_RULE = "|---|---|---|---|---|"
CSV_FIELDS = ["net", "far_net", "farads"]
CSV_COMMENT = re.compile(r"^# .*\bbinsize\.extraction capacitors\b.*\bcommit ([0-9a-f]{7,40})\b")
NAME = re.compile(r"^[^\s|,]+$")


class ExtractionError(ValueError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise ExtractionError(f"{path}: unreadable ({error.strerror or error})") from None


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
    """Bound, unit and corners of every row, from the configuration and the limits file it includes.

    The corners are None where the row holds at every corner.
    """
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
        corners = tuple(row["corners"]) if "corners" in row else None
        found[row["name"]] = (bound, row.get("unit", ""), corners)
    return found


def capacitances(netlist, nets):
    """Capacitance (F) of every capacitor with a terminal on each net or one of its pieces (net__*), by far end.

    A capacitor between two pieces of one net is that net's own and not counted.
    """
    text = read_text(netlist)

    def base(name):
        name = name.split("__")[0].lower()
        return UNNAMED if POSITIONAL.match(name) else name

    found = {net: {} for net in nets}
    for line in text.splitlines():
        if not line[:1].lower() == "c" or line.lower().startswith(("cap_", ".")):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise ExtractionError(f"{netlist}: unparsed capacitor: {line.strip()}")
        if match[4].lower() not in SUFFIXES:
            raise ExtractionError(f"{netlist}: unknown unit in {line.strip()}")
        value = float(match[3]) * SUFFIXES[match[4].lower()]
        first, second = base(match[1]), base(match[2])
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in found:
                found[net][other] = found[net].get(other, 0.0) + value
    return found


def net_capacitance(netlist, net):
    return capacitances(netlist, (net,))[net]


def cell_capacitances(netlist, cell, nets=NETS):
    """The capacitors of every net of an extracted cell; a netlist of another cell or a net with none fails."""
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", read_text(netlist), re.IGNORECASE | re.MULTILINE):
        raise ExtractionError(f"{netlist}: no subcircuit {cell}")
    found = capacitances(netlist, nets)
    for net in nets:
        if not found[net]:
            raise ExtractionError(f"{netlist}: no capacitor on {net}")
    return found


def by_size(first, *others):
    """Far nets of one or more tables, largest in the first table first, then largest in the others."""
    names = set(first).union(*others)
    return sorted(names, key=lambda name: (-first.get(name, 0.0), -max((table.get(name, 0.0) for table in others),
                                                                         default=0.0), name))


def femtofarads(value):
    return f"{value * 1e15:.3f}"


def checked_estimate(estimate, cell, nets=NETS):
    """The wiring estimate of one cell, {net: {far net: F}}, with a number for every net."""
    for net in nets:
        if not isinstance(estimate, dict) or not isinstance(estimate.get(net), dict):
            raise ExtractionError(f"{cell}: the wiring estimate has no net {net}")
        for other, value in estimate[net].items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ExtractionError(f"{cell}: the wiring estimate gives {value!r} from {net} to {other}")
    return estimate


def capacitor_table(extracted, estimates, nets=NETS):
    """The table of every net's capacitors by far net, extracted and estimated, for each cell."""
    lines = [TABLE_HEADER, TABLE_RULE]
    for cell, found in extracted.items():
        estimate = checked_estimate(estimates.get(cell), cell, nets)
        for net in nets:
            for other in by_size(found[net], estimate[net]):
                guess = femtofarads(estimate[net][other]) if other in estimate[net] else ""
                lines.append(f"| {cell} | {net} | {other} | {femtofarads(found[net].get(other, 0.0))} | {guess} |")
            lines.append(f"| {cell} | {net} | all | {femtofarads(sum(found[net].values()))} | "
                         f"{femtofarads(sum(estimate[net].values()))} |")
    return lines


def read_capacitors(path):
    """The extracted column of a report's capacitor table, {(cell, net): {far net: F}}.

    A missing table, a garbled row, a net without its all row, or far nets that do not add up to it
    within the table's rounding fail.
    """
    path = pathlib.Path(path)
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == TABLE_HEADER]
    if len(starts) != 1:
        raise ExtractionError(f"{path}: {'no' if not starts else 'more than one'} capacitor table")
    start = starts[0] + 1
    if start >= len(lines) or lines[start].strip() != TABLE_RULE:
        raise ExtractionError(f"{path}:{start + 1}: the capacitor table has no rule under its header")
    found, totals = {}, {}
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != 7 or cells[0] or cells[-1]:
            raise ExtractionError(f"{path}:{number}: not a row of five cells")
        cell, net, other, value, guess = cells[1:6]
        if not all(NAME.match(name) for name in (cell, net, other)):
            raise ExtractionError(f"{path}:{number}: garbled names {cell!r}, {net!r}, {other!r}")
        for text in (value, guess) if guess else (value,):
            if not re.fullmatch(NUMBER, text) or not float(text) >= 0:
                raise ExtractionError(f"{path}:{number}: {text!r} is not a capacitance")
        key = (cell, net)
        if other == "all":
            if key in totals:
                raise ExtractionError(f"{path}:{number}: a second all row of {cell} {net}")
            totals[key] = float(value) * 1e-15
            continue
        if other in found.setdefault(key, {}):
            raise ExtractionError(f"{path}:{number}: a second row of {cell} {net} to {other}")
        found[key][other] = float(value) * 1e-15
    if not found and not totals:
        raise ExtractionError(f"{path}: the capacitor table has no rows")
    for key in sorted(set(found) | set(totals)):
        if key not in totals:
            raise ExtractionError(f"{path}: {key[0]} {key[1]} has no all row")
        far = found.get(key, {})

        # every printed figure is within half a unit of its last digit
        rounding = 0.5e-18 * (len(far) + 1) * (1 + 1e-9)
        if abs(sum(far.values()) - totals[key]) > rounding:
            raise ExtractionError(f"{path}: the far nets of {key[0]} {key[1]} add up to "
                                  f"{femtofarads(sum(far.values()))} fF, not {femtofarads(totals[key])}")
        found[key] = far
    return found


def write_capacitors(netlist, commit, out, nets=COMPARED):
    """The capacitors of some nets of an extracted netlist, by far net, as a CSV that names the commit."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ExtractionError(f"{commit!r} is not a commit")
    found = capacitances(netlist, nets)
    stream = io.StringIO()
    stream.write(f"# written by python -m binsize.extraction capacitors from the rc netlist of the layout "
                 f"of commit {commit}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(CSV_FIELDS)
    for net in nets:
        if not found[net]:
            raise ExtractionError(f"{netlist}: no capacitor on {net}")
        for other in by_size(found[net]):
            writer.writerow([net, other, f"{found[net][other]:.6e}"])
    with files.replacing(out) as output:
        output.write(stream.getvalue().encode())
    return out


def read_capacitor_file(path, nets=COMPARED):
    """The commit and the capacitors {net: {far net: F}} of a CSV of write_capacitors."""
    path = pathlib.Path(path)
    lines = read_text(path).splitlines()
    comment = CSV_COMMENT.match(lines[0]) if lines else None
    if not comment:
        raise ExtractionError(f"{path}:1: no comment naming the generator and the commit")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != CSV_FIELDS:
        raise ExtractionError(f"{path}:2: not the header {','.join(CSV_FIELDS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != 3 or not NAME.match(row[0]) or not NAME.match(row[1]) or not re.fullmatch(NUMBER, row[2]):
            raise ExtractionError(f"{path}:{number}: not a line of net, far net and farads")
        value = float(row[2])
        if not value >= 0:
            raise ExtractionError(f"{path}:{number}: {row[2]} is not a capacitance")
        if row[1] in found.setdefault(row[0], {}):
            raise ExtractionError(f"{path}:{number}: a second line of {row[0]} to {row[1]}")
        found[row[0]][row[1]] = value
    for net in nets:
        if not found.get(net):
            raise ExtractionError(f"{path}: no capacitor on {net}")
    return comment[1], found


def row_table(schematic, extracted, bounds, corners, rows=ROWS):
    """Every row at each of its corners on both netlists; a missing figure fails."""
    lines = ["| Row | Bound | Corner | Schematic | Extracted | Extracted less schematic |", "|---|---|---|---|---|---|"]
    for row in rows:
        bound, unit, listed = bounds.get(row, ("", "", None))
        for corner in listed or corners:
            if corner not in corners:
                raise ExtractionError(f"{row}: corner {corner} is not a corner of the locked limits")
            if (row, corner) not in extracted or (row, corner) not in schematic:
                missing = "extracted" if (row, corner) not in extracted else "schematic"
                raise ExtractionError(f"{row} at {corner}: no {missing} figure")
            before, after = schematic[(row, corner)][0], extracted[(row, corner)][0]
            lines.append(f"| {row} | {bound} {unit} | {corner} | {before:.5g} | {after:.5g} | {after - before:+.4g} |")
    return lines


def unlaid_cin(sizing_path, folder):
    """The cin bench at tt on the schematic with every MOS at pre_layout=0 (pF).

    The kit's hv MOS model adds an estimate of its layout's overlap and fringe capacitance unless
    pre_layout is 0, as the extracted netlist sets it, so this is the schematic that the extracted
    stage adds its wiring to.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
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


def cin_paragraph(schematic, extracted, inputs, unlaid, follower_gain):
    estimate = wiring_estimate(inputs, follower_gain)
    worst = max(estimate.values())
    measured = extracted[("cin", "tt")][0] * 1e-12 - unlaid * 1e-12
    return [f"At tt the cin bench gives {schematic[('cin', 'tt')][0]:.4g} pF on the schematic, "
            f"{unlaid:.4g} pF on the schematic with every MOS at pre_layout=0 (the kit's model then leaves out "
            f"its estimate of the layout's overlap and fringe capacitance, as in the extracted netlist) and "
            f"{extracted[('cin', 'tt')][0]:.4g} pF after extraction. The extracted stage adds "
            f"{measured * 1e15:.2f} fF to the schematic at pre_layout=0. Estimated from the capacitors of alpf's "
            f"inputs above, each to ground but the follower source's, which moves with the pin by the follower's "
            f"gain of {follower_gain:.4f} (the model at tt), and the other input's, which moves against it, the "
            f"wiring adds " + " and ".join(f"{value * 1e15:.2f} fF at {net}" for net, value in estimate.items())
            + f". The bench reports the larger input, so {worst * 1e15:.2f} fF, "
            f"{measured / worst:.3f} times the measured change."]


def before_after(commit, before, after, nets=COMPARED):
    """The capacitors of some nets on an earlier layout beside this one's."""
    lines = [f"| Net | Far net | {commit} (fF) | Extracted (fF) | Change (fF) |", "|---|---|---|---|---|"]
    for net in nets:
        for other in by_size(after[net], before[net]):
            old, new = before[net].get(other, 0.0), after[net].get(other, 0.0)
            lines.append(f"| {net} | {other} | {femtofarads(old)} | {femtofarads(new)} | {(new - old) * 1e15:+.3f} |")
        old, new = sum(before[net].values()), sum(after[net].values())
        lines.append(f"| {net} | all | {femtofarads(old)} | {femtofarads(new)} | {(new - old) * 1e15:+.3f} |")
    return lines


def weighted_table(commit, before, extracted, estimates, weighted_input):
    """The noise cost of each input's wiring, on the earlier layout, after extraction and from the estimate."""

    def cost(far, net, where):
        value = weighted_input(far, net)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ExtractionError(f"{where}: the weighted input capacitance of {net} is {value!r}")
        return f"{value * 1e9:.1f}"

    lines = [f"| Cell | Input | {commit} (nVrms) | Extracted (nVrms) | Estimate (nVrms) |", "|---|---|---|---|---|"]
    for cell, found in extracted.items():
        for net in INPUTS:
            old = cost(before[net], net, commit) if cell == "alpf" else "not drawn"
            lines.append(f"| {cell} | {net} | {old} | {cost(found[net], net, cell)} | "
                         f"{cost(estimates[cell][net], net, f'{cell} estimate')} |")
    return lines


def follower_switch(text, source="netlist"):
    """An extracted netlist with pre_layout=1 on the followers alone, and the names of the instances changed.

    A follower is an sg13_hv_pmos whose gate is on a piece of inp or inn. Every sg13_hv_pmos must
    carry pre_layout=0 once, as extraction writes it.
    """
    lines = text.splitlines(keepends=True)
    changed = []
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise ExtractionError(f"{source}:{index + 1}: a continued line, which is not read")
        words = line.split()
        if "sg13_hv_pmos" not in (word.lower() for word in words):
            continue
        if len(words) < 6 or words[5].lower() != "sg13_hv_pmos" or words[0][:1].lower() != "x":
            raise ExtractionError(f"{source}:{index + 1}: not an instance of four nodes: {line.strip()}")
        switches = [word for word in words[6:] if word.lower().startswith("pre_layout=")]
        if switches != ["pre_layout=0"]:
            raise ExtractionError(f"{source}:{index + 1}: {words[0]} does not carry pre_layout=0 once")
        if words[2].split("__")[0].lower() in INPUTS:
            lines[index] = re.sub(r"(?<=\s)pre_layout=0(?=\s|$)", "pre_layout=1", line)
            changed.append(words[0])
    if not changed:
        raise ExtractionError(f"{source}: no follower (an sg13_hv_pmos with its gate on inp or inn)")
    return "".join(lines), changed


def switch_runs(netlist, folder, corners, pool, runner=verify.run_bench):
    """The noise bench at each corner on the extracted netlist as it is and with its followers at pre_layout=1.

    Returns {corner: (as extracted, followers at pre_layout=1)} in uVrms and the followers' names.
    """
    netlist, folder = pathlib.Path(netlist), pathlib.Path(folder)
    text, followers = follower_switch(read_text(netlist), netlist)
    (folder / "switched").mkdir(parents=True, exist_ok=True)
    switched = folder / "switched" / "alpf.spice"
    switched.write_text(text)
    runs = {(kind, corner.name): pool.submit(runner, folder / kind, "noise", path, BENCH_SIZING, corner, ["vn_uvrms"])
            for kind, path in (("extracted", netlist), ("switched", switched)) for corner in corners}
    found = {key: run.result()[1]["vn_uvrms"] for key, run in runs.items()}
    return {corner.name: (found[("extracted", corner.name)], found[("switched", corner.name)])
            for corner in corners}, followers


def switch_section(extracted, runs, followers):
    """The noise with the followers at pre_layout=1 beside signoff's; the runner must reproduce signoff within 0.5%."""
    lines = [f"The extracted netlist sets pre_layout=0 on every sg13_hv_pmos, so the kit's model leaves out its own "
             f"overlap and fringe capacitance and the extracted wiring stands in for it. The noise bench was run "
             f"on that netlist by this generator (binsize.verify.run_bench, one ngspice thread) with pre_layout=1 "
             f"restored on the {len(followers)} follower instances alone, those whose gate is on a piece of inp or "
             f"inn, and every extracted capacitor kept. Its figure is an upper bound on the noise that overlap and "
             f"fringe capacitance missed by the extraction at the followers could add. The same runner on the "
             f"unedited netlist must reproduce signoff's figure within {AGREEMENT:.1%}, or the report is not "
             f"written.", "",
             "| Corner | Signoff (uVrms) | Runner (uVrms) | Runner over signoff | Bound (uVrms) | "
             "Bound less signoff (uVrms) |", "|---|---|---|---|---|---|"]
    for corner, (reproduced, bound) in runs.items():
        if ("noise", corner) not in extracted:
            raise ExtractionError(f"noise at {corner}: no extracted figure of signoff")
        signed = extracted[("noise", corner)][0]
        difference, within = verify.judge(reproduced, signed, AGREEMENT)
        if not within:
            raise ExtractionError(f"noise at {corner}: the runner gives {reproduced:.5g} uVrms against signoff's "
                                  f"{signed:.5g}, {difference:+.2%} apart, more than {AGREEMENT:.1%}")
        lines.append(f"| {corner} | {signed:.4f} | {reproduced:.4f} | {difference + 1:.5f} | {bound:.4f} | "
                     f"{bound - signed:+.4f} |")
    return lines


def area_table(drawn, estimates):
    """Each group's box against its drawn devices and against the layout-area estimate, for each cell."""
    lines = ["| Cell | Group | Box (um2) | Devices (um2) | Box over devices | Estimate (um2) | Estimate over box |",
             "|---|---|---|---|---|---|---|"]
    for cell, found in drawn.items():
        groups = [name for name in found if name not in ("routing", "stage")]
        rows = {name: found[name] for name in groups}
        rows["groups"] = {key: sum(found[name][key] for name in groups) for key in ("box_um2", "device_um2")}
        rows["routing"], rows["stage"] = found["routing"], found["stage"]
        estimate = estimates.get(cell)
        for name, box in rows.items():
            ratio = f"{box['box_um2'] / box['device_um2']:.2f}" if box["device_um2"] else ""
            guess = over = ""
            if name != "routing":
                value = estimate.get(name) if isinstance(estimate, dict) else None
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise ExtractionError(f"{cell}: the area estimate gives {value!r} for {name}")
                guess, over = f"{value:.0f}", f"{value / box['box_um2']:.3f}"
            lines.append(f"| {cell} | {name} | {box['box_um2']:.0f} | {box['device_um2']:.0f} | {ratio} | {guess} | {over} |")
        placed = estimate.get("floorplan") if isinstance(estimate, dict) else None
        if not isinstance(placed, (int, float)) or not math.isfinite(placed) or placed <= 0:
            raise ExtractionError(f"{cell}: the area estimate gives {placed!r} for floorplan")
        stage = rows["stage"]["box_um2"]
        lines.append(f"| {cell} | placed groups | {stage:.0f} |  |  | {placed:.0f} | {placed / stage:.3f} |")
    return lines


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


def report(run, sections, totals=None, cells=CELLS):
    """The markdown report: the runs' sentence, the totals of signoff and every section under its heading."""
    lines = ["# alpf after extraction", "", run, ""]
    if totals:
        each = [f"{cell} has a box of {totals[f'{cell}.area_um2']:.0f} um2 and {totals[f'{cell}.wiring_fF']:.0f} fF "
                f"of extracted wiring" for cell in cells]
        lines += [f"By signoff's figures (CELL.area_um2, the bounding box, and CELL.wiring_fF), {' and '.join(each)}.",
                  ""]
    for heading, body in sections:
        lines += [f"## {heading}", "", *body, ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def sections(rows, capacitors, cin, commit, compared, weights, switch, areas):
    """The report's sections, each a heading and its lines, from the tables made."""
    return [
        ("Rows on the schematic and after extraction", rows),
        ("Wiring against the estimate",
         ["Extracted capacitance of each net of both cells (every capacitor with a terminal on a piece of the net), "
          "by the net at its other end, beside the wiring estimate of binsize.layout.alpf_wiring for the cell's "
          "sizing. Nets that the extraction names by their position alone are summed as unnamed. An estimate left "
          "empty names no such far net.", "", *capacitors, "", *cin]),
        (f"Inputs and pg against commit {commit}",
         [f"Capacitance of alpf's inputs and of pg on the layout of commit {commit} (its rc netlist, summed by "
          f"the capacitors command of this generator) beside this extraction.", "", *compared]),
        ("Weighted input capacitance",
         ["What each input's wiring costs in integrated noise, weighted as in the architecture's \"Sizing for the "
          "extracted stage\" by binsize.layout.alpf_wiring.weighted_input, where a femtofarad to the input's own "
          "follower source costs less than one to any other net.", "", *weights]),
        ("Bound of the kit's pre_layout switch", switch),
        ("Area",
         ["The box of each group of both layouts against the drawn area of its devices (gates W L, resistor "
          "bodies, the capacitor) and against the layout-area estimate of binsize.layout.alpf_area for the "
          "same sizing. Groups is the sum of the five groups' boxes, and routing is what they leave of the "
          "stage's box. The stage's estimate is the groups' sum times the ratio of the stage's box to its groups "
          "measured on the committed sizing, and placed groups is the estimate's box of the groups placed as the "
          "generator places them, set against the stage's box.", "", *areas]),
    ]


def report_command(options):
    from .layout import alpf as layout
    from .layout.route import RoutingError

    files.writable(options.out)
    if options.jobs < 1:
        raise ExtractionError(f"--jobs {options.jobs}: at least one run at a time")
    from .layout import alpf_area, alpf_wiring
    extracted = values(options.extracted, "layout")
    schematic = {}
    for path in options.schematic:
        schematic.update(values(path, "schematic"))
    netlists = {"alpf": options.netlist, "alpf_first_cut": options.first_cut_netlist}
    sizings = {"alpf": options.sizing, "alpf_first_cut": options.first_cut_sizing}
    capacitors = {cell: cell_capacitances(netlists[cell], cell) for cell in CELLS}
    commit, before = read_capacitor_file(options.before)
    stages = {cell: sizing.load(sizings[cell]) for cell in CELLS}
    estimates = {cell: checked_estimate(alpf_wiring.estimate(stages[cell]), cell) for cell in CELLS}
    try:
        drawn = {cell: layout.areas(layout.draw(stages[cell], cell), stages[cell]) for cell in CELLS}
    except RoutingError as error:
        raise ExtractionError(f"layout: {error}") from None
    areas = {cell: alpf_area.estimate(stages[cell]) for cell in CELLS}
    corners = model.corners()
    switch_corners = [corners[name] for name in SWITCH_CORNERS]
    prediction = model.evaluate(stages["alpf"], "tt")
    m1 = prediction.devices["M1"]
    follower_gain = 1 - (prediction.cin_f - m1["cgd"]) / (m1["cgs"] + m1["cgb"])
    totals = figures(options.figures, [f"{cell}.{name}" for cell in CELLS for name in ("area_um2", "wiring_fF")])
    bounds = limits(options.config)

    # every table that needs no run is made before the runs
    rows = row_table(schematic, extracted, bounds, list(corners))
    for name in SWITCH_CORNERS:
        if ("noise", name) not in extracted:
            raise ExtractionError(f"noise at {name}: no extracted figure of signoff")
    follower_switch(read_text(options.netlist), options.netlist)
    wiring = capacitor_table(capacitors, estimates)
    compared = before_after(commit, before, capacitors["alpf"])
    weights = weighted_table(commit, before, capacitors, estimates, alpf_wiring.weighted_input)
    area = area_table(drawn, areas)

    runs = pathlib.Path(options.runs)
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        unlaid = pool.submit(unlaid_cin, options.sizing, runs / "cin")
        switched, followers = switch_runs(options.netlist, runs / "switch", switch_corners, pool)
        unlaid = unlaid.result()
    cin = cin_paragraph(schematic, extracted, {net: capacitors["alpf"][net] for net in INPUTS}, unlaid, follower_gain)
    body = sections(rows, wiring, cin, commit, compared, weights, switch_section(extracted, switched, followers), area)
    return report(options.run, body, totals)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m binsize.extraction",
                                     description="the stage's figures on its schematic and after extraction")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("report", help="write the extraction report")
    made.add_argument("--extracted", required=True, help="values.csv of a signoff run with the layout")
    made.add_argument("--schematic", required=True, action="append", help="values.csv of schematic runs")
    made.add_argument("--netlist", required=True, help="the extracted netlist of alpf of that run")
    made.add_argument("--first-cut-netlist", required=True, help="the extracted netlist of alpf_first_cut")
    made.add_argument("--figures", required=True, help="report.json of that run")
    made.add_argument("--before", default=str(BEFORE), help="capacitors of an earlier layout, as written by capacitors")
    made.add_argument("--sizing", default="blocks/alpf/sizing.toml")
    made.add_argument("--first-cut-sizing", default="tests/cases/first_cut.toml")
    made.add_argument("--config", default=str(CONFIG), help="the sign-off configuration with its limits")
    made.add_argument("--run", required=True, help="the sentence that names the runs")
    made.add_argument("--out", default="reports/alpf/extraction.md")
    made.add_argument("--runs", default="build/extraction", help="folder of this generator's ngspice runs")
    made.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    summed = commands.add_parser("capacitors", help="write the capacitors of inp, inn and pg of an extracted netlist")
    summed.add_argument("netlist", help="an extracted netlist of alpf")
    summed.add_argument("--commit", required=True, help="the commit whose layout was extracted")
    summed.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        if options.command == "capacitors":
            files.writable(options.out)
            print(write_capacitors(options.netlist, options.commit, options.out))
            return
        text = report_command(options)
    except (ExtractionError, files.OutputError, sizing.SizingError, ngspice.SimulationError, verify.VerifyError,
            xschem.XschemError, model.ModelError, ValueError) as error:
        raise SystemExit(f"binsize.extraction: {error}") from None
    with files.replacing(options.out) as stream:
        stream.write(text.encode())
    print(options.out)


if __name__ == "__main__":
    main()
