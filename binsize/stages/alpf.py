"""Model of the alpf stage on the gm/ID tables: operating point, gain, input capacitance and noise."""

import dataclasses
import math
import pathlib
import tomllib

from scipy import optimize

from .. import lookup, sizing

DEVICE = "sg13_hv_pmos"
ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "alpf.limits.toml"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SENSOR = 2e-12
SENSOR_RESISTOR = 1e12
LOAD = 1e-12
BAND = (100.0, 1e4)
SIGNAL_PEAK = 0.05

# process corners of the tables by process and temperature
TABLES = {("tt", 27): "tt", ("ss", -40): "ss_cold", ("ss", 85): "ss_hot", ("ff", -40): "ff_cold",
          ("ff", 85): "ff_hot"}

# rppd (r3_cmc of the kit): sheet resistance by corner, width offsets of the subcircuit and the
# model, end resistance per end, temperature coefficients and flicker noise
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_OFFSET = 0.006
RPPD_MODEL_WIDTH_OFFSET = 0.006
RPPD_END = 35e-6
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
RPPD_END_TC1 = -950e-6
RPPD_KFN, RPPD_AFN, RPPD_BFN = 4.601e-11, 1.886, 0.9963

# cap_cmim: area capacitance by corner and perimeter capacitance
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_PERIMETER = 40e-18


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    table: str
    res: str
    cap: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The specification's corners, each with the table of its process and temperature."""
    found = {}
    for row in tomllib.loads(pathlib.Path(path).read_text())["corner"]:
        key = (row["process"], int(row["temp"]))
        if key not in TABLES:
            raise ModelError(f"corner {row['name']}: no table at {row['process']} and {row['temp']} C")
        found[row["name"]] = Corner(row["name"], TABLES[key], row["res"], row["cap"], float(row["vdd"]),
                                    float(row["temp"]))
    return found


def rppd(part, corner, current=0.0):
    """Resistance (ohm) and noise of one rppd: thermal V2/Hz and flicker V2/Hz at 1 Hz."""
    delta = corner.temp - 27.0
    width = part["w_um"] + RPPD_WIDTH_OFFSET
    body = RPPD_SHEET[corner.res] * part["l_um"] / (width + RPPD_MODEL_WIDTH_OFFSET)
    body *= 1 + delta * (RPPD_TC1 + delta * RPPD_TC2)
    ends = 2 * RPPD_END / (part["w_um"] * 1e-6) * (1 + delta * RPPD_END_TC1)
    resistance = body + ends
    thermal = 4 * BOLTZMANN * (corner.temp + KELVIN) * resistance
    flicker = RPPD_KFN * (abs(current) / width) ** RPPD_AFN * width / part["l_um"] * body ** 2
    return resistance, thermal, flicker


def cmim(part, corner):
    return CMIM_AREA[corner.cap] * part["w_um"] * part["l_um"] + CMIM_PERIMETER * 2 * (part["w_um"] + part["l_um"])


def band_integral(exponent, low=BAND[0], high=BAND[1]):
    """Integral of f**-exponent from low to high."""
    if abs(exponent - 1) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def operate(table, name, device, current, vds, vsb, guess=None):
    """Operating point of a device class carrying current (A), values scaled to its width.

    gm/ID is solved so that ID/W matches, first by the secant method from a guess (the previous
    pass of the operating point), then by bisection over the table's whole range.
    """
    width = device["w_um"] * device["units"]
    wanted = current / width

    def error(gm_id):
        return math.log(table.by_gm_id(gm_id, device["l_um"], vds, vsb)["id"] / wanted)

    low, high = table.gm_id_range(device["l_um"], vsb, vds)
    if guess and low < guess * 0.99 and guess * 1.01 < high:
        step = guess * 1e-3
        points = [(guess, error(guess)), (guess + step, error(guess + step))]
        for _ in range(6):
            (first, at_first), (second, at_second) = points[-2:]
            if abs(at_second) < 1e-9 or at_second == at_first:
                break
            following = second - at_second * (second - first) / (at_second - at_first)
            if not low < following < high:
                break
            points.append((following, error(following)))
        if abs(points[-1][1]) < 1e-9:
            return table.by_gm_id(points[-1][0], device["l_um"], vds, vsb, id=current)
    ends = error(low), error(high)
    if ends[0] * ends[1] > 0:
        weakest, strongest = (wanted * math.exp(value) for value in sorted(ends))
        raise lookup.RangeError(f"{name}: ID/W = {wanted:.4g} A/um is outside {weakest:.4g} to {strongest:.4g} A/um, "
                                f"the range of the {table.device} {table.corner} table at L = {device['l_um']:g} um, "
                                f"VDS = {vds:.4g} V, VSB = {vsb:.4g} V")
    gm_id = optimize.brentq(error, low, high, rtol=1e-9)
    return table.by_gm_id(gm_id, device["l_um"], vds, vsb, id=current)


