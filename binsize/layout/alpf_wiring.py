"""Wiring capacitance of the alpf stage's nets, estimated from its sizing on the layout generator's geometry."""

import bisect
import collections
import collections.abc
import dataclasses
import itertools
import math
import numbers

from .. import xschem
from . import alpf, cmim, mos, ring, route, rppd, via

NETS = ("inp", "inn", "fp", "fn", "outp", "outn", "pg", "tail", "ibias")

# integrated noise at ss_hot_rc_high that a femtofarad on an input costs, to its own follower source and to any
# other net
OWN_SOURCE = {"inp": "fp", "inn": "fn"}
OWN_SOURCE_VRMS_PER_FF = 1.15e-9
OTHER_VRMS_PER_FF = 2.45e-9

# Magic's deck counts every gate as poly over its well, because its allpoly holds allfets (aF/um2)
GATE_OVER_WELL_AF = 87.433
# Magic spreads an edge's fringe over the distance d from it as 2/pi atan(d / reach)
FRINGE_REACH_UM = 0.5
# sidewall offsets of the deck (um)
METAL1_SIDEWALL_OFFSET_UM = -0.057
METAL3_SIDEWALL_OFFSET_UM = -0.045
METAL4_SIDEWALL_OFFSET_UM = 0.004
# routes further apart than this are taken as shielded by what lies between them
SIDE_REACH_UM = 2.0
# pitches that a trunk is moved by at most before it is left at the median of its ports
ROUTE_SHIFTS = 8

# the generator's geometry (um)
NM = 1e-3
ROUTE_WIDTH = route.WIDTH * NM
ROUTE_SPACE = route.SPACE * NM
ROUTE_END = route.END * NM
WELL_MARGIN = (mos.CLEARANCE + ring.WIDTH + mos.NWELL_OVER_ACTIV) * NM
PAIR_FRAME = (alpf.RING_CLEARANCE + ring.WIDTH + ring.PSD_OVER_ACTIV) * NM
# half the Metal2 pad on each substrate tie of an rppd group, as rppd_group draws it
RPPD_PAD = 300 * NM
RPPD_TIE = (rppd.IMPLANT_OVER_POLY + rppd.EXTBLOCK_PSD + rppd.PSD_ACTIV + (rppd.CONT + 2 * rppd.ACTIV_CONT) / 2) * NM \
    + RPPD_PAD
