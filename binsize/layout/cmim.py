"""MIM capacitor (kit device cap_cmim) between Metal5 and TopMetal1."""

import klayout.db as db

from . import Primitive, box, checked_size, layers, test_cell
from .registry import register

# rule values in nm
MIN_WIDTH = 1140  # MIM.a
MIN_AREA = 1_300_000  # MIM.f, nm2
MAX_AREA = 5_625_000_000  # MIM.g, nm2
METAL5_OVER_MIM = 600  # MIM.c
VIA = 420  # TV1.a
VIA_SPACE = 420  # TV1.b
MIM_OVER_VIA = 360  # MIM.d
TOPMETAL_OVER_VIA = 420  # TV1.d
MIN_TOPMETAL = 1640  # TM1.a


def _plate(size):
    overhang = max(TOPMETAL_OVER_VIA - MIM_OVER_VIA, (MIN_TOPMETAL - size + 1) // 2)
    return -(-overhang // 5) * 5


def _vias(size):
    count = (size - 2 * MIM_OVER_VIA + VIA_SPACE) // (VIA + VIA_SPACE)
    return count, (size - count * (VIA + VIA_SPACE) + VIA_SPACE) // 10 * 5


def cmim(layout, w, l, name=None):
    width = checked_size(w, "cap_cmim w", MIN_WIDTH)
    length = checked_size(l, "cap_cmim l", MIN_WIDTH)
    if width * length < MIN_AREA:
        raise ValueError(f"cap_cmim {w} x {l} um is under the minimum area of {MIN_AREA / 1e6} um2")
    if width * length > MAX_AREA:
        raise ValueError(f"cap_cmim {w} x {l} um is over the maximum area of {MAX_AREA / 1e6} um2")

    cell = layout.create_cell(layout.unique_cell_name(name or f"cmim_w{width}_l{length}"))

    # dielectric and bottom plate
    box(cell, layers.MIM, 0, 0, width, length)
    box(cell, layers.METAL5, -METAL5_OVER_MIM, -METAL5_OVER_MIM, width + METAL5_OVER_MIM, length + METAL5_OVER_MIM)

    # the terminal is the rim beside the MIM, because Magic reads Metal5 under the MIM as the top plate
    minus = db.Box(-METAL5_OVER_MIM, -METAL5_OVER_MIM, 0, length + METAL5_OVER_MIM)

    # via array
    columns, left = _vias(width)
    rows, bottom = _vias(length)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (VIA + VIA_SPACE)
            y = bottom + row * (VIA + VIA_SPACE)
            box(cell, layers.VMIM, x, y, x + VIA, y + VIA)

    # top plate, wider than the MIM to keep TV1.d and TM1.a at the smallest sizes
    side, end = _plate(width), _plate(length)
    plus = box(cell, layers.TOPMETAL1, -side, -end, width + side, length + end)

    return Primitive(cell, {"plus": (layers.TOPMETAL1, plus), "minus": (layers.METAL5, minus)})


@register("prim_cmim")
def prim_cmim(layout):
    capacitor = cmim(layout, 50, 50)
    return test_cell(layout, "prim_cmim", capacitor, {"plus": "plus", "minus": "minus"})
