import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from binsize import headroom, ngspice, sizing, xschem
from tests.test_benches import ROOT, bench_copy

SIZING = ROOT / "tests" / "cases" / "first_cut.toml"
COMMITTED = ROOT / "blocks" / "alpf" / "sizing.toml"

# the first cut's topology as its hand netlist had it: nets in pin order and the sizing class
FIRST_CUT = {
    "xmr": ("nr pg vdd vdd", "mos", "reference"),
    "xmrc": ("pg ibias nr vdd", "mos", "reference_cascode"),
    "xm3": ("n3 pg vdd vdd", "mos", "follower_source"),
    "xm3c": ("fp ibias n3 vdd", "mos", "follower_cascode"),
    "xm4": ("n4 pg vdd vdd", "mos", "follower_source"),
    "xm4c": ("fn ibias n4 vdd", "mos", "follower_cascode"),
    "xm1": ("vss inp fp fp", "mos", "follower"),
    "xm2": ("vss inn fn fn", "mos", "follower"),
    "xm7": ("n7 pg vdd vdd", "mos", "tail_source"),
    "xm8": ("tail ibias n7 vdd", "mos", "tail_cascode"),
    "xm5": ("outn fp sp sp", "mos", "pair"),
    "xm6": ("outp fn sn sn", "mos", "pair"),
    "xr5": ("pg ibias vss", "rppd", "bias"),
    "xr1": ("tail sp vss", "rppd", "degeneration"),
    "xr2": ("tail sn vss", "rppd", "degeneration"),
    "xr3": ("outp vss vss", "rppd", "load"),
    "xr4": ("outn vss vss", "rppd", "load"),
    "xc1": ("outp outn", "cmim", "pole"),
}
MODELS = {"mos": "sg13_hv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}


def instances(text):
    """name: (nets, model, parameters) of every instance line of a netlist."""
    found = {}
    for line in text.lower().splitlines():
        if not line.startswith("x"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        assert words[0] not in found, words[0]
        found[words[0]] = (" ".join(plain[:-1]), plain[-1], parameters)
    return found


def corner(tmp_path):
    path = tmp_path / "corner.inc"
    path.write_text(headroom.header("tt", "typ", "typ", 3.3, 27))
    return path


def write(tmp_path, source=SIZING):
    out = tmp_path / "out"
    xschem.write(source, out / "alpf.sch", out / "alpf.spice", out / "sizing.inc")
    return (out / "alpf.spice").read_text()


def test_first_cut_device_by_device(tmp_path):
    data = tomllib.loads(SIZING.read_text())
    found = instances(write(tmp_path))
    assert sorted(found) == sorted(FIRST_CUT)
    for name, (nets, group, kind) in FIRST_CUT.items():
        size = data[group][kind]
        wanted = {"w": f"{size['w_um']:g}u", "l": f"{size['l_um']:g}u", "m": str(size.get("units", 1))}
        if group == "mos":
            wanted["ng"] = str(size["fingers"])
        assert found[name][:2] == (nets, MODELS[group]), name
        assert {key: found[name][2][key] for key in wanted} == wanted, name
    assert (tmp_path / "out" / "sizing.inc").read_text().splitlines()[-1] == (f".param vin_dc={data['bias']['vin_dc_v']:g} "
                                                                                f"ibias_dc={data['bias']['ibias_ua']:g}u")


def test_committed_schematic_is_written_from_the_committed_sizing(tmp_path):
    write(tmp_path, COMMITTED)
    assert (tmp_path / "out" / "alpf.sch").read_text() == (ROOT / "blocks" / "alpf" / "alpf.sch").read_text()
    assert (tmp_path / "out" / "sizing.inc").read_text() == (ROOT / "blocks" / "alpf" / "benches" / "sizing.inc").read_text()


def edited(tmp_path, old, new):
    text = SIZING.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("tail_ua = 8.0\n", "", "bias.tail_ua: missing"),
    ("[mos.pair]\nw_um = 200.0\n", "[mos.pair]\nwidth = 200.0\nw_um = 200.0\n", "mos.pair.width: unknown key"),
    ("[rppd.load]\nw_um = 1.0\nl_um = 400.0\n", "[rppd.load]\nw_um = 1.0\nl_um = \"4o0\"\n", "rppd.load.l_um: '4o0' is not a number"),
    ("l_um = 1.5\n", "l_um = -1.5\n", "mos.follower.l_um: -1.5 must be above zero"),
    ("l_um = 1.5\n", "l_um = 0.35\n", "mos.follower.l_um: 0.35 um is below the kit's 0.4 um"),
    ("fingers = 20\n", "fingers = 2000\n", "mos.follower.w_um: 400.0 um in 2000 fingers is below the kit's finger width"),
    ("[rppd.degeneration]\nw_um = 1.0\n", "[rppd.degeneration]\nw_um = 0.4\n", "rppd.degeneration.w_um: 0.4 um is below the kit's 0.5 um"),
    ("[cmim.pole]\nw_um = 70.0\n", "[cmim.pole]\nw_um = 1.0\n", "cmim.pole.w_um: 1.0 um is below the kit's 1.14 um"),
    ("fingers = 20\n", "fingers = 20.5\n", "mos.follower.fingers: 20.5 is not a whole number"),
    ("tail_ua = 8.0\n", "tail_ua = 9.0\n", "mos.tail_source.units: a ratio of 8 to mos.reference carries 8 uA, not bias.tail_ua = 9 uA"),
    ("stage = \"alpf\"\n", "stage = \"nokit\"\n", "stage: 'nokit' is not alpf"),
    ("[mos.pair]\nw_um = 200.0\nl_um = 2.0\nfingers = 10\n", "[mos.pair]\nw_um = 200.0\nl_um = 2.0\nfingers = 11\n",
     "mos.pair.fingers: 11 fingers cannot be split into two equal common-centroid halves"),
    ("[bias]\n", "[bias\n", "not a TOML file"),
])
def test_wrong_sizing_fails_and_writes_nothing(tmp_path, old, new, message):
    with pytest.raises(sizing.SizingError) as error:
        write(tmp_path, edited(tmp_path, old, new))
    assert message in str(error.value)
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        write(tmp_path, tmp_path / "none.toml")


