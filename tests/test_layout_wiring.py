import math

import pytest

from binsize import extraction, sizing
from binsize.layout import alpf_wiring, wiring_fit
from tests.test_benches import ROOT

REPORT = ROOT / "reports" / "alpf" / "extraction.md"
CELLS = {"alpf": ROOT / "blocks" / "alpf" / "sizing.toml",
         "alpf_first_cut": ROOT / "tests" / "cases" / "first_cut.toml"}
# pytest.approx would take any two capacitances in farads as equal within its default absolute tolerance
TOLERANCE = 0.15
# far nets under this share of a net's total are held through the total only
SHARE = 0.10


@pytest.fixture(scope="module")
def extracted():
    return extraction.read_capacitors(REPORT)


@pytest.fixture(scope="module")
def estimated():
    return {cell: alpf_wiring.estimate(sizing.load(path)) for cell, path in CELLS.items()}


# estimate against the sign-off extraction

@pytest.mark.parametrize("net", ["inp", "pg", "outp"])
def test_estimate_follows_extraction(extracted, estimated, net):
    found = extracted[("alpf", net)]
    guess = estimated["alpf"][net]
    total = sum(found.values())
    assert total > 0
    assert sum(guess.values()) == pytest.approx(total, rel=TOLERANCE, abs=0)
    held = [far for far, value in found.items() if value > SHARE * total]
    assert held
    for far in held:
        assert guess.get(far, 0.0) == pytest.approx(found[far], rel=TOLERANCE, abs=0), far


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("net", ["inp", "inn"])
def test_weighted_input_follows_extraction(extracted, estimated, cell, net):
    found = alpf_wiring.weighted_input(extracted[(cell, net)], net)
    assert found > 0
    assert alpf_wiring.weighted_input(estimated[cell][net], net) == pytest.approx(found, rel=TOLERANCE, abs=0)


def test_estimate_is_symmetric(estimated):
    for net, far in (("inp", "fp"), ("fp", "outn"), ("outp", "outn"), ("pg", "ibias")):
        assert estimated["alpf"][net][far] == estimated["alpf"][far][net]


# weights of an input's capacitors

def test_weighted_input_by_hand():
    far = {"fp": 40e-15, "vss": 10e-15, "tail": 2e-15}
    assert alpf_wiring.weighted_input(far, "inp") == pytest.approx((40 * 1.15 + 12 * 2.45) * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("own, other, expected", [(30e-15, 5e-15, 46.75e-9), (5e-15, 30e-15, 79.25e-9)])
def test_weighted_input_keeps_weights_apart(own, other, expected):
    assert alpf_wiring.weighted_input({"fp": own, "vss": other}, "inp") == pytest.approx(expected, rel=1e-9, abs=0)
    assert alpf_wiring.weighted_input({"fn": own, "vss": other}, "inn") == pytest.approx(expected, rel=1e-9, abs=0)


def test_weighted_input_takes_the_other_source_as_other():
    assert alpf_wiring.weighted_input({"fn": 30e-15, "fp": 5e-15}, "inn") == pytest.approx(46.75e-9, rel=1e-9, abs=0)
    assert alpf_wiring.weighted_input({"fn": 30e-15}, "inp") == pytest.approx(73.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("net", ["outp", "fp", "", None, "INP"])
def test_weighted_input_refuses_other_nets(net):
    with pytest.raises(ValueError):
        alpf_wiring.weighted_input({"fp": 1e-15}, net)


@pytest.mark.parametrize("value", [-1e-15, -0.0001e-15])
def test_weighted_input_refuses_negative(value):
    with pytest.raises(ValueError):
        alpf_wiring.weighted_input({"fp": 10e-15, "vss": value}, "inp")


@pytest.mark.parametrize("far", [{"fp": "10f"}, {"fp": None}, {"fp": math.nan}, {"fp": math.inf}, {"fp": True},
                                 {"": 1e-15}, {"inp": 1e-15}, [("fp", 1e-15)], None])
def test_weighted_input_refuses_garbled(far):
    with pytest.raises(ValueError):
        alpf_wiring.weighted_input(far, "inp")


# the fit's reader of Magic's flat netlist

FLAT = """* flat
X0 n3 a_1_2# vdd vdd sg13_hv_pmos w=2.19u l=8.93u
X1 n7 a_1_2# vdd vdd sg13_hv_pmos w=2.19u l=8.93u
C0 a_1_2# vdd 2f
C1 inp fp 3e-15
C2 inp a_5_5# 1f
C3 fp inp 0.5f
"""


def test_fit_reads_a_flat_netlist(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(FLAT)
    table = wiring_fit.read_extraction(path)
    # the mirror gate is named pg; unlabelled nodes are left out
    assert table["pg"] == pytest.approx({"vdd": 2e-15}, rel=1e-12, abs=0)
    assert table["inp"] == pytest.approx({"fp": 3.5e-15}, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", [FLAT.replace("3e-15", "three"), FLAT.replace("sg13_hv_pmos", "other")])
def test_fit_refuses_a_garbled_netlist(tmp_path, text):
    path = tmp_path / "flat.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        wiring_fit.read_extraction(path)


def test_fit_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        wiring_fit.read_extraction(tmp_path / "none.spice")
