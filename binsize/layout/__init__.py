"""Own layout primitives of binsize, drawn with klayout.db."""

import dataclasses
import math
import numbers
import pathlib

import klayout.db as db

from . import layers

DBU = 0.001


@dataclasses.dataclass
class Primitive:
    """A drawn device: its cell and the metal boxes of its terminals, in database units."""

    cell: db.Cell
    terminals: dict  # terminal name: (metal layer, db.Box)


def um(value):
    """Microns to database units, refusing values off the 5 nm manufacturing grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % 5:
        raise ValueError(f"{value} um is not on the 5 nm grid")
    return units


def checked_size(value, what, minimum=0, grid=5):
    """A length in um as database units, refused off the grid (nm) or under the minimum (nm)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{what} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive number of um, not {value!r}")
    units = um(float(value))
    if units % grid:
        raise ValueError(f"{what} {value} um is not a multiple of {grid} nm")
    if units < minimum:
        raise ValueError(f"{what} {value} um is under the minimum of {minimum / 1000:g} um")
    return units


def checked_count(value, what):
    """A positive whole number, refusing floats and booleans."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{what} must be a whole number, not {value!r}")
    if value < 1:
        raise ValueError(f"{what} must be at least 1, not {value}")
    return int(value)


def grid(value, step=5):
    """A coordinate in database units moved down onto the manufacturing grid."""
    return value // step * step


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def box(cell, layer, left, bottom, right, top):
    """Draw a box given in database units."""
    shape = db.Box(left, bottom, right, top)
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def test_cell(layout, name, primitive, ports):
    """Place a primitive in a top cell of its own and label its terminals with the port names."""
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(primitive.cell.cell_index(), db.Trans()))
    for terminal, port in ports.items():
        metal, shape = primitive.terminals[terminal]
        top.shapes(layout.layer(*layers.LABEL[metal])).insert(db.Text(port, shape.center().x, shape.center().y))
        if metal in layers.PIN:
            top.shapes(layout.layer(*layers.PIN[metal])).insert(shape)
    return top


def save(layout, path):
    """Write a layout as GDS, through a partial file that is renamed when complete."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.rename(path)
    return path
