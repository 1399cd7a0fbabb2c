"""Sizing of the alpf stage with scipy: the largest noise over the corners under the specification's rows."""

import argparse
import dataclasses
import math
import pathlib
import os
import shlex
import time
import tomllib

import numpy as np

from . import cli, files, lookup, ngspice, search, sizing, thd, verify, xschem
from .stages import alpf

ROOT = pathlib.Path(__file__).resolve().parents[1]
CALIBRATION = ROOT / "blocks" / "alpf" / "thd_calibration.toml"
SIZING = ROOT / "blocks" / "alpf" / "sizing.toml"

# guard bands of the sizer, inside the specification's rows
IDD_MAX_UA = 19.8
# drawn area of the devices, half the area row, the rest for wiring, rings and dummies
AREA_MAX_UM2 = 10000.0
CIN_MAX_PF = 0.4
GAIN_DB = (8.7, 11.3)
GAIN_CENTRE_DB = 10.0
GAIN_CENTRE_TOLERANCE_DB = 0.2
THD_MAX_DB = -61.0
# the differential pole, the lower bound with the benches' 1 pF loads and the upper bound with none
POLE_HZ = (60e3, 350e3)
HEADROOM_V = 0.1
# the tail mirror device's own goal in the sign-off configuration (design review, case 12)
TAIL_SOURCE_DROP_V = 0.4
# the signal moves the drains of the pair by the output peak, and the follower sources by the
# input peak; the mirrors and the tail see common mode only
SIGNAL_PIN_PEAK = 0.025

# fixed parts: the reference branch in two units, so the branch currents step by 0.5 uA
IBIAS_UA = 1.0
REFERENCE_UNITS = 2
MAX_FINGER_UM = 10.0
RPPD_WIDTH_UM = 1.0
MIRROR_RPPD_WIDTH_UM = 0.5
BIAS_RPPD = {"w_um": 0.5, "l_um": 577.0}
NO_MIRROR_DROP_V = 0.02

# name, lower and upper bound, whole number; currents in units of the reference, densities in log10 A/um
VARIABLES = (
    ("follower_units", 4, 14, True),
    ("tail_units", 8, 30, True),
    ("follower_l_um", 0.4, 5.0, False),
    ("follower_density", -9.5, -6.5, False),
    ("pair_l_um", 0.4, 10.0, False),
    ("pair_density", -9.5, -6.0, False),
    ("mirror_l_um", 1.0, 10.0, False),
    ("mirror_density", -8.5, -5.5, False),
    ("cascode_l_um", 0.4, 5.0, False),
    ("cascode_density", -8.5, -5.0, False),
    ("rs_kohm", 2.0, 60.0, False),
    ("rl_kohm", 30.0, 300.0, False),
    ("cl_pf", 1.0, 8.0, False),
    ("vin_dc_v", 0.2, 0.8, False),
    ("mirror_drop_v", 0.0, 0.45, False),
)

# THD estimates of the model: the architecture's x^2/(12 D^3), and the series of the pair device's own
# I(VSG), which equals it in weak inversion and follows the device into moderate inversion
ESTIMATES = {"architecture": "thd_db", "series": "thd_series_db"}

# what the optimiser holds back from each margin (um2, pF, dB, dB, V, V, decades)
ROUNDING = {"area": 50.0, "cin": 0.001, "gain": 0.02, "thd": 0.2, "headroom": 0.002, "drop": 0.002, "pole": 0.02}
MARGINS = 11


class SizingFailed(RuntimeError):
    pass


def fingers_of(width, even=False):
    if even:
        return 2 * max(1, math.ceil(width / (2 * MAX_FINGER_UM) - 1e-9))
    return max(1, math.ceil(width / MAX_FINGER_UM - 1e-9))


def device(width, length, units, rounded, even=False):
    fingers = fingers_of(width, even)
    finger = width / fingers
    if rounded:
        finger = max(sizing.on_grid(finger), sizing.MIN_FINGER_UM)
        length = sizing.on_grid(length)
    return {"w_um": round(finger * fingers, 6) if rounded else finger * fingers, "l_um": length,
            "fingers": fingers, "units": units}


