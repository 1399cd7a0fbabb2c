import klayout.db as db
import pytest

from binsize import extraction, sizing, xschem
from binsize.layout import alpf, layers
from tests.test_benches import ROOT

CASES = ["blocks/alpf/sizing.toml", "tests/cases/first_cut.toml"]
CLASSES = {"pair_": ("pair",), "follower_": ("follower",),
           "mirror_": ("reference", "follower_source", "tail_source"),
           "cascode_": ("reference_cascode", "follower_cascode", "tail_cascode")}


@pytest.fixture(scope="module", params=CASES)
def drawn(request, tmp_path_factory):
    path = ROOT / request.param
    out = tmp_path_factory.mktemp("layout") / "alpf.gds"
    alpf.write(path, out)
    layout = db.Layout()
    layout.read(str(out))
    return sizing.load(path), layout


def flat(layout, layer, prefix=""):
    """Shapes of one layer in the top cell's coordinates, from the cells whose names start with prefix."""
    region = db.Region()
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        if shapes.cell().name.startswith(prefix):
            region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return region


def gates(layout, prefix):
    found = flat(layout, layers.GATPOLY, prefix) & flat(layout, layers.ACTIV, prefix)
    return found & flat(layout, layers.THICKGATEOX)


def centroid(region):
    area = sum(polygon.area() for polygon in region.each())
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in region.each()) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in region.each()) / area
    return x, y


@pytest.mark.parametrize("prefix", CLASSES)
def test_gates_per_class(drawn, prefix):
    stage, layout = drawn
    devices = [device for device in xschem.devices(stage) if device["class"] in CLASSES[prefix]]
    found = list(gates(layout, prefix).each())
    # one dummy at each end of each row of the pair
    dummies = 4 if prefix == "pair_" else 0
    assert len(found) == sum(device["ng"] * device["m"] for device in devices) + dummies
    sizes = {(round(device["l"] * 1000), round(device["w"] / device["ng"] * 1000)) for device in devices}
    for gate in found:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) in sizes
        assert gate.bbox().width() % 5 == 0 and gate.bbox().height() % 10 == 0


def test_resistor_stripes(drawn):
    stage, layout = drawn
    resistors = {device["name"]: device for device in xschem.devices(stage) if device["model"] == "rppd"}
    drawn_names = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        names = cell.name.split("_")[1:]
        drawn_names += names
        bodies = list((db.Region(cell.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
                       & db.Region(cell.begin_shapes_rec(layout.layer(*layers.SALBLOCK)))).each())
        widths = {body.bbox().width() for body in bodies}
        assert widths == {round(resistors[names[0]]["w"] * 1000)}
        # a dummy stripe at each side of the group
        stripes = len(bodies) - 2
        assert stripes % len(names) == 0
        length = sum(body.bbox().height() for body in bodies[1:-1])
        wanted = sum(round(resistors[name]["l"] * 1000) for name in names)
        assert abs(length - wanted) <= 5 * stripes
        assert all(body.bbox().height() % 5 == 0 for body in bodies)
    assert sorted(drawn_names) == sorted(resistors)


def test_capacitor(drawn):
    stage, layout = drawn
    mim = flat(layout, layers.MIM)
    part = stage["cmim"]["pole"]
    assert mim.count() == 1
    assert mim.area() == round(part["w_um"] * 1000) * round(part["l_um"] * 1000)
    # beside the active area, not over it
    assert (mim.sized(1000) & flat(layout, layers.ACTIV)).is_empty()


def test_pair_common_centroid(drawn):
    _, layout = drawn
    pair = next(instance for instance in layout.top_cell().each_inst() if instance.cell.name == "pair")
    middle = pair.bbox().center()
    for name in ("pair_m5", "pair_m6"):
        x, y = centroid(gates(layout, name))
        assert abs(x - middle.x) <= 5 and abs(y - middle.y) <= 5, name


def test_inputs_run_beside_no_other_net(drawn):
    _, layout = drawn
    metal = flat(layout, layers.METAL2)
    others = db.Region()
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*layers.METAL2))
    while not shapes.at_end():
        if shapes.cell().name not in ("followers", "follower_m1", "follower_m2"):
            others.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    for text in layout.top_cell().shapes(layout.layer(*layers.LABEL[layers.METAL2])).each():
        if text.text_string in ("inp", "inn"):
            wire = metal.merged().interacting(db.Region(db.Box(text.text_pos, text.text_pos).enlarged(1, 1)))
            assert wire.count() == 1
            assert (others & wire.sized(2000)).is_empty(), text.text_string


