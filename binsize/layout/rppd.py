"""p+ poly resistor (kit device rppd), straight stripes joined in series by Metal1."""

from . import Primitive, box, checked_count, checked_size, layers, test_cell
from .build import register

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


@register("prim_rppd")
def prim_rppd(layout):
    resistor = rppd(layout, 1, 15, segments=4)
    return test_cell(layout, "prim_rppd", resistor, {"a": "a", "b": "b", "bn": "vss"})
