import math

import numpy as np
import pytest

from binsize import lookup, size
from binsize.stages import alpf
from tests.test_benches import ROOT

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_hot_rc_low", "ff_cold_rc_high")


# noise of a follower pair falls as 1/I and of a device as 1/W + W, under a current limit: the
# optimum is the whole current and W = sqrt(3/0.12) = 5
def toy_noise(values):
    current, width, units = values
    return 2 / current + 3 / width + 0.12 * width + 0.01 * units + size.PENALTY * max(0.0, current - 4.0)


def toy_margins(values):
    return np.array([4.0 - values[0]])


def test_optimiser_finds_a_known_optimum():
    bounds = [(0.5, 6.0), (0.5, 20.0), (1, 9)]
    found, value = size.minimise(toy_noise, bounds, [False, False, True], seed=3, constraints=toy_margins,
                                 popsize=10, maxiter=60)
    assert found[0] == pytest.approx(4.0, rel=0.01)
    assert found[1] == pytest.approx(5.0, rel=0.01)
    assert found[2] == 1
    assert value == pytest.approx(2 / 4 + 3 / 5 + 0.6 + 0.01, rel=0.01)
    again, _ = size.minimise(toy_noise, bounds, [False, False, True], seed=3, constraints=toy_margins,
                             popsize=10, maxiter=60)
    assert list(again) == list(found)


def figures(idd=19.0, cin=0.1, thd=None, noise=None, gain=None, headroom=0.3, drop=0.5):
    thd = thd or {corner: -63.0 for corner in CORNERS}
    noise = noise or {corner: 5.0 for corner in CORNERS}
    gain = gain or {corner: 10.0 for corner in CORNERS}
    return size.Figures(noise=noise, gain_db=gain, thd_db=thd, cin_pf={corner: cin for corner in CORNERS},
                        headroom={corner: headroom for corner in CORNERS}, idd_ua=idd, predictions={},
                        tail_drop={corner: drop for corner in CORNERS})


@pytest.mark.parametrize("changed, broken", [
    ({"idd": 19.81}, "supply current"), ({"cin": 0.401}, "input capacitance at ff_cold_rc_high"),
    ({"thd": {corner: -60.9 for corner in CORNERS}}, "calibrated THD at ff_cold_rc_high"),
    ({"headroom": 0.099}, "headroom at ff_cold_rc_high"), ({"drop": 0.399}, "tail source drop at ff_cold_rc_high"),
    ({"gain": dict(zip(CORNERS, (8.69, 10, 10, 10, 10, 11.2)))}, "least gain at tt"),
    ({"gain": dict(zip(CORNERS, (8.9, 10, 10, 10, 10, 11.31)))}, "greatest gain at ff_cold_rc_high"),
    ({"gain": dict(zip(CORNERS, (9.7, 10, 10, 10, 10, 10.71)))}, "gain centre"),
])
def test_constraint_just_past_its_bound(changed, broken):
    assert list(size.violated(figures(**changed), 0.0)) == [broken]


@pytest.mark.parametrize("changed", [{"idd": 19.79}, {"cin": 0.399}, {"thd": {corner: -61.1 for corner in CORNERS}},
                                     {"headroom": 0.101}, {"drop": 0.401}])
def test_constraint_just_inside_its_bound(changed):
    assert size.violated(figures(**changed), 0.0) == {}


def test_calibration_moves_the_thd_bound():
    found = figures(thd={corner: -62.0 for corner in CORNERS})
    assert size.violated(found, 0.0) == {}
    assert list(size.violated(found, 1.5)) == ["calibrated THD at ff_cold_rc_high"]


@pytest.mark.parametrize("worst", ["ff_hot", "ss_cold"])
def test_thd_binds_where_it_is_worst(worst):
    thd = {corner: -62.0 for corner in CORNERS}
    thd[worst] = -60.5
    assert "calibrated THD at " + worst in size.violated(figures(thd=thd), 0.0)


