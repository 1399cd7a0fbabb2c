import math

import numpy as np
import pytest

from binsize import lookup, search, size, sizing
from binsize.stages import alpf
from tests.test_benches import ROOT

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_hot_rc_low", "ff_cold_rc_high")


# the largest of two bowls over x0 is least at x0 = 0, the margin holds x1 at 0.5 or above and n x0 at
# 2 or below, and the split n adds 1/n, so the optimum is 1.25 + 1/3 at n = 3; beyond x0 = 2.5 the
# problem cannot be evaluated
class Bowls:
    bounds = [(-3.0, 3.0), (-2.0, 2.0)]
    splits = [(1,), (2,), (3,)]

    def cases(self, split, values):
        x0, x1 = values
        if x0 > 2.5:
            return None
        rest = x1 ** 2 + 1 / split[0]
        return np.array([(x0 - 1) ** 2 + rest, (x0 + 1) ** 2 + rest, rest]), np.array([x1 - 0.5, 2 - split[0] * x0])


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_search_finds_a_known_optimum_from_every_seed(seed):
    found = search.search(Bowls(), seed, 32, 2, 100)
    assert found.best.split == (3,)
    assert found.best.objective == pytest.approx(1.25 + 1 / 3, rel=0.005)
    assert found.best.values == pytest.approx([0.0, 0.5], abs=0.01)


def test_search_in_parallel_gives_the_same_point():
    alone, parallel = search.search(Bowls(), 5, 32, 2, 100), search.search(Bowls(), 5, 32, 2, 100, jobs=2)
    assert list(parallel.best.values) == list(alone.best.values) and parallel.evaluations == alone.evaluations


def test_start_out_of_range_is_infeasible_and_the_run_goes_on():
    start = search.evaluate(Bowls(), (3,), [2.9, 1.0])
    assert not start.evaluated and not start.feasible
    assert search.local(Bowls(), start, 100, 1e-3)[0] is None
    found = search.search(Bowls(), 1, 32, 2, 100, given=[start])
    assert found.best.objective == pytest.approx(1.25 + 1 / 3, rel=0.005)
    assert found.starts == 3 * 2 + 1


def test_feasible_start_is_never_lost():
    start = search.evaluate(Bowls(), (3,), [0.0, 0.5])
    found = search.search(Bowls(), 1, 4, 0, 1, given=[start])
    assert found.best.objective <= start.objective


def test_nothing_feasible_gives_no_best():
    class Unmet(Bowls):
        def cases(self, split, values):
            found = super().cases(split, values)
            return found and (found[0], np.append(found[1], -1.0))

    found = search.search(Unmet(), 1, 16, 1, 20)
    assert found.best is None and found.closest is not None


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
    found.pole_unloaded_hz = {corner: 120e3 for corner in CORNERS}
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
        size.main(["alpf", "--samples", "8", "--starts", "1", "--iterations", "2", "-j", "1", "--out", str(out),
                   "--runs", str(tmp_path / "runs"), "--calibration", str(calibration)])
    assert not out.exists()
    assert calibration.read_bytes() == committed


def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(lookup, "DATA", tmp_path / "none")
    lookup.load.cache_clear()
    lookup.grid.cache_clear()
    try:
        with pytest.raises(SystemExit, match="no such table"):
            size.main(["alpf", "--samples", "2", "--starts", "1", "--iterations", "1", "-j", "1",
                       "--out", str(tmp_path / "sizing.toml"), "--runs", str(tmp_path / "runs")])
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


@pytest.mark.parametrize("loaded, unloaded, broken", [
    (59e3, 100e3, "least pole at tt"), (61e3, 100e3, None), (100e3, 349e3, None),
    (100e3, 351e3, "greatest unloaded pole at tt"), (349e3, 100e3, None),
])
def test_pole_just_past_and_inside_its_bounds(loaded, unloaded, broken):
    found = figures()
    found.pole_hz = {corner: 100e3 for corner in CORNERS}
    found.pole_unloaded_hz = {corner: 120e3 for corner in CORNERS}
    found.pole_hz["tt"], found.pole_unloaded_hz["tt"] = loaded, unloaded
    assert list(size.violated(found, 0.0)) == ([broken] if broken else [])


