"""Lookup in the gm/ID tables, by gm/ID or by VGS."""

import bisect
import functools
import json
import math
import pathlib
import zipfile

import numpy as np

from . import tables

DATA = pathlib.Path(__file__).resolve().parents[1] / "data" / "gmid"

QUANTITIES = tuple(tables.QUANTITIES)
STORED = QUANTITIES + ("vn2_float",)
TEXTS = ("device", "corner", "process", "kit", "kit_version", "ngspice_version", "command", "units", "floors")
SCALARS = ("temperature", "width_um", "minimum_id", "flicker_exponent")
AXES = ("l", "vsb", "vds")

# a point this close to a node (V, or in ln L) is on it; the axes are stored in float32
NODE = 1e-6

# gm/ID is first found on this VGS step at each node, then solved between two steps
SOLVE_STEP = 0.005

# Newton's method on VGS between the two steps takes its slope this far (V) beside each estimate
# and ends once no node moves by more than the tolerance (V)
SLOPE_STEP = 1e-7
SOLVE_TOLERANCE = 1e-8
SOLVE_LIMIT = 60


class TableError(RuntimeError):
    pass


class RangeError(ValueError):
    pass


class Table:
    """One device at one corner. Quantities are per um of width unless an ID is given."""

    def __init__(self, path, device=None, corner=None):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no such table")
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                data = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None
        self._check(data)
        if device is not None and self.device != device:
            raise TableError(f"{self.path}: holds {self.device}, not {device}")
        if corner is not None and self.corner != corner:
            raise TableError(f"{self.path}: holds corner {self.corner}, not {corner}")
        self.meta = {name: str(data[name]) for name in TEXTS}
        self.axes = {name: data[name].astype(np.float64) for name in AXES}
        self.minimum_id = float(data["minimum_id"])
        self.exponent = float(data["flicker_exponent"])
        self.nodes, self.values = {}, {}
        for name in STORED:
            values = data[name].astype(np.float64)
            if name in self.floors:
                values = tables.forward(values, self.floors[name])
            self.nodes[name] = data[f"vgs_{name}"].astype(np.float64)
            self.values[name] = values
        self.vgs_range = (float(self.nodes["id"][0]), float(self.nodes["id"][-1]))

    def _check(self, data):
        missing = [name for name in TEXTS + SCALARS + AXES + STORED if name not in data]
        missing += [f"vgs_{name}" for name in STORED if f"vgs_{name}" not in data]
        if missing:
            raise TableError(f"{self.path}: missing {', '.join(missing)}")
        self.device = str(data["device"])
        self.corner = str(data["corner"])
        self.temperature = float(data["temperature"])
        self.width = float(data["width_um"])
        try:
            self.units = json.loads(str(data["units"]))
            self.floors = json.loads(str(data["floors"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{self.path}: unreadable units or floors ({error})") from None
        shape = tuple(data[name].size for name in AXES)
        for name in AXES + tuple(f"vgs_{name}" for name in STORED):
            axis = data[name]
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{self.path}: axis {name} is not rising with at least 2 points")
        for name in STORED:
            values = data[name]
            if values.dtype != np.float32:
                raise TableError(f"{self.path}: {name} is {values.dtype}, not float32")
            expected = shape + (data[f"vgs_{name}"].size,)
            if values.shape != expected:
                raise TableError(f"{self.path}: {name} has shape {values.shape}, its axes give {expected}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds a value that is not finite")
            if name not in self.units:
                raise TableError(f"{self.path}: {name} has no unit")
        for name, value in self.floors.items():
            if name not in STORED or not value > 0:
                raise TableError(f"{self.path}: bad floor {name} = {value}")

    def _where(self):
        return f"{self.device} {self.corner}"

    def _bounds(self, l, vsb, vds):
        for axis, value in zip(AXES, (l, vsb, vds)):
            low, high = self.axes[axis][0], self.axes[axis][-1]
            slack = NODE * (high if axis == "l" else 1.0)
            if not low - slack <= value <= high + slack:
                unit = self.units[axis]
                raise RangeError(f"{self._where()}: {axis.upper()} = {value:g} {unit} is outside "
                                 f"{low:g} to {high:g} {unit}")

    def stencil(self, l, vsb, vds):
        """Per axis, the grid nodes that the interpolation at a point reads, and the point.

        Across L (in ln L), VSB and VDS the interpolation is PCHIP, which reads two nodes on
        each side of the point.
        """
        self._bounds(l, vsb, vds)
        found = []
        for axis, value in zip(AXES, (l, vsb, vds)):
            nodes = self._nodes[axis]
            if axis == "l":
                value = math.log(value)
            upper = min(max(bisect.bisect_left(nodes, value), 1), len(nodes) - 1)
            if abs(nodes[upper - 1] - value) <= NODE:
                indices = [upper - 1]
            elif abs(nodes[upper] - value) <= NODE:
                indices = [upper]
            else:
                indices = list(range(max(upper - 2, 0), min(upper + 2, len(nodes))))
            found.append((indices, np.array([nodes[index] for index in indices]), value))
        return found

    @functools.cached_property
    def _nodes(self):
        """The axes as lists, L in ln L."""
        return {axis: [math.log(node) if axis == "l" else node for node in self.axes[axis].tolist()] for axis in AXES}

    @staticmethod
    def _reduce(values, stencil):
        """Node values over (L, VSB, VDS, quantity) interpolated down to the point, VDS first."""
        for indices, nodes, value in stencil[::-1]:
            if len(indices) == 1:
                values = values[..., 0, :]
            else:
                values = tables.along(nodes, np.moveaxis(values, -2, -1))(value)
        return values

    @functools.lru_cache(maxsize=8192)
    def node_curve(self, name, node):
        """One quantity along VGS at a grid node of L, VSB and VDS, in the interpolation domain."""
        return tables.along(self.nodes[name], self.values[name][node])

    def _physical(self, name, values):
        return tables.inverse(values, self.floors[name]) if name in self.floors else values

    def _finish(self, found):
        """Back from the interpolation domain, with gm/ID and the table's flicker exponent."""
        for name in QUANTITIES:
            found[name] = float(self._physical(name, found[name]))
        found["flicker_exponent"] = self.exponent
        found["gm_id"] = found["gm"] / found["id"]
        return found

    def at(self, l, vsb, vds, vgs, name=None):
        """Every quantity per um of width at one bias, or the one named; refused where ID/W is below minimum_id.

        VSB must be a table node: at a fixed VGS the body effect moves the inversion level
        between the VSB nodes, and the current off them misses by several percent in weak and
        moderate inversion (test_fixed_vgs_across_vsb_misses). by_gm_id interpolates across VSB
        at a constant gm/ID instead.
        """
        stencil = self.stencil(l, vsb, vds)
        if len(stencil[1][0]) != 1:
            raise RangeError(f"{self._where()}: VSB = {vsb:g} V is not a table node "
                             f"({', '.join(f'{node:g}' for node in self.axes['vsb'])} V); look up by gm/ID")
        names = tuple(dict.fromkeys(("id", name))) if name else QUANTITIES
        for each in names:
            nodes = self.nodes[each]
            if not nodes[0] - NODE <= vgs <= nodes[-1] + NODE:
                raise RangeError(f"{self._where()}: VGS = {vgs:g} V is outside {nodes[0]:g} to {nodes[-1]:g} V")
        values = np.empty(tuple(len(indices) for indices, _, _ in stencil) + (len(names),))
        for position in np.ndindex(values.shape[:-1]):
            node = tuple(stencil[axis][0][index] for axis, index in enumerate(position))
            values[position] = [float(self.node_curve(each, node)(vgs)) for each in names]
        reduced = dict(zip(names, (float(value) for value in self._reduce(values, stencil))))
        current = float(self._physical("id", reduced["id"]))
        if current < self.minimum_id:
            raise RangeError(f"{self._where()}: ID/W = {current:.3g} A/um at VGS = {vgs:g} V is below "
                             f"{self.minimum_id:g} A/um, where the table holds no tolerance")
        if name:
            return float(self._physical(name, reduced[name]))
        return self._finish(reduced | {"vgs": float(vgs)})

    def floating_noise(self, l, vsb, vds, vgs):
        """Input-referred noise from 100 Hz to 10 kHz with the gate fed through the sensor (V2).

        At the table's width, with the source on an ideal current source and the bulk on the source.
        """
        return self.at(l, vsb, vds, vgs, name="vn2_float")

    @functools.lru_cache(maxsize=8192)
    def node_range(self, node):
        """VGS and gm/ID from the peak of gm/ID up, where the device conducts, at a grid node."""
        count = int(round((self.vgs_range[1] - self.vgs_range[0]) / SOLVE_STEP)) + 1
        grid = np.linspace(*self.vgs_range, count)
        current = self._physical("id", self.node_curve("id", node)(grid))
        ratio = self._physical("gm", self.node_curve("gm", node)(grid)) / current
        conducting = np.flatnonzero(current >= self.minimum_id)
        if conducting.size < 2:
            return grid[:0], ratio[:0]
        start = conducting[np.argmax(ratio[conducting])]
        return grid[start:], ratio[start:]

    def gm_id_range(self, l, vsb, vds):
        """Lowest and highest gm/ID that every node read at the point reaches above its peak."""
        stencil = self.stencil(l, vsb, vds)
        found = self._stencil_range(tuple(tuple(indices) for indices, _, _ in stencil))
        if found is None:
            raise RangeError(f"{self._where()}: no conducting point at L = {l:g} um, "
                             f"VSB = {vsb:g} V, VDS = {vds:g} V")
        return found

    @functools.lru_cache(maxsize=8192)
    def _stencil_range(self, indices):
        ranges = [self.node_range((i, j, k))[1] for i in indices[0] for j in indices[1] for k in indices[2]]
        if any(ratio.size < 2 for ratio in ranges):
            return None
        return max(ratio.min() for ratio in ranges), min(ratio[0] for ratio in ranges)

    @functools.cached_property
    def _pieces(self):
        """The PCHIP pieces along VGS of every quantity at every node, the quantities one after another.

        Each quantity's breaks are moved up by its place times the width of the VGS axes, so that
        one search finds the piece of every quantity at once.
        """
        curves = [tables.along(self.nodes[name], self.values[name]) for name in QUANTITIES]
        breaks = [curve.x for curve in curves]
        width = 1.0 + max(x[-1] for x in breaks) - min(x[0] for x in breaks)
        coefficients = np.concatenate([np.moveaxis(curve.c, (0, 1), (-1, -2)).reshape(-1, curve.x.size - 1, 4)
                                       for curve in curves], axis=1)
        return {"breaks": np.concatenate(breaks), "width": width,
                "shifted": np.concatenate([x + index * width for index, x in enumerate(breaks)]),
                "first_break": np.cumsum([0] + [x.size for x in breaks[:-1]]),
                "first_piece": np.cumsum([0] + [x.size - 1 for x in breaks[:-1]]),
                "last": np.array([x.size - 2 for x in breaks]), "coefficients": coefficients}

    @functools.lru_cache(maxsize=64)
    def _positions(self, names):
        pieces = self._pieces
        which = np.array([QUANTITIES.index(name) for name in names])[:, None]
        return (which * pieces["width"], pieces["first_break"][which], pieces["last"][which],
                pieces["first_piece"][which])

    def _along(self, names, nodes, vgs):
        """The named quantities at nodes (flat indices) and VGS, both of one length, one row per name.

        In the interpolation domain, as node_curve gives them.
        """
        pieces = self._pieces
        shift, first_break, last, first_piece = self._positions(tuple(names))
        found = np.searchsorted(pieces["shifted"], vgs + shift, side="right") - first_break - 1
        local = np.minimum(np.maximum(found, 0), last)
        offset = vgs - pieces["breaks"][first_break + local]
        c = pieces["coefficients"][nodes, first_piece + local]
        return ((c[..., 0] * offset + c[..., 1]) * offset + c[..., 2]) * offset + c[..., 3]

    def _flat(self, nodes):
        shape = tuple(self.axes[axis].size for axis in AXES)
        return np.ravel_multi_index(tuple(np.array(nodes, dtype=int).reshape(-1, 3).T), shape)

    def _crossings(self, nodes):
        """The nodes' VGS steps and gm/ID from the peak up (node_range), stacked for _solve.

        The running minimum of gm/ID marks the first crossing of any value. The nodes are stacked
        with falling offsets of more than the span of gm/ID, so that one sorted array serves all.
        """
        ranges = [self.node_range(node) for node in nodes]
        lengths = np.array([ratio.size for _, ratio in ranges])
        ratio = np.concatenate([ratio for _, ratio in ranges])
        span = float(ratio.max() - ratio.min()) + 1.0 if ratio.size else 1.0
        offsets = span * np.arange(len(nodes), 0, -1)
        return {"vgs": np.concatenate([grid for grid, _ in ranges]), "ratio": ratio, "offsets": offsets,
                "keys": -np.minimum.accumulate(ratio + np.repeat(offsets, lengths)),
                "starts": np.cumsum(lengths) - lengths, "flat": self._flat(nodes)}

    @functools.lru_cache(maxsize=64)
    def _entries(self, stencils, count):
        """For count gm/ID values at each of the stencils: the stacked node of every flat entry (rows),
        its stencil (point) and gm/ID (column), the entries of the first gm/ID (first) and, for
        each gm/ID and stencil, the entries of its nodes padded to four on every axis (gather)."""
        sizes = [math.prod(len(indices) for indices in stencil) for stencil in stencils]
        offsets = np.cumsum([0] + sizes[:-1])
        bases = count * offsets
        rows = np.concatenate([np.tile(np.arange(size) + offset, count) for size, offset in zip(sizes, offsets)])
        point = np.repeat(np.arange(len(sizes)), count * np.array(sizes))
        column = np.concatenate([np.repeat(np.arange(count), size) for size in sizes])
        first = np.concatenate([np.arange(size) + base for size, base in zip(sizes, bases)])
        shapes = [tuple(len(indices) for indices in stencil) for stencil in stencils]
        gather = np.array([[base + index * size + padded(shape) for base, size, shape in zip(bases, sizes, shapes)]
                           for index in range(count)])
        return {"rows": rows, "point": point, "column": column, "first": first, "gather": gather}

    # an entry of the stage's eight device classes holds about 4.5 MB
    @functools.lru_cache(maxsize=16)
    def _stencil_crossings(self, stencils):
        nodes = [(i, j, k) for indices in stencils for i in indices[0] for j in indices[1] for k in indices[2]]
        return self._crossings(nodes)

    def _solve(self, crossings, rows, wanted, start=None):
        """The lowest VGS above the peak at which gm/ID falls to each wanted value, at the stacked node of its row.

        On the weak-inversion plateau gm/ID may rise again by a fraction of a percent between
        table points, so the first crossing is taken rather than a monotonic branch. A start (V)
        inside the two steps around the crossing is taken as the first estimate. The slope of
        gm/ID against VGS, where a step was taken, and ID in the interpolation domain are returned
        too; ID follows the last step along its own slope.
        """
        rows, wanted = np.asarray(rows), np.asarray(wanted, dtype=np.float64)
        found = np.searchsorted(crossings["keys"], -(wanted + crossings["offsets"][rows]), side="left")
        found = np.minimum(found, crossings["vgs"].size - 1)
        exact = (found == crossings["starts"][rows]) | (crossings["ratio"][found] == wanted)
        before = np.where(exact, found, found - 1)
        low, high = crossings["vgs"][before], crossings["vgs"][found]
        above, below = crossings["ratio"][before], crossings["ratio"][found]
        with np.errstate(divide="ignore", invalid="ignore"):
            vgs = np.where(exact, high, low + (high - low) * (above - wanted) / (above - below))
            if start is not None:
                vgs = np.where(~exact & (start > low) & (start < high), start, vgs)
        nodes = crossings["flat"][rows]
        slope, current = np.full(vgs.shape, np.nan), np.full(vgs.shape, np.nan)

        # Newton's method, held inside the two steps by bisection
        active = np.flatnonzero(~exact)
        for _ in range(SOLVE_LIMIT):
            if not active.size:
                break
            estimate, target = vgs[active], wanted[active]
            transconductance, level = self._along(("gm", "id"), np.tile(nodes[active], 2),
                                                  np.concatenate([estimate, estimate + SLOPE_STEP]))
            error = self._physical("gm", transconductance) / self._physical("id", level)
            error, level = error.reshape(2, -1) - target, level.reshape(2, -1)
            bottom = np.where(error[0] > 0, estimate, low[active])
            top = np.where(error[0] < 0, estimate, high[active])
            slope[active] = (error[1] - error[0]) / SLOPE_STEP
            with np.errstate(divide="ignore", invalid="ignore"):
                following = estimate - error[0] / slope[active]
            following = np.where((following >= bottom) & (following <= top), following, (bottom + top) / 2)
            low[active], high[active], vgs[active] = bottom, top, following
            current[active] = level[0] + (following - estimate) * (level[1] - level[0]) / SLOPE_STEP
            active = active[np.abs(following - estimate) > SOLVE_TOLERANCE]
        if active.size:
            raise RangeError(f"{self._where()}: VGS did not settle within {SOLVE_TOLERANCE:g} V in {SOLVE_LIMIT} steps "
                             f"at gm/ID = {wanted[active[0]]:g} S/A")
        if exact.any():
            current[exact] = self._along(("id",), nodes[exact], vgs[exact])[0]
        return vgs, slope, current

    def point(self, l, vsb, vds):
        """The nodes read around one point of L, VSB and VDS, for lookups there by gm/ID (Point)."""
        return Point(self, l, vsb, vds)

    @functools.cached_property
    def _scales(self):
        return np.array([self.floors.get(name, 0.0) for name in QUANTITIES])[:, None]

    def by_gm_id(self, gm_id, l, vds, vsb=0.0, id=None):
        """Every quantity at a given gm/ID, per um of width or, with id (A), for W = ID/(ID/W) in um.

        VGS is solved at each grid node that the interpolation reads, and the nodes' quantities
        are interpolated at that constant gm/ID, so that the body effect does not move the
        inversion level between the VSB nodes.
        """
        found = Points([self.point(l, vsb, vds)]).quantities([gm_id])[0]
        if id is None:
            return found
        return self.scaled(found, id)

    def scaled(self, found, id):
        """Values per um of width scaled to W = ID/(ID/W), with w (um) added."""
        if not id > 0:
            raise RangeError(f"{self._where()}: ID = {id:g} A must be positive")
        width = id / found["id"]
        scaled = {name: value * width if self.units.get(name, "").endswith("/um") else value
                  for name, value in found.items()}
        scaled["w"] = width
        return scaled


class Point:
    """The nodes that the interpolation reads around one point of L, VSB and VDS, for lookups there by gm/ID."""

    def __init__(self, table, l, vsb, vds):
        self.table, self.l, self.vsb, self.vds = table, l, vsb, vds
        self.stencil = table.stencil(l, vsb, vds)
        self.indices = tuple(tuple(found) for found, _, _ in self.stencil)
        self.range = table._stencil_range(self.indices)
        if self.range is None:
            raise RangeError(f"{table._where()}: no conducting point at L = {l:g} um, "
                             f"VSB = {vsb:g} V, VDS = {vds:g} V")
        self.shape = tuple(len(found) for found in self.indices)
        self.count = math.prod(self.shape)
        self.padded = padded(self.shape)
        self.across = [tables.across(nodes, value) for _, nodes, value in self.stencil]

    def check(self, gm_id):
        low, high = self.range
        if not low <= gm_id <= high:
            raise RangeError(f"{self.table._where()}: gm/ID = {gm_id:g} S/A is outside {low:.3g} to {high:.3g} S/A "
                             f"at L = {self.l:g} um, VSB = {self.vsb:g} V, VDS = {self.vds:g} V")


@functools.lru_cache(maxsize=None)
def padded(shape):
    """The nodes of a stencil in its order, each axis padded to four by its last node."""
    return np.ravel_multi_index(np.ix_(*(np.minimum(np.arange(4), size - 1) for size in shape)), shape).ravel()


class Points:
    """Points of one table looked up together: VGS is solved at the nodes of all of them at once, for
    the same number of gm/ID values at each, and the nodes' values are interpolated down to all the
    points in one pass along each axis.

    Node values are held flat, point after point, in each point gm/ID after gm/ID and in each gm/ID
    the nodes in the order of the stencil (entries).
    """

    def __init__(self, points):
        self.points = points
        self.table = table = points[0].table
        self.stencils = tuple(point.indices for point in points)
        self.crossings = table._stencil_crossings(self.stencils)
        self.counts = np.array([point.count for point in points])
        self.offsets = np.cumsum(self.counts) - self.counts
        self.layouts = {}
        self.across = [tables.Across(np.array([point.across[axis][0] for point in points]),
                                     np.array([point.across[axis][1] for point in points]), trailing=axis)
                       for axis in range(3)]

    def entries(self, count):
        """Index arrays of the flat node values for count gm/ID values at every point (_entries)."""
        if count not in self.layouts:
            self.layouts[count] = self.table._entries(self.stencils, count)
        return self.layouts[count]

    def reduce(self, values, count):
        """Flat node values (the last axis) interpolated down to every point, one column for each gm/ID."""
        values = values[..., self.entries(count)["gather"]]
        values = values.reshape(values.shape[:-1] + (4, 4, 4))
        for across in self.across[::-1]:
            values = across(values)
        return np.swapaxes(values, -1, -2)

    def solve(self, gm_ids, starts=None):
        """VGS, the slope of gm/ID against VGS and ID in the interpolation domain at every node, flat,
        for gm_ids (a row of the same length for each point) (_solve of Table); starts, where given,
        are first estimates of VGS. gm/ID is not checked."""
        gm_ids = np.asarray(gm_ids, dtype=np.float64)
        entries = self.entries(gm_ids.shape[1])
        return self.table._solve(self.crossings, entries["rows"], gm_ids[entries["point"], entries["column"]], starts)

    def currents(self, values, count):
        """ID/W (A/um) at every point from flat ID at the nodes in the interpolation domain (solve),
        one column for each gm/ID."""
        return self.table._physical("id", self.reduce(values, count))

    def quantities(self, gm_ids, vgs=None):
        """Every quantity per um of width at one gm/ID at each point, from flat VGS solved at the nodes if given."""
        for point, gm_id in zip(self.points, gm_ids):
            point.check(gm_id)
        if vgs is None:
            vgs = self.solve(np.reshape(gm_ids, (-1, 1)))[0]
        found = self.table._along(QUANTITIES, self.crossings["flat"], vgs)
        values = self.reduce(np.concatenate([found, vgs[None]]), 1)[..., 0]
        scales = self.table._scales
        physical = np.where(scales > 0, scales * np.sinh(values[:-1]), values[:-1])
        found = []
        for index in range(len(self.points)):
            point = dict(zip(QUANTITIES, physical[:, index].tolist()))
            point.update(vgs=float(values[-1, index]), flicker_exponent=self.table.exponent)
            point["gm_id"] = point["gm"] / point["id"]
            found.append(point)
        return found


@functools.lru_cache(maxsize=None)
def load(device, corner, folder=None):
    """The table of one device at one corner, from data/gmid unless a folder is given."""
    folder = pathlib.Path(folder) if folder else DATA
    return Table(folder / f"{device}_{corner}.npz", device=device, corner=corner)


class Grid:
    """A table sampled again on the current density, for the sizer's fast lookups at a known W and ID.

    Each node's curves are read on a fine VGS step from the peak of gm/ID up, as the accurate lookup
    by gm/ID reads them, and put on one axis of ln(ID/W), then the
    interpolation is linear in ln L, VSB, VDS and ln(ID/W), in logarithms for the quantities that
    span decades. A point off the density range of any node it reads gives RangeError.
    """

    NAMES = ("gm", "gds", "gmb", "vdsat", "cgg", "cgs", "cgd", "cgb", "thermal", "flicker", "vgs")
    LOGARITHMIC = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "thermal", "flicker")
    POINTS = 161
    MARGIN = 0.01

    def __init__(self, table):
        from scipy.interpolate import RegularGridInterpolator

        self.table = table
        shape = tuple(table.axes[axis].size for axis in AXES)

        # from the peak of gm/ID up, the part that the accurate lookup by gm/ID covers
        curves = {}
        for node in np.ndindex(shape):
            vgs, _ = table.node_range(node)
            curves[node] = vgs, table._physical("id", table.node_curve("id", node)(vgs))
        highest = max(float(current.max(initial=0.0)) for _, current in curves.values())
        self.density = np.linspace(np.log(table.minimum_id), np.log(highest), self.POINTS)
        values = np.full(shape + (self.POINTS, len(self.NAMES)), np.nan)
        for node, (vgs, current) in curves.items():
            density = np.log(np.maximum(current, 1e-300))
            if density.size < 2 or not np.all(np.diff(density) > 0):
                raise TableError(f"{table.path}: ID does not rise with VGS at node {node}")
            for index, name in enumerate(self.NAMES):
                if name == "vgs":
                    curve = vgs
                else:
                    curve = table._physical(name, table.node_curve(name, node)(vgs))
                if name in self.LOGARITHMIC:
                    curve = np.log(np.maximum(curve, 1e-300))
                values[node + (slice(None), index)] = np.interp(self.density, density, curve,
                                                                left=np.nan, right=np.nan)
        # the accurate lookup reads two nodes on each side of a point, so a density is kept only where
        # the next nodes along L, VSB and VDS hold it too
        missing = np.isnan(values).any(axis=-1)
        for axis in range(3):
            grown = missing.copy()
            grown[(slice(None),) * axis + (slice(1, None),)] |= missing[(slice(None),) * axis + (slice(None, -1),)]
            grown[(slice(None),) * axis + (slice(None, -1),)] |= missing[(slice(None),) * axis + (slice(1, None),)]
            missing = grown
        values[missing] = np.nan
        self.axes = (np.log(table.axes["l"]), table.axes["vsb"], table.axes["vds"], self.density)
        self.interpolator = RegularGridInterpolator(self.axes, values, bounds_error=False, fill_value=np.nan)
        self.logarithmic = np.array([name in self.LOGARITHMIC for name in self.NAMES])

    def at(self, l, vsb, vds, width, current):
        """Every quantity of a device of width (um) carrying current (A), scaled to its width."""
        return self.many([(l, vsb, vds, width, current)])[0]

    def within(self, l, vsb, vds, gm_id):
        """RangeError where the accurate lookup would refuse a gm/ID that the grid gives at a point.

        Between nodes the grid reaches further into weak inversion than the accurate lookup, which
        takes only the gm/ID that every node it reads reaches, so a sizing found on the grid is
        checked here before the accurate model sees it.
        """
        low, high = self.table.gm_id_range(l, vsb, vds)
        if not low * (1 + self.MARGIN) <= gm_id <= high * (1 - self.MARGIN):
            raise RangeError(f"{self.table._where()}: gm/ID = {gm_id:.4g} S/A is outside {low:.4g} to {high:.4g} S/A, "
                             f"less a margin of {self.MARGIN:.1%}, at L = {l:g} um, VSB = {vsb:g} V, VDS = {vds:g} V")

    def many(self, devices):
        """at() for a list of (l, vsb, vds, width, current) in one interpolation."""
        points = []
        for l, vsb, vds, width, current in devices:
            self.table._bounds(l, vsb, vds)
            if not (width > 0 and current > 0):
                raise RangeError(f"{self.table._where()}: W = {width:g} um and ID = {current:g} A must be positive")
            points.append((np.log(l), min(max(vsb, self.axes[1][0]), self.axes[1][-1]),
                           min(max(vds, self.axes[2][0]), self.axes[2][-1]), np.log(current / width)))
        values = self.interpolator(points)
        found = []
        for (l, vsb, vds, width, current), row in zip(devices, values):
            if not np.all(np.isfinite(row)):
                raise RangeError(f"{self.table._where()}: ID/W = {current / width:.4g} A/um is outside the range of "
                                 f"the nodes around L = {l:g} um, VSB = {vsb:g} V, VDS = {vds:g} V")
            row = np.where(self.logarithmic, np.exp(row), row)
            device = dict(zip(self.NAMES, (float(value) for value in row)))
            for name in self.LOGARITHMIC:
                device[name] *= width
            device.update(id=current, w=width, gm_id=device["gm"] / current, flicker_exponent=self.table.exponent)
            found.append(device)
        return found


@functools.lru_cache(maxsize=None)
def grid(device, corner, folder=None):
    """The table of one device at one corner, sampled again on the current density."""
    return Grid(load(device, corner, folder))
