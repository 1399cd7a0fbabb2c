import math
import pathlib
import shutil

import pytest

from binsize import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "alpf" / "benches"
CASES = ROOT / "tests" / "cases"


def stage_path(tmp_path):
    return tmp_path / "build" / "netlist" / "alpf.spice"


def bench_copy(tmp_path, bench, stand_in):
    """The bench and its includes in a run folder, with a stand-in cell where the stage's netlist goes."""
    folder = tmp_path / "blocks" / "alpf" / "benches"
    folder.mkdir(parents=True)
    shutil.copy(BENCHES / f"{bench}.sp", folder)
    for include in BENCHES.glob("*.inc"):
        shutil.copy(include, folder)
    stage_path(tmp_path).parent.mkdir(parents=True)
    shutil.copy(stand_in if isinstance(stand_in, pathlib.Path) else CASES / stand_in, stage_path(tmp_path))
    return folder / f"{bench}.sp"


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def divider_gain(f):
    s = 2j * math.pi * f
    return parallel(1e3, 1 / (s * (10e-9 + 1e-12))) / (3e3 + parallel(1e3, 1 / (s * (10e-9 + 1e-12))))


def lead_gain(f):
    s = 2j * math.pi * f
    lower = parallel(1e3, 1 / (s * 10e-9))
    divider = lower / (parallel(3e3, 1 / (s * 100e-9)) + lower)
    return divider / (1 + s * 1e3 * (1e-9 + 1e-12))


def hand_figures(gain):
    """The ac bench's figures of a known transfer function, on the bench's own frequency grid."""
    grid = [10 ** (2 + k / 20) for k in range(41)]
    decibels = [20 * math.log10(abs(gain(f))) for f in grid]
    at_1k = 20 * math.log10(abs(gain(1e3)))
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if 20 * math.log10(abs(gain(middle))) > at_1k - 3 else (low, middle)
    return {"gain_1k_db": at_1k, "gain_min_db": min(decibels), "gain_max_db": max(decibels), "bw_hz": low}


# the divider falls and the lead network rises across the band, so the least and greatest gains
# lie at opposite ends in the two cases
@pytest.mark.parametrize("stand_in, gain", [("divider_stage.spice", divider_gain), ("lead_stage.spice", lead_gain)])
def test_ac_figures_on_known_networks(tmp_path, stand_in, gain):
    values = ngspice.run(bench_copy(tmp_path, "ac", stand_in), ["gain_1k_db", "gain_min_db", "gain_max_db", "bw_hz"])
    hand = hand_figures(gain)
    for name in ("gain_1k_db", "gain_min_db", "gain_max_db"):
        assert values[name] == pytest.approx(hand[name], abs=0.1), name
    assert values["bw_hz"] == pytest.approx(hand["bw_hz"], rel=0.02)


def pole_gain(load):
    def gain(f):
        lower = parallel(100e3, 1 / (2j * math.pi * f * (1e-12 + load)))
        return lower / (100e3 + lower)
    return gain


# the stand-in's own 1 pF equals the benches' load, so a load counted twice or not at all moves the pole
# by a third or by half
def test_pole_with_and_without_the_load(tmp_path):
    values = ngspice.run(bench_copy(tmp_path, "ac", "pole_stage.spice"), ["bw_hz", "bw_unloaded_hz"])
    assert values["bw_hz"] == pytest.approx(hand_figures(pole_gain(1e-12))["bw_hz"], rel=0.02)
    assert values["bw_unloaded_hz"] == pytest.approx(hand_figures(pole_gain(0.0))["bw_hz"], rel=0.02)
    assert values["bw_unloaded_hz"] == pytest.approx(2 * values["bw_hz"], rel=0.02)


def test_hand_cases_differ_in_both_orders():
    hand = hand_figures(divider_gain)
    assert hand["gain_max_db"] - hand["gain_min_db"] > 0.5
    assert 20 * math.log10(abs(divider_gain(100))) == pytest.approx(hand["gain_max_db"])
    assert hand["gain_1k_db"] == pytest.approx(20 * math.log10(0.25), abs=0.01)
    lead = hand_figures(lead_gain)
    assert lead["gain_max_db"] - lead["gain_min_db"] > 3
    assert 20 * math.log10(abs(lead_gain(100))) == pytest.approx(lead["gain_min_db"])
    assert 20 * math.log10(abs(lead_gain(1e4))) == pytest.approx(lead["gain_max_db"])


def test_idd_on_resistor_load(tmp_path):
    values = ngspice.run(bench_copy(tmp_path, "op", "resistor_stage.spice"), ["idd_ua"])
    assert values["idd_ua"] == pytest.approx(3.3 / 330e3 * 1e6 + 1.0, rel=0.01)


def test_missing_figure_fails(tmp_path):
    deck = bench_copy(tmp_path, "op", "resistor_stage.spice")
    with pytest.raises(ngspice.SimulationError, match="no figure gain_1k_db"):
        ngspice.run(deck, ["gain_1k_db"])


def test_garbled_deck_fails(tmp_path):
    deck = bench_copy(tmp_path, "ac", "divider_stage.spice")
    stage_path(tmp_path).write_text(".subckt alpf inp inn outp outn ibias vdd vss\nq1 inp inn outp nomodel\n.ends alpf\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, ["gain_1k_db"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such deck"):
        ngspice.run(tmp_path / "none.sp")


def test_wrong_kit_fails(tmp_path):
    deck = bench_copy(tmp_path, "op", "resistor_stage.spice")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run(deck, ["idd_ua"], kit="nokit")
