"""Layout of the alpf stage, drawn from its sizing on the project's own primitives."""

import argparse
import dataclasses
import math

import klayout.db as db

from .. import sizing, xschem
from . import DBU, box, grid, layers, new_layout, save, via
from .cmim import METAL5_OVER_MIM as PLATE, cmim
from .mos import NWELL_OVER_ACTIV, PSD_OVER_GATE, TGO_OVER_ACTIV, hv_mos
from .ring import WIDTH as RING, guard_ring, strip
from .route import Router, RoutingError
from .rppd import rppd_group

SIZING = "blocks/alpf/sizing.toml"

# spacings in nm: wells of different nets (NW.b1 with margin), blocks, a ring from what it encloses
WELL_GAP = 2000
BLOCK_GAP = 4000
RING_CLEARANCE = 600
INPUT_REACH = 1500

# mirror array: cascode units set off to the right of the mirror units, so that the stubs of both
# rows into the channel between them never share a column
UNIT_GAP = 600
STAGGER = 800
STUB = 300
TRACK = 300
TRACK_PITCH = 520
CHANNEL_MARGIN = 200
TIE_GAP = 400
# the follower outputs fp and fn on tracks apart, with the bias lines between them
TRACK_ORDER = {"fp": 0, "pg": 1, "tail": 2, "fn": 3}

# the longest resistor stripe where the bottom row is lower than this
STRIPE_UM = 20.0
# heads and link channels of a resistor group, above and below its stripes
HEADS_UM = 3.0
GROUP_GAP = 2000

# cap_cmim connections, and the ports that routes land on
TAB = 1500
PORT = 600

MIRROR_ROW = ("MR", "M3", "M4", "M7")
CASCODE_ROW = ("MRC", "M3C", "M4C", "M8")
CHANNELS = {"mirror": ("below", "between"), "cascode": ("between", "above")}
RESISTOR_GROUPS = (("R1", "R2"), ("R3", "R4"), ("R5",), ("RSR",), ("RS3", "RS4"), ("RS7",))
GROUPS = ("pair", "followers", "mirrors", "resistors", "capacitor")
PINS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")


class LayoutError(ValueError):
    pass


@dataclasses.dataclass
class Block:
    cell: db.Cell
    ports: list  # (net, metal, box) in the block's coordinates
    keepout: db.Box = None  # no routing over it


def finger(device):
    """Finger width (um) of a MOS instance of the netlist."""
    return round(device["w"] / device["ng"], 6)


def place(parent, child, trans):
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def rail(cell, area):
    """Metal2 over a horizontal Metal1 box, joined by a row of Via1 along it."""
    box(cell, layers.METAL2, area.left, area.bottom, area.right, area.top)
    via.row(cell, layers.VIA1, area.left, area.right, grid(area.center().y))
    return area


def label(cell, net, metal, area):
    layout = cell.layout()
    centre = area.center()
    cell.shapes(layout.layer(*layers.LABEL[metal])).insert(db.Text(net, grid(centre.x), grid(centre.y)))
    cell.shapes(layout.layer(*layers.PIN[metal])).insert(area)


# differential pair: A B over B A, each quarter in its own well

def pair_block(layout, stage):
    device = stage["mos"]["pair"]
    fingers = device["fingers"]
    if fingers % 2:
        raise LayoutError(f"mos.pair.fingers: {fingers} fingers cannot be split into two equal common-centroid "
                          f"halves; the pair needs an even finger count")
    width = round(device["w_um"] / fingers, 6)
    cell = layout.create_cell("pair")
    quarters = {name: hv_mos(layout, "pmos", width, device["l_um"], fingers // 2, name=f"pair_{name}",
                             bulk="source", dummies=(1, 0), buses=True) for name in ("m5", "m6")}

    # the lower quarters are the upper ones turned by 180 degrees about the origin
    bounds = quarters["m5"].cell.bbox()
    half = WELL_GAP // 2
    left, right = -half - bounds.right, half + bounds.right
    upper, lower = half - bounds.bottom, -half + bounds.bottom
    placements = (
        ("m5", db.Trans(db.Trans.R0, left, upper)),
        ("m6", db.Trans(db.Trans.M90, right, upper)),
        ("m5", db.Trans(db.Trans.R180, right, lower)),
        ("m6", db.Trans(db.Trans.M0, left, lower)),
    )
    nets = {"m5": {"g": "fp", "s": "sp", "d": "outn"}, "m6": {"g": "fn", "s": "sn", "d": "outp"}}
    ports = []
    extent = db.Box()
    for name, trans in placements:
        quarter = quarters[name]
        place(cell, quarter.cell, trans)
        extent += quarter.cell.bbox().transformed(trans)
        for terminal, net in nets[name].items():
            metal, area = quarter.terminals[terminal]
            ports.append((net, metal, area.transformed(trans)))

    # one substrate ring at vss around the four wells
    inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = guard_ring(cell, inner, "p")
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top)):
        ports.append(("vss", layers.METAL2, rail(cell, side)))
    return Block(cell, ports)


