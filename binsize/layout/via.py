"""Via stacks between the metals, one cut per level."""

import klayout.db as db

from . import box, layers

METALS = (layers.METAL1, layers.METAL2, layers.METAL3, layers.METAL4, layers.METAL5, layers.TOPMETAL1)
CUTS = (layers.VIA1, layers.VIA2, layers.VIA3, layers.VIA4, layers.TOPVIA1)

# cut sizes (V1.a to V4.a, TV1.a) in nm
SIZE = {layers.VIA1: 190, layers.VIA2: 190, layers.VIA3: 190, layers.VIA4: 190, layers.TOPVIA1: 420}

# landing pads: every via with 50 nm of metal on all sides (V1.c1, M2.c1 and the like) and the minimum
# metal area (M2.d to M5.d); TopVia1 needs 100 nm of Metal5 (TV1.c) and 420 nm of TopMetal1 (TV1.d) in
# a TopMetal1 at least 1.64 um wide (TM1.a)
PAD = {layers.METAL1: 400, layers.METAL2: 400, layers.METAL3: 400, layers.METAL4: 400, layers.METAL5: 620,
       layers.TOPMETAL1: 1640}


def cut(cell, layer, x, y):
    half = SIZE[layer] // 2
    return box(cell, layer, x - half, y - half, x + half, y + half)


def row(cell, layer, left, right, y, pitch=410):
    """Cuts of one kind in a row centred between left and right, each at least 50 nm inside them."""
    count = max(1, (right - left - 2 * 50 - SIZE[layer] + pitch) // pitch)
    start = ((left + right) // 2 - (count - 1) * pitch // 2) // 5 * 5
    for index in range(count):
        cut(cell, layer, start + index * pitch, y)


def stack(cell, x, y, bottom, top, pads=True):
    """Cuts from metal bottom up to metal top at (x, y), with a landing pad on every metal they join."""
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError("a via stack runs from a lower metal to a higher one")
    for level in range(low, high):
        cut(cell, CUTS[level], x, y)
    if pads:
        for level in range(low, high + 1):
            metal = METALS[level]
            half = PAD[metal] // 2
            box(cell, metal, x - half, y - half, x + half, y + half)
    return db.Box(x - PAD[top] // 2, y - PAD[top] // 2, x + PAD[top] // 2, y + PAD[top] // 2)
