import pytest

from binsize import crossings

POINT = dict(process="tt", passives="bcs", temperature=27, vdd=3.3, ibias=1.0, name="tt_bcs_+27c_3.3v")


def figures(**changed):
    values = {"gain_min_db": 9.0, "gain_max_db": 11.0, "idd_ua": 19.5, "headroom_v": 0.2, "vn_uvrms": 5.5}
    values.update(changed)
    return values


@pytest.mark.parametrize("changed, row", [
    ({"gain_min_db": 8.49}, "gain_min"), ({"gain_max_db": 11.51}, "gain_max"), ({"idd_ua": 20.01}, "idd"),
    ({"headroom_v": 0.099}, "headroom"), ({"vn_uvrms": 6.001}, "noise"),
])
def test_point_just_past_a_row_fails(changed, row):
    assert crossings.failing(crossings.judge(POINT, figures(**changed))) == [row]


@pytest.mark.parametrize("changed", [{"gain_min_db": 8.51}, {"gain_max_db": 11.49}, {"idd_ua": 19.99},
                                     {"headroom_v": 0.101}, {"vn_uvrms": 5.999}])
def test_point_just_inside_a_row_passes(changed):
    assert crossings.failing(crossings.judge(POINT, figures(**changed))) == []


def test_supply_current_judged_at_3v3_only():
    assert "idd" not in crossings.judge(dict(POINT, vdd=3.0), figures(idd_ua=25.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    results = {name: crossings.judge(POINT, figures(vn_uvrms=noise))
               for name, noise in [("first", 6.4), ("middle", 5.0), ("last", 5.9)][::order]}
    assert crossings.worst(results, "noise")[0] == "first"
    results = {name: crossings.judge(POINT, figures(gain_min_db=gain))
               for name, gain in [("first", 9.5), ("middle", 9.0), ("last", 8.6)][::order]}
    assert crossings.worst(results, "gain_min")[0] == "last"


def test_failed_simulation_is_reported_failed(tmp_path):
    point = dict(POINT, process="nokit")
    netlist = tmp_path / "alpf.spice"
    netlist.write_text(".subckt alpf inp inn outp outn ibias vdd vss\n.ends alpf\n")
    include = tmp_path / "sizing.inc"
    include.write_text(".param vin_dc=0.3 ibias_dc=1u\n")
    found = crossings.simulate(point, ("op",), netlist, include, tmp_path / "runs")
    assert "error" in found
    verdicts = crossings.judge(point, found)
    assert set(crossings.failing(verdicts)) == set(verdicts) and verdicts
    results = {"good": crossings.judge(POINT, figures()), "bad": verdicts}
    assert crossings.worst(results, "noise")[0] == "bad"


def test_ninety_points():
    names = [point["name"] for point in crossings.points()]
    assert len(names) == len(set(names)) == 90


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_same_point_in_either_order(order):
    results = {name: crossings.judge(POINT, figures(vn_uvrms=noise))
               for name, noise in [("alpha", 6.2), ("middle", 5.0), ("omega", 6.2)][::order]}
    assert crossings.worst(results, "noise")[0] == "alpha"
    failed = crossings.judge(POINT, {"error": "no run"})
    results = {name: failed for name in ("omega", "alpha")[::order]}
    assert crossings.worst(results, "noise")[0] == "alpha"


@pytest.mark.parametrize("ibias, false", [(1.5, False), (3.3, False), (3.31, True), (-0.01, True), (1e15, True)])
def test_false_operating_point_fails(ibias, false):
    found = crossings.checked(POINT, figures(ibias_v=ibias, pair_headroom_v=0.5, tail_headroom_v=0.2,
                                             follower_source_headroom_v=0.3))
    assert ("error" in found) == false
    verdicts = crossings.judge(POINT, found)
    assert set(crossings.failing(verdicts)) == (set(verdicts) if false else set())


@pytest.mark.parametrize("headroom, missed", [(0.099, ["headroom"]), (0.101, [])])
def test_bias_point_judged_on_headroom_only(headroom, missed):
    point = dict(POINT, ibias=1.2, name="tt_bcs_+27c_3.3v_1.2ua")
    values = figures(headroom_v=headroom, idd_ua=23.4, gain_max_db=11.8)
    assert crossings.failing(crossings.judge(point, values, only=("headroom",))) == missed


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"gain_min\"\n", "this is not toml ["])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "alpf.limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingsError, match="no usable specification rows"):
        crossings.rows(path)


def test_rows_follow_the_specification():
    assert crossings.ROWS["gain_min"][2:4] == (8.5, "min")
    assert crossings.ROWS["idd"][2:] == (20.0, "max", 3.3)
    assert crossings.ROWS["noise"][2:4] == (6.0, "max")
