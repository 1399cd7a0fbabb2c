import math
import shutil

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from binsize import characterise, lookup, ngspice, tables
from tests import misses, synthetic
from tests.test_benches import CASES
from tests.test_characterise import DATA

SENSOR = 2e-12


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    return lookup.Table(synthetic.write(tmp_path_factory.mktemp("synthetic") / "table.npz"))


@pytest.fixture(scope="module")
def pmos():
    return lookup.load("sg13_hv_pmos", "tt")


# grid points

@pytest.mark.parametrize("device", ["sg13_hv_pmos", "sg13_hv_nmos"])
def test_grid_point_returns_the_stored_value(device):
    table = lookup.load(device, "tt")
    with np.load(DATA / f"{device}_tt.npz") as stored:
        for name in lookup.STORED:
            nodes = stored[f"vgs_{name}"]
            for l_index, vsb_index, vds_index, vgs_index in [(3, 0, 5, nodes.size // 2), (9, 2, 1, nodes.size - 2)]:
                node = (stored["l"][l_index], stored["vsb"][vsb_index], stored["vds"][vds_index], nodes[vgs_index])
                found = table.at(*(float(value) for value in node), name=name)
                expected = float(stored[name][l_index, vsb_index, vds_index, vgs_index])
                assert found == pytest.approx(expected, rel=1e-12, abs=1e-300), name


# the made-up device against its own formulas

def test_solved_gm_id_and_current_at_a_node(made_up):
    for gm_id in (5.0, 12.0, 22.0):
        found = made_up.by_gm_id(gm_id, 1.0, 1.2, 0.4)
        assert synthetic.gm_id(1.0, 0.4, found["vgs"]) == pytest.approx(gm_id, rel=0.01)
        assert found["id"] == pytest.approx(synthetic.device(1.0, 0.4, 1.2, found["vgs"])[0], rel=0.005)


def test_solved_gm_id_between_nodes(made_up):
    found = made_up.by_gm_id(12.0, 1.4, 1.0, 0.6)
    assert synthetic.gm_id(1.4, 0.6, found["vgs"]) == pytest.approx(12.0, rel=0.01)
    assert found["id"] == pytest.approx(synthetic.device(1.4, 0.6, 1.0, found["vgs"])[0], rel=0.01)


def test_width_scaling(made_up):
    per_um = made_up.by_gm_id(12.0, 1.0, 1.2, 0.4)
    scaled = made_up.by_gm_id(12.0, 1.0, 1.2, 0.4, id=4e-6)
    assert scaled["w"] == pytest.approx(4e-6 / per_um["id"])
    assert scaled["id"] == pytest.approx(4e-6)
    for name in ("gm", "gds", "cgg", "cgd", "sid_1hz", "thermal", "flicker"):
        assert scaled[name] == pytest.approx(per_um[name] * scaled["w"]), name
    for name in ("vth", "vdsat", "vgs", "gm_id", "flicker_exponent"):
        assert scaled[name] == per_um[name], name


def test_noise_split_of_the_made_up_device(made_up):
    found = made_up.at(1.0, 0.4, 1.2, 0.9)
    assert found["thermal"] == pytest.approx(found["sid_op"], rel=0.01)
    assert found["flicker"] == pytest.approx(found["sfl_op"], rel=0.01)
    assert found["flicker_exponent"] == pytest.approx(1.0, abs=0.01)


# picking the common gm/ID range and the first crossing

@pytest.mark.parametrize("order", [1, -1])
def test_range_is_what_every_node_reaches(made_up, monkeypatch, order):
    ranges = [np.array([28.0, 12.0, 2.0]), np.array([24.0, 10.0, 3.0])][::order]
    nodes = [node for node in ((i, j, k) for i in (0, 1) for j in (1,) for k in (4,))]
    monkeypatch.setattr(made_up, "stencil", lambda l, vsb, vds: [([0, 1], None, None), ([1], None, None),
                                                                ([4], None, None)])
    monkeypatch.setattr(made_up, "node_range", lambda node: (None, ranges[nodes.index(node)]))
    assert made_up.gm_id_range(1.0, 0.4, 1.2) == (3.0, 24.0)


def test_first_crossing_is_taken_on_a_wiggly_plateau(made_up, monkeypatch):
    grid = np.array([0.60, 0.65, 0.70, 0.75, 0.80])
    ratio = np.array([27.0, 26.0, 26.4, 25.0, 20.0])
    monkeypatch.setattr(made_up, "node_range", lambda node: (grid, ratio))
    monkeypatch.setattr(made_up, "_along", lambda names, nodes, vgs: [vgs] * len(names))
    monkeypatch.setattr(made_up, "_physical", lambda name, value: np.interp(value, grid, ratio) if name == "gm" else 1.0)
    vgs = made_up._solve(made_up._crossings([(0, 0, 0)]), [0], [26.2])[0]
    assert vgs == pytest.approx(0.65 - 0.2 * 0.05, abs=1e-12)


# requests outside the table

@pytest.mark.parametrize("call, message", [
    (lambda table: table.at(0.2, 0.0, 1.2, 0.9), r"L = 0.2 um is outside 0.5 to 8 um"),
    (lambda table: table.at(1.0, -0.1, 1.2, 0.9), r"VSB = -0.1 V is outside 0 to 1.2 V"),
    (lambda table: table.at(1.0, 0.0, 3.4, 0.9), r"VDS = 3.4 V is outside 0.1 to 3.3 V"),
    (lambda table: table.at(1.0, 0.0, 1.2, 3.5), r"VGS = 3.5 V is outside 0 to 3.3 V"),
    (lambda table: table.at(1.0, 0.6, 1.2, 0.9), r"VSB = 0.6 V is not a table node \(0, 0.4, 0.8, 1.2 V\)"),
    (lambda table: table.at(1.0, 0.0, 1.2, 0.05), r"ID/W = .* is below 1e-11 A/um"),
    (lambda table: table.by_gm_id(45.0, 1.0, 1.2), r"gm/ID = 45 S/A is outside"),
    (lambda table: table.by_gm_id(0.1, 1.0, 1.2), r"gm/ID = 0.1 S/A is outside"),
    (lambda table: table.by_gm_id(12.0, 1.0, 1.2, id=0.0), r"ID = 0 A must be positive"),
])
def test_request_outside_the_table_fails(made_up, call, message):
    with pytest.raises(lookup.RangeError, match=message):
        call(made_up)


# just inside and just past each end of the table and of the gm/ID range
@pytest.mark.parametrize("inside, past, message", [
    ((8.0, 0.0, 1.2), (8.01, 0.0, 1.2), "L = 8.01 um is outside"),
    ((0.5, 0.0, 1.2), (0.499, 0.0, 1.2), "L = 0.499 um is outside"),
    ((1.0, 0.0, 0.1), (1.0, 0.0, 0.099), "VDS = 0.099 V is outside"),
    ((1.0, 1.2, 1.2), (1.0, 1.21, 1.2), "VSB = 1.21 V is outside"),
    ((1.0, 0.0, 3.3), (1.0, 0.0, 3.31), "VDS = 3.31 V is outside"),
])
def test_axis_ends(made_up, inside, past, message):
    made_up.gm_id_range(*inside)
    with pytest.raises(lookup.RangeError, match=message):
        made_up.gm_id_range(*past)


def test_gm_id_range_ends(made_up):
    low, high = made_up.gm_id_range(1.0, 0.4, 1.2)
    for value in (low * 1.0001, high * 0.9999):
        made_up.by_gm_id(value, 1.0, 1.2, 0.4)
    for value in (low * 0.999, high * 1.001):
        with pytest.raises(lookup.RangeError, match="S/A is outside"):
            made_up.by_gm_id(value, 1.0, 1.2, 0.4)


# the axes are stored in float32, in which 3.3 and 0.4 fall just inside or outside
def test_ends_of_the_real_axes(pmos):
    pmos.by_gm_id(10.0, 0.4, 3.3, 1.2)
    pmos.by_gm_id(10.0, 20.0, 0.1, 0.0)
    assert pmos.at(0.4, 0.0, 3.3, 3.3, name="id") > 0


@pytest.mark.parametrize("name", [None, "cgg"])
def test_conducting_floor(made_up, name):
    """The lookup takes a point just above 1e-11 A/um and refuses one just below, for one quantity too."""
    node = (1, 1, 4)
    assert (made_up.axes["l"][1], made_up.axes["vsb"][1], made_up.axes["vds"][4]) == pytest.approx((1.0, 0.4, 1.2))
    vgs = brentq(lambda value: made_up._physical("id", made_up.node_curve("id", node)(value)) - 1e-11, 0.0, 1.0,
                 xtol=1e-12)
    assert made_up.at(1.0, 0.4, 1.2, vgs + 1e-4, name=name) is not None
    with pytest.raises(lookup.RangeError, match="is below 1e-11 A/um"):
        made_up.at(1.0, 0.4, 1.2, vgs - 1e-4, name=name)


# unusable tables

def rewrite(source, target, change):
    with np.load(source) as archive:
        arrays = {name: archive[name] for name in archive.files}
    change(arrays)
    np.savez(target, **arrays)
    return target


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays.pop("gds"), "missing gds"),
    (lambda arrays: arrays.pop("vgs_cgd"), "missing vgs_cgd"),
    (lambda arrays: arrays.update(gm=arrays["gm"].astype(np.float64)), "gm is float64, not float32"),
    (lambda arrays: arrays.update(gm=arrays["gm"][:, :, :-1]), "gm has shape"),
    (lambda arrays: arrays["cgg"].__setitem__((0, 0, 0, 0), np.nan), "cgg holds a value that is not finite"),
    (lambda arrays: arrays.update(vds=arrays["vds"][::-1].copy()), "axis vds is not rising"),
    (lambda arrays: arrays.update(units=np.array("{gm: S")), "unreadable units or floors"),
])
def test_damaged_table_fails(tmp_path, change, message):
    path = rewrite(DATA / "sg13_hv_pmos_tt.npz", tmp_path / "table.npz", change)
    with pytest.raises(lookup.TableError, match=message):
        lookup.Table(path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.npz").write_bytes(b"\x93NUMPY garbled" * 100)
    with pytest.raises(lookup.TableError, match="not a readable table"):
        lookup.Table(tmp_path / "table.npz")


def test_cut_table_fails(tmp_path):
    data = (DATA / "sg13_hv_pmos_tt.npz").read_bytes()
    (tmp_path / "table.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(lookup.TableError, match="not a readable table"):
        lookup.Table(tmp_path / "table.npz")


def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.TableError, match="no such table"):
        lookup.load("sg13_hv_pmos", "tt", str(tmp_path))


def test_table_of_another_device_fails(tmp_path):
    shutil.copy(DATA / "sg13_hv_pmos_tt.npz", tmp_path / "sg13_hv_nmos_tt.npz")
    with pytest.raises(lookup.TableError, match="holds sg13_hv_pmos, not sg13_hv_nmos"):
        lookup.load("sg13_hv_nmos", "tt", str(tmp_path))


def test_table_of_another_corner_fails(tmp_path):
    shutil.copy(DATA / "sg13_hv_pmos_ss_hot.npz", tmp_path / "sg13_hv_pmos_tt.npz")
    with pytest.raises(lookup.TableError, match="holds corner ss_hot, not tt"):
        lookup.load("sg13_hv_pmos", "tt", str(tmp_path))


# a second simulation between grid points: L midway between 1 and 1.5 um, VSB between 0.4 and
# 0.8 V, VDS between 1.2 and 1.65 V; then points found by a probe of the same kind, at VDS between
# 2.5 and 3.3 V and near the weak-inversion plateau of gm/ID
MIDDLE = (math.sqrt(1.0 * 1.5), 0.6, 1.425)
BETWEEN = [
    pytest.param("sg13_hv_pmos", *MIDDLE, 10.0, id="pmos_10"),
    pytest.param("sg13_hv_pmos", *MIDDLE, 20.0, id="pmos_20"),
    pytest.param("sg13_hv_nmos", *MIDDLE, 10.0, id="nmos_10"),
    pytest.param("sg13_hv_nmos", *MIDDLE, 20.0, id="nmos_20"),
    misses.case("lookup_pmos_vds_2v9", "sg13_hv_pmos", math.sqrt(5.0 * 8.0), 0.6, 2.9, 5.0),
    misses.case("lookup_nmos_vds_2v9", "sg13_hv_nmos", math.sqrt(5.0 * 8.0), 0.6, 2.9, 5.0),
    misses.case("lookup_pmos_plateau", "sg13_hv_pmos", math.sqrt(12.0 * 20.0), 0.6, 1.425, 24.0),
    pytest.param("sg13_hv_nmos", math.sqrt(12.0 * 20.0), 0.6, 1.425, 24.0, id="nmos_plateau"),
]


def fresh_point(folder, device, length, vsb, vds, gm_id, vgs, span=0.1):
    """ngspice's figures at the VGS within span of vgs that gives gm_id; with no span, at vgs."""
    polarity = characterise.DEVICES[device]["polarity"]
    text = (CASES / "gm_id_point.sp").read_text().format(
        library="mos_tt", temperature=27, device=device, length=f"{length:.6g}", drain=f"{polarity * vds:.6g}",
        bulk=f"{-polarity * vsb:.6g}", low=vgs - span, high=vgs + span, polarity=polarity, gm_id=gm_id)
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    return ngspice.run(folder / "deck.sp", ["id_per_um", "gm_per_um", "gds_per_um", "vgs"])


@pytest.mark.parametrize("device, length, vsb, vds, gm_id", BETWEEN)
def test_lookup_between_grid_points_against_ngspice(tmp_path, device, length, vsb, vds, gm_id):
    found = lookup.load(device, "tt").by_gm_id(gm_id, length, vds, vsb)
    fresh = fresh_point(tmp_path / "point", device, length, vsb, vds, gm_id, found["vgs"])
    for name in ("id", "gm", "gds"):
        print(f"{device} L={length:.4g} VSB={vsb:g} VDS={vds:g} gm/ID={gm_id:g} {name}: "
              f"table {found[name]:.4g}, ngspice {fresh[name + '_per_um']:.4g}")
    assert found["vgs"] == pytest.approx(fresh["vgs"], abs=0.01)
    for name in ("id", "gm", "gds"):
        assert found[name] == pytest.approx(fresh[f"{name}_per_um"], rel=0.02), name


# at a fixed VGS the current across the VSB nodes misses the 2% bar, which is why at() takes VSB on
# a node only
@pytest.mark.parametrize("vgs", [0.6, 0.7, 0.8])
def test_fixed_vgs_across_vsb_misses(tmp_path, pmos, vgs):
    length, vds = 1.0, 1.2
    nodes = pmos.axes["vsb"]
    # at the higher VSB nodes the device is below the lookup's floor, so the node values are read directly
    l_index, vds_index = 3, 4
    assert (pmos.axes["l"][l_index], pmos.axes["vds"][vds_index]) == pytest.approx((length, vds))
    at_nodes = [float(pmos.node_curve("id", (l_index, index, vds_index))(vgs)) for index in range(nodes.size)]
    at_nodes = np.log(pmos._physical("id", np.array(at_nodes)))
    across = float(np.exp(tables.along(nodes, at_nodes)(0.2)))
    fresh = fresh_point(tmp_path / "point", "sg13_hv_pmos", length, 0.2, vds, 0.0, vgs, span=0.0)
    print(f"ID/W at VSB = 0.2 V, VGS = {vgs:g} V: across the nodes {across:.4g}, ngspice {fresh['id_per_um']:.4g}")
    assert abs(across / fresh["id_per_um"] - 1) > 0.02


# noise at one bias point: the split of the .noise values against PSP's own sid and sfl

def test_noise_against_operating_point(pmos):
    found = pmos.at(1.5, 0.0, 1.2, 0.8)
    print(f"thermal {found['thermal']:.4g} against sid {found['sid_op']:.4g}, 1 MHz value {found['sid_1mhz']:.4g}; "
          f"flicker at 1 Hz {found['flicker']:.4g} against sfl {found['sfl_op']:.4g} A2/Hz/um; "
          f"exponent {found['flicker_exponent']:.4f}")
    assert found["thermal"] == pytest.approx(found["sid_op"], rel=0.05)
    assert found["flicker"] == pytest.approx(found["sfl_op"], rel=0.05)
    assert found["flicker_exponent"] == pytest.approx(1.152, abs=0.01)


# a 400/1.5 um follower at 4 uA fed through the 2 pF sensor, against the ideal-gate noise from
# the tables raised by the capacitive factor, with capacitances from the tables

GATES = {
    "ideal": "vsig g 0 dc 0.3 ac 1",
    "floating": "vsig sig 0 dc 0 ac 1\ncsensor sig g 2p\nrbias g bias 1e12 noisy=0\nvbias bias 0 0.3",
}


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    found = {}
    for name, gate in GATES.items():
        folder = tmp_path_factory.mktemp(name)
        (folder / "deck.sp").write_text((CASES / "follower_noise.sp").read_text().format(gate=gate))
        found[name] = ngspice.run(folder / "deck.sp", ["vsg", "vsd", "gm", "vn2"])
    return found


def follower_model(table, vsd, vsg, width=400.0):
    point = table.at(1.5, 0.0, vsd, vsg)
    cgs, cgd, cgb = (point[name] * width for name in ("cgs", "cgd", "cgb"))
    gm, gds = point["gm"] * width, point["gds"] * width
    thermal, flicker, exponent = point["thermal"] * width, point["flicker"] * width, point["flicker_exponent"]
    ideal = quad(lambda frequency: (thermal + flicker / frequency ** exponent) / gm ** 2, 100, 1e4, limit=200)[0]
    factor = (SENSOR + cgd + cgs + cgb) / (SENSOR + cgd)
    divider = SENSOR / (SENSOR + cgd + (1 - gm / (gm + gds)) * (cgs + cgb))
    return ideal, factor, divider


def test_follower_ideal_gate_noise_from_tables(pmos, follower):
    ideal, _, _ = follower_model(pmos, follower["ideal"]["vsd"], follower["ideal"]["vsg"])
    print(f"ideal gate: tables {ideal * 1e12:.4g} uV2, ngspice {follower['ideal']['vn2'] * 1e12:.4g} uV2")
    assert ideal == pytest.approx(follower["ideal"]["vn2"], rel=0.05)


def test_follower_floating_gate_noise_against_capacitive_factor(pmos, follower):
    ideal, factor, divider = follower_model(pmos, follower["floating"]["vsd"], follower["floating"]["vsg"])
    print(f"floating gate: factor {factor:.4f}, divider {divider:.4f}, model {ideal * (factor / divider) ** 2 * 1e12:.4g} "
          f"uV2 (without the divider {ideal * factor ** 2 * 1e12:.4g}), ngspice {follower['floating']['vn2'] * 1e12:.4g} uV2")
    assert factor > 1.4
    assert ideal * (factor / divider) ** 2 == pytest.approx(follower["floating"]["vn2"], rel=0.10)


# the sizer's sampled grid against the accurate lookup

def grid_takes(grid, l, vsb, vds, density):
    try:
        grid.within(l, vsb, vds, grid.at(l, vsb, vds, 1.0, density)["gm_id"])
        return True
    except lookup.RangeError:
        return False


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
def test_grid_takes_only_what_the_accurate_lookup_takes(corner):
    from binsize.stages import alpf

    table, grid = lookup.load("sg13_hv_pmos", corner), lookup.grid("sg13_hv_pmos", corner)
    rng = np.random.default_rng(7)
    densities = np.exp(np.linspace(grid.density[0], grid.density[-1], 400))
    checked = 0
    for _ in range(12):
        l = float(np.exp(rng.uniform(*np.log(table.axes["l"][[0, -1]]))))
        vsb = float(rng.choice([0.0, rng.uniform(*table.axes["vsb"][[0, -1]])]))
        vds = float(rng.uniform(*table.axes["vds"][[0, -1]]))
        taken = np.flatnonzero([grid_takes(grid, l, vsb, vds, density) for density in densities])
        for index in taken[[0, 1, -1]] if taken.size > 1 else []:
            alpf.operate(table, "M", {"w_um": 1.0, "l_um": l, "units": 1}, densities[index], vds, vsb)
            checked += 1
    assert checked >= 24


MARGIN = lookup.Grid.MARGIN


@pytest.mark.parametrize("end, factor, taken", [
    (1, 1 - MARGIN - 1e-4, True), (1, 1 - MARGIN + 1e-4, False),
    (0, 1 + MARGIN + 1e-4, True), (0, 1 + MARGIN - 1e-4, False),
])
def test_grid_margin_at_both_ends(end, factor, taken):
    grid = lookup.grid("sg13_hv_pmos", "tt")
    gm_id = grid.table.gm_id_range(1.2, 0.3, 1.4)[end] * factor
    if taken:
        grid.within(1.2, 0.3, 1.4, gm_id)
    else:
        with pytest.raises(lookup.RangeError, match="less a margin"):
            grid.within(1.2, 0.3, 1.4, gm_id)


# Newton's method held by bisection must settle; one step is too few and must not pass as an answer
def test_unsettled_vgs_fails(made_up, monkeypatch):
    monkeypatch.setattr(lookup, "SOLVE_LIMIT", 1)
    with pytest.raises(lookup.RangeError, match="VGS did not settle"):
        made_up.by_gm_id(12.345, 1.4, 1.0, 0.6)
