"""Box areas of the alpf layout's groups, worked out from the sizing without drawing it."""

from .. import sizing, xschem
from . import DBU, grid, layers, mos, rppd
from .alpf import (BLOCK_GAP, CASCODES, CHANNEL_MARGIN, FOLLOWER_DRAIN_GAP, FOLLOWER_SOURCE_GAP, GROUP_GAP, GROUPS,
                   HEADS_UM, INPUT_REACH, JOIN, JOIN_MARGIN, JOIN_PITCH, LATCH_REACH, MIRRORS, RESISTOR_GROUPS,
                   RING_CLEARANCE, STRAP, STRAP_MARGIN, STRIPE_UM, TAB, TRACK_PITCH, UNIT_GAP, WELL_GAP,
                   WELL_TO_RESISTOR, LayoutError, even_segments, mirror_lines, mirror_rows, segments)
from .cmim import METAL5_OVER_MIM, _plate
from .ring import PSD_OVER_ACTIV, WIDTH as RING
from .via import PAD

# stage box over the sum of its groups' boxes, from binsize layout alpf --areas on blocks/alpf/sizing.toml
# with the mirror array in four rows (29848 um2 over 22005 um2)
STAGE_OVER_GROUPS = 1.356

# a device with its own ring reaches this far past its buses and fingers, to the edge of its n-well
WELL_REACH = mos.CLEARANCE + RING + mos.NWELL_OVER_ACTIV


# primitives, in nm

def mos_width(length_nm, fingers):
    return 2 * mos.OUTER + fingers * length_nm + (fingers - 1) * mos.INNER


def mos_height(finger_nm, source_gap=mos.GAP, drain_gap=mos.GAP):
    return finger_nm + drain_gap + mos.BUS + mos.GAP + mos.BAR + source_gap + mos.BUS


def rppd_group_box(width_nm, length_nm, resistors, stripes):
    """Edges (left, bottom, right, top) of an rppd group: stripes per resistor, interdigitated between a
    dummy at each end."""
    right = (resistors * stripes + 1) * (width_nm + rppd.POLY_SPACE) + width_nm
    tie = rppd.IMPLANT_OVER_POLY + rppd.EXTBLOCK_PSD + rppd.PSD_ACTIV
    pad = tie + rppd.CONT / 2 + rppd.ACTIV_CONT + 300
    implant = rppd.HEAD + rppd.IMPLANT_OVER_POLY
    track = (rppd.SALBLOCK_CONT + rppd.CONT + rppd.METAL_CONT + rppd.TRACK_CLEARANCE + rppd.TRACK
             + (resistors - 1) * rppd.TRACK_PITCH)
    top = length_nm + (track if stripes >= 2 else implant)
    bottom = -(track if stripes >= 3 else implant)
    return -pad, bottom, right + pad, top


# groups, as width and height in nm