MIRROR_SOURCE = "[rppd.mirror_source]\nw_um = 0.5\nl_um = 577.0\n\n"


def test_mirror_source_resistor_in_every_gate_line_device(tmp_path):
    path = edited(tmp_path, "[cmim.pole]", MIRROR_SOURCE + "[cmim.pole]")
    found = instances(write(tmp_path, path))
    units = {"xmr": 1, "xm3": 4, "xm4": 4, "xm7": 8}
    for device, count in units.items():
        node = f"{device[1:]}_s"
        nets = found[device][0].split()
        assert nets[2] == node and nets[3] == "vdd", device
        resistor = found[f"xrs{device[2:]}"]
        assert resistor[:2] == (f"vdd {node} vss", "rppd")
        assert resistor[2]["m"] == "1" and resistor[2]["w"] == "0.5u"
        resistance = sizing.rppd_typical(0.5, float(resistor[2]["l"].rstrip("u")))
        assert resistance * count == pytest.approx(sizing.rppd_typical(0.5, 577.0), rel=1e-4), device
    assert len(found) == len(FIRST_CUT) + 4


# a mirror of wider units carries its current in fewer of them, and its resistor follows the current
def test_mirror_source_resistor_follows_the_branch_current(tmp_path):
    narrow = sizing.mirror_resistors(sizing.load(edited(tmp_path, "[cmim.pole]", MIRROR_SOURCE + "[cmim.pole]")))
    wide = edited(tmp_path, "[cmim.pole]", MIRROR_SOURCE + "[cmim.pole]")
    text = wide.read_text().replace("[mos.follower_source]\nw_um = 4.0\nl_um = 10.0\nfingers = 1\nunits = 4",
                                    "[mos.follower_source]\nw_um = 8.0\nl_um = 10.0\nfingers = 2\nunits = 2")
    assert text != wide.read_text()
    wide.write_text(text)
    assert sizing.mirror_resistors(sizing.load(wide)) == narrow


# every device of the gate line drops the same voltage, so the branch currents keep their ratios
def test_mirror_source_drops_are_equal(tmp_path):
    path = edited(tmp_path, "[cmim.pole]", MIRROR_SOURCE + "[cmim.pole]")
    write(tmp_path, path)
    deck = bench_copy(tmp_path / "run", "op", tmp_path / "out" / "alpf.spice")
    shutil.copy(tmp_path / "out" / "sizing.inc", deck.parent)
    text = deck.read_text().replace("print idd_ua ibias_v\n", "print idd_ua ibias_v\n"
                                    "let drop_r = v(vdd) - v(xdut.mr_s)\nlet drop_3 = v(vdd) - v(xdut.m3_s)\n"
                                    "let drop_7 = v(vdd) - v(xdut.m7_s)\nprint drop_r drop_3 drop_7\n")
    deck.write_text(text)
    values = ngspice.run(deck, ["idd_ua", "drop_r", "drop_3", "drop_7"])
    assert values["drop_r"] > 0.1
    assert values["drop_3"] == pytest.approx(values["drop_r"], rel=0.01)
    assert values["drop_7"] == pytest.approx(values["drop_r"], rel=0.01)
    assert values["idd_ua"] == pytest.approx(17.0, rel=0.01)


def fake_xschem(folder, body):
    folder.mkdir()
    script = folder / "xschem"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return folder