@dataclasses.dataclass
class Prediction:
    corner: Corner
    nodes: dict
    devices: dict
    gain: float
    gain_db: float
    pole_hz: float
    cin_f: float
    idd_a: float
    thd_db: float
    follower_factor: float
    density_1khz: dict
    noise: dict

    @property
    def noise_v2(self):
        return sum(self.noise.values())

    @property
    def noise_uvrms(self):
        return math.sqrt(self.noise_v2) * 1e6

    @property
    def gm(self):
        return {name: values["gm"] for name, values in self.devices.items()}


def evaluate(stage, corner="tt", tables=None, iterations=30, fast=False):
    """The stage of a checked sizing at one corner of the specification (a name or a Corner).

    fast reads the tables sampled again on the current density (lookup.Grid), for the sizer, in
    place of solving gm/ID at every device by the accurate lookup.
    """
    corner = corners()[corner] if isinstance(corner, str) else corner
    if fast:
        grid = lookup.grid(DEVICE, corner.table)
    else:
        table = (tables or {}).get(corner.table) or lookup.load(DEVICE, corner.table)
    bias, devices, resistors = stage["bias"], stage["mos"], stage["rppd"]
    ibias, follower, tail = bias["ibias_ua"] * 1e-6, bias["follower_ua"] * 1e-6, bias["tail_ua"] * 1e-6
    vdd, vin = corner.vdd, bias["vin_dc_v"]
    half = tail / 2

    # passives
    bias_r = rppd(resistors["bias"], corner, ibias)[0]
    rs, rs_thermal, rs_flicker = rppd(resistors["degeneration"], corner, half)
    rl, rl_thermal, rl_flicker = rppd(resistors["load"], corner, half)
    drop, mirror = 0.0, (0.0, 0.0, 0.0)
    sources = sizing.mirror_resistors(stage)
    if sources:
        drop = ibias * rppd(sources["reference"], corner, ibias)[0]
        mirror = rppd(sources["follower_source"], corner, follower)
    cl = cmim(stage["cmim"]["pole"], corner)

    # operating point, iterated because every VSG depends on its VDS and VSB
    vsd = {"MR": 0.45, "MRC": 0.5, "M3": 0.45, "M3C": 1.0, "M7": 0.45, "M8": 1.0, "M1": 1.0, "M5": 1.0}
    vsb = {"MR": drop, "M3": drop, "M7": drop, "MRC": 0.45, "M3C": 0.45, "M8": 0.45}
    classes = {"MR": ("reference", ibias), "MRC": ("reference_cascode", ibias), "M3": ("follower_source", follower),
               "M3C": ("follower_cascode", follower), "M7": ("tail_source", tail), "M8": ("tail_cascode", tail),
               "M1": ("follower", follower), "M5": ("pair", half)}
    previous, found = None, {}
    for _ in range(iterations):
        if fast:
            rows = [(devices[kind]["l_um"], vsb.get(name, 0.0), vsd[name],
                     devices[kind]["w_um"] * devices[kind]["units"], current) for name, (kind, current) in classes.items()]
            found = dict(zip(classes, grid.many(rows)))
        else:
            found = {name: operate(table, name, devices[kind], current, vsd[name], vsb.get(name, 0.0),
                                   found.get(name, {}).get("gm_id"))
                     for name, (kind, current) in classes.items()}
        gate = vdd - drop - found["MR"]["vgs"]
        cascode_gate = gate - ibias * bias_r
        nodes = {"pg": gate, "ibias": cascode_gate, "fp": vin + found["M1"]["vgs"]}
        nodes["nr"] = cascode_gate + found["MRC"]["vgs"]
        nodes["n3"] = cascode_gate + found["M3C"]["vgs"]
        nodes["n7"] = cascode_gate + found["M8"]["vgs"]
        nodes["sp"] = nodes["fp"] + found["M5"]["vgs"]
        nodes["tail"] = nodes["sp"] + half * rs
        nodes["outp"] = half * rl
        source = vdd - drop
        vsd = {"MR": source - nodes["nr"], "MRC": nodes["nr"] - gate, "M3": source - nodes["n3"],
               "M3C": nodes["n3"] - nodes["fp"], "M7": source - nodes["n7"], "M8": nodes["n7"] - nodes["tail"],
               "M1": nodes["fp"], "M5": nodes["sp"] - nodes["outp"]}
        vsb = {"MR": drop, "M3": drop, "M7": drop, "MRC": vdd - nodes["nr"], "M3C": vdd - nodes["n3"],
               "M8": vdd - nodes["n7"]}
        for name, value in vsd.items():
            if value <= 0:
                raise ModelError(f"{name}: no operating point at {corner.name}, VSD of {value:.3g} V")
        for name, value in vsb.items():
            if value < 0:
                raise ModelError(f"{name}: no operating point at {corner.name}, VSB of {value:.3g} V")
        state = tuple(vsd.values()) + tuple(vsb.values())
        if previous and max(abs(a - b) for a, b in zip(state, previous)) < 1e-5:
            break
        previous = state
    else:
        raise ModelError(f"the operating point at {corner.name} did not settle in {iterations} iterations")

    for name, values in found.items():
        values["vsd"] = vsd[name]
        values["headroom"] = vsd[name] - values["vdsat"]
    mirrored = {"M2": "M1", "M4": "M3", "M4C": "M3C", "M6": "M5"}
    devices_out = found | {name: found[twin] for name, twin in mirrored.items()}

    # follower and pair gain; the bulks of M1 and M5 sit on their sources
    m1, m3, m3c, m5 = found["M1"], found["M3"], found["M3C"], found["M5"]
    # a source resistor degenerates M3, which raises the resistance under its cascode
    source_gm = m3["gm"] + m3["gmb"] if drop else m3["gm"]
    source_degeneration = 1 + source_gm * mirror[0]
    under_cascode = source_degeneration / m3["gds"] + mirror[0]
    source_out = m3c["gds"] / (1 + (m3c["gm"] + m3c["gmb"] + m3c["gds"]) * under_cascode)
    conductance = m1["gm"] + m1["gds"] + source_out
    follower_gain = m1["gm"] / conductance
    degeneration = 1 + m5["gm"] * rs
    transconductance = m5["gm"] / (degeneration + m5["gds"] * rs)
    output_r = rl / (1 + m5["gds"] * rl / degeneration)
    pole = 1 / (2 * math.pi * output_r * (2 * cl + LOAD + m5["cgd"]))
    gain = follower_gain * transconductance * output_r / math.hypot(1, 1e3 / pole)

    # input: Cgd is not bootstrapped, Cgs and Cgb follow the source (the bulk is on it)
    gate_source = m1["cgs"] + m1["cgb"]
    cin = m1["cgd"] + (1 - follower_gain) * gate_source
    divider = SENSOR + m1["cgd"] + (1 - follower_gain) * gate_source
    factor = (divider + follower_gain * gate_source) / (follower_gain * SENSOR)
    to_sensor = divider / (follower_gain * SENSOR)

    # noise densities referred to vsig: white (V2/Hz) and flicker (V2/Hz at 1 Hz) with its exponent
    temperature = corner.temp + KELVIN
    cascode_share = (1 / (1 + (m3c["gm"] + m3c["gmb"]) * under_cascode)) ** 2
    to_source = 2 * (factor / conductance) ** 2
    resistor_share = (source_gm / source_degeneration) ** 2
    terms = {
        "followers": (2 * m1["thermal"] * (factor / conductance) ** 2,
                      2 * m1["flicker"] * (factor / conductance) ** 2, m1["flicker_exponent"]),
        "pair": (2 * m5["thermal"] / m5["gm"] ** 2 * to_sensor ** 2,
                 2 * m5["flicker"] / m5["gm"] ** 2 * to_sensor ** 2, m5["flicker_exponent"]),
        "degeneration": (2 * rs_thermal * to_sensor ** 2, 2 * rs_flicker * to_sensor ** 2, RPPD_BFN),
        "load": (2 * rl_thermal / (transconductance * output_r) ** 2 * to_sensor ** 2,
                 2 * rl_flicker / (transconductance * output_r) ** 2 * to_sensor ** 2, RPPD_BFN),
    }
    terms = {name: [term] for name, term in terms.items()}
    terms["follower_sources"] = [
        ((m3["thermal"] / source_degeneration ** 2 + cascode_share * m3c["thermal"]) * to_source,
         (m3["flicker"] / source_degeneration ** 2 + cascode_share * m3c["flicker"]) * to_source, m3["flicker_exponent"]),
        (resistor_share * mirror[1] * to_source, resistor_share * mirror[2] * to_source, RPPD_BFN),
    ]
    noise = {name: sum(white * (BAND[1] - BAND[0]) + flicker * band_integral(exponent)
                       for white, flicker, exponent in parts) for name, parts in terms.items()}
    density = {name: sum(white + flicker / 1e3 ** exponent for white, flicker, exponent in parts)
               for name, parts in terms.items()}

    # the 1 Tohm bias resistors inject a current whose gate voltage falls as 1/f
    sensor = 2 * 4 * BOLTZMANN * temperature / SENSOR_RESISTOR / (2 * math.pi * SENSOR) ** 2
    noise["sensor_resistors"] = sensor * band_integral(2)
    density["sensor_resistors"] = sensor / 1e3 ** 2

    # the reference and the tail are common to both sides, so they leave no differential noise
    noise["reference"] = 0.0
    density["reference"] = 0.0

    # third harmonic of the degenerated pair, uncalibrated
    x = m5["gm_id"] * SIGNAL_PEAK * follower_gain / 2
    thd = 20 * math.log10(x ** 2 / (12 * degeneration ** 3))

    idd = ibias + 2 * follower + tail
    nodes.update({"outn": nodes["outp"], "fn": nodes["fp"], "sn": nodes["sp"], "n4": nodes["n3"]})
    return Prediction(corner, nodes, devices_out, gain, 20 * math.log10(gain), pole, cin, idd, thd,
                      factor ** 2, density, noise)
