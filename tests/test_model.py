import math
import tomllib

import pytest

from binsize import lookup, ngspice, sizing, verify
from binsize.stages import alpf
from tests import misses
from tests.noise_terms import current_source_term, follower_term
from tests.test_benches import CASES, ROOT
from tests.test_schematic import edited

FIRST_CUT = CASES / "first_cut.toml"
NOISY = CASES / "sizing_noisy_sources.toml"


@pytest.fixture(scope="module")
def first_cut():
    return alpf.evaluate(sizing.load(FIRST_CUT), "tt")


# A_sf gm RL / D with the follower and pair values looked up at the model's own operating point
def test_gain_against_hand_calculation(first_cut):
    data = tomllib.loads(FIRST_CUT.read_text())
    table = lookup.load("sg13_hv_pmos", "tt")
    nodes = first_cut.nodes
    follower = table.by_gm_id(first_cut.devices["M1"]["gm_id"], 1.5, nodes["fp"], 0.0, id=4e-6)
    pair = table.by_gm_id(first_cut.devices["M5"]["gm_id"], 2.0, nodes["sp"] - nodes["outn"], 0.0, id=4e-6)
    assert follower["w"] == pytest.approx(400, rel=1e-3) and pair["w"] == pytest.approx(200, rel=1e-3)

    # rppd at 260 ohm/sq on the drawn width plus 12 nm, and 35 ohm um at each end
    rs = 260 * data["rppd"]["degeneration"]["l_um"] / 1.012 + 70
    rl = 260 * data["rppd"]["load"]["l_um"] / 1.012 + 70
    follower_gain = follower["gm"] / (follower["gm"] + follower["gds"])
    hand = follower_gain * pair["gm"] * rl / (1 + pair["gm"] * rs)
    assert first_cut.gain == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("path", [FIRST_CUT, NOISY, CASES / "sizing_mirror_sources.toml"],
                         ids=["first_cut", "noisy_sources", "mirror_sources"])
def test_current_source_term_against_ngspice(tmp_path, path):
    simulated = current_source_term(tmp_path, path)
    model = alpf.evaluate(sizing.load(path), "tt").noise["follower_sources"]
    assert model == pytest.approx(simulated["term"], rel=0.10)


@pytest.mark.parametrize("width, length, fingers", [(400, 1.5, 20), (100, 5, 10)])
def test_follower_term_against_a_follower_run(tmp_path, width, length, fingers):
    path = edited(tmp_path, "[mos.follower]\nw_um = 400.0\nl_um = 1.5\nfingers = 20\n",
                  f"[mos.follower]\nw_um = {width:.1f}\nl_um = {length}\nfingers = {fingers}\n")
    model = alpf.evaluate(sizing.load(path), "tt").noise["followers"] / 2
    assert model == pytest.approx(follower_term(tmp_path, width, length, fingers, 4e-6), rel=0.10)


@pytest.mark.parametrize("corner, res, temperature", [("tt", "typ", 27), ("ss_hot_rc_low", "bcs", 85)])
def test_rppd_against_a_single_resistor_run(tmp_path, corner, res, temperature):
    deck = tmp_path / "rppd_noise.sp"
    deck.write_text((CASES / "rppd_noise.sp").read_text().format(res=res, temperature=temperature, width=1,
                                                                 length=76.9, current="4e-6"))
    values = ngspice.run(deck, ["resistance", "density_1hz", "density_100hz", "density_10khz"])
    resistance, thermal, flicker = alpf.rppd({"w_um": 1.0, "l_um": 76.9}, alpf.corners()[corner], 4e-6)
    assert resistance == pytest.approx(values["resistance"], rel=0.01)
    assert thermal + flicker == pytest.approx(values["density_1hz"], rel=0.05)

    # flicker is a fair share at 100 Hz, so this point holds its exponent
    assert flicker / 1e2 ** alpf.RPPD_BFN > 0.2 * thermal
    assert thermal + flicker / 1e2 ** alpf.RPPD_BFN == pytest.approx(values["density_100hz"], rel=0.02)
    assert thermal + flicker / 1e4 ** alpf.RPPD_BFN == pytest.approx(values["density_10khz"], rel=0.05)
    assert flicker > 10 * thermal


@pytest.mark.parametrize("ratio, within", [(1.101, False), (1.099, True), (1.1, True), (0.899, False), (0.901, True),
                                           (0.9, True)])
def test_ten_percent_judgement(ratio, within):
    assert verify.judge(ratio * 2.5, 2.5)[1] is within
    assert verify.judge(ratio * 2.5, 2.5)[0] == pytest.approx(ratio - 1)


def test_judgement_of_nothing_fails():
    with pytest.raises(verify.VerifyError):
        verify.judge(1.0, 0.0)
    with pytest.raises(verify.VerifyError):
        verify.judge(math.nan, 1.0)


def test_length_outside_the_tables_fails(tmp_path):
    path = edited(tmp_path, "[mos.pair]\nw_um = 200.0\nl_um = 2.0\n", "[mos.pair]\nw_um = 200.0\nl_um = 25.0\n")
    with pytest.raises(lookup.RangeError, match=r"L = 25 um is outside 0.4 to 20 um"):
        alpf.evaluate(sizing.load(path), "tt")


