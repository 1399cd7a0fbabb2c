"""Own layout primitives of binsize, drawn with klayout.db."""

import dataclasses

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
        top.shapes(layout.layer(*layers.PIN[metal])).insert(shape) if metal in layers.PIN else None
    return top