@pytest.mark.parametrize("index", [0, len(CORNERS) - 1])
def test_worst_noise_corner_first_and_last(index):
    noise = {corner: 5.0 + 0.01 * position for position, corner in enumerate(CORNERS)}
    noise[CORNERS[index]] = 6.2
    assert figures(noise=noise).worst_noise == (CORNERS[index], 6.2)


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_tie_goes_to_the_same_corner_in_either_order(order):
    values = {corner: 6.1 if corner.startswith("ff_hot") else 5.0 for corner in order}
    assert size.worst(values) == ("ff_hot", 6.1)
    assert size.worst({corner: -value for corner, value in values.items()}, least=True) == ("ff_hot", -6.1)


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot_rc_low"])
def test_headroom_and_tail_drop_judged_at_every_corner(corner):
    found = figures()
    found.headroom[corner] = 0.05
    found.tail_drop[corner] = 0.3
    assert list(size.violated(found, 0.0)) == [f"headroom at {corner}", f"tail source drop at {corner}"]


def test_every_margin_counted():
    found = figures()
    found.pole_hz = {corner: 100e3 for corner in CORNERS}
    assert len(size.margins(found, 0.0)) == size.MARGINS


def test_trim_stops_after_three_iterations():
    calls = []

    def simulate(rl):
        calls.append(rl)
        return 8.8, 9.2

    with pytest.raises(size.SizingFailed, match="after 3 trims"):
        size.trim(simulate, 100.0)
    assert len(calls) == 4


def test_trim_of_a_linear_gain_converges():
    def simulate(rl):
        gain = 20 * math.log10(rl / 31.6)
        return gain - 1.0, gain + 1.2

    rl, centre = size.trim(simulate, 40.0)
    assert abs(centre - 10.0) <= 0.2


def test_infeasible_specification_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "IDD_MAX_UA", 5.0)
    out = tmp_path / "sizing.toml"
    calibration = tmp_path / "thd_calibration.toml"
    committed = (ROOT / "blocks" / "alpf" / "thd_calibration.toml").read_bytes()
    calibration.write_bytes(committed)
    with pytest.raises(SystemExit, match="supply current misses"):
        size.main(["alpf", "--popsize", "5", "--maxiter", "2", "--out", str(out), "--runs", str(tmp_path / "runs"),
                   "--calibration", str(calibration)])
    assert not out.exists()
    assert calibration.read_bytes() == committed


def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(lookup, "DATA", tmp_path / "none")
    lookup.load.cache_clear()
    lookup.grid.cache_clear()
    try:
        with pytest.raises(SystemExit, match="no such table"):
            size.main(["alpf", "--popsize", "2", "--maxiter", "1", "--out", str(tmp_path / "sizing.toml"),
                       "--runs", str(tmp_path / "runs")])
    finally:
        lookup.load.cache_clear()
        lookup.grid.cache_clear()
    assert not (tmp_path / "sizing.toml").exists()


def test_garbled_calibration_fails(tmp_path):
    path = tmp_path / "thd_calibration.toml"
    path.write_text("factor_db = minus two\n")
    with pytest.raises(SystemExit, match="unreadable THD calibration"):
        size.main(["alpf", "--calibration", str(path), "--out", str(tmp_path / "sizing.toml")])


def test_first_cut_variables_give_its_widths():
    values = [8, 16, 1.5, math.log10(4e-6 / 400), 2.0, math.log10(4e-6 / 200), 10.0, math.log10(0.5e-6 / 2),
              1.0, math.log10(0.5e-6 / 2.5), 19.9, 104.0, 7.35, 0.3, 0.0]
    stage = size.stage_of(values, rounded=True)
    assert stage["mos"]["follower"]["w_um"] == pytest.approx(400, rel=1e-3)
    assert stage["mos"]["follower"]["fingers"] == 40
    assert stage["mos"]["follower_source"]["units"] == 8 and stage["mos"]["reference"]["units"] == 2
    assert alpf.rppd(stage["rppd"]["degeneration"], alpf.corners()["tt"])[0] == pytest.approx(19.9e3, rel=1e-3)
    assert "mirror_source" not in stage["rppd"]


@pytest.mark.parametrize("pole, broken", [(59e3, "least pole at tt"), (61e3, None), (199e3, None), (201e3, "greatest pole at tt")])
def test_pole_just_past_and_inside_its_bounds(pole, broken):
    found = figures()
    found.pole_hz = {corner: 100e3 for corner in CORNERS}
    found.pole_hz["tt"] = pole
    assert list(size.violated(found, 0.0)) == ([broken] if broken else [])
