"""Thick-oxide MOS transistors: a row of fingers with source and drain buses and a gate line on Metal2."""

import klayout.db as db

from . import DBU, Primitive, box, checked_count, checked_size, layers, test_cell, via
from .registry import register
from .ring import contacts, guard_ring

# kit minimums of sg13_hv_pmos and sg13_hv_nmos, in um
MIN_WIDTH = {"pmos": 0.30, "nmos": 0.30}
MIN_LENGTH = {"pmos": 0.40, "nmos": 0.45}

# layout rules, in nm
CONT = 160  # Cnt.a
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
PAD = 300
# the ring keeps clear of the device pSD on a pmos and of the gates on an nmos (pSD.j1)
CLEARANCE = 600


def check(kind, w, l, fingers, name):
    if not isinstance(kind, str) or kind not in MIN_LENGTH:
        raise ValueError(f"kind must be pmos or nmos, not {kind!r}")
    width = checked_size(w, f"hv {kind} finger width", round(MIN_WIDTH[kind] / DBU), 10)
    gate = checked_size(l, f"hv {kind} gate length", round(MIN_LENGTH[kind] / DBU))
    fingers = checked_count(fingers, "fingers")
    if name is not None and (not isinstance(name, str) or not name.strip()):
        raise ValueError(f"cell name must be a non-empty string, not {name!r}")
    return width, gate, fingers


def strip_nets(fingers, first, dummies):
    """Net of every diffusion strip, left to right; a dummy shares the net of the strip beside it."""
    other = {"s": "d", "d": "s"}
    real = [first if index % 2 == 0 else other[first] for index in range(fingers + 1)]
    left, right = dummies
    if (left and real[0] != "s") or (right and real[-1] != "s"):
        raise ValueError("a dummy finger must sit beside a source strip")
    return ["s"] * left + real + ["s"] * right


