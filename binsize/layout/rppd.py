"""p+ poly resistor (kit device rppd), straight stripes joined in series."""

import klayout.db as db

from . import Primitive, box, checked_count, checked_size, grid, layers, test_cell, via
from .registry import register

# rule values in nm
MIN_WIDTH = 500  # Rppd.a
MIN_LENGTH = 500  # Rppd.e
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
POLY_CONT = 70  # Cnt.d
SALBLOCK_CONT = 200  # Rppd.c, both minimum and maximum
SALBLOCK_OVER_POLY = 200  # Sal.c
IMPLANT_OVER_POLY = 180  # Rppd.b and Rppd.d
METAL_CONT = 50  # M1.c1
POLY_SPACE = 180  # Gat.b
EXTBLOCK_PSD = 310  # EXTB.c
ACTIV_CONT = 70  # Cnt.c
PSD_ACTIV = 30  # pSD.c1

HEAD = SALBLOCK_CONT + CONT + POLY_CONT


def _row(span, enclosure):
    count = (span - 2 * enclosure + CONT_SPACE) // (CONT + CONT_SPACE)
    return count, (span - count * (CONT + CONT_SPACE) + CONT_SPACE) // 10 * 5


def _contact_row(cell, left, right, bottom):
    count, offset = _row(right - left, POLY_CONT)
    start = left + offset
    for index in range(count):
        x = start + index * (CONT + CONT_SPACE)
        box(cell, layers.CONT, x, bottom, x + CONT, bottom + CONT)


def rppd(layout, w, l, segments=1, name=None):
    width = checked_size(w, "rppd w", MIN_WIDTH, 10)
    length = checked_size(l, "rppd l", MIN_LENGTH)
    segments = checked_count(segments, "rppd segments")

    cell = layout.create_cell(layout.unique_cell_name(name or f"rppd_w{width}_l{length}_s{segments}"))
    pitch = width + POLY_SPACE
    right = (segments - 1) * pitch + width
    top_head = (length + SALBLOCK_CONT - METAL_CONT, length + SALBLOCK_CONT + CONT + METAL_CONT)
    bottom_head = (-SALBLOCK_CONT - CONT - METAL_CONT, -SALBLOCK_CONT + METAL_CONT)

    # stripes and heads
    heads = []
    for index in range(segments):
        left = index * pitch
        box(cell, layers.GATPOLY, left, -HEAD, left + width, length + HEAD)
        _contact_row(cell, left, left + width, length + SALBLOCK_CONT)
        _contact_row(cell, left, left + width, -SALBLOCK_CONT - CONT)
        heads.append({
            "top": box(cell, layers.METAL1, left, top_head[0], left + width, top_head[1]),
            "bottom": box(cell, layers.METAL1, left, bottom_head[0], left + width, bottom_head[1]),
        })

    # series links, alternating top and bottom
    for index in range(segments - 1):
        end = top_head if index % 2 == 0 else bottom_head
        box(cell, layers.METAL1, index * pitch + width, end[0], (index + 1) * pitch, end[1])

    # implants and silicide block
    box(cell, layers.PSD, -IMPLANT_OVER_POLY, -HEAD - IMPLANT_OVER_POLY,
        right + IMPLANT_OVER_POLY, length + HEAD + IMPLANT_OVER_POLY)
    box(cell, layers.EXTBLOCK, -IMPLANT_OVER_POLY, -HEAD - IMPLANT_OVER_POLY,
        right + IMPLANT_OVER_POLY, length + HEAD + IMPLANT_OVER_POLY)
    box(cell, layers.SALBLOCK, -SALBLOCK_OVER_POLY, 0, right + SALBLOCK_OVER_POLY, length)

    # substrate tie along the left side
    tie_psd_right = -IMPLANT_OVER_POLY - EXTBLOCK_PSD
    tie_right = tie_psd_right - PSD_ACTIV
    tie_left = tie_right - CONT - 2 * ACTIV_CONT
    box(cell, layers.ACTIV, tie_left, -HEAD, tie_right, length + HEAD)
    box(cell, layers.PSD, tie_left - PSD_ACTIV, -HEAD - PSD_ACTIV, tie_psd_right, length + HEAD + PSD_ACTIV)
    count, offset = _row(length + 2 * HEAD, ACTIV_CONT)
    bottom = -HEAD + offset
    for index in range(count):
        y = bottom + index * (CONT + CONT_SPACE)
        box(cell, layers.CONT, tie_left + ACTIV_CONT, y, tie_right - ACTIV_CONT, y + CONT)
    tie = box(cell, layers.METAL1, tie_left + ACTIV_CONT - METAL_CONT, bottom - METAL_CONT,
              tie_right - ACTIV_CONT + METAL_CONT, bottom + count * (CONT + CONT_SPACE) - CONT_SPACE + METAL_CONT)

    last = "bottom" if segments % 2 == 0 else "top"
    return Primitive(cell, {
        "a": (layers.METAL1, heads[0]["bottom"]),
        "b": (layers.METAL1, heads[-1][last]),
        "bn": (layers.METAL1, tie),
    })


# links of a group, on Metal2 tracks over Metal1 stubs, in nm
STUB = 300
TRACK = 300
TRACK_PITCH = 600
TRACK_CLEARANCE = 350
TERMINAL = 500


def _tie(cell, left, length):
    right = left + CONT + 2 * ACTIV_CONT
    box(cell, layers.ACTIV, left, -HEAD, right, length + HEAD)
    box(cell, layers.PSD, left - PSD_ACTIV, -HEAD - PSD_ACTIV, right + PSD_ACTIV, length + HEAD + PSD_ACTIV)
    count, offset = _row(length + 2 * HEAD, ACTIV_CONT)
    for index in range(count):
        y = -HEAD + offset + index * (CONT + CONT_SPACE)
        box(cell, layers.CONT, left + ACTIV_CONT, y, right - ACTIV_CONT, y + CONT)
    return box(cell, layers.METAL1, left + ACTIV_CONT - METAL_CONT, -HEAD, right - ACTIV_CONT + METAL_CONT,
               length + HEAD)


