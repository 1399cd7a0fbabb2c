import concurrent.futures
import pathlib

import pytest

from binsize import extraction
from binsize.stages import alpf

CASES = pathlib.Path(__file__).parent / "cases"
STAGE = CASES / "extraction_stage.spice"

CSV = """row,where,value,unit,netlist
gain_min,tt,9.9,dB,schematic
gain_min,tt,9.7,dB,layout
idd,tt vdd=3.3,19.5,uA,layout
"""

SEVEN = ["tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_hot_rc_low", "ff_cold_rc_high", "ss_hot_rc_high"]


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def flat(found):
    return {(key, other): value for key, far in found.items() for other, value in far.items()}


def weighted(far, net):
    source = "fp" if net == "inp" else "fn"
    return sum(value * 1e15 * (1.15e-9 if name == source else 2.45e-9) for name, value in far.items())


# signoff values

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


def test_figures_of_a_signoff_report(tmp_path):
    path = written(tmp_path, "report.json", '{"figures": {"alpf.area_um2": 31911.68, "alpf.wiring_fF": 3166.6}}')
    assert extraction.figures(path) == {"alpf.area_um2": 31911.68, "alpf.wiring_fF": 3166.6}
    with pytest.raises(extraction.ExtractionError, match="no figure 'alpf.wiring_fF'"):
        extraction.figures(written(tmp_path, "cut.json", '{"figures": {"alpf.area_um2": 1.0}}'))
    with pytest.raises(extraction.ExtractionError, match="no figure"):
        extraction.figures(written(tmp_path, "garbled.json", '{"figures": '))


# rows at every corner

def test_seven_locked_corners_and_a_row_held_at_tt_alone():
    assert list(alpf.corners()) == SEVEN
    bounds = extraction.limits()
    assert bounds["noise"] == ("at most 6", "uVrms", None)
    assert bounds["noise_typical"][2] == ("tt",)


def test_every_row_at_all_seven_corners():
    figures = {(row, corner): (1.0, "dB") for row in ("gain_min", "noise_typical") for corner in SEVEN}
    bounds = {"gain_min": ("at least 8.5", "dB", None), "noise_typical": ("at most 6", "uVrms", ("tt",))}
    lines = extraction.row_table(figures, figures, bounds, SEVEN, rows=("gain_min", "noise_typical"))
    assert [line.split(" | ")[2] for line in lines[2:]] == SEVEN + ["tt"]
    del figures[("gain_min", "ss_hot_rc_high")]
    with pytest.raises(extraction.ExtractionError, match="gain_min at ss_hot_rc_high: no extracted figure"):
        extraction.row_table({**figures, ("gain_min", "ss_hot_rc_high"): (1.0, "dB")}, figures, bounds, SEVEN,
                             rows=("gain_min",))


@pytest.mark.parametrize("before, after, shown", [(9.9, 9.7, "-0.2"), (9.7, 9.9, "+0.2")])
def test_difference_in_both_orders(before, after, shown):
    lines = extraction.row_table({("gain_min", "tt"): (before, "dB")}, {("gain_min", "tt"): (after, "dB")},
                                 {"gain_min": ("at least 8.5", "dB", None)}, ["tt"], rows=("gain_min",))
    assert lines[2] == f"| gain_min | at least 8.5 dB | tt | {before:.5g} | {after:.5g} | {shown} |"


# capacitors of the extracted nets

# inp has 15 fF and 5 fF to vss and 2 fF to fp. The capacitor between two pieces of inp is its own,
# and the two nets that Magic names by position are one far net.
def test_net_capacitance_by_far_net():
    found = extraction.capacitances(STAGE, ("inp", "inn", "pg"))
    assert found["inp"] == pytest.approx({"vss": 20e-15, "fp": 2e-15})
    assert found["inn"] == pytest.approx({"fn": 3e-15, "vss": 1e-15})
    assert found["pg"] == pytest.approx({"unnamed": 0.75e-15, "tail": 4e-15})


def test_garbled_capacitor_and_missing_net_fail(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="unparsed capacitor"):
        extraction.net_capacitance(written(tmp_path, "cells.spice", STAGE.read_text().replace("2e-15", "two")), "inp")
    with pytest.raises(extraction.ExtractionError, match="no capacitor on outp"):
        extraction.cell_capacitances(STAGE, "alpf")
    with pytest.raises(extraction.ExtractionError, match="no subcircuit alpf_first_cut"):
        extraction.cell_capacitances(STAGE, "alpf_first_cut", ("inp",))


