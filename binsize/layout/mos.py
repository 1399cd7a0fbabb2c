"""Thick-oxide MOS transistors with their own body ring."""

import klayout.db as db

from . import DBU, Primitive, box, checked_count, checked_size, layers, test_cell
from .build import register

# kit minimums of sg13_hv_pmos and sg13_hv_nmos, in um
MIN_WIDTH = {"pmos": 0.30, "nmos": 0.30}
MIN_LENGTH = {"pmos": 0.40, "nmos": 0.45}

# layout rules, in nm
CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
ACTIV_OVER_CONT = 70  # Cnt.c
POLY_OVER_CONT = 70  # Cnt.d
CONT_TO_GATE = 110  # Cnt.f
METAL_END = 50  # M1.c1
GATE_END = 180  # Gat.c
PSD_OVER_GATE = 400  # pSD.i1
TGO_OVER_ACTIV = 270  # TGO.a
NWELL_OVER_ACTIV = 620  # NW.c1, NW.e1

# drawn sizes, in nm
OUTER = ACTIV_OVER_CONT + CONT + CONT_TO_GATE
INNER = 2 * CONT_TO_GATE + CONT
BAR = CONT + 2 * POLY_OVER_CONT
BUS = 500
GAP = 300
TIE = CONT + 2 * ACTIV_OVER_CONT
# the ring keeps clear of the device pSD on a pmos and of the gates on an nmos (pSD.j1)
CLEARANCE = 600
TIE_PSD = 100


def check(kind, w, l, fingers, name):
    if not isinstance(kind, str) or kind not in MIN_LENGTH:
        raise ValueError(f"kind must be pmos or nmos, not {kind!r}")
    width = checked_size(w, f"hv {kind} finger width", round(MIN_WIDTH[kind] / DBU), 10)
    gate = checked_size(l, f"hv {kind} gate length", round(MIN_LENGTH[kind] / DBU))
    fingers = checked_count(fingers, "fingers")
    if name is not None and (not isinstance(name, str) or not name.strip()):
        raise ValueError(f"cell name must be a non-empty string, not {name!r}")
    return width, gate, fingers


def contacts(low, high):
    """Lower edges of the contacts that fit in a column from low to high, centred."""
    count = max(1, (high - low + CONT_SPACE) // (CONT + CONT_SPACE))
    span = count * CONT + (count - 1) * CONT_SPACE
    first = low + (high - low - span) // 10 * 5
    return [first + i * (CONT + CONT_SPACE) for i in range(count)]


def ring(cell, layer, inner, width):
    outer = inner.enlarged(width, width)
    box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, layer, outer.left, inner.top, outer.right, outer.top)
    box(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, layer, inner.right, inner.bottom, outer.right, inner.top)
    return outer


def hv_mos(layout, kind, w, l, fingers, name=None):
    width, gate, fingers = check(kind, w, l, fingers, name)
    cell = layout.create_cell(layout.unique_cell_name(name or f"hv{kind}_w{width}_l{gate}_f{fingers}"))

    def cut(left, bottom):
        box(cell, layers.CONT, left, bottom, left + CONT, bottom + CONT)

    # diffusion and gate fingers
    right = 2 * OUTER + fingers * gate + (fingers - 1) * INNER
    box(cell, layers.ACTIV, 0, 0, right, width)
    gates = [OUTER + k * (gate + INNER) for k in range(fingers)]
    bar_top = -GAP
    bar_bottom = bar_top - BAR
    for left in gates:
        box(cell, layers.GATPOLY, left, bar_bottom, left + gate, width + GATE_END)

    # source and drain strips, sources at even positions
    source_top = bar_bottom - GAP
    source_bottom = source_top - BUS
    drain_bottom = width + GAP
    drain_top = drain_bottom + BUS
    rows = contacts(ACTIV_OVER_CONT, width - ACTIV_OVER_CONT)
    columns = [ACTIV_OVER_CONT] + [left + gate + CONT_TO_GATE for left in gates[:-1]]
    columns.append(right - ACTIV_OVER_CONT - CONT)
    for i, column in enumerate(columns):
        for row in rows:
            cut(column, row)
        if i % 2:
            box(cell, layers.METAL1, column - METAL_END, rows[0] - METAL_END, column + CONT + METAL_END, drain_top)
        else:
            box(cell, layers.METAL1, column - METAL_END, source_bottom, column + CONT + METAL_END, rows[-1] + CONT + METAL_END)
    metal_left = ACTIV_OVER_CONT - METAL_END
    metal_right = right - metal_left
    source = box(cell, layers.METAL1, metal_left, source_bottom, metal_right, source_top)
    drain = box(cell, layers.METAL1, metal_left, drain_bottom, metal_right, drain_top)

    # gate bar and its contacts, left of the first source strip
    pad_right = metal_left - GAP
    cut_right = pad_right - METAL_END
    cuts = [cut_right - CONT, cut_right - 2 * CONT - CONT_SPACE]
    bar_left = cuts[-1] - POLY_OVER_CONT
    box(cell, layers.GATPOLY, bar_left, bar_bottom, gates[-1] + gate, bar_top)
    for left in cuts:
        cut(left, bar_bottom + POLY_OVER_CONT)
    pad = box(cell, layers.METAL1, cuts[-1] - METAL_END, bar_bottom + POLY_OVER_CONT - METAL_END, pad_right,
              bar_top - POLY_OVER_CONT + METAL_END)

    # body ring
    inner = db.Box(bar_left, source_bottom, right, drain_top).enlarged(CLEARANCE, CLEARANCE)
    outer = ring(cell, layers.ACTIV, inner, TIE)
    ring(cell, layers.METAL1, inner, TIE)
    for left in contacts(outer.left + ACTIV_OVER_CONT, outer.right - ACTIV_OVER_CONT):
        cut(left, outer.bottom + ACTIV_OVER_CONT)
        cut(left, inner.top + ACTIV_OVER_CONT)
    for bottom in contacts(inner.bottom + CONT_SPACE - ACTIV_OVER_CONT, inner.top - CONT_SPACE + ACTIV_OVER_CONT):
        cut(outer.left + ACTIV_OVER_CONT, bottom)
        cut(inner.right + ACTIV_OVER_CONT, bottom)
    body = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)

    # implants and wells
    if kind == "pmos":
        box(cell, layers.PSD, -PSD_OVER_GATE, -PSD_OVER_GATE, right + PSD_OVER_GATE, width + PSD_OVER_GATE)
        well = outer.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV)
        box(cell, layers.NWELL, well.left, well.bottom, well.right, well.top)
    else:
        ring(cell, layers.PSD, inner.enlarged(-TIE_PSD, -TIE_PSD), TIE + 2 * TIE_PSD)
    oxide = outer.enlarged(TGO_OVER_ACTIV, TGO_OVER_ACTIV)
    box(cell, layers.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

    terminals = {
        "d": (layers.METAL1, drain),
        "g": (layers.METAL1, pad),
        "s": (layers.METAL1, source),
        "b": (layers.METAL1, body),
    }
    return Primitive(cell, terminals)


PORTS = {"d": "d", "g": "g", "s": "s", "b": "b"}


@register("prim_hvpmos")
def prim_hvpmos(layout):
    return test_cell(layout, "prim_hvpmos", hv_mos(layout, "pmos", 20, 1.5, 4), PORTS)


@register("prim_hvnmos")
def prim_hvnmos(layout):
    return test_cell(layout, "prim_hvnmos", hv_mos(layout, "nmos", 5, 1, 2), PORTS)