def rppd_length(resistance, width, rounded):
    length = sizing.rppd_length(resistance, width)
    return sizing.on_grid(length) if rounded else length


def stage_of(values, rounded=False):
    """A checked sizing from the sizer's variables."""
    x = dict(zip((name for name, *_ in VARIABLES), values))
    unit_ua = IBIAS_UA / REFERENCE_UNITS
    follower_units, tail_units = int(round(x["follower_units"])), int(round(x["tail_units"]))
    follower_ua, tail_ua = follower_units * unit_ua, tail_units * unit_ua
    mirror_width = unit_ua * 1e-6 / 10 ** x["mirror_density"]
    cascode_width = unit_ua * 1e-6 / 10 ** x["cascode_density"]
    mirror = device(mirror_width, x["mirror_l_um"], REFERENCE_UNITS, rounded)
    cascode = device(cascode_width, x["cascode_l_um"], REFERENCE_UNITS, rounded)
    side = math.sqrt(x["cl_pf"] * 1e-12 / alpf.CMIM_AREA["typ"])
    data = {
        "stage": "alpf",
        "bias": {"ibias_ua": IBIAS_UA, "follower_ua": follower_ua, "tail_ua": tail_ua,
                 "vin_dc_v": round(x["vin_dc_v"], 3) if rounded else x["vin_dc_v"]},
        "mos": {
            "reference": mirror, "reference_cascode": cascode,
            "follower_source": dict(mirror, units=follower_units),
            "follower_cascode": dict(cascode, units=follower_units),
            "tail_source": dict(mirror, units=tail_units), "tail_cascode": dict(cascode, units=tail_units),
            "follower": device(follower_ua * 1e-6 / 10 ** x["follower_density"], x["follower_l_um"], 1, rounded),
            "pair": device(tail_ua / 2 * 1e-6 / 10 ** x["pair_density"], x["pair_l_um"], 1, rounded, even=True),
        },
        "rppd": {
            "degeneration": {"w_um": RPPD_WIDTH_UM, "l_um": rppd_length(x["rs_kohm"] * 1e3, RPPD_WIDTH_UM, rounded)},
            "load": {"w_um": RPPD_WIDTH_UM, "l_um": rppd_length(x["rl_kohm"] * 1e3, RPPD_WIDTH_UM, rounded)},
            "bias": dict(BIAS_RPPD),
        },
        "cmim": {"pole": {"w_um": sizing.on_grid(side, 0.1) if rounded else side, "l_um": sizing.on_grid(side, 0.1) if rounded else side}},
    }
    if x["mirror_drop_v"] > NO_MIRROR_DROP_V:
        resistance = x["mirror_drop_v"] / (IBIAS_UA * 1e-6)
        data["rppd"]["mirror_source"] = {"w_um": MIRROR_RPPD_WIDTH_UM,
                                         "l_um": rppd_length(resistance, MIRROR_RPPD_WIDTH_UM, rounded)}
    return sizing.check(data)


@dataclasses.dataclass
class Figures:
    """The model's figures of one sizing at every corner."""
    noise: dict
    gain_db: dict
    thd_db: dict
    cin_pf: dict
    headroom: dict
    idd_ua: float
    predictions: dict
    area_um2: float = 0.0
    tail_drop: dict = dataclasses.field(default_factory=dict)
    pole_hz: dict = dataclasses.field(default_factory=dict)
    pole_unloaded_hz: dict = dataclasses.field(default_factory=dict)

    @property
    def worst_noise(self):
        return worst(self.noise)


def worst(values, least=False):
    """The corner of the greatest value, or of the least, and the value; a tie goes to the first name."""
    if least:
        corner = min(values, key=lambda name: (values[name], name))
    else:
        corner = min(values, key=lambda name: (-values[name], name))
    return corner, values[corner]