@pytest.mark.parametrize("vss, order", [(20e-15, ["vss", "fp"]), (1e-15, ["fp", "vss"])])
def test_capacitor_table_largest_first_and_read_back(tmp_path, vss, order):
    extracted = {"alpf": {"inp": {"vss": vss, "fp": 2e-15}}, "alpf_first_cut": {"inp": {"fp": 1.2344e-15}}}
    estimates = {"alpf": {"inp": {"fp": 3e-15, "tail": 0.5e-15}}, "alpf_first_cut": {"inp": {}}}
    lines = extraction.capacitor_table(extracted, estimates, nets=("inp",))
    assert [line.split(" | ")[2] for line in lines[2:5]] == order + ["tail"]
    assert lines[5] == f"| alpf | inp | all | {(vss + 2e-15) * 1e15:.3f} | 3.500 |"
    assert lines[6] == "| alpf_first_cut | inp | fp | 1.234 |  |"
    found = extraction.read_capacitors(written(tmp_path, "report.md", "# report\n\n" + "\n".join(lines) + "\n"))
    assert flat(found) == pytest.approx(flat({("alpf", "inp"): {"vss": vss, "fp": 2e-15, "tail": 0.0},
                                              ("alpf_first_cut", "inp"): {"fp": 1.234e-15}}))


def test_estimate_without_a_net_fails():
    with pytest.raises(extraction.ExtractionError, match="alpf: the wiring estimate has no net inn"):
        extraction.capacitor_table({"alpf": {"inp": {}, "inn": {}}}, {"alpf": {"inp": {}}}, nets=("inp", "inn"))


TABLE = """{header}
|---|---|---|---|---|
| alpf | pg | vdd | 1.000 | 0.900 |
| alpf | pg | tail | 2.000 |  |
| alpf | pg | all | {total} | 0.900 |
"""


# two far nets printed to 1 aF may add up to 1.5 aF off their all row
@pytest.mark.parametrize("total, holds", [("3.0015", True), ("3.0016", False), ("2.9984", False)])
def test_far_nets_add_up_within_rounding(tmp_path, total, holds):
    path = written(tmp_path, "report.md", TABLE.format(header=extraction.TABLE_HEADER, total=total))
    if holds:
        assert flat(extraction.read_capacitors(path)) == pytest.approx({(("alpf", "pg"), "vdd"): 1e-15,
                                                                        (("alpf", "pg"), "tail"): 2e-15})
    else:
        with pytest.raises(extraction.ExtractionError, match="add up to 3.000 fF"):
            extraction.read_capacitors(path)


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("{header}", "| Cell | Net | Far net | Extracted |"), "no capacitor table"),
    (TABLE.replace("| 2.000 |", "| two |"), "'two' is not a capacitance"),
    (TABLE.replace("| tail | 2.000 |  |", "| tail | 2.000 |"), "not a row of five cells"),
    (TABLE.replace("| alpf | pg | all | {total} | 0.900 |\n", ""), "alpf pg has no all row"),
])
def test_garbled_capacitor_table_fails(tmp_path, text, message):
    path = written(tmp_path, "report.md", text.format(header=extraction.TABLE_HEADER, total="3.000"))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.read_capacitors(path)
    with pytest.raises(extraction.ExtractionError, match="unreadable"):
        extraction.read_capacitors(tmp_path / "none.md")


# capacitors of an earlier layout

def test_capacitor_file_written_and_read(tmp_path):
    out = tmp_path / "capacitors.csv"
    extraction.main(["capacitors", str(STAGE), "--commit", "079377a", "--out", str(out)])
    lines = out.read_text().splitlines()
    assert "binsize.extraction capacitors" in lines[0] and lines[0].endswith("commit 079377a")
    assert lines[1:4] == ["net,far_net,farads", "inp,vss,2.000000e-14", "inp,fp,2.000000e-15"]
    commit, found = extraction.read_capacitor_file(out)
    assert commit == "079377a"
    assert flat(found) == pytest.approx(flat({"inp": {"vss": 20e-15, "fp": 2e-15}, "inn": {"fn": 3e-15, "vss": 1e-15},
                                              "pg": {"tail": 4e-15, "unnamed": 0.75e-15}}))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("inp,fp,2.000000e-15", "inp,fp,2.0e-15,x"), "not a line of net, far net and farads"),
    (lambda text: text.replace("inp,fp,2.000000e-15", "inp,fp,nan"), "not a line of net, far net and farads"),
    (lambda text: text.split("\n", 1)[1], "no comment naming the generator and the commit"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pg")), "no capacitor on pg"),
])
def test_garbled_capacitor_file_fails(tmp_path, edit, message):
    extraction.write_capacitors(STAGE, "079377a", tmp_path / "good.csv")
    path = written(tmp_path, "bad.csv", edit((tmp_path / "good.csv").read_text()))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.read_capacitor_file(path)
    with pytest.raises(extraction.ExtractionError, match="unreadable"):
        extraction.read_capacitor_file(tmp_path / "none.csv")


