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

# followers: the source bus and the drain bus held off the gate fingers and the gate line (nm), because
# the inputs' capacitance to them adds to the followers' noise
FOLLOWER_SOURCE_GAP = 1500
FOLLOWER_DRAIN_GAP = 1000
DRAIN_PAD = 2000

# mirror array, in nm: the strap of pg at its left edge, the tracks of the channels between its rows
UNIT_GAP = 600
STUB = 300
TRACK = 300
TRACK_PITCH = 520
CHANNEL_MARGIN = 200
STRAP = 400
STRAP_MARGIN = 400
SHORTEST_TRACK = 1000
STUB_SPACE = 300
JOIN = 300
JOIN_PITCH = 700
JOIN_MARGIN = 800
VIA_END = 100
# nets that stay inside the array once its tracks are joined
LOCAL = ("nr", "n3", "n4", "n7")
WELL_TO_RESISTOR = 1500
# every unit within 20 um of a well tie (LU.a), with margin
MAX_MIRROR_ROWS = 4
LATCH_REACH = 19000

# the longest resistor stripe where the bottom row is lower than this
STRIPE_UM = 20.0
# heads and link channels of a resistor group, above and below its stripes
HEADS_UM = 3.0
GROUP_GAP = 2000

# cap_cmim connections, and the ports that routes land on
TAB = 1500
PORT = 600

MIRRORS = ("MR", "M3", "M4", "M7")
# the reference's cascode at the strap, the tail's between the followers'
CASCODES = ("MRC", "M3C", "M8", "M4C")
RESISTOR_GROUPS = (("R1", "R2"), ("R3", "R4"), ("RSR",), ("RS3", "RS4"), ("RS7",))
GROUPS = ("pair", "followers", "mirrors", "resistors", "capacitor")
PINS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")


class LayoutError(ValueError):
    pass


class LatchupError(LayoutError):
    pass


@dataclasses.dataclass
class Block:
    cell: db.Cell
    ports: list  # (net, metal, box) in the block's coordinates
    keepout: db.Box = None  # no routing over it
    wires: list = dataclasses.field(default_factory=list)  # (net, metal, box) that routes keep clear of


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
                          bulk="source", buses=("s",), straps="ends", source_gap=FOLLOWER_SOURCE_GAP,
                          drain_gap=FOLLOWER_DRAIN_GAP)
        # vss lands on a short Metal2 pad at the inner end of the drain bus, away from the input
        metal, bus = follower.terminals["d"]
        pad = box(follower.cell, layers.METAL2, max(bus.left, bus.right - DRAIN_PAD), bus.bottom, bus.right, bus.top)
        via.row(follower.cell, layers.VIA1, pad.left, pad.right, pad.center().y)
        follower.terminals["d"] = (layers.METAL2, pad)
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


# mirror devices and cascodes in one well at vdd, and the reference's resistor beside it

def spread(counts):
    """Names repeated by their counts, each spread evenly over the sequence."""
    places = []
    for order, (name, count) in enumerate(counts.items()):
        places += [((index + 0.5) / count, order, name) for index in range(count)]
    return [name for _, _, name in sorted(places)]


