import shutil

import pytest

from binsize import headroom, ngspice, sizing
from tests.test_benches import CASES, bench_copy

FIRST_CUT = CASES / "first_cut.toml"
MIRROR_SOURCES = CASES / "sizing_mirror_sources.toml"
DEVICE_FIGURES = ["m3_v", "m3c_v", "m4_v", "m4c_v", "m5_v", "m6_v", "m7_v", "m8_v", "m7_vsd", "m8_vsd"]


def table(path):
    return headroom.devices(sizing.load(path))


def extracted(devices, left_out=()):
    """A made-up extracted stage: two fingers a device, the second written source first, and dummies."""
    lines = ["* alpf, extracted", ".subckt alpf inp inn outp outn ibias vdd vss"]
    fingers = {}
    for name, (drain, gate, source, bulk) in devices.items():
        if name in left_out:
            continue
        for nets in ((drain, gate, source, bulk), (source, gate, drain, bulk)):
            instance = f"X{len(lines)}"
            pieces = [f"{net}__a_n{len(lines)}t{place}" if (place + len(lines)) % 2 else net
                      for place, net in enumerate(nets)]
            lines.append(f"{instance} {' '.join(pieces)} sg13_hv_pmos ad=1p pd=4u\n+ as=1p ps=4u w=1.76u l=9.86u")
            fingers.setdefault(name, []).append(instance.lower())
    lines += ["X90 vdd__label5xt19 vdd vdd__label5xt18 vdd__label5xt0 sg13_hv_pmos w=1.76u l=9.86u",
              "X91 sp__w_n1t1 sp sp__w_n1t2 sp__w_n1t3 sg13_hv_pmos w=9.98u l=2.87u",
              "X92 vdd m7_s__a_n2t1 vss rppd l=44.38u w=0.5u", ".ends"]
    return "\n".join(lines) + "\n", fingers


@pytest.mark.parametrize("path, mirror", [(FIRST_CUT, False), (MIRROR_SOURCES, True)])
def test_fingers_found_by_their_base_nets(path, mirror):
    devices = table(path)
    assert (devices["M7"][2] == "m7_s") is mirror
    text, fingers = extracted(devices)
    assert headroom.classify(headroom.instances(text), devices) == fingers


def test_sources_of_the_other_sizing_refused():
    with pytest.raises(headroom.HeadroomError, match="x2: net mr_s is not a net of the stage"):
        headroom.classify(headroom.instances(extracted(table(MIRROR_SOURCES))[0]), table(FIRST_CUT))
    with pytest.raises(headroom.HeadroomError, match="x2: nets nr pg vdd vdd are no device of the stage"):
        headroom.classify(headroom.instances(extracted(table(FIRST_CUT))[0]), table(MIRROR_SOURCES))


def test_missing_device_fails():
    devices = table(FIRST_CUT)
    with pytest.raises(headroom.HeadroomError, match="no instance of M8$"):
        headroom.classify(headroom.instances(extracted(devices, left_out=("M8",))[0]), devices)


def test_unknown_net_fails():
    devices = table(FIRST_CUT)
    text = extracted(devices)[0].replace(" tail__", " tail2__")
    with pytest.raises(headroom.HeadroomError, match="net tail2 is not a net of the stage"):
        headroom.classify(headroom.instances(text), devices)


# the first finger of each device has the least headroom and the second the least VSD, and the
# devices are a hundredth apart, so each figure comes from one finger of one device
@pytest.mark.parametrize("order", [1, -1])
def test_least_finger_in_both_orders(order):
    fingers, found = {}, {}
    for rank, device in enumerate(headroom.MEASURED):
        fingers[device] = [f"{device}_a", f"{device}_b"][::order]
        found[f"{device}_a"] = (0.6 + rank / 100, 0.4)
        found[f"{device}_b"] = (0.5 + rank / 100, 0.1)
    assert headroom.figures(found, fingers) == pytest.approx({
        "vsd_tail_source_v": 0.5, "vsd_tail_cascode_v": 0.51, "pair_headroom_v": 0.22, "tail_headroom_v": 0.2,
        "follower_source_headroom_v": 0.24})


def test_finger_without_figures_fails():
    with pytest.raises(headroom.HeadroomError, match="no VDS and VDSAT of x5 \\(M8\\)"):
        headroom.reading({"vds_0": 0.5, "vdss_0": 0.1, "vds_1": 0.5}, [("x4", "M7"), ("x5", "M8")], "headroom.sp")