def figures_of(stage, corners, fast=True, estimate="series"):
    predictions = {name: alpf.evaluate(stage, corner, fast=fast) for name, corner in corners.items()}
    headroom = {}
    for name, prediction in predictions.items():
        swings = {"M5": prediction.gain * SIGNAL_PIN_PEAK, "M6": prediction.gain * SIGNAL_PIN_PEAK,
                  "M1": SIGNAL_PIN_PEAK, "M2": SIGNAL_PIN_PEAK, "M3C": SIGNAL_PIN_PEAK, "M4C": SIGNAL_PIN_PEAK}
        headroom[name] = min(values["headroom"] - swings.get(device, 0.0)
                             for device, values in prediction.devices.items())
    return Figures(noise={name: p.noise_uvrms for name, p in predictions.items()},
                   gain_db={name: p.gain_db for name, p in predictions.items()},
                   thd_db={name: getattr(p, ESTIMATES[estimate]) for name, p in predictions.items()},
                   cin_pf={name: p.cin_f * 1e12 for name, p in predictions.items()},
                   headroom=headroom, idd_ua=predictions["tt"].idd_a * 1e6, predictions=predictions,
                   area_um2=area_um2(stage), pole_hz={name: p.pole_hz for name, p in predictions.items()},
                   pole_unloaded_hz={name: p.pole_unloaded_hz for name, p in predictions.items()},
                   tail_drop={name: p.devices["M7"]["vsd"] for name, p in predictions.items()})


def area_um2(stage):
    """Drawn area of every gate, resistor body and capacitor of a sizing."""
    return sum(part["w"] * part["l"] * part["m"] for part in xschem.devices(stage))


def margins(figures, calibration_db, allowance=0.0):
    """Every constraint as a margin that is positive where it holds, named.

    allowance (0 to 1) holds back a share of ROUNDING from every margin, which the optimiser keeps
    for the rounding to the layout grid and for the accurate lookup's small differences.
    """
    held = {name: allowance * value for name, value in ROUNDING.items()}
    found = {"supply current": IDD_MAX_UA - figures.idd_ua,
             "area": (AREA_MAX_UM2 - figures.area_um2 - held["area"]) / 1e3}
    corner, value = worst(figures.cin_pf)
    found[f"input capacitance at {corner}"] = CIN_MAX_PF - value - held["cin"]
    corner, value = worst(figures.gain_db, least=True)
    found[f"least gain at {corner}"] = value - GAIN_DB[0] - held["gain"]
    corner, value = worst(figures.gain_db)
    found[f"greatest gain at {corner}"] = GAIN_DB[1] - value - held["gain"]
    centre = (max(figures.gain_db.values()) + min(figures.gain_db.values())) / 2
    found["gain centre"] = GAIN_CENTRE_TOLERANCE_DB - abs(centre - GAIN_CENTRE_DB) - held["gain"]
    corner, value = worst(figures.thd_db)
    found[f"calibrated THD at {corner}"] = THD_MAX_DB - (value + calibration_db) - held["thd"]
    corner, value = worst(figures.headroom, least=True)
    found[f"headroom at {corner}"] = value - HEADROOM_V - held["headroom"]
    if figures.tail_drop:
        corner, value = worst(figures.tail_drop, least=True)
        found[f"tail source drop at {corner}"] = value - TAIL_SOURCE_DROP_V - held["drop"]

    # the pole in decades, so that a miss weighs like the other margins
    if figures.pole_hz:
        corner, value = worst(figures.pole_hz, least=True)
        found[f"least pole at {corner}"] = math.log10(value / POLE_HZ[0]) - held["pole"]
    if figures.pole_unloaded_hz:
        corner, value = worst(figures.pole_unloaded_hz)
        found[f"greatest unloaded pole at {corner}"] = math.log10(POLE_HZ[1] / value) - held["pole"]
    return found


def violated(figures, calibration_db, allowance=0.0, skip=()):
    return {name: margin for name, margin in margins(figures, calibration_db, allowance).items()
            if margin < 0 and name not in skip}