def test_before_and_after_and_their_weight():
    before = {"inp": {"fp": 66.61e-15, "vss": 17.095e-15}, "inn": {"fn": 10e-15}, "pg": {"tail": 72.797e-15}}
    after = {"inp": {"fp": 47.647e-15, "vss": 3.067e-15}, "inn": {"fn": 10e-15}, "pg": {"vdd": 131.69e-15}}
    lines = extraction.before_after("079377a", before, after)
    assert "| inp | fp | 66.610 | 47.647 | -18.963 |" in lines
    assert "| pg | tail | 72.797 | 0.000 | -72.797 |" in lines and "| pg | vdd | 0.000 | 131.690 | +131.690 |" in lines
    cells = {"alpf": after, "alpf_first_cut": after}
    lines = extraction.weighted_table("079377a", before, cells, {"alpf": after, "alpf_first_cut": before}, weighted)
    # 66.61 fF at 1.15 and 17.095 fF at 2.45 nVrms each
    assert lines[2] == f"| alpf | inp | {66.61 * 1.15 + 17.095 * 2.45:.1f} | {47.647 * 1.15 + 3.067 * 2.45:.1f} | " \
                       f"{47.647 * 1.15 + 3.067 * 2.45:.1f} |"
    assert lines[4].startswith("| alpf_first_cut | inp | not drawn |")


# bound of the kit's switch

def test_followers_switched_on_a_hand_written_netlist():
    text, followers = extraction.follower_switch(STAGE.read_text())
    assert followers == ["X0", "X1", "X2"]
    lines = text.splitlines()
    assert [line.split()[0] for line in lines if "pre_layout=1" in line] == ["X0", "X1", "X2"]
    assert sum("pre_layout=0" in line for line in lines) == 2
    assert text.replace("pre_layout=1", "pre_layout=0") == STAGE.read_text()


@pytest.mark.parametrize("text, message", [
    ((CASES / "extraction_no_followers.spice").read_text(), "no follower"),
    (STAGE.read_text().replace("l=8.93u pre_layout=0", "l=8.93u"), "X4 does not carry pre_layout=0 once"),
    (STAGE.read_text().replace("l=0.94u pre_layout=0", "l=0.94u pre_layout=1", 1), "X0 does not carry pre_layout=0"),
])
def test_netlist_without_followers_or_switch_fails(text, message):
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.follower_switch(text)


def test_switch_runs_give_each_netlist_its_corner(tmp_path):
    seen = []

    def runner(folder, bench, netlist, include, corner, figures):
        seen.append((folder.name, pathlib.Path(netlist).read_text().count("pre_layout=1"), corner.name))
        return None, {"vn_uvrms": 6.0 if folder.name == "extracted" else 6.2}

    corners = [alpf.corners()[name] for name in extraction.SWITCH_CORNERS]
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        runs, followers = extraction.switch_runs(STAGE, tmp_path, corners, pool, runner)
    assert runs == {"ss_hot_rc_low": (6.0, 6.2), "ss_hot_rc_high": (6.0, 6.2)} and len(followers) == 3
    assert sorted(seen) == [("extracted", 0, "ss_hot_rc_high"), ("extracted", 0, "ss_hot_rc_low"),
                            ("switched", 3, "ss_hot_rc_high"), ("switched", 3, "ss_hot_rc_low")]