def hv_mos(layout, kind, w, l, fingers, name=None, ring=True, bulk="ring", dummies=(0, 0), first="s",
           tied=False, implant=True, buses=False, straps="full", source_gap=GAP, drain_gap=GAP):
    """One device of fingers of w x l um, or a dummy with every terminal joined (tied).

    ring draws the body ring, the well and the thick oxide around the device; without it the caller
    draws them for an array. bulk="source" joins the ring to the source bus in Metal1. dummies adds
    (left, right) dummy fingers beside source strips, their gates tied to the source. buses adds Metal2
    over the source and drain buses ("s", "d" or both, True for both), which are then the terminals.
    straps="ends" contacts each source strip only in the row next to the gate bar and each drain strip
    only in the row next to its bus, so that little Metal1 runs beside the gates. source_gap and
    drain_gap (nm) set the source bus below the gate bar and the drain bus above the active area.
    """
    width, gate, fingers = check(kind, w, l, fingers, name)
    if straps not in ("full", "ends"):
        raise ValueError(f"straps must be full or ends, not {straps!r}")
    for gap, what in ((source_gap, "source_gap"), (drain_gap, "drain_gap")):
        if isinstance(gap, bool) or not isinstance(gap, int) or gap < GAP or gap % 5:
            raise ValueError(f"{what} must be a whole number of nm on the grid, at least {GAP}, not {gap!r}")
    buses = ("s", "d") if buses is True else tuple(buses or ())
    if any(terminal not in ("s", "d") for terminal in buses):
        raise ValueError(f"buses must name s or d, not {buses!r}")
    if bulk not in ("ring", "source"):
        raise ValueError(f"bulk must be ring or source, not {bulk!r}")
    if len(dummies) != 2 or any(isinstance(count, bool) or count not in (0, 1) for count in dummies):
        raise ValueError(f"dummies must be two counts of 0 or 1, not {dummies!r}")
    left_dummies, right_dummies = dummies
    if first not in ("s", "d"):
        raise ValueError(f"first must be s or d, not {first!r}")
    nets = strip_nets(fingers, first, (left_dummies, right_dummies))
    total = fingers + left_dummies + right_dummies
    cell = layout.create_cell(layout.unique_cell_name(name or f"hv{kind}_w{width}_l{gate}_f{fingers}"))

    def cut(left, bottom):
        box(cell, layers.CONT, left, bottom, left + CONT, bottom + CONT)

    # diffusion and gate fingers
    right = 2 * OUTER + total * gate + (total - 1) * INNER
    box(cell, layers.ACTIV, 0, 0, right, width)
    gates = [OUTER + k * (gate + INNER) for k in range(total)]
    real = gates[left_dummies:total - right_dummies]
    bar_top = -GAP
    bar_bottom = bar_top - BAR
    bar_middle = (bar_top + bar_bottom) // 2
    for left in gates:
        box(cell, layers.GATPOLY, left, bar_bottom, left + gate, width + GATE_END)

    # strips, buses and gate pads under the drain strips
    source_top = bar_bottom - source_gap
    source_bottom = source_top - BUS
    drain_bottom = width + drain_gap
    drain_top = drain_bottom + BUS
    rows = contacts(ACTIV_OVER_CONT, width - ACTIV_OVER_CONT)
    columns = [ACTIV_OVER_CONT] + [left + gate + CONT_TO_GATE for left in gates[:-1]]
    columns.append(right - ACTIV_OVER_CONT - CONT)
    pads = []
    for column, net in zip(columns, nets):
        used = rows
        if straps == "ends" and not tied:
            used = rows[:1] if net == "s" else rows[-1:]
        for row in used:
            cut(column, row)
        low = source_bottom if net == "s" or tied else used[0] - METAL_END
        high = drain_top if net == "d" or tied else used[-1] + CONT + METAL_END
        box(cell, layers.METAL1, column - METAL_END, low, column + CONT + METAL_END, high)
        if net == "d":
            pads.append(column + CONT // 2)
    metal_left = ACTIV_OVER_CONT - METAL_END
    metal_right = right - metal_left
    source = box(cell, layers.METAL1, metal_left, source_bottom, metal_right, source_top)
    drain = box(cell, layers.METAL1, metal_left, drain_bottom, metal_right, drain_top)

    # gate bar, joined to the poly of every real finger
    bar_left = min([real[0]] + [x - PAD // 2 for x in pads])
    bar_right = max([real[-1] + gate] + [x + PAD // 2 for x in pads])
    box(cell, layers.GATPOLY, bar_left, bar_bottom, bar_right, bar_top)
    for x in pads:
        cut(x - CONT // 2, bar_bottom + POLY_OVER_CONT)
        box(cell, layers.METAL1, x - PAD // 2, bar_bottom, x + PAD // 2, bar_top)
        if not tied:
            via.cut(cell, layers.VIA1, x, bar_middle)

    # each dummy gate to the source strips on both of its sides
    for index in list(range(left_dummies)) + list(range(total - right_dummies, total)):
        middle = gates[index] + gate // 10 * 5
        cut(middle - CONT // 2, bar_bottom + POLY_OVER_CONT)
        box(cell, layers.METAL1, columns[index] - METAL_END, bar_bottom + POLY_OVER_CONT - METAL_END,
            columns[index + 1] + CONT + METAL_END, bar_top - POLY_OVER_CONT + METAL_END)

    extent = db.Box(min(0, bar_left), source_bottom, max(right, bar_right), drain_top)
    terminals = {"d": (layers.METAL1, drain), "s": (layers.METAL1, source)}
    if not tied:
        line = box(cell, layers.METAL2, extent.left, bar_bottom, extent.right, bar_top)
        terminals["g"] = (layers.METAL2, line)
    if not tied:
        for name_, bus in (("s", source), ("d", drain)):
            if name_ not in buses:
                continue
            terminals[name_] = (layers.METAL2, box(cell, layers.METAL2, bus.left, bus.bottom, bus.right, bus.top))
            via.row(cell, layers.VIA1, bus.left, bus.right, bus.center().y)

    # body ring, its well and the thick oxide
    if ring:
        inner = extent.enlarged(CLEARANCE, CLEARANCE)
        outer = guard_ring(cell, inner, "n" if kind == "pmos" else "p")
        terminals["b"] = (layers.METAL1, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        if bulk == "source":
            box(cell, layers.METAL1, metal_left, inner.bottom, metal_right, source_bottom)
        if kind == "pmos":
            well = outer.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV)
            box(cell, layers.NWELL, well.left, well.bottom, well.right, well.top)
        oxide = outer.enlarged(TGO_OVER_ACTIV, TGO_OVER_ACTIV)
        box(cell, layers.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    if kind == "pmos" and implant:
        box(cell, layers.PSD, -PSD_OVER_GATE, -PSD_OVER_GATE, right + PSD_OVER_GATE, width + PSD_OVER_GATE)

    return Primitive(cell, terminals)


PORTS = {"d": "d", "g": "g", "s": "s", "b": "b"}


@register("prim_hvpmos")
def prim_hvpmos(layout):
    return test_cell(layout, "prim_hvpmos", hv_mos(layout, "pmos", 20, 1.5, 4), PORTS)


@register("prim_hvnmos")
def prim_hvnmos(layout):
    return test_cell(layout, "prim_hvnmos", hv_mos(layout, "nmos", 5, 1, 2), PORTS)