class Problem:
    """The stage as a problem of the search: the corner noises as cases and every margin, at one split of the current."""

    def __init__(self, calibration_db, corners=None, estimate="series", fast=True):
        self.calibration_db = calibration_db
        self.estimate = estimate
        self.fast = fast
        self.corners = corners or alpf.corners()
        self.bounds = [(low, high) for _, low, high, whole in VARIABLES if not whole]
        self.splits = splits()
        if not self.splits:
            raise SizingFailed(f"supply current misses: no split of the follower and tail units within their bounds "
                               f"fits the guard of {IDD_MAX_UA:g} uA")

    def figures(self, split, values):
        try:
            return figures_of(stage_of(full(split, values)), self.corners, fast=self.fast, estimate=self.estimate)
        except (lookup.RangeError, alpf.ModelError, sizing.SizingError):
            return None

    def cases(self, split, values):
        found = self.figures(split, values)
        if found is None:
            return None
        return (np.array([found.noise[name] for name in self.corners]),
                np.array(list(margins(found, self.calibration_db, 1.0).values())))

    def describe(self, point):
        """The worst noise of a feasible point and its three least margins."""
        found = self.figures(point.split, point.values)
        named = margins(found, self.calibration_db, 1.0)
        binding = ", ".join(f"{name} {value:.3g}" for name, value in sorted(named.items(), key=lambda item: item[1])[:3])
        corner, noise = found.worst_noise
        return (f"best {noise:.4f} uVrms at {corner} with {point.split[0]} and {point.split[1]} current units; "
                f"least margins: {binding}")


def splits():
    """Follower and tail units at the largest total that the supply guard allows, within their bounds."""
    unit_ua = IBIAS_UA / REFERENCE_UNITS
    bounds = {name: (low, high) for name, low, high, whole in VARIABLES if whole}
    total = math.floor((IDD_MAX_UA - IBIAS_UA) / unit_ua + 1e-9)
    found = []
    for follower in range(bounds["follower_units"][0], bounds["follower_units"][1] + 1):
        tail = total - 2 * follower
        if bounds["tail_units"][0] <= tail <= bounds["tail_units"][1]:
            found.append((follower, tail))
    return found


def full(split, values):
    """Every variable of VARIABLES from a split of the current units and the continuous variables."""
    continuous = iter(values)
    whole = iter(split)
    return [next(whole) if is_whole else next(continuous) for _, _, _, is_whole in VARIABLES]


def variables_of(stage):
    """The split and the continuous variables of a sizing, the inverse of stage_of where the sizing follows its rules."""
    bias, devices, resistors = stage["bias"], stage["mos"], stage["rppd"]
    unit_ua = IBIAS_UA / REFERENCE_UNITS
    mirror = sizing.mirror_resistors(stage)
    pole = stage["cmim"]["pole"]
    values = {
        "follower_units": round(bias["follower_ua"] / unit_ua), "tail_units": round(bias["tail_ua"] / unit_ua),
        "follower_l_um": devices["follower"]["l_um"],
        "follower_density": math.log10(bias["follower_ua"] * 1e-6 / devices["follower"]["w_um"]),
        "pair_l_um": devices["pair"]["l_um"],
        "pair_density": math.log10(bias["tail_ua"] / 2 * 1e-6 / devices["pair"]["w_um"]),
        "mirror_l_um": devices["reference"]["l_um"],
        "mirror_density": math.log10(bias["ibias_ua"] * 1e-6 / (devices["reference"]["w_um"] * devices["reference"]["units"])),
        "cascode_l_um": devices["reference_cascode"]["l_um"],
        "cascode_density": math.log10(bias["ibias_ua"] * 1e-6 / (devices["reference_cascode"]["w_um"]
                                                                 * devices["reference_cascode"]["units"])),
        "rs_kohm": sizing.rppd_typical(resistors["degeneration"]["w_um"], resistors["degeneration"]["l_um"]) / 1e3,
        "rl_kohm": sizing.rppd_typical(resistors["load"]["w_um"], resistors["load"]["l_um"]) / 1e3,
        "cl_pf": pole["w_um"] * pole["l_um"] * alpf.CMIM_AREA["typ"] * 1e12,
        "vin_dc_v": bias["vin_dc_v"],
        "mirror_drop_v": (sizing.rppd_typical(mirror["reference"]["w_um"], mirror["reference"]["l_um"])
                          * bias["ibias_ua"] * 1e-6 if mirror else 0.0),
    }
    split = tuple(values[name] for name, *_, whole in VARIABLES if whole)
    return split, np.array([values[name] for name, *_, whole in VARIABLES if not whole], dtype=float)


