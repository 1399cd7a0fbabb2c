import copy

import pytest

from binsize import sizing
from binsize.layout import alpf, alpf_area
from tests.test_benches import ROOT

SIZINGS = {"committed": "blocks/alpf/sizing.toml", "quarter_unit": "tests/cases/sizing_quarter_unit.toml"}


@pytest.fixture(scope="module")
def drawn():
    found = {}
    for name, path in SIZINGS.items():
        stage = sizing.load(ROOT / path)
        found[name] = stage, alpf.areas(alpf.draw(stage), stage)
    return found


@pytest.mark.parametrize("key", alpf.GROUPS + ("stage", "floorplan"))
@pytest.mark.parametrize("name", SIZINGS)
def test_estimate_against_generator(drawn, name, key):
    stage, areas = drawn[name]
    box = areas["stage" if key == "floorplan" else key]["box_um2"]
    assert alpf_area.estimate(stage)[key] == pytest.approx(box, rel=0.10)


def test_groups_are_summed(drawn):
    found = alpf_area.estimate(drawn["committed"][0])
    assert found["groups"] == pytest.approx(sum(found[name] for name in alpf.GROUPS))
    assert found["stage"] == pytest.approx(found["groups"] * alpf_area.STAGE_OVER_GROUPS)


def test_mirror_box_over_devices(drawn):
    # 5.06 on the committed sizing with R5 included, against 10.26 in the first layout
    areas = drawn["committed"][1]["mirrors"]
    assert areas["box_um2"] < 5.2 * areas["device_um2"]


def test_quarter_unit_grows_with_count(drawn):
    committed, quarter = drawn["committed"][0], drawn["quarter_unit"][0]
    gates = [sum(device["w_um"] * device["l_um"] * device["units"] for name, device in stage["mos"].items()
                 if name in sizing.MIRRORS or name.startswith("reference")) for stage in (committed, quarter)]
    assert gates[1] == pytest.approx(gates[0], rel=0.01)
    assert alpf_area.estimate(quarter)["mirrors"] > 1.25 * alpf_area.estimate(committed)["mirrors"]


@pytest.mark.parametrize("path, message", [
    (("mos", "pair", "w_um"), "mos.pair.w_um: missing"),
    (("mos", "reference"), "mos.reference: missing"),
    (("rppd", "bias"), "rppd.bias: missing"),
    (("cmim",), "cmim: missing"),
    (("bias", "tail_ua"), "bias.tail_ua: missing"),
])
def test_missing_key_fails(drawn, path, message):
    stage = copy.deepcopy(drawn["committed"][0])
    table = stage
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(sizing.SizingError, match=message):
        alpf_area.estimate(stage)


def test_garbled_value_fails(drawn):
    stage = copy.deepcopy(drawn["committed"][0])
    stage["mos"]["follower"]["fingers"] = "41"
    with pytest.raises(sizing.SizingError, match="mos.follower.fingers"):
        alpf_area.estimate(stage)
    with pytest.raises(sizing.SizingError, match="not a table"):
        alpf_area.estimate(["alpf"])


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text((ROOT / SIZINGS["committed"]).read_text().replace("[mos.pair]", "[mos.pair"))
    with pytest.raises(sizing.SizingError, match="not a TOML file"):
        sizing.load(path)