def corner(folder, process="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "corner.inc"
    path.write_text(headroom.header(process, "typ", "typ", 3.3, 27))
    return path


def unbalance(sensor, difference):
    sensor.write_text(sensor.read_text().replace("rbp inp cm 1T", f"rbp inp cmp 1T\nvdp cmp cm dc {difference}"))


def device_figures(stage_netlist, folder, difference=None):
    """Each device's own probes, as the op bench had them, in a deck of their own."""
    deck = bench_copy(folder, "op", stage_netlist).with_name("headroom_devices.sp")
    shutil.copy(CASES / "headroom_devices.sp", deck)
    shutil.copy(stage_netlist.parent / "sizing.inc", deck.parent)
    if difference:
        unbalance(deck.parent / "sensor.inc", difference)
    return ngspice.run(deck, DEVICE_FIGURES)


def command(arguments, capsys):
    headroom.main(arguments)
    return ngspice.parse(capsys.readouterr().out)


def test_first_cut_against_device_probes(tmp_path, stage_netlist, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(stage_netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(corner(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    found = command(["--sizing", str(FIRST_CUT)], capsys)
    device = device_figures(stage_netlist, tmp_path / "devices")
    assert found["vsd_tail_source_v"] == pytest.approx(device["m7_vsd"], abs=1e-6)
    assert found["vsd_tail_cascode_v"] == pytest.approx(device["m8_vsd"], abs=1e-6)
    assert found["pair_headroom_v"] == pytest.approx(min(device["m5_v"], device["m6_v"]), abs=1e-6)
    assert found["tail_headroom_v"] == pytest.approx(min(device["m7_v"], device["m8_v"]), abs=1e-6)
    sources = [device[name] for name in ("m3_v", "m3c_v", "m4_v", "m4c_v")]
    assert found["follower_source_headroom_v"] == pytest.approx(min(sources), abs=1e-6)


# a dc difference at the pins unbalances the pair and the follower current sources, so the least
# device moves from one side to the other
def test_least_device_in_both_orders(tmp_path, stage_netlist):
    devices = table(FIRST_CUT)
    fingers = headroom.classify(headroom.instances(stage_netlist.read_text()), devices)
    sides = []
    for difference in ("20m", "-20m"):
        folder = tmp_path / difference
        path, measured = headroom.deck(folder / "run", stage_netlist, corner(folder), sizing.load(FIRST_CUT), fingers)
        unbalance(path.parent / "sensor.inc", difference)
        found = headroom.run(path, measured, fingers)
        device = device_figures(stage_netlist, folder / "devices", difference)
        assert abs(device["m5_v"] - device["m6_v"]) > 0.05
        assert found["pair_headroom_v"] == pytest.approx(min(device["m5_v"], device["m6_v"]), abs=1e-6)
        sources = [device[name] for name in ("m3_v", "m3c_v", "m4_v", "m4c_v")]
        assert found["follower_source_headroom_v"] == pytest.approx(min(sources), abs=1e-6)
        sides.append((device["m5_v"] < device["m6_v"], sources.index(min(sources))))
    assert sides[0][0] != sides[1][0]
    assert sides[0][1] != sides[1][1]


def failure(arguments):
    with pytest.raises(SystemExit) as caught:
        headroom.main(arguments)
    assert isinstance(caught.value.code, str) and "\n" not in caught.value.code
    return caught.value.code


def test_command_fails_in_one_line(tmp_path, stage_netlist, monkeypatch):
    for name in ("NETLIST", "HEADER", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    header = corner(tmp_path)
    assert failure(["--header", str(header), "--dir", str(tmp_path)]).startswith("binsize.headroom: no netlist")
    arguments = ["--header", str(header), "--dir", str(tmp_path / "run"), "--sizing", str(FIRST_CUT), "--netlist"]
    partial = tmp_path / "partial.spice"
    partial.write_text(extracted(table(FIRST_CUT), left_out=("M5",))[0])
    assert failure(arguments + [str(partial)]) == "binsize.headroom: the netlist has no instance of M5"
    other = tmp_path / "other.spice"
    other.write_text(stage_netlist.read_text().replace(".subckt alpf ", ".subckt stage "))
    assert failure(arguments + [str(other)]) == "binsize.headroom: no .subckt alpf in the netlist"

    # a corner of no kit fails in ngspice
    arguments[1] = str(corner(tmp_path / "nokit", "nokit"))
    assert failure(arguments + [str(stage_netlist)]).startswith("binsize.headroom: headroom.sp: ")