# source followers, side by side and mirrored

def follower_block(layout, stage):
    device = stage["mos"]["follower"]
    width = round(device["w_um"] / device["fingers"], 6)
    cell = layout.create_cell("followers")
    nets = {"m1": {"g": "inp", "s": "fp", "d": "vss"}, "m2": {"g": "inn", "s": "fn", "d": "vss"}}
    ports = []
    half = WELL_GAP // 2
    for name, side in (("m1", -1), ("m2", 1)):
        follower = hv_mos(layout, "pmos", width, device["l_um"], device["fingers"], name=f"follower_{name}",
                          bulk="source", buses=True)
        bounds = follower.cell.bbox()
        trans = (db.Trans(db.Trans.M90, half + bounds.right, -bounds.bottom) if side > 0
                 else db.Trans(db.Trans.R0, -half - bounds.right, -bounds.bottom))
        place(cell, follower.cell, trans)
        placed = bounds.transformed(trans)
        for terminal, net in nets[name].items():
            metal, area = follower.terminals[terminal]
            area = area.transformed(trans)
            if terminal == "g":
                # the input leaves the well on its own Metal2, outward, beside no other net
                end = placed.right + INPUT_REACH if side > 0 else placed.left - INPUT_REACH
                box(cell, metal, min(end, area.left), area.bottom, max(end, area.right), area.top)
                area = db.Box(min(end, end - side * PORT), area.bottom, max(end, end - side * PORT), area.top)
            ports.append((net, metal, area))
    return Block(cell, ports)


# mirror devices and cascodes, one array in one well at vdd

def spread(counts):
    """Names repeated by their counts, each spread evenly over the sequence."""
    places = []
    for order, (name, count) in enumerate(counts.items()):
        places += [((index + 0.5) / count, order, name) for index in range(count)]
    return [name for _, _, name in sorted(places)]