def test_pins_labelled(drawn):
    _, layout = drawn
    texts = set()
    for metal in layers.LABEL.values():
        for shape in layout.top_cell().shapes(layout.layer(*metal)).each():
            texts.add(shape.text_string)
    assert texts == set(alpf.PINS)


def test_area_split(drawn):
    stage, layout = drawn
    found = alpf.areas(layout, stage)
    assert set(found) == set(alpf.GROUPS) | {"routing", "stage"}
    for name in alpf.GROUPS:
        assert found[name]["box_um2"] >= found[name]["device_um2"] > 0
    assert found["routing"]["box_um2"] >= 0


# refused sizings

def refused(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    out = tmp_path / "alpf.gds"
    with pytest.raises(SystemExit) as stopped:
        alpf.main(["alpf", str(path), "--out", str(out)])
    assert not out.exists()
    return str(stopped.value.code)


def test_odd_pair_refused(tmp_path):
    text = (ROOT / "tests/cases/first_cut.toml").read_text()
    text = text.replace("w_um = 200.0\nl_um = 2.0\nfingers = 10", "w_um = 180.0\nl_um = 2.0\nfingers = 9")
    assert "fingers = 9" in text
    said = refused(tmp_path, text)
    assert "mos.pair.fingers" in said and "two equal common-centroid halves" in said
    # a sizing fault stops the command at once, not as a floorplan that failed to route
    assert "floorplan" not in said


def test_missing_key_refused(tmp_path):
    text = (ROOT / "tests/cases/first_cut.toml").read_text()
    text = text.replace("[cmim.pole]\nw_um = 70.0\nl_um = 70.0", "[cmim.pole]\nw_um = 70.0")
    assert "cmim.pole.l_um: missing" in refused(tmp_path, text)


def test_garbled_sizing_refused(tmp_path):
    assert "not a TOML file" in refused(tmp_path, "[mos.pair\nw_um = ")


# mirror array

def test_mirror_units_keep_one_direction_of_current(drawn):
    _, layout = drawn
    mirrors = layout.cell("mirrors")
    units = [instance for instance in mirrors.each_inst()
             if instance.cell.name.startswith(("mirror_", "cascode_", "dummy_"))]
    assert len(units) > 10
    # upright or turned over about x only, so the current runs the same way in every unit
    assert {instance.trans.angle for instance in units} == {0}
    assert {instance.trans.is_mirror() for instance in units} == {False, True}


def test_mirror_rows_past_latchup_reach_refused():
    stage = sizing.load(ROOT / "tests/cases/first_cut.toml")
    with pytest.raises(alpf.LatchupError, match="LU.a"):
        alpf.mirror_block(db.Layout(), stage, 4)
    alpf.mirror_block(db.Layout(), stage, 3)


# pg after extraction, read from the committed extraction report and the layout of commit 079377a

SIGNAL_NETS = ("inp", "inn", "fp", "fn", "sp", "sn", "tail", "outp", "outn")


def signal_coupling(found):
    return sum(found.get(net, 0.0) for net in SIGNAL_NETS)


def test_pg_keeps_off_the_signal_nets():
    found = extraction.read_capacitors(ROOT / "reports/alpf/extraction.md")[("alpf", "pg")]
    assert signal_coupling(found) < 1e-15
    # the first layout ran pg beside the tracks of fp and tail, which this bound catches
    before = extraction.read_capacitor_file(ROOT / "reports/alpf/capacitors_079377a.csv")[1]["pg"]
    assert signal_coupling(before) > 100e-15


@pytest.mark.parametrize("name", ["1alpf", "alpf-check", "", "alpf check"])
def test_cell_name_refused(tmp_path, name):
    with pytest.raises(SystemExit):
        alpf.main(["alpf", str(ROOT / "tests/cases/first_cut.toml"), "--out", str(tmp_path / "x.gds"), "--cell", name])
    assert not (tmp_path / "x.gds").exists()


def test_cell_named(tmp_path):
    out = tmp_path / "check.gds"
    alpf.write(ROOT / "tests/cases/first_cut.toml", out, "alpf_check")
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "alpf_check"


def test_drain_pad_within_a_short_bus():
    stage = sizing.load(ROOT / "tests/cases/first_cut.toml")
    stage["mos"]["follower"].update(w_um=2.0, l_um=0.5, fingers=1)
    block = alpf.follower_block(db.Layout(), stage)
    pads = [area for net, metal, area in block.ports if net == "vss"]
    assert len(pads) == 2 and all(pad.width() < alpf.DRAIN_PAD for pad in pads)
