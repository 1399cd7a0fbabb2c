import math
import pathlib
import shutil

import pytest

from binsize import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks" / "alpf" / "benches"
CASES = ROOT / "tests" / "cases"


def bench_copy(tmp_path, bench, stand_in):
    """The bench and its include in a run folder, with a stand-in cell as ../alpf.spice."""
    folder = tmp_path / "benches"
    folder.mkdir()
    for name in (f"{bench}.sp", "stage.inc"):
        shutil.copy(BENCHES / name, folder / name)
    shutil.copy(CASES / stand_in, tmp_path / "alpf.spice")
    return folder / f"{bench}.sp"


def test_ac_gain_on_divider(tmp_path):
    values = ngspice.run(bench_copy(tmp_path, "ac", "divider_stage.spice"), ["gain_1k_db", "bw_hz"])
    pole = 1 / (2 * math.pi * 750 * 1e-9)
    hand = 20 * math.log10(0.25) + 10 * math.log10(1 / (1 + (1e3 / pole) ** 2))
    assert values["gain_1k_db"] == pytest.approx(hand, abs=0.1)
    assert values["gain_min_db"] < values["gain_max_db"]
    assert values["bw_hz"] == pytest.approx(pole, rel=0.02)


def test_idd_on_resistor_load(tmp_path):
    values = ngspice.run(bench_copy(tmp_path, "op", "resistor_stage.spice"), ["idd_ua"])
    assert values["idd_ua"] == pytest.approx(3.3 / 330e3 * 1e6 + 1.0, rel=0.01)
    assert values["vsd_tail_source_v"] == pytest.approx(1.1, rel=0.01)
    assert values["vsd_tail_cascode_v"] == pytest.approx(1.1, rel=0.01)


def test_missing_figure_fails(tmp_path):
    deck = bench_copy(tmp_path, "op", "resistor_stage.spice")
    with pytest.raises(ngspice.SimulationError, match="no figure gain_1k_db"):
        ngspice.run(deck, ["gain_1k_db"])


def test_stage_without_tail_nodes_fails(tmp_path):
    deck = bench_copy(tmp_path, "op", "divider_stage.spice")
    with pytest.raises(ngspice.SimulationError, match="op.sp"):
        ngspice.run(deck, ["idd_ua"])


def test_garbled_deck_fails(tmp_path):
    deck = bench_copy(tmp_path, "ac", "divider_stage.spice")
    (deck.parent.parent / "alpf.spice").write_text(".subckt alpf inp inn outp outn ibias vdd vss\nq1 inp inn outp nomodel\n.ends alpf\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, ["gain_1k_db"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such deck"):
        ngspice.run(tmp_path / "none.sp")


def test_wrong_kit_fails(tmp_path):
    deck = bench_copy(tmp_path, "op", "resistor_stage.spice")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run(deck, ["idd_ua"], kit="nokit")
