import math
import shutil

import pytest

from binsize import ngspice
from tests.test_benches import BENCHES, bench_copy


@pytest.fixture(scope="module")
def figures(tmp_path_factory, stage_netlist):
    folder = tmp_path_factory.mktemp("first_cut")
    devices = bench_copy(folder, "devices", stage_netlist)
    found = ngspice.run(devices, ["follower_gm_id", "pair_gm_us", "follower_gain"])
    shutil.copy(BENCHES / "ac.sp", devices.parent)
    return found | ngspice.run(devices.parent / "ac.sp", ["gain_1k_db", "bw_hz"])


# the datasheet's hand calculation, with the gm of the pair from the operating point
def test_gain_against_hand_calculation(figures):
    gm = figures["pair_gm_us"] * 1e-6
    hand = figures["follower_gain"] * gm * 104e3 / (1 + gm * 20e3)
    assert figures["gain_1k_db"] == pytest.approx(20 * math.log10(hand), abs=0.2)


def test_pole_against_hand_calculation(figures):
    hand = 1 / (2 * math.pi * 104e3 * (2 * 70e-6 * 70e-6 * 1.5e-3 + 1e-12))
    assert figures["bw_hz"] == pytest.approx(hand, rel=0.05)


def test_datasheet_operating_point(figures):
    assert figures["follower_gm_id"] == pytest.approx(23, rel=0.05)
    assert figures["pair_gm_us"] == pytest.approx(80, rel=0.05)