def pair_box(stage):
    device = stage["mos"]["pair"]
    fingers = device["fingers"]
    finger = device["w_um"] / fingers / DBU
    width = mos_width(device["l_um"] / DBU, fingers // 2 + 1) + 2 * WELL_REACH
    height = mos_height(finger) + 2 * WELL_REACH
    outside = RING_CLEARANCE + RING + PSD_OVER_ACTIV
    return 2 * width + WELL_GAP + 2 * outside, 2 * height + WELL_GAP + 2 * outside


def follower_box(stage):
    device = stage["mos"]["follower"]
    finger = device["w_um"] / device["fingers"] / DBU
    width = mos_width(device["l_um"] / DBU, device["fingers"]) + 2 * WELL_REACH
    height = mos_height(finger, FOLLOWER_SOURCE_GAP, FOLLOWER_DRAIN_GAP) + 2 * WELL_REACH
    return 2 * width + WELL_GAP + 2 * INPUT_REACH, height


def capacitor_box(stage):
    part = stage["cmim"]["pole"]
    width, length = part["w_um"] / DBU, part["l_um"] / DBU
    side, end = _plate(round(width)), _plate(round(length))
    stack = METAL5_OVER_MIM + 300 + PAD[layers.METAL5] // 2 + PAD[layers.TOPMETAL1] // 2
    left = -max(stack, side)
    bottom = -max(METAL5_OVER_MIM + TAB, end)
    right = width + max(METAL5_OVER_MIM, side)
    top = max(length + max(METAL5_OVER_MIM, end), length / 2 + PAD[layers.TOPMETAL1] // 2)
    return right - left, top - bottom


def resistor_box(devices, stripe_um):
    found = {device["name"]: device for device in devices if device["model"] == "rppd"}
    widths = []
    bottom = top = 0
    for names in RESISTOR_GROUPS:
        if names[0] not in found:
            continue
        device = found[names[0]]
        count, length = segments(device["l"], stripe_um)
        left, low, right, high = rppd_group_box(device["w"] / DBU, length / DBU, len(names), count)
        widths.append(right - left)
        bottom, top = min(bottom, low), max(top, high)
    return sum(widths) + (len(widths) - 1) * GROUP_GAP, top - bottom


def mirror_box(devices, rows):
    """The mirror array's box with its ring, strap and R5, or None where its rows stand too far from the
    ring for LU.a."""
    devices = {device["name"]: device for device in devices}

    def finger(name):
        return devices[name]["w"] / devices[name]["ng"] / DBU

    widths, heights = {}, {}
    for role, names in (("mirror", MIRRORS), ("cascode", CASCODES)):
        for name in names:
            device = devices[name]
            widths[name] = mos_width(device["l"] / DBU, device["ng"])
            heights[name] = mos_height(finger(name))
        widths[role] = mos_width(devices[names[0]]["l"] / DBU, 1)
        heights[role] = heights[names[0]]
    pitch = {role: max(widths[name] for name in names + (role,)) + UNIT_GAP
             for role, names in (("mirror", MIRRORS), ("cascode", CASCODES))}

    lines = mirror_lines(devices, rows)

    def nets(index, side):
        turned = index % 2 == 0
        found = set()
        for name in lines[index][1]:
            if name in devices:
                drain, _, source, _ = devices[name]["nets"]
                found.add(drain if turned == (side == "low") else source)
        return found

    # rows and the channels of tracks between them
    first = 2 * STRAP_MARGIN + STRAP
    right = first
    height = 0
    channels = []
    for index, (role, names) in enumerate(lines):
        if index > 0:
            channels.append(nets(index, "low") | nets(index - 1, "high"))
            height += 2 * CHANNEL_MARGIN + max(1, len(channels[-1])) * TRACK_PITCH
        height += max(heights[name] for name in names)
        right = max(right, first + (len(names) - 1) * pitch[role] + widths[names[-1]])
    channels.append(nets(len(lines) - 1, "high"))
    height += 2 * CHANNEL_MARGIN + max(1, len(channels[-1])) * TRACK_PITCH

    # joins of the nets that run in several channels
    joined = set().union(*channels)
    if any(sum(net in found for found in channels) > 1 for net in joined):
        right += JOIN_MARGIN + (len(joined) - 1) * JOIN_PITCH + JOIN

    inner = height + 2 * RING_CLEARANCE
    if inner > 2 * LATCH_REACH:
        return None
    reach = RING_CLEARANCE + RING + mos.NWELL_OVER_ACTIV
    well = (-reach, -reach, right + reach, height + reach)

    # R5 beside the ring, its a end level with the pg bar on the cascode row's drain buses
    device = devices["R5"]
    count, length = even_segments(device["l"], max(STRIPE_UM, (inner - 2 * HEADS_UM * 1000) * DBU))
    left, bottom, right_edge, top = rppd_group_box(device["w"] / DBU, length / DBU, 1, count)
    head = (-(rppd.SALBLOCK_CONT + rppd.CONT + rppd.METAL_CONT) + (-rppd.SALBLOCK_CONT + rppd.METAL_CONT)) // 2
    shift = grid(mos.BUS // 2 - head)
    width = well[2] - well[0] + WELL_TO_RESISTOR + right_edge - left
    return width, max(well[3], top + shift) - min(well[1], bottom + shift)


# the floorplan

def estimate(stage):
    """Box area (um2) of every group in the floorplan that the generator would keep, their sum ("groups"),
    the stage as that sum times STAGE_OVER_GROUPS ("stage") and the box of the placed groups ("floorplan").

    The floorplan is chosen as draw() chooses it, less the router: where the router fails the smallest
    floorplan, the generator keeps a larger one and the estimate does not follow it.
    """
    stage = sizing.check(stage)
    devices = xschem.devices(stage)
    fixed = {"pair": pair_box(stage), "followers": follower_box(stage), "capacitor": capacitor_box(stage)}
    arrays = {rows: mirror_box(devices, rows) for rows in mirror_rows(stage)}

    best = None
    for raised in (False, True):
        if raised:
            layout_rows = (("followers", "resistors"), ("mirrors", "capacitor"))
        else:
            layout_rows = (("followers", "resistors", "capacitor"), ("mirrors",))

        # resistor stripes as long as the bottom row is high, less their heads and links
        beside = [round(fixed[name][1]) * DBU for name in layout_rows[0] if name in fixed]
        resistors = resistor_box(devices, max([STRIPE_UM] + [height - HEADS_UM for height in beside]))

        for rows, array in arrays.items():
            if array is None:
                continue
            boxes = dict(fixed, resistors=resistors, mirrors=array)
            width = max(sum(boxes[name][0] for name in row) + (len(row) - 1) * BLOCK_GAP for row in layout_rows)
            width = max(width, boxes["pair"][0])
            height = sum(max(boxes[name][1] for name in row) for row in layout_rows)
            height += boxes["pair"][1] + 2 * BLOCK_GAP
            # of two equal boxes, the smaller mirror array, as draw() keeps it
            key = (width * height, array[0] * array[1])
            if best is None or key[0] < best[0] * (1 - 1e-9) or (key[0] <= best[0] * (1 + 1e-9) and key[1] < best[2]):
                best = (key[0], boxes, key[1])
    if best is None:
        raise LayoutError(f"no count of mirror rows keeps every unit within {LATCH_REACH / 1000:g} um of the "
                          f"ring (LU.a)")

    found = {name: best[1][name][0] * best[1][name][1] * DBU * DBU for name in GROUPS}
    found["groups"] = sum(found.values())
    found["stage"] = found["groups"] * STAGE_OVER_GROUPS
    found["floorplan"] = best[0] * DBU * DBU
    return found
