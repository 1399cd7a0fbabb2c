import math

import klayout.db as db
import pytest

from binsize.layout import layers, new_layout
from binsize.layout.mos import hv_mos


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def refused(kind, w, l, fingers):
    layout = new_layout()
    with pytest.raises((ValueError, TypeError)):
        hv_mos(layout, kind, w, l, fingers)
    assert layout.cells() == 0


# finger width grid
@pytest.mark.parametrize("w", [1.005, 20.015, 0.3001])
def test_width_off_grid(w):
    refused("nmos", w, 0.45, 1)


# minimums just missed
@pytest.mark.parametrize("kind, w, l", [
    ("pmos", 0.29, 0.40),
    ("nmos", 0.29, 0.45),
    ("pmos", 1.0, 0.395),
    ("nmos", 1.0, 0.445),
])
def test_under_minimum(kind, w, l):
    refused(kind, w, l, 1)


@pytest.mark.parametrize("kind, l", [("pmos", 0.40), ("nmos", 0.45)])
def test_at_minimum(kind, l):
    layout = new_layout()
    primitive = hv_mos(layout, kind, 0.30, l, 1)
    gate = region(primitive.cell, layers.GATPOLY) & region(primitive.cell, layers.ACTIV)
    assert gate.area() == 300 * round(l * 1000)


# missing or garbled parameters
@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nmos", None, 1, 2),
    ("nmos", "abc", 1, 2),
    ("nmos", math.nan, 1, 2),
    ("nmos", math.inf, 1, 2),
    ("nmos", -5, 1, 2),
    ("nmos", 5, None, 2),
    ("nmos", 5, "1u", 2),
    ("nmos", 5, 1, 0),
    ("nmos", 5, 1, -1),
    ("nmos", 5, 1, 2.5),
    ("nmos", 5, 1, True),
    ("nmos", 5, 1, "2"),
    ("nmos", 5, 1, None),
    ("xmos", 5, 1, 2),
    (None, 5, 1, 2),
])
def test_garbled(kind, w, l, fingers):
    refused(kind, w, l, fingers)


# gate area and terminals
@pytest.mark.parametrize("kind, w, l, fingers", [("nmos", 5, 1, 2), ("pmos", 20, 1.5, 4), ("pmos", 0.37, 0.6, 3)])
def test_gate_area(kind, w, l, fingers):
    layout = new_layout()
    primitive = hv_mos(layout, kind, w, l, fingers)
    gate = region(primitive.cell, layers.GATPOLY) & region(primitive.cell, layers.ACTIV)
    assert gate.area() == round(w * 1000) * round(l * 1000) * fingers
    assert gate.count() == fingers


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_terminals_on_metal1(kind):
    layout = new_layout()
    primitive = hv_mos(layout, kind, 5, 1, 2)
    metal = region(primitive.cell, layers.METAL1)
    assert sorted(primitive.terminals) == ["b", "d", "g", "s"]
    for terminal, (layer, shape) in primitive.terminals.items():
        assert layer == layers.METAL1, terminal
        assert not shape.empty() and (db.Region(shape) - metal).is_empty(), terminal


def test_equal_devices_get_cells_of_their_own():
    layout = new_layout()
    first = hv_mos(layout, "pmos", 5, 1, 2)
    second = hv_mos(layout, "pmos", 5, 1, 2)
    assert first.cell.name != second.cell.name
