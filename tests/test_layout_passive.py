import math

import klayout.db as db
import pytest

from binsize.layout import layers, new_layout
from binsize.layout.build import BUILDERS
from binsize.layout.cmim import cmim
from binsize.layout.rppd import rppd, rppd_group


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def check_terminals(primitive, expected):
    assert {name: metal for name, (metal, _) in primitive.terminals.items()} == expected
    for metal, shape in primitive.terminals.values():
        assert (db.Region(shape) - region(primitive.cell, metal)).is_empty()


# rppd limits

@pytest.mark.parametrize("w, l", [(1.005, 15), (0.495, 15), (0.49, 15), (1, 0.495), (1, 15.0025)])
def test_rppd_off_grid_or_under_minimum_raises(w, l):
    layout = new_layout()
    with pytest.raises(ValueError):
        rppd(layout, w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l, segments", [
    (None, 15, 1), (1, None, 1), ("abc", 15, 1), (1, "15", 1), (math.nan, 15, 1), (1, math.nan, 1),
    (math.inf, 15, 1), (True, 15, 1), (1, 15, 0), (1, 15, -2), (1, 15, 1.5), (1, 15, None), (1, 15, "4"),
])
def test_rppd_garbled_parameter_raises(w, l, segments):
    layout = new_layout()
    with pytest.raises((TypeError, ValueError)):
        rppd(layout, w, l, segments)
    assert layout.cells() == 0


def test_rppd_missing_length_raises():
    with pytest.raises(TypeError):
        rppd(new_layout(), 1)


def test_rppd_at_minimum_is_drawn():
    layout = new_layout()
    assert rppd(layout, 0.5, 0.5).cell.bbox().width() > 0


# rppd geometry

@pytest.mark.parametrize("w, l, segments", [(1, 15, 4), (0.5, 0.5, 1), (2.37, 7.315, 3)])
def test_rppd_body(w, l, segments):
    layout = new_layout()
    primitive = rppd(layout, w, l, segments)
    body = region(primitive.cell, layers.GATPOLY) & region(primitive.cell, layers.SALBLOCK)
    stripes = list(body.each())
    assert len(stripes) == segments
    for stripe in stripes:
        assert stripe.is_box()
        assert stripe.bbox().width() == round(w * 1000)
        assert stripe.bbox().height() == round(l * 1000)
    assert sum(stripe.bbox().height() for stripe in stripes) == round(segments * l * 1000)


def test_rppd_terminals():
    layout = new_layout()
    primitive = rppd(layout, 1, 15, 4)
    check_terminals(primitive, {"a": layers.METAL1, "b": layers.METAL1, "bn": layers.METAL1})
    tie = region(primitive.cell, layers.ACTIV) & region(primitive.cell, layers.PSD)
    assert tie.interacting(db.Region(primitive.terminals["bn"][1])).count() == 1


# rppd groups

def test_rppd_group_interdigitated():
    layout = new_layout()
    primitive = rppd_group(layout, 1, 20, [None, "R1", "R2", "R1", "R2", None])
    assert sorted(primitive.terminals) == ["R1.a", "R1.b", "R2.a", "R2.b", "vss.0", "vss.1"]
    assert {metal for metal, _ in primitive.terminals.values()} == {layers.METAL2}
    body = region(primitive.cell, layers.GATPOLY) & region(primitive.cell, layers.SALBLOCK)
    assert body.count() == 6 and body.area() == 6 * 1000 * 20000
    # a two-stripe resistor ends on the bottom of its second stripe, beside its own start
    first, second = (primitive.terminals[f"R1.{end}"][1] for end in "ab")
    assert first.center().y == second.center().y and second.center().x - first.center().x == 2 * 1180


@pytest.mark.parametrize("owners", [["R1", None, "R1"], [None, None], []])
def test_rppd_group_refused(owners):
    with pytest.raises(ValueError):
        rppd_group(new_layout(), 1, 20, owners)


# cap_cmim limits

@pytest.mark.parametrize("w, l", [
    (1.135, 50), (50, 1.135), (1.14, 1.14), (75, 75.005), (100, 57), (50.0025, 50),
])
def test_cmim_off_grid_or_out_of_range_raises(w, l):
    layout = new_layout()
    with pytest.raises(ValueError):
        cmim(layout, w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l", [
    (None, 50), (50, None), ("abc", 50), (50, "50"), (math.nan, 50), (50, math.nan), (math.inf, 50), (False, 50),
])
def test_cmim_garbled_parameter_raises(w, l):
    layout = new_layout()
    with pytest.raises((TypeError, ValueError)):
        cmim(layout, w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (75, 75)])
def test_cmim_at_limits_is_drawn(w, l):
    layout = new_layout()
    assert cmim(layout, w, l).cell.bbox().width() > 0


# cap_cmim geometry

@pytest.mark.parametrize("w, l", [(50, 50), (1.14, 1.145), (12.345, 3.4)])
def test_cmim_area(w, l):
    layout = new_layout()
    primitive = cmim(layout, w, l)
    assert region(primitive.cell, layers.MIM).area() == round(w * 1000) * round(l * 1000)
    assert (region(primitive.cell, layers.VMIM) - region(primitive.cell, layers.MIM)).is_empty()
    assert not region(primitive.cell, layers.VMIM).is_empty()


def test_cmim_terminals():
    layout = new_layout()
    primitive = cmim(layout, 50, 50)
    check_terminals(primitive, {"plus": layers.TOPMETAL1, "minus": layers.METAL5})
    # a label over the MIM would name the top plate in extraction
    assert (db.Region(primitive.terminals["minus"][1]) & region(primitive.cell, layers.MIM)).is_empty()


# test cells

@pytest.mark.parametrize("name, ports", [("prim_rppd", {"a", "b", "vss"}), ("prim_cmim", {"plus", "minus"})])
def test_test_cell_ports(name, ports):
    layout = new_layout()
    top = BUILDERS[name](layout)
    labels = set()
    for metal in layers.LABEL.values():
        for shape in top.shapes(layout.layer(*metal)).each():
            labels.add(shape.text_string)
    assert labels == ports