def rppd_group(layout, w, l, owners, name=None):
    """Stripes of w x l um side by side; owners names the resistor of each stripe, None a dummy.

    A resistor's stripes are joined in series in the order drawn by Metal2 links above and below the
    stripes, on a track of its own. Dummies sit at the ends with both heads on the substrate ties at
    the two sides. Terminals are NAME.a and NAME.b on Metal2 pads over the free heads, and vss on both
    ties.
    """
    width = checked_size(w, "rppd w", MIN_WIDTH, 10)
    length = checked_size(l, "rppd l", MIN_LENGTH)
    if any(owner is None for owner in owners[1:-1]):
        raise ValueError("dummy stripes sit at the ends of a group only")
    names = list(dict.fromkeys(owner for owner in owners if owner is not None))
    if not names:
        raise ValueError("a group needs at least one resistor")

    cell = layout.create_cell(layout.unique_cell_name(name or f"rppd_group_w{width}_l{length}"))
    pitch = width + POLY_SPACE
    right = (len(owners) - 1) * pitch + width
    top_head = (length + SALBLOCK_CONT - METAL_CONT, length + SALBLOCK_CONT + CONT + METAL_CONT)
    bottom_head = (-SALBLOCK_CONT - CONT - METAL_CONT, -SALBLOCK_CONT + METAL_CONT)
    ends = {"top": top_head, "bottom": bottom_head}

    # stripes and heads
    for index in range(len(owners)):
        left = index * pitch
        box(cell, layers.GATPOLY, left, -HEAD, left + width, length + HEAD)
        _contact_row(cell, left, left + width, length + SALBLOCK_CONT)
        _contact_row(cell, left, left + width, -SALBLOCK_CONT - CONT)
        for low, high in ends.values():
            box(cell, layers.METAL1, left, low, left + width, high)
    box(cell, layers.PSD, -IMPLANT_OVER_POLY, -HEAD - IMPLANT_OVER_POLY,
        right + IMPLANT_OVER_POLY, length + HEAD + IMPLANT_OVER_POLY)
    box(cell, layers.EXTBLOCK, -IMPLANT_OVER_POLY, -HEAD - IMPLANT_OVER_POLY,
        right + IMPLANT_OVER_POLY, length + HEAD + IMPLANT_OVER_POLY)
    box(cell, layers.SALBLOCK, -SALBLOCK_OVER_POLY, 0, right + SALBLOCK_OVER_POLY, length)

    # substrate ties at both sides, the dummies' heads joined to them
    offset = IMPLANT_OVER_POLY + EXTBLOCK_PSD + PSD_ACTIV
    ties = [_tie(cell, -offset - CONT - 2 * ACTIV_CONT, length), _tie(cell, right + offset, length)]
    terminals = {}
    for side, (index, tie) in enumerate(((0, ties[0]), (len(owners) - 1, ties[1]))):
        if owners[index] is None:
            left = index * pitch
            for low, high in ends.values():
                box(cell, layers.METAL1, min(tie.left, left), low, max(tie.right, left + width), high)
        middle = db.Point(grid(tie.center().x), grid(tie.center().y))
        via.cut(cell, layers.VIA1, middle.x, middle.y)
        terminals[f"vss.{side}"] = (layers.METAL2, box(cell, layers.METAL2, middle.x - 300, middle.y - 300,
                                                        middle.x + 300, middle.y + 300))

    # series links, a track for each resistor in both channels
    def centre(index):
        return index * pitch + width // 2

    def track(end, number):
        distance = SALBLOCK_CONT + CONT + METAL_CONT + TRACK_CLEARANCE + TRACK // 2 + number * TRACK_PITCH
        return length + distance if end == "top" else -distance

    def stub(index, end, y):
        x = centre(index)
        low, high = ends[end]
        if end == "top":
            box(cell, layers.METAL1, x - STUB // 2, low, x + STUB // 2, y + TRACK // 2)
        else:
            box(cell, layers.METAL1, x - STUB // 2, y - TRACK // 2, x + STUB // 2, high)
        via.cut(cell, layers.VIA1, x, y)

    def pad(index, end):
        x = centre(index)
        y = sum(ends[end]) // 2
        via.cut(cell, layers.VIA1, x, y)
        return layers.METAL2, box(cell, layers.METAL2, x - TRACK // 2, y - TERMINAL // 2, x + TRACK // 2,
                                  y + TERMINAL // 2)

    for number, owner in enumerate(names):
        stripes = [index for index, found in enumerate(owners) if found == owner]
        terminals[f"{owner}.a"] = pad(stripes[0], "bottom")
        for step, (first, second) in enumerate(zip(stripes, stripes[1:])):
            end = "top" if step % 2 == 0 else "bottom"
            y = track(end, number)
            stub(first, end, y)
            stub(second, end, y)
            box(cell, layers.METAL2, centre(first) - TRACK // 2, y - TRACK // 2, centre(second) + TRACK // 2,
                y + TRACK // 2)
        terminals[f"{owner}.b"] = pad(stripes[-1], "top" if len(stripes) % 2 else "bottom")
    return Primitive(cell, terminals)


@register("prim_rppd")
def prim_rppd(layout):
    resistor = rppd(layout, 1, 15, segments=4)
    return test_cell(layout, "prim_rppd", resistor, {"a": "a", "b": "b", "bn": "vss"})