def test_splits_take_the_largest_total_of_the_supply_guard():
    splits = size.splits()
    assert (8, 21) in splits and (9, 19) in splits
    for follower, tail in splits:
        assert size.IBIAS_UA + (2 * follower + tail) * 0.5 == pytest.approx(19.5)


@pytest.mark.parametrize("drop", [0.0, 0.2])
def test_variables_of_a_written_sizing_give_it_back(tmp_path, drop):
    values = [8, 21, 0.91, -8.03, 2.87, -8.23, 9.86, -6.55, 0.48, -6.94, 19.8, 89.1, 2.66, 0.231, drop]
    path = tmp_path / "sizing.toml"
    path.write_text(size.sizing_text(size.stage_of(values, rounded=True), [], "test", {}))
    stage = sizing.load(path)
    split, found = size.variables_of(stage)
    assert split == (8, 21)
    again = size.stage_of(size.full(split, found), rounded=True)
    for group in ("mos", "rppd", "cmim"):
        assert again[group] == stage[group], group


@pytest.mark.parametrize("width, fingers", [(10.0, 2), (20.0, 2), (20.01, 4), (885.0, 90)])
def test_pair_rounded_to_an_even_finger_count(width, fingers):
    values = [8, 21, 0.9, -8.0, 2.9, math.log10(5.25e-6 / width), 9.86, -6.5, 0.48, -6.9, 20.0, 90.0, 2.7, 0.23, 0.0]
    pair = size.stage_of(values, rounded=True)["mos"]["pair"]
    assert pair["fingers"] == fingers and pair["w_um"] == pytest.approx(width, abs=0.01 * fingers)


# the committed sizing as the given start, at its own split and with the calibration that its run
# started from, on a budget of a few hundred evaluations; rounded to the layout grid, it misses the
# sizer's hold-back on the area by a few um2, so a short local run takes it inside first
@pytest.fixture(scope="module")
def sizer_start():
    _, calibration = size.read_calibration()
    problem = size.Problem(calibration["start_db"])
    split, values = size.variables_of(sizing.load(ROOT / "blocks" / "alpf" / "sizing.toml"))
    problem.splits = [split]
    start = search.evaluate(problem, split, values)
    if not start.feasible:
        start = search.local(problem, start, 10, 1e-3, restarts=1)[0]
    return problem, start


def test_two_seeds_of_the_sizer_agree_and_keep_their_start(sizer_start):
    problem, start = sizer_start
    assert start is not None and start.feasible
    found = [search.search(problem, seed, 8, 1, 8, given=[start]).best for seed in (1, 2)]
    for best in found:
        assert best.feasible and best.objective <= start.objective
    assert found[0].objective == pytest.approx(found[1].objective, rel=0.01)


def test_start_out_of_the_model_range_is_infeasible_in_the_sizer(sizer_start):
    problem, start = sizer_start
    values = start.values.copy()
    names = [name for name, *_, whole in size.VARIABLES if not whole]
    values[names.index("pair_density")] = -6.0
    outside = search.evaluate(problem, start.split, values)
    assert not outside.feasible
    found = search.search(problem, 1, 4, 1, 4, given=[outside, start])
    assert found.best.feasible and found.best.objective <= start.objective


def test_start_that_cannot_be_read_stops_and_one_that_misses_says_why(tmp_path):
    problem = size.Problem(-0.255)
    path = tmp_path / "sizing.toml"
    path.write_text("stage = [\n")
    with pytest.raises(sizing.SizingError, match="not a TOML file"):
        size.given_start(problem, path)
    start, unused = size.given_start(problem, ROOT / "tests" / "cases" / "first_cut.toml")
    assert start is None and unused.startswith("it misses ")
