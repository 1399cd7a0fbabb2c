import math
import re
import tomllib

import numpy as np
import pytest

from binsize import ngspice, thd
from tests.test_benches import ROOT, bench_copy, stage_path


@pytest.fixture
def first_cut_copy(stage_netlist):
    def copy(tmp_path, bench):
        return bench_copy(tmp_path, bench, stage_netlist)
    return copy


def series_capacitance(c, r, f):
    return c / (1 + (2 * math.pi * f * r * c) ** 2)


@pytest.mark.parametrize("swap", [False, True], ids=["larger_on_inn", "larger_on_inp"])
def test_cin_against_hand_calculation(tmp_path, swap):
    deck = bench_copy(tmp_path, "cin", "capacitor_stage.spice")
    if swap:
        stand_in = stage_path(tmp_path)
        text = stand_in.read_text()
        text = text.replace("cp inp vss", "cp inn vss").replace("rn inn mid", "rn inp mid")
        stand_in.write_text(text)
    hand = max(0.25e-12, series_capacitance(0.4e-12, 50e6, 1e3), series_capacitance(0.4e-12, 50e6, 1e4))
    assert series_capacitance(0.4e-12, 50e6, 1e4) < 0.25e-12 < hand
    values = ngspice.run(deck, ["cin_pf"])
    assert values["cin_pf"] == pytest.approx(hand * 1e12, rel=0.01)


def test_psrr_against_hand_calculation(tmp_path):
    values = ngspice.run(bench_copy(tmp_path, "psrr", "supply_stage.spice"), ["psrr_db"])
    assert values["psrr_db"] == pytest.approx(20 * math.log10(3 / 0.013), abs=0.05)


@pytest.mark.parametrize("output_offset, input_offset", [("6m", 2.0), ("-6m", -2.0)])
def test_offset_keeps_its_sign(tmp_path, output_offset, input_offset):
    deck = bench_copy(tmp_path, "offset", "offset_stage.spice")
    stand_in = stage_path(tmp_path)
    stand_in.write_text(stand_in.read_text().replace("standin_offset=6m", f"standin_offset={output_offset}"))
    values = ngspice.run(deck, ["vos_mv"])
    assert values["vos_mv"] == pytest.approx(input_offset, rel=0.01)


def test_noise_total_against_trapezoidal_integration(tmp_path, first_cut_copy):
    deck = first_cut_copy(tmp_path, "noise")
    values = ngspice.run(deck, ["vn_uvrms", "vn_1k_nv"])
    table = np.loadtxt(deck.parent / "noise_density.dat", skiprows=1)
    frequency, density = table[:, 0], table[:, 1]
    assert frequency[0] == pytest.approx(100) and frequency[-1] == pytest.approx(1e4)
    assert len(frequency) == 101
    total = math.sqrt(np.trapezoid(density ** 2, frequency))
    assert values["vn_uvrms"] == pytest.approx(total * 1e6, rel=0.02)
    assert values["vn_1k_nv"] == pytest.approx(np.interp(1e3, frequency, density) * 1e9, rel=0.01)


def thd_figures(deck):
    ngspice.execute(deck)
    return thd.thd(*thd.read(deck.parent / "thd.dat"), 1e3, 1e-3, 3e-3, 4096)


def test_thd_floor_on_linear_stand_in(tmp_path):
    figures = thd_figures(bench_copy(tmp_path, "thd", "resistive_stage.spice"))
    assert figures["fundamental_v"] == pytest.approx(0.025, rel=1e-3)
    assert figures["thd_db"] < -90


# ngspice's own fourier of the last period, on the same waveform of the first cut at tt
def test_thd_against_ngspice_fourier(tmp_path, first_cut_copy):
    deck = first_cut_copy(tmp_path, "thd")
    text = deck.read_text()
    assert "wrdata thd.dat vout\n" in text
    deck.write_text(text.replace("wrdata thd.dat vout\n", "wrdata thd.dat vout\nfourier 1k vout\n"))
    figures = thd_figures(deck)
    report = (deck.parent / "thd.out").read_text()
    percent = float(re.search(r"THD:\s*(\S+)\s*%", report)[1])
    assert figures["thd_db"] == pytest.approx(20 * math.log10(percent / 100), abs=1.0)
    assert -80 < figures["thd_db"] < -40


def bias_goal():
    config = tomllib.loads((ROOT / "signoff" / "alpf.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["figure"] == "op.ibias_v")
    goal = next(goal for goal in config["goal"] if goal["figure"] == f"spec.{row['name']}")
    return goal["min"], goal["max"]


@pytest.mark.parametrize("stand_in, holds", [("resistor_stage.spice", True), ("false_bias_stage.spice", False)])
def test_bias_goal_catches_a_false_operating_point(tmp_path, stand_in, holds):
    low, high = bias_goal()
    values = ngspice.run(bench_copy(tmp_path, "op", stand_in), ["ibias_v"])
    assert (low <= values["ibias_v"] <= high) is holds