def mirror_block(layout, stage, target, fewer=0):
    devices = {device["name"]: device for device in xschem.devices(stage)}
    rows = {"mirror": MIRROR_ROW, "cascode": CASCODE_ROW}
    units = {}
    for role, names in rows.items():
        for name in names:
            device = devices[name]
            units[name] = hv_mos(layout, "pmos", finger(device), device["l"], device["ng"], name=f"{role}_{name}",
                                 ring=False, implant=False)
        device = devices[names[0]]
        units[role] = hv_mos(layout, "pmos", finger(device), device["l"], 1, name=f"dummy_{role}", ring=False,
                             implant=False, tied=True)
    pitch = max(unit.cell.bbox().width() for unit in units.values()) + STAGGER + UNIT_GAP

    # row pairs of equal columns, the fewest that keep the array within target, less fewer
    sequences = {role: spread({name: devices[name]["m"] for name in names}) for role, names in rows.items()}
    count = max(len(sequence) for sequence in sequences.values())
    pairs = 1
    while pairs < count and (-(-count // pairs) + 2) * pitch > target:
        pairs += 1
    pairs = max(1, pairs - fewer)
    columns = -(-count // pairs)

    cell = layout.create_cell("mirrors")
    ports = []
    content = db.Box()
    implants = []
    dummies = []
    ties = []
    bottom = 0
    for pair in range(pairs):
        slots = {}
        channels = {"below": [], "between": [], "above": []}
        for role in rows:
            chunk = sequences[role][pair * columns:(pair + 1) * columns]
            slots[role] = [role] + chunk + [role] * (columns - len(chunk) + 1)
            for name in chunk:
                drain, _, source, _ = devices[name]["nets"]
                for channel, net in zip(CHANNELS[role], (source, drain)):
                    if net not in channels[channel]:
                        channels[channel].append(net)

        # heights of the channels and the two rows
        tracks = {}
        levels = {}
        y = bottom
        for part in ("below", "mirror", "between", "cascode", "above"):
            if part in channels:
                for index, net in enumerate(sorted(channels[part], key=lambda net: (TRACK_ORDER.get(net, 9), net))):
                    tracks[(part, net)] = y + CHANNEL_MARGIN + TRACK_PITCH // 2 + index * TRACK_PITCH
                y += 2 * CHANNEL_MARGIN + max(1, len(channels[part])) * TRACK_PITCH
            else:
                bounds = units[part].cell.bbox()
                levels[part] = y - bounds.bottom
                y += bounds.height()

        # units, with a Metal1 stub from each bus to its net's track
        used = set()
        for role in rows:
            real = []
            activ = db.Box()
            for column, name in enumerate(slots[role]):
                unit = units[name]
                bounds = unit.cell.bbox()
                x = column * pitch if role == "mirror" else (column + 1) * pitch - UNIT_GAP - bounds.right
                trans = db.Trans(x, levels[role])
                place(cell, unit.cell, trans)
                content += bounds.transformed(trans)
                activ += unit.cell.bbox_per_layer(layout.layer(*layers.ACTIV)).transformed(trans)
                if name not in devices:
                    dummies.append((column == 0, [unit.terminals[end][1].transformed(trans) for end in "sd"]))
                    continue
                real.append(bounds.transformed(trans))
                drain, _, source, _ = devices[name]["nets"]
                for end, net, channel in zip("sd", (source, drain), CHANNELS[role]):
                    bus = unit.terminals[end][1].transformed(trans)
                    centre = bus.left + STUB // 2 if role == "mirror" else bus.right - STUB // 2
                    level = tracks[(channel, net)]
                    if level < bus.bottom:
                        box(cell, layers.METAL1, centre - STUB // 2, level - TRACK // 2, centre + STUB // 2, bus.top)
                    else:
                        box(cell, layers.METAL1, centre - STUB // 2, bus.bottom, centre + STUB // 2, level + TRACK // 2)
                    via.cut(cell, layers.VIA1, centre, level)
                    used.add((net, level))
            implants.append(activ)
            if real:
                gate = units[slots[role][1]].terminals["g"][1].moved(0, levels[role])
                line = box(cell, layers.METAL2, real[0].left, gate.bottom, real[-1].right, gate.top)
                ports.append(("pg" if role == "mirror" else "ibias", layers.METAL2, line))
        # every track runs the whole row, so that a route can reach it anywhere
        for net, level in sorted(used):
            line = box(cell, layers.METAL2, 0, level - TRACK // 2, (columns + 2) * pitch - UNIT_GAP,
                       level + TRACK // 2)
            ports.append((net, layers.METAL2, line))
        ties.append(y + TIE_GAP)
        bottom = y + 2 * TIE_GAP + RING

    # well ring at vdd with ties between the row pairs, and the dummies joined to it
    inner = db.Box(content.left - RING_CLEARANCE, -RING_CLEARANCE, content.right + RING_CLEARANCE,
                   ties[-1] - TIE_GAP + RING_CLEARANCE)
    outer = guard_ring(cell, inner, "n")
    for level in ties[:-1]:
        strip(cell, inner.left, level, inner.right, level + RING, "n", margin=2 * RING)
    for at_left, buses in dummies:
        for bus in buses:
            if at_left:
                box(cell, layers.METAL1, inner.left, bus.bottom, bus.right, bus.top)
            else:
                box(cell, layers.METAL1, bus.left, bus.bottom, inner.right, bus.top)
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top)):
        ports.append(("vdd", layers.METAL2, rail(cell, side)))
    for activ in implants:
        area = activ.enlarged(PSD_OVER_GATE, PSD_OVER_GATE)
        box(cell, layers.PSD, area.left, area.bottom, area.right, area.top)
    well = outer.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV)
    box(cell, layers.NWELL, well.left, well.bottom, well.right, well.top)
    oxide = outer.enlarged(TGO_OVER_ACTIV, TGO_OVER_ACTIV)
    box(cell, layers.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    return Block(cell, ports)


# resistors: stripes in series, the two halves of Rs and of RL interdigitated

def segments(length_um, stripe_um):
    """Stripe count and stripe length (um) for an rppd, exact where the grid allows."""
    total = round(length_um / DBU)
    first = max(1, math.ceil(length_um / stripe_um - 1e-9))
    for count in range(first, first + 4):
        if total % (5 * count) == 0:
            return count, round(total // count * DBU, 6)
    return first, round(grid(round(total / first)) * DBU, 6)


def resistor_block(layout, stage, stripe):
    devices = {device["name"]: device for device in xschem.devices(stage) if device["model"] == "rppd"}
    cell = layout.create_cell("resistors")
    ports = []
    x = 0
    for names in RESISTOR_GROUPS:
        if names[0] not in devices:
            continue
        device = devices[names[0]]
        count, length = segments(device["l"], stripe)
        owners = [None] + [name for _ in range(count) for name in names] + [None]
        group = rppd_group(layout, device["w"], length, owners, name="rppd_" + "_".join(names))
        bounds = group.cell.bbox()
        trans = db.Trans(x - bounds.left, 0)
        place(cell, group.cell, trans)
        for key, (metal, area) in group.terminals.items():
            owner, end = key.split(".")
            net = "vss" if owner == "vss" else devices[owner]["nets"][0 if end == "a" else 1]
            ports.append((net, metal, area.transformed(trans)))
        x += bounds.width() + GROUP_GAP
    return Block(cell, ports)


# CL between the outputs: outp on the top plate, outn on the bottom plate

def capacitor_block(layout, stage):
    part = stage["cmim"]["pole"]
    capacitor = cmim(layout, part["w_um"], part["l_um"], name="cl")
    cell = layout.create_cell("capacitor")
    place(cell, capacitor.cell, db.Trans())
    width = round(part["w_um"] / DBU)
    length = round(part["l_um"] / DBU)
    ports = []

    # bottom plate: a Metal5 tab below the plate
    x = grid(width // 2)
    y = -PLATE - TAB // 2
    box(cell, layers.METAL5, x - 500, -PLATE - TAB, x + 500, -PLATE)
    via.cut(cell, layers.VIA4, x, y)
    ports.append(("outn", layers.METAL4, box(cell, layers.METAL4, x - PORT // 2, y - PORT // 2, x + PORT // 2,
                                             y + PORT // 2)))

    # top plate: a TopMetal1 tab to a stack left of the bottom plate
    x = -PLATE - 300 - via.PAD[layers.METAL5] // 2
    y = grid(length // 2)
    half = via.PAD[layers.TOPMETAL1] // 2
    box(cell, layers.TOPMETAL1, x - half, y - half, 0, y + half)
    via.stack(cell, x, y, layers.METAL4, layers.TOPMETAL1)
    ports.append(("outp", layers.METAL4, box(cell, layers.METAL4, x - PORT // 2, y - PORT // 2, x + PORT // 2,
                                             y + PORT // 2)))
    return Block(cell, ports, capacitor.cell.bbox())


# the stage

def draw(stage):
    """The stage's layout in whichever floorplan takes the smallest box, every net routed."""
    drawn = [arrange(stage, raised, fewer) for raised in (False, True) for fewer in (0, 1)]
    return min(drawn, key=lambda layout: layout.top_cell().bbox().area())


def arrange(stage, raised, fewer=0):
    """The blocks in three rows about x = 0: followers and resistors at the bottom, the pair, the mirror
    array on top, and CL at the end of the bottom row or, raised, of the top row. fewer takes row pairs
    from the mirror array, which then grows wider than the rows below it."""
    layout = new_layout()
    top = layout.create_cell("alpf")
    blocks = {
        "pair": pair_block(layout, stage),
        "followers": follower_block(layout, stage),
        "capacitor": capacitor_block(layout, stage),
    }
    if raised:
        rows = (("followers", "resistors"), ("mirrors", "capacitor"))
    else:
        rows = (("followers", "resistors", "capacitor"), ("mirrors",))

    # resistor stripes as long as the bottom row is high, less their heads and links
    beside = [blocks[name].cell.bbox().height() * DBU for name in rows[0] if name in blocks]
    blocks["resistors"] = resistor_block(layout, stage, max([STRIPE_UM] + [height - HEADS_UM for height in beside]))
    widths = {name: block.cell.bbox().width() for name, block in blocks.items()}

    def width(row):
        return sum(widths[name] for name in row) + (len(row) - 1) * BLOCK_GAP

    stage_width = max(widths["pair"], width(rows[0]))
    rest = width(rows[1][1:]) + BLOCK_GAP if len(rows[1]) > 1 else 0
    blocks["mirrors"] = mirror_block(layout, stage, stage_width - rest, fewer)
    widths["mirrors"] = blocks["mirrors"].cell.bbox().width()
    ports = []
    placed = {}
    router = Router(top)

    def put(name, centre, bottom):
        block = blocks[name]
        bounds = block.cell.bbox()
        trans = db.Trans(grid(centre - bounds.center().x, 10), grid(bottom - bounds.bottom, 10))
        place(top, block.cell, trans)
        ports.extend((net, metal, area.transformed(trans)) for net, metal, area in block.ports)
        placed[name] = bounds.transformed(trans)
        if block.keepout is not None:
            for metal in (layers.METAL3, layers.METAL4):
                router.block(metal, block.keepout.transformed(trans))

    def put_row(row, bottom):
        left = -width(row) // 2
        for name in row:
            put(name, left + widths[name] // 2, bottom)
            left = placed[name].right + BLOCK_GAP
        return max(placed[name].top for name in row) + BLOCK_GAP

    level = put_row(rows[0], 0)
    put("pair", 0, level)
    put_row(rows[1], placed["pair"].top + BLOCK_GAP)

    nets = {}
    for net, metal, area in ports:
        nets.setdefault(net, []).append((metal, area))
        if metal == layers.METAL4:
            router.keep(metal, area, net)
    for net, found in nets.items():
        router.reserve(found, net)
    for net in sorted(nets, key=lambda name: (-len(nets[name]), name)):
        router.connect(net, nets[net])

    for net in PINS:
        if net in router.trunks:
            label(top, net, layers.METAL4, router.trunks[net])
        else:
            metal, area = nets[net][0]
            label(top, net, metal, area)
    return layout


def areas(layout, stage):
    """Bounding-box area (um2) of the stage and of each group, and each group's drawn device area (um2).

    Device area is the gates' W L, the resistor bodies and the capacitor. Routing is what the groups'
    boxes leave of the stage's box.
    """
    top = layout.cell("alpf")
    boxes = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in GROUPS:
            boxes[name] = instance.bbox().to_dtype(layout.dbu)
    device = {name: 0.0 for name in GROUPS}
    for part in xschem.devices(stage):
        area = part["w"] * part["l"] * part["m"]
        if part["model"] == "cap_cmim":
            device["capacitor"] += area
        elif part["model"] == "rppd":
            device["resistors"] += area
        elif part["class"] == "pair":
            device["pair"] += area
        elif part["class"] == "follower":
            device["followers"] += area
        else:
            device["mirrors"] += area
    total = top.dbbox().area()
    found = {name: {"box_um2": boxes[name].area(), "device_um2": device[name]} for name in GROUPS}
    found["routing"] = {"box_um2": total - sum(boxes[name].area() for name in GROUPS), "device_um2": 0.0}
    found["stage"] = {"box_um2": total, "device_um2": sum(device.values())}
    return found


def write(sizing_path, out):
    stage = sizing.load(sizing_path)
    return save(draw(stage), out)


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize layout", description="layout of a stage from its sizing")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizing", nargs="?", default=SIZING)
    parser.add_argument("--out", default="build/gds/alpf.gds", help="GDS to write")
    parser.add_argument("--areas", action="store_true", help="print the area of the stage and of each group")
    options = parser.parse_args(argv)
    try:
        stage = sizing.load(options.sizing)
        layout = draw(stage)
    except (ValueError, RoutingError) as error:
        raise SystemExit(f"binsize layout: {error}") from None
    print(save(layout, options.out))
    if options.areas:
        print(f"{'group':10} {'box um2':>10} {'devices um2':>12}")
        for name, found in areas(layout, stage).items():
            print(f"{name:10} {found['box_um2']:10.0f} {found['device_um2']:12.0f}")