def make_netlist(tmp_path, path):
    """make's netlist rule in a copy of the Makefile, as if the sizing had changed, with PATH as given."""
    copy = tmp_path / "project"
    (copy / "blocks" / "alpf").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copy(COMMITTED, copy / "blocks" / "alpf")
    os.symlink(ROOT / "binsize", copy / "binsize")
    venv = pathlib.Path(ROOT / ".venv")
    # -o keeps make off the environment's own rule, which would install the project again
    return subprocess.run(["make", "-C", str(copy), f"VENV={venv}", "-o", f"{venv}/.installed", "build/netlist/alpf.spice"],
                          capture_output=True, text=True, env=dict(os.environ, PATH=path, HOME=str(tmp_path)))


def tools_without_xschem(tmp_path):
    folder = tmp_path / "tools"
    folder.mkdir()
    for tool in ("make", "mkdir", "sh", "python3", "test", "touch"):
        found = shutil.which(tool)
        if found:
            os.symlink(found, folder / tool)
    return folder


def test_make_fails_without_xschem(tmp_path):
    done = make_netlist(tmp_path, str(tools_without_xschem(tmp_path)))
    assert done.returncode != 0
    assert "xschem is not on PATH" in done.stderr
    assert not (tmp_path / "project" / "build" / "netlist" / "alpf.spice").exists()


def test_make_fails_with_failing_xschem(tmp_path):
    fake = fake_xschem(tmp_path / "fake", "echo 'cannot open the schematic' >&2\nexit 3\n")
    done = make_netlist(tmp_path, f"{fake}:{tools_without_xschem(tmp_path)}")
    assert done.returncode != 0
    assert "cannot open the schematic" in done.stderr
    assert not (tmp_path / "project" / "build" / "netlist" / "alpf.spice").exists()


# design review case 12: the two-diode bias of the first plan leaves the tail cascode no drop
def test_two_diode_bias_patch_starves_the_tail_cascode(tmp_path):
    copy = tmp_path / "copy"
    for path in ("binsize", "blocks/alpf/benches", "tests/cases/first_cut.toml"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if (ROOT / path).is_dir() else shutil.copy)(ROOT / path, copy / path)
    patch = ROOT / "tests" / "cases" / "two_diode_bias.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-c", "import sys; from binsize import xschem; xschem.main(sys.argv[1:])", "alpf",
                    str(copy / "tests" / "cases" / "first_cut.toml"), "--sch", str(out / "alpf.sch"),
                    "--include", str(out / "sizing.inc"), "--netlist", str(out / "alpf.spice")],
                   cwd=copy, check=True, capture_output=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert "XMRC ibias ibias pg vdd" in (out / "alpf.spice").read_text()
    done = subprocess.run([sys.executable, "-m", "binsize.headroom", "--netlist", str(out / "alpf.spice"),
                           "--header", str(corner(tmp_path)), "--dir", str(tmp_path / "run"),
                           "--sizing", str(copy / "tests" / "cases" / "first_cut.toml")],
                          cwd=copy, check=True, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert ngspice.parse(done.stdout)["vsd_tail_cascode_v"] < 0.05


def test_subckt_pins_in_the_order_of_the_symbol(tmp_path):
    text = write(tmp_path)
    subckt = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    pins = {}
    for line in (ROOT / "blocks" / "alpf" / "alpf.sym").read_text().splitlines():
        if line.startswith("B 5 "):
            fields = dict(word.split("=") for word in line[line.index("{") + 1:line.rindex("}")].split())
            pins[int(fields["sim_pinnumber"])] = fields["name"]
    assert subckt == [pins[number] for number in sorted(pins)] == "inp inn outp outn ibias vdd vss".split()


# the tail drop is the device's own VDS, with or without a resistor between vdd and its source
@pytest.mark.parametrize("mirror, source_node", [(False, "vdd"), (True, "xdut.m7_s")])
def test_tail_drop_is_the_device_drop(tmp_path, mirror, source_node):
    path = edited(tmp_path, "[cmim.pole]", MIRROR_SOURCE + "[cmim.pole]") if mirror else SIZING
    write(tmp_path, path)
    netlist, stage = tmp_path / "out" / "alpf.spice", sizing.load(path)
    fingers = headroom.classify(headroom.instances(netlist.read_text()), headroom.devices(stage))
    deck, measured = headroom.deck(tmp_path / "run", netlist, corner(tmp_path), stage, fingers)
    deck.write_text(deck.read_text().replace(".endc", f"let node_drop = v({source_node}) - v(xdut.n7)\n"
                                             "let supply_drop = v(vdd) - v(xdut.n7)\nprint node_drop supply_drop\n.endc"))
    values = ngspice.run(deck, ["node_drop", "supply_drop"])
    found = headroom.figures(headroom.reading(values, measured, deck.name), fingers)
    assert found["vsd_tail_source_v"] == pytest.approx(values["node_drop"], abs=1e-6)
    assert (values["supply_drop"] - values["node_drop"] > 0.1) is mirror
