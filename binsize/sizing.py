"""Sizing files of the alpf stage: every size and current, read and checked before anything is written."""

import math
import pathlib
import tomllib

MOS_CLASSES = ("reference", "reference_cascode", "follower", "follower_source", "follower_cascode",
               "pair", "tail_source", "tail_cascode")
RPPD_CLASSES = ("degeneration", "load", "bias")
OPTIONAL_RPPD = ("mirror_source",)
CMIM_CLASSES = ("pole",)
BIAS_KEYS = ("ibias_ua", "follower_ua", "tail_ua", "vin_dc_v")

MOS_KEYS = ("w_um", "l_um", "fingers", "units")
PASSIVE_KEYS = ("w_um", "l_um")

# kit limits of the xschem device checks: hv PMOS finger width and length, rppd and cap_cmim sides
MIN_FINGER_UM = 0.3
MIN_MOS_L_UM = 0.4
MIN_RPPD_UM = 0.5
MIN_CMIM_UM = 1.14
MAX_CMIM_UM2 = 5625.0

# mirror devices and cascodes against the reference branch that sets their current
MIRRORS = {"follower_source": ("reference", "follower_ua"), "tail_source": ("reference", "tail_ua"),
           "follower_cascode": ("reference_cascode", "follower_ua"), "tail_cascode": ("reference_cascode", "tail_ua")}
RATIO_TOLERANCE = 1e-3

# sizes that a mirror shares with its reference are compared to this part, because a width over a
# finger count is not exact in floating point (3.3/3 is not 1.1)
SIZE_TOLERANCE = 1e-6


class SizingError(ValueError):
    pass


def number(table, key, where, integer=False):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}.{key}: {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise SizingError(f"{where}.{key}: {value!r} is not a whole number")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}.{key}: {value!r} must be above zero")
    return value


def section(table, key, where, keys):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    found = table[key]
    if not isinstance(found, dict):
        raise SizingError(f"{where}.{key}: not a table")
    for name in found:
        if name not in keys:
            raise SizingError(f"{where}.{key}.{name}: unknown key")
    return found


def same(first, second):
    return math.isclose(first, second, rel_tol=SIZE_TOLERANCE)


def check_keys(table, where, keys):
    for name in table:
        if name not in keys:
            raise SizingError(f"{where}.{name}: unknown key" if where else f"{name}: unknown key")


def mos(table, name):
    where = f"mos.{name}"
    found = section(table, name, "mos", MOS_KEYS)
    device = {key: number(found, key, where, integer=key in ("fingers", "units")) for key in MOS_KEYS}
    if device["w_um"] / device["fingers"] < MIN_FINGER_UM - 1e-9:
        raise SizingError(f"{where}.w_um: {device['w_um']} um in {device['fingers']} fingers is below the kit's "
                          f"finger width of {MIN_FINGER_UM} um")
    if device["l_um"] < MIN_MOS_L_UM - 1e-9:
        raise SizingError(f"{where}.l_um: {device['l_um']} um is below the kit's {MIN_MOS_L_UM} um")
    return device


def passive(table, group, name, least):
    where = f"{group}.{name}"
    found = section(table, name, group, PASSIVE_KEYS)
    part = {key: number(found, key, where) for key in PASSIVE_KEYS}
    for key in PASSIVE_KEYS:
        if part[key] < least - 1e-9:
            raise SizingError(f"{where}.{key}: {part[key]} um is below the kit's {least} um")
    return part


