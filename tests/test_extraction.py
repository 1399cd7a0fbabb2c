import pytest

from binsize import extraction

CSV = """row,where,value,unit,netlist
gain_min,tt,9.9,dB,schematic
gain_min,tt,9.7,dB,layout
idd,tt vdd=3.3,19.5,uA,layout
"""

NETLIST = """.subckt alpf inp inn outp outn ibias vdd vss
Cw0 inp__label0xt0 vss 1.5e-14
Cw1 fp__w_1t2 inp 2e-15
Cw2 inp__a inp__b 9e-15
Cw3 vss inp__c 5e-15
Cw4 fn inn 3e-15
C5 inn__x vss 1f
.ends alpf
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_values_by_netlist_and_corner(tmp_path):
    path = written(tmp_path, "values.csv", CSV)
    assert extraction.values(path, "schematic") == {("gain_min", "tt"): (9.9, "dB")}
    assert extraction.values(path, "layout") == {("gain_min", "tt"): (9.7, "dB"), ("idd", "tt"): (19.5, "uA")}


@pytest.mark.parametrize("text, message", [
    (CSV.replace("9.7,dB", "nine,dB"), "'nine' is not a number"),
    (CSV.replace("9.7,dB,layout", "9.7,dB"), "not a line of row, where, value, unit and netlist"),
    (CSV.replace("9.7,dB", "nan,dB"), "'nan' is not a number"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.values(written(tmp_path, "values.csv", text), "layout")


def test_missing_values_fail(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="unreadable"):
        extraction.values(tmp_path / "none.csv", "layout")


# 15 fF and 5 fF to vss and 2 fF to fp; the capacitor between two pieces of inp is the net's own
def test_input_net_capacitance_by_far_net(tmp_path):
    found = extraction.net_capacitance(written(tmp_path, "cells.spice", NETLIST), "inp")
    assert found == pytest.approx({"vss": 20e-15, "fp": 2e-15})
    assert extraction.net_capacitance(tmp_path / "cells.spice", "inn") == pytest.approx({"fn": 3e-15, "vss": 1e-15})


def test_garbled_capacitor_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="unparsed capacitor"):
        extraction.net_capacitance(written(tmp_path, "cells.spice", NETLIST.replace("2e-15", "two")), "inp")


@pytest.mark.parametrize("before, after, shown", [(9.9, 9.7, "-0.2"), (9.7, 9.9, "+0.2")])
def test_difference_in_both_orders(before, after, shown):
    text = extraction.report({("gain_min", "tt"): (before, "dB")}, {("gain_min", "tt"): (after, "dB")},
                             {"gain_min": ("at least 8.5", "dB")}, ["tt"], "run", {"inp": {"vss": 1e-14}},
                             {"stage": {"box_um2": 100.0, "device_um2": 50.0}}, rows=("gain_min",))
    assert f"| gain_min | at least 8.5 dB | tt | {before:.5g} | {after:.5g} | {shown} |" in text
    assert "| inp | all | 10.000 |" in text and "| stage | 100 | 50 | 2.00 |" in text


def test_corner_missing_on_one_netlist_fails():
    with pytest.raises(extraction.ExtractionError, match="gain_min at ff_hot: no extracted figure"):
        extraction.report({("gain_min", "ff_hot"): (9.9, "dB")}, {}, {}, ["ff_hot"], "run", {}, {}, rows=("gain_min",))


# 18.2 fF to vss, 66.6 fF to the follower source at a gain of 0.999 and 4 aF to the other input
def test_wiring_estimate_of_known_capacitors():
    inputs = {"inn": {"vss": 18.2e-15, "fn": 66.6e-15, "inp": 0.004e-15, "fp": 0.018e-15}}
    found = extraction.wiring_estimate(inputs, 0.999)
    assert found["inn"] == pytest.approx(18.2e-15 + 0.001 * 66.6e-15 + 2 * 0.004e-15 + 1.999 * 0.018e-15)
    assert extraction.wiring_estimate({"inp": {"fp": 10e-15}}, 0.5)["inp"] == pytest.approx(5e-15)


def test_figures_of_a_signoff_report(tmp_path):
    path = written(tmp_path, "report.json", '{"figures": {"alpf.area_um2": 31911.68, "alpf.wiring_fF": 3166.6}}')
    assert extraction.figures(path) == {"alpf.area_um2": 31911.68, "alpf.wiring_fF": 3166.6}
    with pytest.raises(extraction.ExtractionError, match="no figure 'alpf.wiring_fF'"):
        extraction.figures(written(tmp_path, "cut.json", '{"figures": {"alpf.area_um2": 1.0}}'))
    with pytest.raises(extraction.ExtractionError, match="no figure"):
        extraction.figures(written(tmp_path, "garbled.json", '{"figures": '))


def test_row_without_any_figure_fails():
    with pytest.raises(extraction.ExtractionError, match="gain_min: no figure at any corner"):
        extraction.report({}, {}, {}, ["tt"], "run", {}, {})