# the runner must give signoff's figure within 0.5%, either side
@pytest.mark.parametrize("reproduced, holds", [(6.03, True), (6.0301, False), (5.97, True), (5.9699, False)])
def test_runner_against_signoff(reproduced, holds):
    extracted = {("noise", "ss_hot_rc_high"): (6.0, "uVrms")}
    runs = {"ss_hot_rc_high": (reproduced, 6.25)}
    if holds:
        assert f"| ss_hot_rc_high | 6.0000 | {reproduced:.4f} |" in "\n".join(
            extraction.switch_section(extracted, runs, ["X0"]))
    else:
        with pytest.raises(extraction.ExtractionError, match="more than 0.5%"):
            extraction.switch_section(extracted, runs, ["X0"])


def test_bound_without_signoff_figure_fails():
    with pytest.raises(extraction.ExtractionError, match="noise at ss_hot_rc_low: no extracted figure"):
        extraction.switch_section({}, {"ss_hot_rc_low": (6.0, 6.2)}, ["X0"])


# area

def test_area_against_the_estimate():
    drawn = {"alpf": {"pair": {"box_um2": 200.0, "device_um2": 100.0}, "mirrors": {"box_um2": 300.0, "device_um2": 30.0},
                      "routing": {"box_um2": 125.0, "device_um2": 0.0}, "stage": {"box_um2": 625.0, "device_um2": 130.0}}}
    estimate = {"alpf": {"pair": 220.0, "mirrors": 240.0, "groups": 460.0, "stage": 600.0, "floorplan": 650.0}}
    lines = extraction.area_table(drawn, estimate)
    assert lines[2:] == ["| alpf | pair | 200 | 100 | 2.00 | 220 | 1.100 |",
                         "| alpf | mirrors | 300 | 30 | 10.00 | 240 | 0.800 |",
                         "| alpf | groups | 500 | 130 | 3.85 | 460 | 0.920 |",
                         "| alpf | routing | 125 | 0 |  |  |  |",
                         "| alpf | stage | 625 | 130 | 4.81 | 600 | 0.960 |",
                         "| alpf | placed groups | 625 |  |  | 650 | 1.040 |"]
    del estimate["alpf"]["floorplan"]
    with pytest.raises(extraction.ExtractionError, match="alpf: the area estimate gives None for floorplan"):
        extraction.area_table(drawn, estimate)
    del estimate["alpf"]["groups"]
    with pytest.raises(extraction.ExtractionError, match="alpf: the area estimate gives None for groups"):
        extraction.area_table(drawn, estimate)


def test_whole_report_read_back(tmp_path):
    capacitors = extraction.capacitor_table({"alpf": {"pg": {"vdd": 131.69e-15, "m7_s": 17.306e-15}}},
                                            {"alpf": {"pg": {"vdd": 120e-15}}}, nets=("pg",))
    compared = extraction.before_after("079377a", {"pg": {"tail": 72.797e-15}}, {"pg": {"vdd": 131.69e-15}}, ("pg",))
    body = extraction.sections(["rows"], capacitors, ["cin"], "079377a", compared, ["weights"], ["bound"], ["area"])
    text = extraction.report("Made by the run named here.", body)
    assert text.startswith("# alpf after extraction\n\nMade by the run named here.\n\n## Rows")
    found = extraction.read_capacitors(written(tmp_path, "extraction.md", text))
    assert flat(found) == pytest.approx({(("alpf", "pg"), "vdd"): 131.69e-15, (("alpf", "pg"), "m7_s"): 17.306e-15})


# cin against the wiring

# 18.2 fF to vss, 66.6 fF to the follower source at a gain of 0.999 and 4 aF to the other input
def test_wiring_estimate_of_known_capacitors():
    inputs = {"inn": {"vss": 18.2e-15, "fn": 66.6e-15, "inp": 0.004e-15, "fp": 0.018e-15}}
    found = extraction.wiring_estimate(inputs, 0.999)
    assert found["inn"] == pytest.approx(18.2e-15 + 0.001 * 66.6e-15 + 2 * 0.004e-15 + 1.999 * 0.018e-15)
    assert extraction.wiring_estimate({"inp": {"fp": 10e-15}}, 0.5)["inp"] == pytest.approx(5e-15)


@pytest.mark.parametrize("inp, inn, worst", [(20e-15, 10e-15, "20.00"), (10e-15, 20e-15, "20.00")])
def test_cin_paragraph_takes_the_larger_input(inp, inn, worst):
    figures = {("cin", "tt"): (0.04, "pF")}
    text = extraction.cin_paragraph(figures, figures, {"inp": {"vss": inp}, "inn": {"vss": inn}}, 0.02, 0.999)[0]
    assert f"so {worst} fF, 1.000 times the measured change" in text