RPPD_HEAD = (rppd.SALBLOCK_CONT + rppd.CONT / 2) * NM
# CL's top plate stack, 300 nm left of the bottom plate as capacitor_block draws it
CAPACITOR_STACK = (cmim.METAL5_OVER_MIM + 300 + via.PAD[via.layers.METAL5] // 2) * NM
CAPACITOR_LEFT = CAPACITOR_STACK + via.PAD[via.layers.TOPMETAL1] / 2 * NM
CAPACITOR_BOTTOM = (cmim.METAL5_OVER_MIM + alpf.TAB) * NM

# nets whose routes the estimate lays, and the corners of the pair block that hold each device's quarters
ROUTED = ("vss", "fn", "fp", "outn", "outp", "sn", "sp", "tail", "ibias")
QUARTERS = {"p": ("west_high", "east_low"), "n": ("east_high", "west_low")}


class WiringError(ValueError):
    pass


def fringe(length):
    """Share of a strip edge's fringe that lands on a gate of this length beside it."""
    return 2 / math.pi * math.atan(length / FRINGE_REACH_UM)


def overlap(first_low, first_high, second_low, second_high):
    return max(0.0, min(first_high, second_high) - max(first_low, second_low))


# primitives

def row_length(fingers, length):
    return (2 * mos.OUTER + (fingers - 1) * mos.INNER) * NM + fingers * length


def row_height(width, source_gap=mos.GAP, drain_gap=mos.GAP):
    return width + (source_gap + drain_gap + mos.GAP + mos.BAR + 2 * mos.BUS) * NM


def rppd_group(width, length, stripes, names):
    """Width of an rppd group and its reach below and above its stripes, the link tracks included."""
    pitch = width + rppd.POLY_SPACE * NM
    head = (rppd.HEAD + rppd.IMPLANT_OVER_POLY) * NM
    tracks = (rppd.SALBLOCK_CONT + rppd.CONT + rppd.METAL_CONT + rppd.TRACK_CLEARANCE + rppd.TRACK
              + (names - 1) * rppd.TRACK_PITCH) * NM
    each = stripes / names
    above = max(head, tracks) if each >= 2 else head
    below = max(head, tracks) if each >= 3 else head
    return (stripes + 1) * pitch + width + 2 * RPPD_TIE, below, above


# blocks, as (width, height)

def follower_size(stage):
    device = stage["mos"]["follower"]
    one = row_length(device["fingers"], device["l_um"]) + 2 * WELL_MARGIN
    height = row_height(device["w_um"] / device["fingers"], alpf.FOLLOWER_SOURCE_GAP, alpf.FOLLOWER_DRAIN_GAP)
    return 2 * one + (alpf.WELL_GAP + 2 * alpf.INPUT_REACH) * NM, height + 2 * WELL_MARGIN


def pair_size(stage):
    device = stage["mos"]["pair"]
    width = row_length(device["fingers"] / 2 + 1, device["l_um"]) + 2 * WELL_MARGIN
    height = row_height(device["w_um"] / device["fingers"]) + 2 * WELL_MARGIN
    frame = alpf.WELL_GAP * NM + 2 * PAIR_FRAME
    return 2 * width + frame, 2 * height + frame


def capacitor_size(stage):
    part = stage["cmim"]["pole"]
    top = max(part["l_um"] + cmim.METAL5_OVER_MIM * NM, part["l_um"] / 2 + via.PAD[via.layers.TOPMETAL1] / 2 * NM)
    return part["w_um"] + cmim.METAL5_OVER_MIM * NM + CAPACITOR_LEFT, top + CAPACITOR_BOTTOM


@dataclasses.dataclass
class Group:
    names: tuple
    parts: list
    stripes: int  # of each resistor
    left: float
    length: float  # of a stripe
    width: float
    below: float
    above: float


def resistor_groups(devices, stripe):
    """The resistor groups lined up from x = 0, each with its stripes as resistor_block draws them."""
    found = []
    left = 0.0
    for names in alpf.RESISTOR_GROUPS:
        if names[0] not in devices:
            continue
        device = devices[names[0]]
        stripes, length = alpf.segments(device["l"], stripe)
        width, below, above = rppd_group(device["w"], length, stripes * len(names), len(names))
        found.append(Group(names, [devices[name] for name in names], stripes, left, length, width, below, above))
        left += width + alpf.GROUP_GAP * NM
    return found


def resistor_size(devices, stripe):
    groups = resistor_groups(devices, stripe)
    return groups[-1].left + groups[-1].width, max(group.length + group.below + group.above for group in groups)


@dataclasses.dataclass
class Array:
    width: float
    height: float
    inner_height: float
    bottom: float  # of the block, from the cascode row's bottom
    resistor_width: float  # R5 beside the well
    cascode_pitch: float
    lines: float  # gate lines of the mirror rows
    beside: dict  # (gate net, net of the track beside the gate line): run


def mirror_array(devices, rows):
    """The mirror array with the given count of mirror rows, and R5 beside it, as mirror_block draws them."""
    units = {}
    for role, names in (("mirror", alpf.MIRRORS), ("cascode", alpf.CASCODES)):
        first = devices[names[0]]
        dummy = row_length(1, first["l"])
        widths = [row_length(devices[name]["ng"], devices[name]["l"]) for name in names] + [dummy]
        units[role] = {"pitch": max(widths) + alpf.UNIT_GAP * NM, "dummy": dummy,
                       "height": row_height(first["w"] / first["ng"])}
    lines = alpf.mirror_lines(devices, rows)

    # nets below and above each row; rows alternate turned over and upright, and a gate line lies on the source side
    sides = []
    for index, (_, names) in enumerate(lines):
        present = {name for name in names if name in devices}
        drains = {devices[name]["nets"][0] for name in present}
        sources = {devices[name]["nets"][2] for name in present}
        sides.append((drains, sources) if index % 2 == 0 else (sources, drains))
    channels = [sides[index][0] | sides[index - 1][1] for index in range(1, len(lines))] + [sides[-1][1]]

    # rows and channels from the bottom, and the track that each gate line faces across its source bus
    first = (2 * alpf.STRAP_MARGIN + alpf.STRAP) * NM
    margins = 2 * alpf.CHANNEL_MARGIN * NM
    right = height = gate_lines = 0.0
    joined = set()
    beside = collections.defaultdict(float)
    for index, (role, names) in enumerate(lines):
        if index > 0:
            height += margins + max(1, len(channels[index - 1])) * alpf.TRACK_PITCH * NM
            joined |= sides[index][0] | sides[index][1]
        else:
            joined |= sides[index][1]
        height += units[role]["height"]
        right = max(right, first + (len(names) - 1) * units[role]["pitch"] + units[role]["dummy"])
        last = max(column for column, name in enumerate(names) if name in devices)
        run = first + (last + 1) * units[role]["pitch"]
        gate_lines += run if index > 0 else 0.0
        for net in sorted(channels[index - 1])[-1:] if index % 2 else sorted(channels[index])[:1]:
            beside[("ibias" if index == 0 else "pg", net)] += run
    height += margins + max(1, len(channels[-1])) * alpf.TRACK_PITCH * NM
    right += (alpf.JOIN_MARGIN + (len(joined) - 1) * alpf.JOIN_PITCH + alpf.JOIN) * NM
    inner = height + 2 * alpf.RING_CLEARANCE * NM

    # R5 left of the well, its pg end at the height of the reference cascode's drain bar
    resistor = devices["R5"]
    stripes, length = alpf.even_segments(resistor["l"], max(alpf.STRIPE_UM, inner - 2 * alpf.HEADS_UM))
    resistor_width, below, above = rppd_group(resistor["w"], length, stripes, 1)
    shift = RPPD_HEAD + mos.BUS / 2 * NM
    top = max(height + WELL_MARGIN, shift + length + above)
    bottom = min(-WELL_MARGIN, shift - below)
    width = right + 2 * WELL_MARGIN + alpf.WELL_TO_RESISTOR * NM + resistor_width
    return Array(width, top - bottom, inner, bottom, resistor_width, units["cascode"]["pitch"], gate_lines,
                 dict(beside))


# floorplan: the generator's candidates and its choice of the smallest box, of two equal boxes the one with the
# smaller mirror array

@dataclasses.dataclass
class Floorplan:
    area: float
    raised: bool
    rows: int
    boxes: dict  # block: (left, bottom, right, top)
    stripe: float
    array: Array


def floorplans(stage, devices):
    sizes = {"followers": follower_size(stage), "pair": pair_size(stage), "capacitor": capacitor_size(stage)}
    count = sum(devices[name]["m"] for name in alpf.MIRRORS)
    arrays = {}
    for rows in range(1, alpf.MAX_MIRROR_ROWS + 1):
        if -(-count // rows) * (rows - 1) >= count:
            continue
        array = mirror_array(devices, rows)
        if array.inner_height <= 2 * alpf.LATCH_REACH * NM + 1e-9:
            arrays[rows] = array
    gap = alpf.BLOCK_GAP * NM
    found = []
    for raised in (False, True):
        order = ((("followers", "resistors"), ("mirrors", "capacitor")) if raised
                 else (("followers", "resistors", "capacitor"), ("mirrors",)))
        beside = [sizes[name][1] for name in order[0] if name != "resistors"]
        stripe = max([alpf.STRIPE_UM] + [height - alpf.HEADS_UM for height in beside])
        blocks = dict(sizes, resistors=resistor_size(devices, stripe))
        for rows, array in arrays.items():
            blocks["mirrors"] = (array.width, array.height)
            boxes = {}

            def put_row(names, bottom):
                left = -(sum(blocks[name][0] for name in names) + (len(names) - 1) * gap) / 2
                for name in names:
                    width, height = blocks[name]
                    boxes[name] = (left, bottom, left + width, bottom + height)
                    left += width + gap
                return max(boxes[name][3] for name in names) + gap

            level = put_row(order[0], 0.0)
            width, height = blocks["pair"]
            boxes["pair"] = (-width / 2, level, width / 2, level + height)
            put_row(order[1], level + height + gap)
            span = max(box[2] for box in boxes.values()) - min(box[0] for box in boxes.values())
            found.append(Floorplan(span * max(box[3] for box in boxes.values()), raised, rows, boxes, stripe, array))
    return found


def floorplan(stage, devices=None):
    devices = devices or {device["name"]: device for device in xschem.devices(stage)}
    found = floorplans(stage, devices)
    if not found:
        raise WiringError("no floorplan keeps the mirror array within LU.a's reach of its ring")
    return min(found, key=lambda plan: (round(plan.area, 3), round(plan.array.width * plan.array.height, 3)))


# ports of the routed nets, as (left, right, height)

def follower_ports(stage, box):
    device = stage["mos"]["follower"]
    length = row_length(device["fingers"], device["l_um"])
    left, bottom, right, top = box
    reach = alpf.INPUT_REACH * NM + WELL_MARGIN
    source = bottom + WELL_MARGIN + mos.BUS / 2 * NM
    drain = top - WELL_MARGIN - mos.BUS / 2 * NM
    metal = (mos.ACTIV_OVER_CONT - mos.METAL_END) * NM
    inner = (left + reach + length - metal, right - reach - length + metal)
    pad = alpf.DRAIN_PAD * NM
    return {"fp": [(left + reach, left + reach + length, source)],
            "fn": [(right - reach - length, right - reach, source)],
            "vss": [(inner[0] - pad, inner[0], drain), (inner[1], inner[1] + pad, drain)]}


def pair_ports(stage, box):
    device = stage["mos"]["pair"]
    width = device["w_um"] / device["fingers"]
    length = row_length(device["fingers"] / 2 + 1, device["l_um"])
    left, bottom, right, top = box
    low = bottom + PAIR_FRAME + row_height(width) + 2 * WELL_MARGIN
    high = low + alpf.WELL_GAP * NM
    base = WELL_MARGIN + (mos.BUS + 2 * mos.GAP + mos.BAR) * NM
    offsets = {"gate": base - (mos.GAP + mos.BAR / 2) * NM, "source": base - (2 * mos.GAP + mos.BAR + mos.BUS / 2) * NM,
               "drain": base + width + (mos.GAP + mos.BUS / 2) * NM}
    west = (left + PAIR_FRAME + WELL_MARGIN, left + PAIR_FRAME + WELL_MARGIN + length)
    east = (right - PAIR_FRAME - WELL_MARGIN - length, right - PAIR_FRAME - WELL_MARGIN)
    found = {}
    for nets, upper, lower in ((("fp", "sp", "outn"), west, east), (("fn", "sn", "outp"), east, west)):
        for net, terminal in zip(nets, ("gate", "source", "drain")):
            found[net] = [(*upper, high + offsets[terminal]), (*lower, low - offsets[terminal])]
    rail = (ring.PSD_OVER_ACTIV + ring.WIDTH / 2) * NM
    edge = ring.PSD_OVER_ACTIV * NM
    found["vss"] = [(left + edge, right - edge, bottom + rail), (left + edge, right - edge, top - rail)]
    return found


def mirror_ports(devices, array, box):
    widths = {name: row_length(devices[name]["ng"], devices[name]["l"]) for name in alpf.CASCODES}
    left = box[0] + array.resistor_width + alpf.WELL_TO_RESISTOR * NM + WELL_MARGIN
    first = left + (2 * alpf.STRAP_MARGIN + alpf.STRAP) * NM
    bar = box[1] - array.bottom + mos.BUS / 2 * NM
    metal = (mos.ACTIV_OVER_CONT - mos.METAL_END) * NM
    found = {}
    column = 1
    for name in alpf.CASCODES:
        start = first + column * array.cascode_pitch
        column += devices[name]["m"]
        drain = devices[name]["nets"][0]
        if drain != "pg":
            found[drain] = [(start + metal, first + (column - 1) * array.cascode_pitch + widths[name] - metal, bar)]
    cascode = devices[alpf.CASCODES[0]]
    gate = bar + cascode["w"] / cascode["ng"] + (mos.BUS / 2 + mos.GAP + mos.BAR / 2) * NM
    resistor = devices["R5"]
    end = box[0] + RPPD_TIE + resistor["w"] + rppd.POLY_SPACE * NM + resistor["w"] / 2
    stub = rppd.STUB / 2 * NM
    found["ibias"] = [(first + array.cascode_pitch, first + (column - 1) * array.cascode_pitch
                       + widths[alpf.CASCODES[-1]], gate), (end - stub, end + stub, bar)]
    return found


def resistor_ports(devices, stripe, box):
    groups = resistor_groups(devices, stripe)
    lowest = max(group.below for group in groups)
    stub = rppd.STUB / 2 * NM
    found = collections.defaultdict(list)
    for group in groups:
        pitch = group.parts[0]["w"] + rppd.POLY_SPACE * NM
        bottom = box[1] + lowest - RPPD_HEAD
        top = bottom + 2 * RPPD_HEAD + group.length
        for x in (box[0] + group.left + RPPD_PAD, box[0] + group.left + group.width - RPPD_PAD):
            found["vss"].append((x - RPPD_PAD, x + RPPD_PAD, box[1] + lowest + group.length / 2))
        for order, part in enumerate(group.parts):
            first = box[0] + group.left + RPPD_TIE + (1 + order) * pitch + part["w"] / 2
            last = first + (group.stripes - 1) * len(group.names) * pitch
            for net, x, y in ((part["nets"][0], first, bottom),
                              (part["nets"][1], last, bottom if group.stripes % 2 == 0 else top)):
                if net != "vdd":
                    found[net].append((x - stub, x + stub, y))
    return found


def capacitor_ports(stage, box):
    part = stage["cmim"]["pole"]
    left, bottom, _, _ = box
    half = alpf.PORT / 2 * NM
    x = left + CAPACITOR_LEFT + part["w_um"] / 2
    stack = left + CAPACITOR_LEFT - CAPACITOR_STACK
    return {"outn": [(x - half, x + half, bottom + CAPACITOR_BOTTOM - (alpf.TAB / 2 + cmim.METAL5_OVER_MIM) * NM)],
            "outp": [(stack - half, stack + half, bottom + CAPACITOR_BOTTOM + part["l_um"] / 2)]}


# routes

def columns(items, target, trunk, taken):
    """A drop for each port, in the column nearest target that keeps clear of the drops in taken whose heights meet
    it, or None where a port has no such column. A net's drops near each other share a column, as the router joins
    them by a via there."""
    pitch = ROUTE_WIDTH + ROUTE_SPACE - 1e-9
    # the router tries columns a step apart, so it seldom lands exactly a space from another net
    clear = pitch + route.STEP * NM
    narrow = [(left + right) / 2 for left, right, _ in items if right - left < 2 * ROUTE_END]
    own = []
    found = []
    for left, right, y in sorted(items, key=lambda item: item[1] - item[0]):
        low, high = left + ROUTE_END, right - ROUTE_END
        low, high = ((left + right) / 2,) * 2 if high < low else (low, high)
        bottom, top = min(y, trunk) - ROUTE_END - ROUTE_SPACE, max(y, trunk) + ROUTE_END + ROUTE_SPACE
        near = sorted(x for x, under, over in taken if under < top and bottom < over)
        mine = own + narrow

        def free(x):
            index = bisect.bisect_right(near, x - clear)
            return ((index == len(near) or near[index] >= x + clear)
                    and all(abs(x - other) >= pitch or abs(x - other) < 1e-9 for other in mine))

        choices = [min(max(target, low), high)] + [x + side * clear for x in near for side in (-1, 1)] + mine
        choices = sorted((abs(x - target), x) for x in choices if low - 1e-9 <= x <= high + 1e-9)
        x = next((x for _, x in choices if free(x)), None)
        if x is None:
            return None
        own.append(x)
        found.append((x, y))
    return found


def routes(stage, plan, devices=None):
    """Each routed net's Metal4 trunk and Metal3 drops, laid in the router's order: the trunk at the median height of
    the net's ports or at the nearest height a pitch clear of the trunks before it where its drops find room, each
    drop in the free column nearest the mean of the ports. Where the router goes further than ROUTE_SHIFTS pitches
    for room, the trunk is left at the median."""
    devices = devices or {device["name"]: device for device in xschem.devices(stage)}
    ports = collections.defaultdict(list)
    for found in (follower_ports(stage, plan.boxes["followers"]), pair_ports(stage, plan.boxes["pair"]),
                  mirror_ports(devices, plan.array, plan.boxes["mirrors"]),
                  resistor_ports(devices, plan.stripe, plan.boxes["resistors"]),
                  capacitor_ports(stage, plan.boxes["capacitor"])):
        for net, items in found.items():
            ports[net].extend(items)
    pitch = ROUTE_WIDTH + ROUTE_SPACE

    # the router holds the landing of every narrow port for its own net before it routes any
    landings = [(net, (left + right) / 2, y - ROUTE_END, y + ROUTE_END) for net in ROUTED
                for left, right, y in ports[net] if right - left < 2 * ROUTE_END]
    taken = []
    trunks = []
    found = {}
    for net in sorted((net for net in ROUTED if len(ports[net]) >= 2), key=lambda net: (-len(ports[net]), net)):
        items = ports[net]
        heights = sorted(y for _, _, y in items)
        middle = heights[len(heights) // 2]

        # CL keeps routes off its plate, so with CL in the bottom row outn's trunk stays below its port there
        if net == "outn" and not plan.raised:
            middle = min(middle, capacitor_ports(stage, plan.boxes["capacitor"])["outn"][0][2])
        target = sum((left + right) / 2 for left, right, _ in items) / len(items)
        others = taken + [(x, low, high) for owner, x, low, high in landings if owner != net]
        clear = ROUTE_WIDTH + ROUTE_SPACE + route.STEP * NM

        # a narrow port under another net's drop has no column at any trunk height
        stuck = any(abs((left + right) / 2 - x) < clear and low < y + ROUTE_END + ROUTE_SPACE
                    and y - ROUTE_END - ROUTE_SPACE < high for left, right, y in items if right - left < 2 * ROUTE_END
                    for x, low, high in others)
        laid = None
        for shift in range(0 if stuck else ROUTE_SHIFTS):
            for trunk in (middle + shift * pitch, middle - shift * pitch) if shift else (middle,):
                drops = columns(items, target, trunk, others)
                if drops is None:
                    continue
                left = min(x for x, _ in drops) - ROUTE_END
                right = max(x for x, _ in drops) + ROUTE_END
                if all(abs(trunk - y) >= pitch - 1e-9 or overlap(left, right, low, high) <= 0
                       for y, low, high in trunks):
                    laid = {"y": trunk, "left": left, "right": right, "drops": drops}
                    break
            if laid:
                break
        else:
            drops = [((left + right) / 2 if right - left < 2 * ROUTE_END
                      else min(max(target, left + ROUTE_END), right - ROUTE_END), y) for left, right, y in items]
            laid = {"y": middle, "left": min(x for x, _ in drops) - ROUTE_END,
                    "right": max(x for x, _ in drops) + ROUTE_END, "drops": drops}
        trunks.append((laid["y"], laid["left"], laid["right"]))
        taken.extend((x, min(y, laid["y"]) - ROUTE_END, max(y, laid["y"]) + ROUTE_END) for x, y in laid["drops"])
        found[net] = laid
    return found


# terms: the quantities of the drawn stage that the capacitors scale with, in um, um2 and counts

def terms(stage):
    found = collections.defaultdict(float)
    found["one"] = 1.0
    device = stage["mos"]["follower"]
    width, length, fingers = device["w_um"], device["l_um"], device["fingers"]
    found.update({"follower.area": width * length, "follower.fingers": fingers,
                  "follower.gate_length": fingers * length, "follower.width": width,
                  "follower.finger_width": width / fingers})

    # source and drain strips face each other across a gate, the Metal1 sidewall offset within their spacing
    spacing = (2 * mos.CONT_TO_GATE - 2 * mos.METAL_END) * NM + METAL1_SIDEWALL_OFFSET_UM
    device = stage["mos"]["pair"]
    width, length, fingers = device["w_um"], device["l_um"], device["fingers"]
    found.update({"pair.area": width * length, "pair.fingers": fingers + 2, "pair.gate_length": (fingers + 2) * length,
                  "pair.fringe": width * fringe(length), "pair.sidewall": width / (length + spacing),
                  "pair.width": width, "pair.row": 2 * row_length(fingers / 2 + 1, length)})

    # mirror and cascode units; a mirror's source is vdd unless the sizing gives it a resistor
    devices = {device["name"]: device for device in xschem.devices(stage)}
    plan = floorplan(stage, devices)
    resistor = 1.0 if "mirror_source" in stage["rppd"] else 0.0
    for name in alpf.MIRRORS + alpf.CASCODES:
        device = devices[name]
        units = device["m"] * device["ng"]
        finger = device["w"] / device["ng"]
        found[f"{name}.units"] = units
        found[f"{name}.fringe"] = units * finger * fringe(device["l"])
        found[f"{name}.length"] = units * device["l"]
        found[f"{name}.sidewall"] = units * finger / (device["l"] + spacing)
        found[f"{name}.bar"] = device["m"] * plan.array.cascode_pitch
        found[f"{name}.area"] = device["m"] * device["w"] * device["l"]
    for name in alpf.MIRRORS:
        for key in ("units", "fringe", "length"):
            found[f"{name}.source_{key}"] = resistor * found[f"{name}.{key}"]
    for key in ("units", "fringe", "length", "area"):
        found[f"mirror.{key}"] = sum(found[f"{name}.{key}"] for name in alpf.MIRRORS)
    for key in ("units", "fringe", "length"):
        found[f"mirror.supply_{key}"] = (1 - resistor) * found[f"mirror.{key}"]
    for key in ("length", "bar", "area"):
        found[f"cascode.{key}"] = sum(found[f"{name}.{key}"] for name in alpf.CASCODES)
    found["mirror.lines"] = plan.array.lines
    found["mirror.height"] = plan.array.height
    for (gate, net), run in plan.array.beside.items():
        found[f"track.{gate}.{net}"] = run

    # CL's bottom plate
    part = stage["cmim"]["pole"]
    rim = 2 * cmim.METAL5_OVER_MIM * NM
    found["capacitor.area"] = (part["w_um"] + rim) * (part["l_um"] + rim)
    found["capacitor.perimeter"] = 2 * (part["w_um"] + part["l_um"])

    # routes: their lengths, the lengths over each block and over none
    left, bottom, right, top = plan.boxes["followers"]
    middle = (left + right) / 2
    regions = {"m1": (left, bottom, middle, top), "m2": (middle, bottom, right, top),
               "resistors": plan.boxes["resistors"], "mirrors": plan.boxes["mirrors"],
               "capacitor": plan.boxes["capacitor"]}
    left, bottom, right, top = plan.boxes["pair"]
    across, up = (left + right) / 2, (bottom + top) / 2
    regions.update({"west_high": (left, up, across, top), "east_high": (across, up, right, top),
                    "west_low": (left, bottom, across, up), "east_low": (across, bottom, right, up)})
    laid = routes(stage, plan, devices)
    for net, path in laid.items():
        trunk = path["y"]
        found[f"route.{net}.trunk"] = path["right"] - path["left"]
        found[f"route.{net}.drops"] = sum(abs(y - trunk) for _, y in path["drops"])
        covered = 0.0
        for region, (left, bottom, right, top) in regions.items():
            run = sum(overlap(min(y, trunk), max(y, trunk), bottom, top) for x, y in path["drops"]
                      if left <= x <= right)
            if bottom <= trunk <= top:
                run += overlap(path["left"], path["right"], left, right)
            found[f"route.{net}.over.{region}"] = run
            covered += run
        found[f"route.{net}.open"] = found[f"route.{net}.trunk"] + found[f"route.{net}.drops"] - covered
    for nets, side, other in ((("fp", "sp", "outn", "tail"), "p", "n"), (("fn", "sn", "outp"), "n", "p")):
        for net in nets:
            found[f"route.{net}.over.own"] = sum(found[f"route.{net}.over.{region}"] for region in QUARTERS[side])
            found[f"route.{net}.over.other"] = sum(found[f"route.{net}.over.{region}"] for region in QUARTERS[other])

    # runs of two nets' trunks or drops side by side, each over its spacing as in Magic's sidewall term; the router
    # keeps any two nets a space apart
    nets = sorted(laid)
    for number, first in enumerate(nets):
        one = laid[first]
        for second in nets[number + 1:]:
            two = laid[second]
            gap = max(abs(one["y"] - two["y"]) - ROUTE_WIDTH, ROUTE_SPACE)
            if gap < SIDE_REACH_UM:
                found[f"route.{first}.{second}.trunks"] = overlap(one["left"], one["right"], two["left"],
                                                                  two["right"]) / (gap + METAL4_SIDEWALL_OFFSET_UM)
            run = 0.0
            for x, y in one["drops"]:
                for u, v in two["drops"]:
                    gap = max(abs(x - u) - ROUTE_WIDTH, ROUTE_SPACE)
                    if gap < SIDE_REACH_UM:
                        run += overlap(min(y, one["y"]), max(y, one["y"]), min(v, two["y"]),
                                       max(v, two["y"])) / (gap + METAL3_SIDEWALL_OFFSET_UM)
            found[f"route.{first}.{second}.drops"] = run
    return found


# shapes of capacitor: each has terms with a coefficient (fF per unit of the term) and the pairs of nets whose
# capacitance it gives, with the quantity that stands for each term there; a fixed term is a gate area at the
# deck's coefficient
FOLLOWER = ("follower.fingers", "follower.gate_length")
PAIR = ("pair.fingers", "pair.gate_length", "pair.fringe", "one")
SHAPES = (
    ("input_source", ("fingers", "gate_length", "width", "crossing"), "follower.area", (
        ("inp", "fp", FOLLOWER + ("follower.width", "route.fp.over.m1")),
        ("inn", "fn", FOLLOWER + ("follower.width", "route.fn.over.m2")))),
    ("input_substrate", ("fingers", "gate_length", "finger_width", "tail", "supply"), None, (
        ("inp", "vss", FOLLOWER + ("follower.finger_width", "route.tail.over.m1", "route.vss.over.m1")),
        ("inn", "vss", FOLLOWER + ("follower.finger_width", "route.tail.over.m2", "route.vss.over.m2")))),
    ("input_tail", ("crossing",), None, (
        ("inp", "tail", ("route.tail.over.m1",)),
        ("inn", "tail", ("route.tail.over.m2",)))),
    ("pair_gate_source", ("fingers", "gate_length", "fringe", "one", "crossing"), "pair.area", (
        ("fp", "sp", PAIR + ("route.fp.over.own",)),
        ("fn", "sn", PAIR + ("route.fn.over.own",)))),
    ("pair_gate_drain", ("gate_length", "fringe", "one"), None, (
        ("fp", "outn", PAIR[1:]),
        ("fn", "outp", PAIR[1:]))),
    ("pair_drain_source", ("gate_length", "sidewall", "width", "one", "crossing"), None, (
        ("outn", "sp", ("pair.gate_length", "pair.sidewall", "pair.width", "one", "route.outn.over.own")),
        ("outp", "sn", ("pair.gate_length", "pair.sidewall", "pair.width", "one", "route.outp.over.own")))),
    ("follower_source_substrate", ("fingers", "gate_length", "pair_row", "trunk", "drops"), None, (
        ("fp", "vss", FOLLOWER + ("pair.row", "route.fp.trunk", "route.fp.drops")),
        ("fn", "vss", FOLLOWER + ("pair.row", "route.fn.trunk", "route.fn.drops")))),
    ("follower_sources", ("finger_width", "pair_row"), None, (
        ("fp", "fn", ("follower.finger_width", "pair.row")),)),
    ("cascode_drain_supply", ("bar", "one", "trunk"), None, (
        ("fp", "vdd", ("M3C.bar", "one", "route.fp.trunk")),
        ("fn", "vdd", ("M4C.bar", "one", "route.fn.trunk")),
        ("tail", "vdd", ("M8.bar", "one", "route.tail.trunk")))),
    ("cascode_drain_source", ("sidewall", "length"), None, (
        ("fp", "n3", ("M3C.sidewall", "M3C.length")),
        ("fn", "n4", ("M4C.sidewall", "M4C.length")),
        ("tail", "n7", ("M8.sidewall", "M8.length")),
        ("pg", "nr", ("MRC.sidewall", "MRC.length")))),
    ("cascode_drain_gate", ("units", "fringe", "length"), None, (
        ("fp", "ibias", ("M3C.units", "M3C.fringe", "M3C.length")),
        ("fn", "ibias", ("M4C.units", "M4C.fringe", "M4C.length")),
        ("tail", "ibias", ("M8.units", "M8.fringe", "M8.length")),
        ("pg", "ibias", ("MRC.units", "MRC.fringe", "MRC.length")))),
    ("cascode_source_gate", ("units", "fringe", "length", "track"), None, (
        ("ibias", "nr", ("MRC.units", "MRC.fringe", "MRC.length", "track.ibias.nr")),
        ("ibias", "n3", ("M3C.units", "M3C.fringe", "M3C.length", "track.ibias.n3")),
        ("ibias", "n4", ("M4C.units", "M4C.fringe", "M4C.length", "track.ibias.n4")),
        ("ibias", "n7", ("M8.units", "M8.fringe", "M8.length", "track.ibias.n7")))),
    ("cascode_gate_supply", ("length", "bar", "drops"), "cascode.area", (
        ("ibias", "vdd", ("cascode.length", "cascode.bar", "route.ibias.drops")),)),
    ("mirror_gate_supply", ("length", "lines", "supply_units", "supply_length", "supply_fringe", "one"),
     "mirror.area", (
        ("pg", "vdd", ("mirror.length", "mirror.lines", "mirror.supply_units", "mirror.supply_length",
                       "mirror.supply_fringe", "one")),)),
    ("mirror_gate_drain", ("units", "fringe", "length", "track"), None, (
        ("pg", "nr", ("MR.units", "MR.fringe", "MR.length", "track.pg.nr")),
        ("pg", "n3", ("M3.units", "M3.fringe", "M3.length", "track.pg.n3")),
        ("pg", "n4", ("M4.units", "M4.fringe", "M4.length", "track.pg.n4")),
        ("pg", "n7", ("M7.units", "M7.fringe", "M7.length", "track.pg.n7")))),
    ("mirror_gate_source", ("units", "fringe", "length", "track"), None, (
        ("pg", "mr_s", ("MR.source_units", "MR.source_fringe", "MR.source_length", "track.pg.mr_s")),
        ("pg", "m3_s", ("M3.source_units", "M3.source_fringe", "M3.source_length", "track.pg.m3_s")),
        ("pg", "m4_s", ("M4.source_units", "M4.source_fringe", "M4.source_length", "track.pg.m4_s")),
        ("pg", "m7_s", ("M7.source_units", "M7.source_fringe", "M7.source_length", "track.pg.m7_s")))),
    ("mirror_gate_substrate", ("height", "one"), None, (
        ("pg", "vss", ("mirror.height", "one")),)),
    ("output_plate", ("area", "pair_row", "trunk", "drops"), None, (
        ("outn", "vss", ("capacitor.area", "pair.row", "route.outn.trunk", "route.outn.drops")),)),
    ("output_tab", ("perimeter", "pair_row", "one", "trunk", "drops"), None, (
        ("outp", "vss", ("capacitor.perimeter", "pair.row", "one", "route.outp.trunk", "route.outp.drops")),)),
    ("outputs", ("perimeter", "one"), None, (
        ("outp", "outn", ("capacitor.perimeter", "one")),)),
    ("tail_substrate", ("one", "open", "trunk", "drops"), None, (
        ("tail", "vss", ("one", "route.tail.open", "route.tail.trunk", "route.tail.drops")),)),
    ("bias_substrate", ("trunk", "drops"), None, (
        ("ibias", "vss", ("route.ibias.trunk", "route.ibias.drops")),)),
    ("source_other_pair_source", ("pair_row", "one", "crossing"), None, (
        ("fp", "sn", ("pair.row", "one", "route.fp.over.other")),
        ("fn", "sp", ("pair.row", "one", "route.fn.over.other")))),
    ("source_other_output", ("one", "crossing", "output"), None, (
        ("fp", "outp", ("one", "route.fp.over.other", "route.outp.over.other")),
        ("fn", "outn", ("one", "route.fn.over.other", "route.outn.over.other")))),
    ("source_tail", ("one", "follower", "pair"), None, (
        ("fp", "tail", ("one", "route.tail.over.m1", "route.tail.over.own")),
        ("fn", "tail", ("one", "route.tail.over.m2", "route.tail.over.other")))),
    ("output_other_source", ("one", "crossing"), None, (
        ("outp", "sp", ("one", "route.outp.over.other")),
        ("outn", "sn", ("one", "route.outn.over.other")))),
    ("tail_pair_source", ("pair", "resistors"), None, (
        ("tail", "sp", ("route.tail.over.own", "route.tail.over.resistors")),
        ("tail", "sn", ("route.tail.over.other", "route.tail.over.resistors")))),
    ("routes_beside", ("trunks", "drops"), None, tuple(
        (first, second, (f"route.{first}.{second}.trunks", f"route.{first}.{second}.drops"))
        for first, second in itertools.combinations(sorted(ROUTED), 2) if first in NETS or second in NETS)),
)

# fF per unit of each term, written by binsize/layout/wiring_fit.py
COEFFICIENTS = {
    "input_source": {"fingers": 0.1363, "gate_length": 0.2101, "width": 0.0003577, "crossing": 0.04394},
    "input_substrate": {"fingers": 0.02733, "gate_length": 0.04482, "finger_width": 0.01684, "tail": 0.002594,
        "supply": 0.0167},
    "input_tail": {"crossing": 0.01363},
    "pair_gate_source": {"fingers": 0.1812, "gate_length": 0.3453, "fringe": 0.04483, "one": 0.02965,
        "crossing": 0.008653},
    "pair_gate_drain": {"gate_length": 0.08002, "fringe": 0.0474, "one": 0.0607},
    "pair_drain_source": {"gate_length": 0.09786, "sidewall": 0.02732, "width": 0.007906, "one": 1.598,
        "crossing": 0.01932},
    "follower_source_substrate": {"fingers": 0.07661, "gate_length": 0.1513, "pair_row": 0.009726, "trunk": 0.05697,
        "drops": 0.04493},
    "follower_sources": {"finger_width": 0.03084, "pair_row": 0.005672},
    "cascode_drain_supply": {"bar": 0.169, "one": 0.161, "trunk": 0.001655},
    "cascode_drain_source": {"sidewall": 0.0683, "length": 0.06023},
    "cascode_drain_gate": {"units": 0.06161, "fringe": 0.0381, "length": 0.09107},
    "cascode_source_gate": {"units": 0.2826, "fringe": 0.04386, "length": 0.2039, "track": 0.001198},
    "cascode_gate_supply": {"length": 0.06738, "bar": 0.08979, "drops": 0.04485},
    "mirror_gate_supply": {"length": 0.05561, "lines": 0.1014, "supply_units": 0.1394, "supply_length": 0.09498,
        "supply_fringe": 0.05365, "one": 2.446},
    "mirror_gate_drain": {"units": 0.06143, "fringe": 0.0459, "length": 0.06972, "track": 0.04068},
    "mirror_gate_source": {"units": 0.1043, "fringe": 0.05156, "length": 0.06269, "track": 0.0205},
    "mirror_gate_substrate": {"height": 0.04885, "one": 0.1343},
    "output_plate": {"area": 0.007846, "pair_row": 0.02991, "trunk": 0.03793, "drops": 0.06357},
    "output_tab": {"perimeter": 0.03947, "pair_row": 0.02789, "one": 1.878, "trunk": 0.0419, "drops": 0.01489},
    "outputs": {"perimeter": 0.02552, "one": 0.9708},
    "tail_substrate": {"one": 0.6965, "open": 0.0299, "trunk": 0.02648, "drops": 0.01938},
    "bias_substrate": {"trunk": 0.05336, "drops": 0.04424},
    "source_other_pair_source": {"pair_row": 0.003858, "one": 0.1989, "crossing": 0.01663},
    "source_other_output": {"one": 0.4113, "crossing": 0.001507, "output": 0.0092},
    "source_tail": {"one": 0.1929, "follower": 0.02168, "pair": 0.01323},
    "output_other_source": {"one": 0.4041, "crossing": 0.007123},
    "tail_pair_source": {"pair": 0.01854, "resistors": 0.001649},
    "routes_beside": {"trunks": 0.05367, "drops": 0.02432},
}


def estimate(stage):
    """Capacitance (F) of every extracted capacitor of each net of NETS, summed by the net at its other end.

    stage is a checked sizing (binsize.sizing.load or check). The capacitors to the nodes inside the resistors'
    stripes are left out, so outp or outn reads up to about a tenth low where its routes cross a resistor group.
    """
    found = terms(stage)
    pairs = collections.defaultdict(float)
    for name, names, fixed, members in SHAPES:
        coefficients = COEFFICIENTS[name]
        for net, far, quantities in members:
            value = GATE_OVER_WELL_AF * 1e-3 * found[fixed] if fixed else 0.0
            value += sum(coefficients[term] * found[quantity] for term, quantity in zip(names, quantities))
            pairs[(net, far)] += value * 1e-15
    result = {net: {} for net in NETS}
    for (net, far), value in pairs.items():
        for one, other in ((net, far), (far, net)):
            if one in result and value > 0:
                result[one][other] = result[one].get(other, 0.0) + value
    return result


def weighted_input(far, net):
    """Integrated input noise (V rms) that an input's capacitors far ({far net: F}) cost at ss_hot_rc_high."""
    if not isinstance(net, str) or net not in OWN_SOURCE:
        raise ValueError(f"{net!r} is not an input; weighted_input takes inp or inn")
    if not isinstance(far, collections.abc.Mapping):
        raise ValueError(f"the capacitors of {net} must be a mapping of far net to farads, not {far!r}")
    cost = 0.0
    for other, value in far.items():
        if not isinstance(other, str) or not other or other == net:
            raise ValueError(f"{other!r} is not a far net of {net}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{net} to {other}: {value!r} is not a capacitance in farads")
        if value < 0:
            raise ValueError(f"{net} to {other}: {value!r} F is negative")
        weight = OWN_SOURCE_VRMS_PER_FF if other == OWN_SOURCE[net] else OTHER_VRMS_PER_FF
        cost += weight * value / 1e-15
    return cost
