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
def test_terminals(kind):
    layout = new_layout()
    primitive = hv_mos(layout, kind, 5, 1, 2)
    assert sorted(primitive.terminals) == ["b", "d", "g", "s"]
    wanted = {"b": layers.METAL1, "d": layers.METAL1, "g": layers.METAL2, "s": layers.METAL1}
    for terminal, (layer, shape) in primitive.terminals.items():
        assert layer == wanted[terminal], terminal
        assert not shape.empty() and (db.Region(shape) - region(primitive.cell, layer)).is_empty(), terminal
    # the gate line reaches the poly only through its pads
    assert not (region(primitive.cell, layers.VIA1) & db.Region(primitive.terminals["g"][1])).is_empty()


def test_buses_on_metal2():
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 5, 1, 2, buses=True)
    assert {name: layer for name, (layer, _) in primitive.terminals.items()} == {
        "b": layers.METAL1, "d": layers.METAL2, "g": layers.METAL2, "s": layers.METAL2}


# variants for arrays

@pytest.mark.parametrize("dummies, first, fingers", [((1, 0), "s", 4), ((0, 1), "s", 4), ((0, 1), "d", 5),
                                                      ((1, 1), "s", 2)])
def test_dummy_fingers(dummies, first, fingers):
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 2, 0.5, fingers, dummies=dummies, first=first)
    gate = region(primitive.cell, layers.GATPOLY) & region(primitive.cell, layers.ACTIV)
    assert gate.count() == fingers + sum(dummies)
    # the dummies' poly stands apart from the gate bar
    assert region(primitive.cell, layers.GATPOLY).merged().count() == 1 + sum(dummies)


@pytest.mark.parametrize("dummies, first, fingers", [((1, 0), "d", 4), ((0, 1), "s", 3), ((2, 0), "s", 2),
                                                      ((True, 0), "s", 2)])
def test_dummy_beside_a_drain_refused(dummies, first, fingers):
    refused_with = (ValueError, TypeError)
    with pytest.raises(refused_with):
        hv_mos(new_layout(), "pmos", 2, 0.5, fingers, dummies=dummies, first=first)


def test_tied_dummy_has_one_metal1_net():
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 2, 0.5, 1, ring=False, tied=True)
    assert region(primitive.cell, layers.METAL1).merged().count() == 1
    assert "g" not in primitive.terminals
    assert region(primitive.cell, layers.NWELL).is_empty() and region(primitive.cell, layers.THICKGATEOX).is_empty()


def test_source_bulk_joins_ring():
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 2, 0.5, 2, bulk="source")
    metal = region(primitive.cell, layers.METAL1).merged()
    source = metal.interacting(db.Region(primitive.terminals["s"][1]))
    assert source.interacting(db.Region(primitive.terminals["b"][1])).count() == 1


def test_equal_devices_get_cells_of_their_own():
    layout = new_layout()
    first = hv_mos(layout, "pmos", 5, 1, 2)
    second = hv_mos(layout, "pmos", 5, 1, 2)
    assert first.cell.name != second.cell.name


# followers: contacts at the strap ends, buses held off the gates

def contacts_on(primitive, terminal):
    """Contacts under the Metal1 that reaches a terminal's bus."""
    metal = region(primitive.cell, layers.METAL1).merged()
    net = metal.interacting(db.Region(primitive.terminals[terminal][1]))
    active = region(primitive.cell, layers.ACTIV)
    return region(primitive.cell, layers.CONT) & net & active


@pytest.mark.parametrize("fingers", [1, 4, 5])
def test_strap_ends(fingers):
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 9.84, 0.94, fingers, ring=False, straps="ends")
    strips = fingers + 1
    sources, drains = contacts_on(primitive, "s"), contacts_on(primitive, "d")
    assert sources.count() + drains.count() == strips
    # sources next to the gate bar, at the bottom of the active area; drains at its top
    assert len({shape.bbox().bottom for shape in sources.each()}) == 1
    assert len({shape.bbox().top for shape in drains.each()}) == 1
    assert max(shape.bbox().top for shape in sources.each()) < 500
    assert min(shape.bbox().bottom for shape in drains.each()) > 9840 - 500


def test_full_straps_contact_the_whole_width():
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 9.84, 0.94, 2, ring=False)
    assert contacts_on(primitive, "s").count() == 2 * contacts_on(primitive, "d").count() > 4


@pytest.mark.parametrize("source_gap, drain_gap", [(300, 300), (1500, 1000)])
def test_bus_gaps(source_gap, drain_gap):
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 5, 1, 2, source_gap=source_gap, drain_gap=drain_gap)
    gate = primitive.terminals["g"][1]
    assert gate.bottom - primitive.terminals["s"][1].top == source_gap
    assert primitive.terminals["d"][1].bottom - 5000 == drain_gap


@pytest.mark.parametrize("options", [{"source_gap": 295}, {"drain_gap": 1002}, {"source_gap": 1500.0},
                                     {"drain_gap": True}, {"straps": "half"}, {"buses": ("g",)}])
def test_garbled_follower_options(options):
    with pytest.raises(ValueError):
        hv_mos(new_layout(), "pmos", 5, 1, 2, **options)


def test_source_bus_alone_on_metal2():
    layout = new_layout()
    primitive = hv_mos(layout, "pmos", 5, 1, 2, buses=("s",))
    assert primitive.terminals["s"][0] == layers.METAL2 and primitive.terminals["d"][0] == layers.METAL1