def mirror_rows(stage):
    """The counts of mirror rows that the array may take, each row holding at least one unit."""
    count = sum(device["m"] for device in xschem.devices(stage) if device["name"] in MIRRORS)
    return [rows for rows in range(1, MAX_MIRROR_ROWS + 1) if -(-count // rows) * (rows - 1) < count]


def mirror_lines(devices, rows):
    """The array's rows from the bottom, each (role, names): the cascodes grouped by device, then the mirror
    units in sequence over rows of equal columns, a dummy ("cascode" or "mirror") at each end of every row.
    devices maps each instance name to its entry of xschem.devices."""
    sequence = spread({name: devices[name]["m"] for name in MIRRORS})
    columns = -(-len(sequence) // rows)
    lines = [("cascode", ["cascode"] + [name for name in CASCODES for _ in range(devices[name]["m"])] + ["cascode"])]
    for row in range(rows):
        chunk = sequence[row * columns:(row + 1) * columns]
        lines.append(("mirror", ["mirror"] + chunk + ["mirror"] * (columns + 1 - len(chunk))))
    return lines


def even_segments(length_um, stripe_um):
    """An even stripe count and the stripe length (um) for an rppd whose two ends sit at one side."""
    total = round(length_um / DBU)
    first = max(2, math.ceil(length_um / stripe_um - 1e-9))
    first += first % 2
    for count in range(first, first + 8, 2):
        if total % (5 * count) == 0:
            return count, round(total // count * DBU, 6)
    return first, round(grid(round(total / first)) * DBU, 6)


def mirror_block(layout, stage, rows):
    """Mirror units spread over rows of equal columns with a dummy at each end, and the cascodes in one
    row under them, grouped by device. Every unit keeps one direction of current; the rows alternate
    between turned over and upright so that two rows share each channel of tracks. The mirror gate
    line pg stays on the rows' gate lines, a strap at the array's left edge and the reference resistor
    R5 beside it, so no signal net runs along it."""
    devices = {device["name"]: device for device in xschem.devices(stage)}
    units = {}
    for role, names in (("mirror", MIRRORS), ("cascode", CASCODES)):
        for name in names:
            device = devices[name]
            units[name] = hv_mos(layout, "pmos", finger(device), device["l"], device["ng"], name=f"{role}_{name}",
                                 ring=False, implant=False)
        device = devices[names[0]]
        units[role] = hv_mos(layout, "pmos", finger(device), device["l"], 1, name=f"dummy_{role}", ring=False,
                             implant=False, tied=True)
    pitch = {role: max(units[name].cell.bbox().width() for name in names + (role,)) + UNIT_GAP
             for role, names in (("mirror", MIRRORS), ("cascode", CASCODES))}

    lines = mirror_lines(devices, rows)

    # a row turned over has its drains below and its sources above
    def turned(index):
        return index % 2 == 0

    def nets(index, side):
        role, names = lines[index]
        found = set()
        for name in names:
            if name in devices:
                drain, _, source, _ = devices[name]["nets"]
                found.add(drain if turned(index) == (side == "low") else source)
        return found

    cell = layout.create_cell("mirrors")
    strap = STRAP_MARGIN + STRAP // 2
    first = 2 * STRAP_MARGIN + STRAP
    content = db.Box(0, 0, first, 0)
    activ = db.Box()
    placed = []
    channels = []
    y = 0
    for index, (role, names) in enumerate(lines):
        if index > 0:
            found = nets(index, "low") | nets(index - 1, "high")
            channels.append((y, sorted(found)))
            y += 2 * CHANNEL_MARGIN + max(1, len(found)) * TRACK_PITCH
        height = 0
        for column, name in enumerate(names):
            unit = units[name]
            bounds = unit.cell.bbox()
            x = first + column * pitch[role] - bounds.left
            trans = db.Trans(db.Trans.M0, x, y + bounds.top) if turned(index) else db.Trans(x, y - bounds.bottom)
            place(cell, unit.cell, trans)
            content += bounds.transformed(trans)
            activ += unit.cell.bbox_per_layer(layout.layer(*layers.ACTIV)).transformed(trans)
            placed.append((index, column, name, unit, trans))
            height = max(height, bounds.height())
        y += height
    top_nets = nets(len(lines) - 1, "high")
    channels.append((y, sorted(top_nets)))
    y += 2 * CHANNEL_MARGIN + max(1, len(top_nets)) * TRACK_PITCH
    content += db.Box(0, 0, first, y)

    def level(channel, net):
        bottom, found = channels[channel]
        return bottom + CHANNEL_MARGIN + TRACK_PITCH // 2 + found.index(net) * TRACK_PITCH

    ports = []
    wires = []
    tracks = {}
    gates = {}
    dummies = []
    for index, column, name, unit, trans in placed:
        if name not in devices:
            dummies.append((column == 0, [unit.terminals[end][1].transformed(trans) for end in "sd"]))
            continue
        line = unit.terminals["g"][1].transformed(trans)
        gates[index] = line if index not in gates else gates[index] + line
        if index == 0:
            continue
        drain, _, source, _ = devices[name]["nets"]
        for end, net in (("s", source), ("d", drain)):
            bus = unit.terminals[end][1].transformed(trans)
            low = (end == "d") == turned(index)
            # a row's stubs run down from the right end of a bus and up from its left end, so that the
            # stubs of the two rows at a channel never share a column
            channel = index - 1 if low else index
            height = level(channel, net)
            x = bus.right - STUB // 2 if low else bus.left + STUB // 2
            if low:
                box(cell, layers.METAL1, x - STUB // 2, height - TRACK // 2, x + STUB // 2, bus.top)
            else:
                box(cell, layers.METAL1, x - STUB // 2, bus.bottom, x + STUB // 2, height + TRACK // 2)
            via.cut(cell, layers.VIA1, x, height)
            tracks.setdefault((channel, net), []).append(x)

    # each cascode group's sources up into the channel over the row, clear of the mirror stubs there
    taken = [x for (channel, _), found in tracks.items() if channel == 0 for x in found]
    for name in CASCODES:
        source = devices[name]["nets"][2]
        buses = [unit.terminals["s"][1].transformed(trans) for index, _, found, unit, trans in placed
                 if index == 0 and found == name]
        for bus in buses:
            x = grid(bus.center().x)
            if all(abs(x - other) >= STUB + STUB_SPACE for other in taken):
                break
        else:
            raise RoutingError(f"no free column for the sources of {name} in the mirror array")
        height = level(0, source)
        box(cell, layers.METAL1, x - STUB // 2, bus.bottom, x + STUB // 2, height + TRACK // 2)
        via.cut(cell, layers.VIA1, x, height)
        tracks.setdefault((0, source), []).append(x)
        taken.append(x)

    # the tracks of a net in several channels joined by a Metal3 strap at the right of the rows, and one
    # track of each net that leaves the array offered to the router
    right = content.right
    joined = sorted({net for (_, net) in tracks})
    columns_at = {net: right + JOIN_MARGIN + order * JOIN_PITCH for order, net in enumerate(joined)}
    spans = {}
    offered = set()
    for (channel, net), found in sorted(tracks.items()):
        height = level(channel, net)
        left, right_end = min(found) - STUB // 2, max(found) + STUB // 2
        several = sum(1 for (_, other) in tracks if other == net) > 1
        if several:
            right_end = columns_at[net] + JOIN // 2 + VIA_END
            via.cut(cell, layers.VIA2, columns_at[net], height)
            spans.setdefault(net, []).append(height)
        extra = max(0, SHORTEST_TRACK - (right_end - left)) // 10 * 5
        track = box(cell, layers.METAL2, left - extra, height - TRACK // 2, right_end + extra, height + TRACK // 2)
        if net not in LOCAL and net not in offered:
            ports.append((net, layers.METAL2, track))
            offered.add(net)
    for net, heights in spans.items():
        x = columns_at[net]
        wire = box(cell, layers.METAL3, x - JOIN // 2, min(heights) - JOIN // 2, x + JOIN // 2, max(heights) + JOIN // 2)
        wires.append((net, layers.METAL3, wire))
    if spans:
        content += db.Box(right, content.bottom, max(columns_at.values()) + JOIN, content.top)

    # cascode drains and sources joined along each group; the reference's drains are pg
    pg = []
    for name in CASCODES:
        members = [(unit, trans) for index, _, found, unit, trans in placed if index == 0 and found == name]
        drain, _, source, _ = devices[name]["nets"]
        for end, net in (("d", drain), ("s", source)):
            buses = [unit.terminals[end][1].transformed(trans) for unit, trans in members]
            left = strap - STRAP // 2 if net == "pg" else buses[0].left
            bar = box(cell, layers.METAL2, left, buses[0].bottom, buses[-1].right, buses[0].top)
            for bus in buses:
                via.row(cell, layers.VIA1, bus.left, bus.right, bus.center().y)
            if net == "pg":
                pg.append(bar)
            else:
                ports.append((net, layers.METAL2, bar))
    ports.append(("ibias", layers.METAL2, box(cell, layers.METAL2, gates[0].left, gates[0].bottom, gates[0].right,
                                               gates[0].top)))

    # mirror gate lines out to the strap at the left edge
    for index in range(1, len(lines)):
        line = gates[index]
        pg.append(box(cell, layers.METAL2, strap - STRAP // 2, line.bottom, line.right, line.top))

    # well ring at vdd, the dummies joined to it
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    if inner.height() > 2 * LATCH_REACH:
        raise LatchupError(f"{rows} mirror rows leave units {inner.height() / 2000:g} um from the ring, past the "
                          f"{LATCH_REACH / 1000:g} um that LU.a allows")
    outer = guard_ring(cell, inner, "n")
    for at_left, buses in dummies:
        for bus in buses:
            if at_left:
                box(cell, layers.METAL1, inner.left, bus.bottom, bus.right, bus.top)
            else:
                box(cell, layers.METAL1, bus.left, bus.bottom, inner.right, bus.top)
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top)):
        ports.append(("vdd", layers.METAL2, rail(cell, side)))
    area = activ.enlarged(PSD_OVER_GATE, PSD_OVER_GATE)
    box(cell, layers.PSD, area.left, area.bottom, area.right, area.top)
    well = outer.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV)
    box(cell, layers.NWELL, well.left, well.bottom, well.right, well.top)
    oxide = outer.enlarged(TGO_OVER_ACTIV, TGO_OVER_ACTIV)
    box(cell, layers.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

    # R5 left of the ring, turned so that its pg end faces the strap at the height of the pg bar
    device = devices["R5"]
    count, length = even_segments(device["l"], max(STRIPE_UM, (inner.height() - 2 * HEADS_UM * 1000) * DBU))
    group = rppd_group(layout, device["w"], length, [None] + ["R5"] * count + [None], name="rppd_R5")
    bounds = group.cell.bbox()
    _, end = group.terminals["R5.a"]
    turn = db.Trans(db.Trans.M90, 0, 0)
    end = end.transformed(turn)
    shift = db.Trans(grid(well.left - WELL_TO_RESISTOR - bounds.transformed(turn).right),
                     grid(pg[0].center().y - end.center().y))
    trans = shift * turn
    place(cell, group.cell, trans)
    for key, (metal, found) in group.terminals.items():
        owner, side = key.split(".")
        found = found.transformed(trans)
        if key == "R5.a":
            box(cell, layers.METAL2, found.left, pg[0].bottom, strap + STRAP // 2, pg[0].top)
            continue
        # R5's substrate ties reach vss through the substrate, so no vss route crosses the stage to them
        if owner != "vss":
            ports.append((device["nets"][1], metal, found))
    top = max(bar.top for bar in pg)
    box(cell, layers.METAL2, strap - STRAP // 2, pg[0].bottom, strap + STRAP // 2, top)
    return Block(cell, ports, wires=wires)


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

def draw(stage, cell="alpf"):
    """The stage's layout in whichever floorplan takes the smallest box, every net routed, its top cell
    named cell."""
    drawn = []
    failures = []
    for raised in (False, True):
        for rows in mirror_rows(stage):
            try:
                drawn.append(arrange(stage, raised, rows, cell))
            except (RoutingError, LatchupError) as error:
                failures.append(f"{rows} mirror rows{', CL raised' if raised else ''}: {error}")
    if not drawn:
        raise RoutingError("no floorplan could be routed (" + "; ".join(failures) + ")")
    # of two equal boxes, the smaller mirror array
    return min(drawn, key=lambda layout: (layout.top_cell().bbox().area(), layout.cell("mirrors").bbox().area()))


def arrange(stage, raised, rows=2, cell="alpf"):
    """The blocks in three rows about x = 0: followers and resistors at the bottom, the pair, the mirror
    array on top, and CL at the end of the bottom row or, raised, of the top row. rows is the count of
    the mirror array's rows of mirror units."""
    layout = new_layout()
    top = layout.create_cell(cell)
    blocks = {
        "pair": pair_block(layout, stage),
        "followers": follower_block(layout, stage),
        "capacitor": capacitor_block(layout, stage),
    }
    if raised:
        lines = (("followers", "resistors"), ("mirrors", "capacitor"))
    else:
        lines = (("followers", "resistors", "capacitor"), ("mirrors",))

    # resistor stripes as long as the bottom row is high, less their heads and links
    beside = [blocks[name].cell.bbox().height() * DBU for name in lines[0] if name in blocks]
    blocks["resistors"] = resistor_block(layout, stage, max([STRIPE_UM] + [height - HEADS_UM for height in beside]))
    widths = {name: block.cell.bbox().width() for name, block in blocks.items()}

    def width(row):
        return sum(widths[name] for name in row) + (len(row) - 1) * BLOCK_GAP

    blocks["mirrors"] = mirror_block(layout, stage, rows)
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
        for net, metal, area in block.wires:
            router.keep(metal, area.transformed(trans), net)

    def put_row(row, bottom):
        left = -width(row) // 2
        for name in row:
            put(name, left + widths[name] // 2, bottom)
            left = placed[name].right + BLOCK_GAP
        return max(placed[name].top for name in row) + BLOCK_GAP

    level = put_row(lines[0], 0)
    put("pair", 0, level)
    put_row(lines[1], placed["pair"].top + BLOCK_GAP)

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

    Device area is the gates' W L, the resistor bodies and the capacitor; R5 is drawn with the mirror
    array. Routing is what the groups' boxes leave of the stage's box.
    """
    top = layout.top_cell()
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
        elif part["name"] == "R5":
            device["mirrors"] += area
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


def write(sizing_path, out, cell="alpf"):
    stage = sizing.load(sizing_path)
    return save(draw(stage, cell), out)


def main(argv):
    parser = argparse.ArgumentParser(prog="binsize layout", description="layout of a stage from its sizing")
    parser.add_argument("stage", choices=["alpf"])
    parser.add_argument("sizing", nargs="?", default=SIZING)
    parser.add_argument("--out", default="build/gds/alpf.gds", help="GDS to write")
    parser.add_argument("--areas", action="store_true", help="print the area of the stage and of each group")
    parser.add_argument("--cell", type=xschem.cell_name, default="alpf", help="name of the top cell")
    options = parser.parse_args(argv)
    try:
        stage = sizing.load(options.sizing)
        layout = draw(stage, options.cell)
    except (ValueError, RoutingError) as error:
        raise SystemExit(f"binsize layout: {error}") from None
    print(save(layout, options.out))
    if options.areas:
        print(f"{'group':10} {'box um2':>10} {'devices um2':>12}")
        for name, found in areas(layout, stage).items():
            print(f"{name:10} {found['box_um2']:10.0f} {found['device_um2']:12.0f}")
