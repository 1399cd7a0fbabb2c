"""Guard rings: a closed Activ frame with contacts and Metal1 along its whole length."""

import klayout.db as db

from . import box, layers

CONT = 160  # Cnt.a
CONT_SPACE = 180  # Cnt.b
ACTIV_OVER_CONT = 70  # Cnt.c
WIDTH = CONT + 2 * ACTIV_OVER_CONT
# pSD reaches past the p-type frame on both sides (pSD.c1)
PSD_OVER_ACTIV = 100


def contacts(low, high):
    """Lower edges of the contacts that fit in a column from low to high, centred."""
    count = max(1, (high - low + CONT_SPACE) // (CONT + CONT_SPACE))
    span = count * CONT + (count - 1) * CONT_SPACE
    first = low + (high - low - span) // 10 * 5
    return [first + i * (CONT + CONT_SPACE) for i in range(count)]


def frame(cell, layer, inner, width):
    outer = inner.enlarged(width, width)
    box(cell, layer, outer.left, outer.bottom, outer.right, inner.bottom)
    box(cell, layer, outer.left, inner.top, outer.right, outer.top)
    box(cell, layer, outer.left, inner.bottom, inner.left, inner.top)
    box(cell, layer, inner.right, inner.bottom, outer.right, inner.top)
    return outer


def guard_ring(cell, inner, kind):
    """Draw a ring around the box inner: n-type (a well tie) or p-type (a substrate tie). Returns its outer box."""
    if kind not in ("n", "p"):
        raise ValueError(f"ring kind must be n or p, not {kind!r}")
    outer = frame(cell, layers.ACTIV, inner, WIDTH)
    frame(cell, layers.METAL1, inner, WIDTH)
    for left in contacts(outer.left + ACTIV_OVER_CONT, outer.right - ACTIV_OVER_CONT):
        box(cell, layers.CONT, left, outer.bottom + ACTIV_OVER_CONT, left + CONT, outer.bottom + ACTIV_OVER_CONT + CONT)
        box(cell, layers.CONT, left, inner.top + ACTIV_OVER_CONT, left + CONT, inner.top + ACTIV_OVER_CONT + CONT)
    for bottom in contacts(inner.bottom + CONT_SPACE - ACTIV_OVER_CONT, inner.top - CONT_SPACE + ACTIV_OVER_CONT):
        box(cell, layers.CONT, outer.left + ACTIV_OVER_CONT, bottom, outer.left + ACTIV_OVER_CONT + CONT, bottom + CONT)
        box(cell, layers.CONT, inner.right + ACTIV_OVER_CONT, bottom, inner.right + ACTIV_OVER_CONT + CONT,
            bottom + CONT)
    if kind == "p":
        frame(cell, layers.PSD, inner.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV), WIDTH + 2 * PSD_OVER_ACTIV)
    return outer


def strip(cell, left, bottom, right, top, kind, margin=ACTIV_OVER_CONT):
    """A straight tie from (left, bottom) to (right, top), along x or y, its contacts margin from the ends."""
    box(cell, layers.ACTIV, left, bottom, right, top)
    box(cell, layers.METAL1, left, bottom, right, top)
    if right - left >= top - bottom:
        for x in contacts(left + margin, right - margin):
            box(cell, layers.CONT, x, bottom + ACTIV_OVER_CONT, x + CONT, bottom + ACTIV_OVER_CONT + CONT)
    else:
        for y in contacts(bottom + margin, top - margin):
            box(cell, layers.CONT, left + ACTIV_OVER_CONT, y, left + ACTIV_OVER_CONT + CONT, y + CONT)
    if kind == "p":
        box(cell, layers.PSD, left - PSD_OVER_ACTIV, bottom - PSD_OVER_ACTIV, right + PSD_OVER_ACTIV,
            top + PSD_OVER_ACTIV)
    return db.Box(left, bottom, right, top)