# 4 uA in a 1/20 um pair device is more than the table holds at any VGS
def test_current_density_outside_the_tables_fails(tmp_path):
    path = edited(tmp_path, "[mos.pair]\nw_um = 200.0\nl_um = 2.0\nfingers = 10\n",
                  "[mos.pair]\nw_um = 1.0\nl_um = 20.0\nfingers = 2\n")
    with pytest.raises(lookup.RangeError, match=r"M5: ID/W = 4e-06 A/um is outside .* A/um"):
        alpf.evaluate(sizing.load(path), "tt")


# an exponential device (gm = I/(n UT)) gives the weak-inversion expression x^2/(12 D^3)
def test_series_estimate_in_weak_inversion():
    slope = 1 / (1.3 * 0.02585)
    current, resistance, amplitude = 4e-6, 20e3, 0.025
    gm = [current * math.exp(step * alpf.TAYLOR_STEP) * slope for step in (-2, -1, 0, 1, 2)]
    degeneration = 1 + gm[2] * resistance
    hand = 20 * math.log10((slope * amplitude) ** 2 / (12 * degeneration ** 3))
    assert alpf.pair_third_harmonic(current, gm, resistance, amplitude) == pytest.approx(hand, abs=0.05)


# the first cut's thd bench at ff_hot_low gave -58.99 dB (reports/alpf/first_cut.md)
def test_series_estimate_against_the_thd_bench():
    estimate = alpf.evaluate(sizing.load(FIRST_CUT), "ff_hot_low").thd_series_db
    assert estimate == pytest.approx(-58.99, abs=1.0)


# the architecture's estimate misses the thd bench by 3.8 dB on a small pair, the series by less than 1 dB
@pytest.mark.parametrize("width, fingers, length", [(50, 6, 2), (800, 80, 4)])
def test_series_estimate_follows_the_pair(tmp_path, width, fingers, length):
    from binsize import size

    path = edited(tmp_path, "[mos.pair]\nw_um = 200.0\nl_um = 2.0\nfingers = 10\n",
                  f"[mos.pair]\nw_um = {width:.1f}\nl_um = {length:.1f}\nfingers = {fingers}\n")
    stage = sizing.load(path)
    corner = alpf.corners()["ff_hot_low"]
    prediction = alpf.evaluate(stage, corner)
    bench = size.measure_thd(stage, tmp_path / "thd", corner)
    assert prediction.thd_series_db == pytest.approx(bench, abs=1.0)
    if width == 50:
        assert bench - prediction.thd_db < -3.0


# the architecture's band: at least 60 kHz with the benches' 1 pF loads, at most 350 kHz with none
@pytest.mark.parametrize("path", [misses.case("sized_pole", ROOT / "blocks" / "alpf" / "sizing.toml"),
                                  pytest.param(FIRST_CUT, id="first_cut")])
def test_pole_in_the_planned_band(path):
    predictions = [alpf.evaluate(sizing.load(path), corner, fast=True) for corner in alpf.corners()]
    assert 60e3 <= min(p.pole_hz for p in predictions)
    assert max(p.pole_unloaded_hz for p in predictions) <= 350e3


# a CL of 30 x 30 um makes the loads a quarter of the output capacitance, so a load counted twice
# moves the loaded pole by a fifth and one left out moves it by a third
def test_model_pole_with_and_without_the_load_against_the_ac_bench(tmp_path):
    path = CASES / "sizing_small_cl.toml"
    out = tmp_path / "out"
    verify.xschem.write(path, out / "alpf.sch", out / "alpf.spice", out / "sizing.inc")
    corner = alpf.corners()["tt"]
    _, values = verify.run_bench(tmp_path, "ac", out / "alpf.spice", out / "sizing.inc", corner,
                                 ["bw_hz", "bw_unloaded_hz"])
    prediction = alpf.evaluate(sizing.load(path), corner)
    assert prediction.pole_hz == pytest.approx(values["bw_hz"], rel=0.05)
    assert prediction.pole_unloaded_hz == pytest.approx(values["bw_unloaded_hz"], rel=0.05)
    assert values["bw_unloaded_hz"] / values["bw_hz"] > 1.25


# the sizer's fast model against the accurate one, on the committed sizing and the first cut
@pytest.mark.parametrize("path, corner", [
    misses.case("fast_thd_sized_tt", ROOT / "blocks" / "alpf" / "sizing.toml", "tt"),
    misses.case("fast_thd_sized_ss_hot_rc_low", ROOT / "blocks" / "alpf" / "sizing.toml", "ss_hot_rc_low"),
    pytest.param(FIRST_CUT, "tt", id="first_cut_tt"), pytest.param(FIRST_CUT, "ss_hot_rc_low", id="first_cut_ss_hot_rc_low"),
])
def test_fast_model_against_the_accurate_one(path, corner):
    stage = sizing.load(path)
    fast, accurate = alpf.evaluate(stage, corner, fast=True), alpf.evaluate(stage, corner)
    assert fast.noise_uvrms == pytest.approx(accurate.noise_uvrms, rel=0.01)
    assert fast.gain == pytest.approx(accurate.gain, rel=0.01)
    assert fast.thd_series_db == pytest.approx(accurate.thd_series_db, abs=0.2)
    for name in ("M1", "M3", "M5", "M7"):
        assert fast.devices[name]["gm"] == pytest.approx(accurate.devices[name]["gm"], rel=0.02), name