def given_start(problem, path):
    """A sizing as a start, and why it is not used where it does not follow the sizer's variables or misses a margin.

    A sizing that cannot be read stops the run.
    """
    stage = sizing.load(path)
    try:
        split, values = variables_of(stage)
    except (KeyError, ValueError) as error:
        return None, f"it does not follow the sizer's variables ({error})"
    found = search.evaluate(problem, split, values)
    if not found.evaluated:
        return None, "the model cannot evaluate it"
    if not found.feasible:
        names = list(margins(problem.figures(split, values), problem.calibration_db, 1.0))
        index = int(np.argmin(found.margins))
        return None, f"it misses {names[index]} by {-found.margins[index]:.3g}"
    return found, None


def read_calibration(path=CALIBRATION, estimate="series"):
    """The measured factor of a calibration file and the file's table.

    start_db, where present, is the factor that the first round of the run that wrote the file
    assumed; a run starts from it, so that a run with the same options repeats that run.
    """
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
        value = float(data["factor_db"])
        start = float(data.get("start_db", value))
        if data["estimate"] != estimate:
            raise SizingFailed(f"{path}: a calibration of the {data['estimate']} estimate, not of the {estimate} one")
    except FileNotFoundError:
        raise SizingFailed(f"{path}: no THD calibration") from None
    except OSError as error:
        raise SizingFailed(f"{path}: unreadable THD calibration ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingFailed(f"{path}: unreadable THD calibration ({error})") from None
    if not (math.isfinite(value) and math.isfinite(start)):
        raise SizingFailed(f"{path}: THD calibration is not a number")
    return value, dict(data, start_db=start)


def trim(simulate, rl_kohm, iterations=3):
    """RL scaled until the midpoint of the simulated gain extremes is within tolerance of 10 dB.

    simulate(rl_kohm) returns the least and the greatest gain (dB) over the corners.
    """
    for _ in range(iterations):
        least, greatest = simulate(rl_kohm)
        centre = (least + greatest) / 2
        if abs(centre - GAIN_CENTRE_DB) <= GAIN_CENTRE_TOLERANCE_DB:
            return rl_kohm, centre
        rl_kohm *= 10 ** ((GAIN_CENTRE_DB - centre) / 20)
    least, greatest = simulate(rl_kohm)
    centre = (least + greatest) / 2
    if abs(centre - GAIN_CENTRE_DB) <= GAIN_CENTRE_TOLERANCE_DB:
        return rl_kohm, centre
    raise SizingFailed(f"the gain midpoint is {centre:.2f} dB after {iterations} trims of RL, "
                       f"not within {GAIN_CENTRE_TOLERANCE_DB} dB of {GAIN_CENTRE_DB} dB")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return '"' + str(value).replace('"', "'") + '"'


CLASS_NAMES = {"reference": "MR", "reference_cascode": "MRC", "follower": "M1, M2", "follower_source": "M3, M4",
               "follower_cascode": "M3C, M4C", "pair": "M5, M6", "tail_source": "M7", "tail_cascode": "M8",
               "degeneration": "R1, R2 (Rs)", "load": "R3, R4 (RL)", "bias": "R5",
               "mirror_source": "RSR, RS3, RS4, RS7", "pole": "C1 (CL)"}


def sizing_text(stage, header, about, predicted):
    lines = [f"# {line}" for line in header] + ['stage = "alpf"', f"about = {toml_value(about)}", "", "[bias]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in stage["bias"].items()]
    for group in ("mos", "rppd", "cmim"):
        for name, part in stage[group].items():
            lines += ["", f"# {CLASS_NAMES[name]}", f"[{group}.{name}]"]
            lines += [f"{key} = {toml_value(value)}" for key, value in part.items()]
    lines += ["", "# the model's figures of this sizing, for reading; nothing is read back from them", "[predicted]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in predicted.items()]
    return "\n".join(lines) + "\n"


def predicted_figures(figures, calibration_db):
    tt = figures.predictions["tt"]
    corner, _ = figures.worst_noise
    hot = figures.predictions[corner]
    rounding = {name: round(value, 4) for name, value in figures.noise.items()}
    return {
        "noise_uvrms": rounding,
        "gain_db": {name: round(value, 3) for name, value in figures.gain_db.items()},
        "thd_db": {name: round(value + calibration_db, 2) for name, value in figures.thd_db.items()},
        "cin_pf": {name: round(value, 4) for name, value in figures.cin_pf.items()},
        "idd_ua": round(figures.idd_ua, 3),
        "worst_noise_corner": corner,
        "noise_tt_uv2": {name: round(value * 1e12, 4) for name, value in tt.noise.items()},
        "noise_worst_uv2": {name: round(value * 1e12, 4) for name, value in hot.noise.items()},
    }


def run_stage(stage, folder, bench, corner, figures):
    """One bench at one corner on the netlist written from a sizing held in memory."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.toml"
    path.write_text(sizing_text(stage, [], "trial", {}))
    xschem.write(path, folder / "alpf.sch", folder / "alpf.spice", folder / "sizing.inc")
    return verify.run_bench(folder, bench, folder / "alpf.spice", folder / "sizing.inc", corner, figures)


def measure_thd(stage, folder, corner):
    deck, _ = run_stage(stage, folder, "thd", corner, [])
    return thd.thd(*thd.read(deck.parent / "thd.dat"))["thd_db"]


def with_load(stage, rl_kohm):
    changed = {group: dict(parts) for group, parts in stage.items() if isinstance(parts, dict)}
    changed["rppd"] = dict(stage["rppd"], load={"w_um": RPPD_WIDTH_UM, "l_um": rppd_length(rl_kohm * 1e3, RPPD_WIDTH_UM, True)})
    return sizing.check(dict(stage, **changed))


def load_resistance_kohm(stage):
    load = stage["rppd"]["load"]
    return sizing.rppd_typical(load["w_um"], load["l_um"]) / 1e3


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize size", description="sizing of a stage by scipy on its model")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("--seed", type=int, default=1, help="seed of the Sobol sample")
    parser.add_argument("--samples", type=int, default=2048, help="points of the Sobol sample at each split")
    parser.add_argument("--starts", type=int, default=2, help="SLSQP starts at each split")
    parser.add_argument("--iterations", type=int, default=60, help="SLSQP iterations at most, each run")
    parser.add_argument("-j", "--jobs", type=cli.job_count, default=os.cpu_count() or 1)
    parser.add_argument("--start", default=str(SIZING), help="a sizing to start from as well, where it meets every margin")
    parser.add_argument("--out", default=str(SIZING.relative_to(ROOT)), help="sizing file to write")
    parser.add_argument("--calibration", default=str(CALIBRATION), help="THD calibration file")
    parser.add_argument("--runs", default="build/size", help="folder of the run folders")
    parser.add_argument("--rounds", type=int, default=3, help="searches at most, each after a new THD calibration")
    parser.add_argument("--estimate", choices=list(ESTIMATES), default="series", help="THD estimate of the model")
    options = parser.parse_args(argv)
    command = "binsize size " + " ".join(shlex.quote(word) for word in argv)
    runs = pathlib.Path(options.runs)
    for option, path in (("--out", options.out), ("--calibration", options.calibration)):
        try:
            files.writable(path)
        except files.OutputError as error:
            raise SystemExit(f"binsize size: {option} {error}") from None
    try:
        _, calibration = read_calibration(options.calibration, options.estimate)
        factor = start_factor = calibration["start_db"]
        corners = alpf.corners()
        evaluations, wall = 0, time.monotonic()

        # search, measure the THD calibration on the sized pair, and search again with it where the
        # sizing misses a constraint with its own factor
        for round_index in range(options.rounds):
            problem = Problem(factor, corners, options.estimate)
            start, unused = given_start(problem, options.start)
            given = [start] if start is not None else []
            if unused:
                print(f"alpf: {options.start} is not a start: {unused}", flush=True)
            print(f"alpf: round {round_index + 1}, {len(problem.splits)} splits of the current, "
                  f"{options.samples} samples and {options.starts} starts each, "
                  f"{len(given)} given start{'' if len(given) == 1 else 's'}, {options.jobs} jobs", flush=True)
            result = search.search(problem, options.seed, options.samples, options.starts, options.iterations,
                                   options.jobs, given, report=search.progress("alpf", problem.describe))
            evaluations += result.evaluations
            if result.best is None:
                if result.closest is None:
                    raise SizingFailed("no sizing with an operating point at every corner was found")
                broken = violated(problem.figures(result.closest.split, result.closest.values), factor, 1.0)
                binding = min(broken, key=broken.get)
                raise SizingFailed(f"no sizing meets every constraint; {binding} misses by {-broken[binding]:.3g}")
            best = full(result.best.split, result.best.values)
            stage = stage_of(best, rounded=True)
            figures = figures_of(stage, corners, fast=False, estimate=options.estimate)

            # the gain centre is set by the trim of RL on the ac bench below
            broken = violated(figures, factor, skip=("gain centre",))
            if broken:
                binding = min(broken, key=broken.get)
                raise SizingFailed(f"the rounded sizing breaks a constraint; {binding} misses by {-broken[binding]:.3g}")
            corner, estimate = worst(figures.thd_db)
            measured = measure_thd(stage, runs / f"thd_{round_index}", corners[corner])
            new_factor = measured - estimate
            print(f"round {round_index + 1}: worst noise {figures.worst_noise[1]:.3f} uVrms at {figures.worst_noise[0]}, "
                  f"THD calibration {new_factor:+.2f} dB at {corner} (used {factor:+.2f} dB)")
            # the sizing stands if it meets every constraint with the factor of its own pair
            factor = new_factor
            if not violated(figures, factor, skip=("gain centre",)):
                break
        else:
            raise SizingFailed(f"no sizing met the THD constraint with its own calibration in {options.rounds} rounds")

        # trim RL on the ac bench at every corner
        def simulate(rl_kohm):
            trial = with_load(stage, rl_kohm)
            gains = [run_stage(trial, runs / "trim", "ac", corner, ["gain_min_db", "gain_max_db"])[1]
                     for corner in corners.values()]
            return min(gain["gain_min_db"] for gain in gains), max(gain["gain_max_db"] for gain in gains)

        rl_kohm, centre = trim(simulate, load_resistance_kohm(stage))
        stage = with_load(stage, rl_kohm)
        figures = figures_of(stage, corners, fast=False, estimate=options.estimate)
        broken = violated(figures, factor, skip=("gain centre",))
        if broken:
            binding = min(broken, key=broken.get)
            raise SizingFailed(f"after rounding and trim, {binding} misses by {-broken[binding]:.3g}")
    except (SizingFailed, sizing.SizingError, lookup.TableError, lookup.RangeError, alpf.ModelError,
            ngspice.SimulationError, xschem.XschemError, verify.VerifyError, thd.ThdError) as error:
        raise SystemExit(f"binsize size: {error}") from None

    table = lookup.load(alpf.DEVICE, "tt")
    header = [f"generated by {command}; edit the command or its options, not this file",
              f"seed {options.seed}, tables of {table.meta['kit_version']}, {evaluations} model evaluations, "
              f"THD calibration {factor:+.2f} dB of the {options.estimate} estimate, gain midpoint {centre:.2f} dB "
              f"on the ac bench after the trim of RL"]
    about = f"sized by {command} (Sobol sample and SLSQP on the stage model)"
    with files.replacing(options.out) as stream:
        stream.write(sizing_text(stage, header, about, predicted_figures(figures, factor)).encode())
    write_calibration(options.calibration, factor, stage, corner, measured, estimate, command, options.estimate,
                      start_factor)
    print(f"{options.out}: worst noise {figures.worst_noise[1]:.3f} uVrms at {figures.worst_noise[0]}, "
          f"{evaluations} model evaluations in {time.monotonic() - wall:.0f} s on {options.jobs} jobs")


def write_calibration(path, factor, stage, corner, measured, estimate, command, kind, start):
    pair = stage["mos"]["pair"]
    text = "\n".join([
        f"# written by {command}; the thd bench less the model's estimate on the sized pair, and the",
        "# factor that the run's first round assumed",
        f'estimate = "{kind}"',
        f"factor_db = {factor:.3f}",
        f"start_db = {start:.3f}",
        f'corner = "{corner}"',
        f"bench_db = {measured:.3f}",
        f"estimate_db = {estimate:.3f}",
        f"pair_w_um = {pair['w_um']:g}",
        f"pair_l_um = {pair['l_um']:g}",
        f"pair_fingers = {pair['fingers']}",
    ]) + "\n"
    with files.replacing(path) as stream:
        stream.write(text.encode())