def check(data):
    """The sizing as plain dictionaries, or SizingError naming the first key that is wrong."""
    if not isinstance(data, dict):
        raise SizingError("not a table")
    check_keys(data, "", ("stage", "about", "bias", "mos", "rppd", "cmim", "predicted"))
    if not isinstance(data.get("predicted", {}), dict):
        raise SizingError("predicted: not a table")
    if data.get("stage") != "alpf":
        raise SizingError(f"stage: {data.get('stage')!r} is not alpf" if "stage" in data else "stage: missing")
    about = data.get("about", "")
    if not isinstance(about, str):
        raise SizingError("about: not a string")

    bias_table = section(data, "bias", "", BIAS_KEYS)
    bias = {key: number(bias_table, key, "bias") for key in BIAS_KEYS}
    devices = section(data, "mos", "", MOS_CLASSES)
    devices = {name: mos(devices, name) for name in MOS_CLASSES}
    resistors = section(data, "rppd", "", RPPD_CLASSES + OPTIONAL_RPPD)
    names = RPPD_CLASSES + tuple(name for name in OPTIONAL_RPPD if name in resistors)
    resistors = {name: passive(resistors, "rppd", name, MIN_RPPD_UM) for name in names}
    capacitors = section(data, "cmim", "", CMIM_CLASSES)
    capacitors = {name: passive(capacitors, "cmim", name, MIN_CMIM_UM) for name in CMIM_CLASSES}
    for name, part in capacitors.items():
        if part["w_um"] * part["l_um"] > MAX_CMIM_UM2:
            raise SizingError(f"cmim.{name}: {part['w_um'] * part['l_um']:g} um2 is above the kit's "
                              f"{MAX_CMIM_UM2:g} um2")

    # the layout draws each pair device as two common-centroid halves of equal finger count
    pair = devices["pair"]
    if pair["fingers"] % 2:
        raise SizingError(f"mos.pair.fingers: {pair['fingers']} fingers cannot be split into two equal "
                          "common-centroid halves; the pair needs an even finger count")

    # a mirror copies its reference only at the same L and finger width, by its width in units
    for name, (reference, current) in MIRRORS.items():
        device, source = devices[name], devices[reference]
        if not same(device["l_um"], source["l_um"]):
            raise SizingError(f"mos.{name}.l_um: {device['l_um']} um differs from mos.{reference}.l_um "
                              f"({source['l_um']} um)")
        if not same(device["w_um"] / device["fingers"], source["w_um"] / source["fingers"]):
            raise SizingError(f"mos.{name}.w_um: finger width {device['w_um'] / device['fingers']:.9g} um differs "
                              f"from that of mos.{reference} ({source['w_um'] / source['fingers']:.9g} um)")
        ratio = device["w_um"] * device["units"] / (source["w_um"] * source["units"])
        wanted = bias[current] / bias["ibias_ua"]
        if abs(ratio / wanted - 1) > RATIO_TOLERANCE:
            raise SizingError(f"mos.{name}.units: a ratio of {ratio:g} to mos.{reference} carries "
                              f"{ratio * bias['ibias_ua']:g} uA, not bias.{current} = {bias[current]:g} uA")

    stage = {"stage": "alpf", "about": about, "bias": bias, "mos": devices, "rppd": resistors, "cmim": capacitors}
    mirror_resistors(stage)
    return stage


# rppd of the kit (r3_cmc): the body on the drawn width plus 6 nm in the subcircuit and 6 nm more in
# the model, at the typical sheet resistance, and 35 ohm um at each end
RPPD_SHEET_OHM = 260.0
RPPD_SUBCIRCUIT_WIDTH_OFFSET_UM = 0.006
RPPD_MODEL_WIDTH_OFFSET_UM = 0.006
RPPD_END_OHM_UM = 35.0
GRID_UM = 0.01


def rppd_typical(width, length):
    """Resistance (ohm) of an rppd at the typical corner and 27 C."""
    body_width = width + RPPD_SUBCIRCUIT_WIDTH_OFFSET_UM + RPPD_MODEL_WIDTH_OFFSET_UM
    return RPPD_SHEET_OHM * length / body_width + 2 * RPPD_END_OHM_UM / width


def rppd_length(resistance, width):
    """Length (um) of an rppd of the given width for a resistance at the typical corner and 27 C."""
    body_width = width + RPPD_SUBCIRCUIT_WIDTH_OFFSET_UM + RPPD_MODEL_WIDTH_OFFSET_UM
    return (resistance - 2 * RPPD_END_OHM_UM / width) * body_width / RPPD_SHEET_OHM


def on_grid(value, step=GRID_UM):
    return round(round(value / step) * step, 6)


def mirror_resistors(stage):
    """The source resistor of every device of the gate line, or an empty dict without one.

    rppd.mirror_source is the reference's resistor. Each mirror gets one of the same width whose
    resistance is the reference's times ibias over the mirror's own branch current, so that every
    device drops the same voltage.
    """
    part = stage["rppd"].get("mirror_source")
    if not part:
        return {}
    bias = stage["bias"]
    drop = rppd_typical(part["w_um"], part["l_um"]) * bias["ibias_ua"]
    found = {"reference": dict(part)}
    for name in ("follower_source", "tail_source"):
        length = on_grid(rppd_length(drop / bias[MIRRORS[name][1]], part["w_um"]))
        if length < MIN_RPPD_UM - 1e-9:
            raise SizingError(f"rppd.mirror_source.l_um: {part['l_um']:g} um scales to {length:g} um in the "
                              f"source of mos.{name}, below the kit's {MIN_RPPD_UM} um")
        found[name] = {"w_um": part["w_um"], "l_um": length}
    return found


def load(path):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except OSError as error:
        raise SizingError(f"{path}: unreadable sizing file ({error.strerror or error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not a TOML file: {error}") from None
    try:
        return check(data)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None

