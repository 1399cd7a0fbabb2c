import math
import os
import shutil

import numpy as np
import pytest

from binsize import characterise, ngspice, tables
from tests import synthetic
from tests.test_benches import CASES, ROOT

DATA = ROOT / "data" / "gmid"

# one length of each device at tt is simulated again in CI and must give the committed values
SLICES = {"sg13_hv_pmos": 1.5, "sg13_hv_nmos": 1.0}


def print_col(vectors):
    """Text as ngspice's 'print col' writes it."""
    names = list(vectors)
    lines = ["Index   " + "   ".join(names), "-" * 40]
    for index in range(len(vectors[names[0]])):
        lines.append(f"{index}\t" + "\t".join(f"{vectors[name][index]:.9e}" for name in names) + "\t")
    return "\n".join(lines) + "\n"


def test_columns_read_print_col():
    text = print_col({"id": [1e-6, 2e-6], "gm": [1e-5, 3e-5]}) + print_col({"gds": [4e-8, 5e-8]})
    found = characterise.columns(text, ["id", "gm", "gds"], 2, "case")
    assert found["gm"].tolist() == [1e-5, 3e-5]
    assert found["gds"].tolist() == [4e-8, 5e-8]


@pytest.mark.parametrize("text, message", [
    ("Index   id\n0\t1e-6\t2e-6\n", "unparsed row"),
    ("Index   id\n0\tone\n", "unparsed value 'one' of id"),
    ("Index   id\n0\tnan\n1\t1e-6\n", "id holds a value that is not finite"),
    ("Index   id\n0\t1e-6\n", "id has 1 values, 2 expected"),
    ("Index   gm\n0\t1e-6\n1\t1e-6\n", "id has 0 values, 2 expected"),
])
def test_garbled_columns_fail(text, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.columns(text, ["id"], 2, "case")


def test_decks_bias_each_polarity():
    pmos = characterise.sweep_deck("sg13_hv_pmos", 1.5, "ss_hot")
    assert ".lib cornerMOShv.lib mos_ss\n.temp 85\n" in pmos
    assert "alter vgate dc = -1*vgs_axis[k]" in pmos and "alter vbulk dc = 1*vsb_axis[i]" in pmos
    nmos = characterise.float_deck("sg13_hv_nmos", 0.45, "ff_cold")
    assert ".lib cornerMOShv.lib mos_ff\n.temp -40\n" in nmos
    assert "alter vgate dc = 1*vgs_axis[k]" in nmos and "alter vbulk dc = -1*vsb_axis[i]" in nmos
    assert "xf df gf sf bf sg13_hv_nmos w=10u l=0.45u ng=2" in nmos


# a bump in the log domain just past and just inside the tolerance
@pytest.mark.parametrize("bump, kept", [(1.0101, [0, 1, 2]), (1.0099, [0, 2])])
def test_thinning_keeps_a_point_just_past_the_tolerance(bump, kept):
    values = np.array([1e-6, 1e-6 * bump, 1e-6]).reshape(1, 1, 1, 3)
    assert characterise.thin([0.0, 1.0, 2.0], values, True, np.ones_like(values, bool), 0.01) == kept


# the worse of two curves decides, in either order
@pytest.mark.parametrize("bumps, kept", [((1.02, 1.005), [0, 1, 2]), ((1.005, 1.02), [0, 1, 2]),
                                         ((1.005, 1.005), [0, 2])])
def test_thinning_judges_the_worst_curve(bumps, kept):
    values = np.array([[1.0, bump, 1.0] for bump in bumps]).reshape(1, 1, 2, 3) * 1e-6
    assert characterise.thin([0.0, 1.0, 2.0], values, True, np.ones_like(values, bool), 0.01) == kept


def test_thinning_ignores_points_that_do_not_conduct():
    values = np.array([1e-6, 5e-6, 1e-6]).reshape(1, 1, 1, 3)
    conducting = np.array([True, False, True]).reshape(1, 1, 1, 3)
    assert characterise.thin([0.0, 1.0, 2.0], values, True, conducting, 0.01) == [0, 2]


@pytest.mark.parametrize("exponent", [1.0, 1.152])
def test_noise_split_of_a_known_spectrum(exponent):
    thermal, flicker = 1e-25, 1e-18
    spectrum = [thermal + flicker / frequency ** exponent for frequency in (1, 1e3, 1e6)]
    found = tables.split_noise(*spectrum)
    assert found[0] == pytest.approx(thermal, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)
    assert found[2] == pytest.approx(exponent, abs=1e-6)
    # the 1 MHz value alone overstates the thermal density here
    assert spectrum[2] > 1.3 * thermal


# a rise of 63% over the thermal density at 1 MHz, as a 20 um hv PMOS shows above its fT; two
# spectra in one call, in both orders, each give their own densities
@pytest.mark.parametrize("exponent, rise", [(1.0, 0.0), (1.152, 0.0), (1.152, 0.63)])
@pytest.mark.parametrize("order", [1, -1])
def test_noise_fit_of_a_known_spectrum(exponent, rise, order):
    densities = [(4.76e-28, 2.5e-27), (1.75e-24, 1.6e-18)][::order]
    spectra = [[thermal + flicker / frequency ** exponent + rise * thermal * (frequency / 1e6) ** 2
                for frequency in tables.NOISE_FREQUENCIES] for thermal, flicker in densities]
    found = tables.fit_noise(np.array(spectra), exponent)
    for index, (thermal, flicker) in enumerate(densities):
        assert found[0][index] == pytest.approx(thermal, rel=1e-6)
        assert found[1][index] == pytest.approx(flicker, rel=1e-6)


def test_noise_fit_needs_every_decade():
    with pytest.raises(ValueError, match="6 noise values per point, 7 expected"):
        tables.fit_noise(np.ones(6), 1.0)


@pytest.mark.parametrize("value", [0.0, -1e-24, math.nan])
def test_noise_fit_refuses_a_value_that_is_no_density(value):
    spectrum = np.full(7, 1e-24)
    spectrum[3] = value
    with pytest.raises(ValueError, match="zero, negative or not finite"):
        tables.fit_noise(spectrum, 1.0)


# a 20 um hv PMOS in weak inversion, whose fT is far below 1 MHz
def test_long_device_noise_rises_above_ft(tmp_path):
    shutil.copy(CASES / "long_device_noise.sp", tmp_path / "deck.sp")
    found = ngspice.run(tmp_path / "deck.sp", ["ft", "sid", "sfl"] + [f"s{index}" for index in range(7)])
    spectrum = [found[f"s{index}"] for index in range(7)]
    thermal, flicker = tables.fit_noise(np.array(spectrum), 1.152)
    print(f"fT {found['ft']:.4g} Hz; 1 MHz value {spectrum[6]:.4g}, sid {found['sid']:.4g} "
          f"({spectrum[6] / found['sid']:.3f} times); fitted thermal {thermal:.4g}, flicker {flicker:.4g} "
          f"against sfl {found['sfl']:.4g} A2/Hz")
    assert spectrum[6] > 1.3 * found["sid"]
    assert thermal == pytest.approx(found["sid"], rel=0.02)
    assert flicker == pytest.approx(found["sfl"], rel=0.02)


@pytest.mark.parametrize("spectrum", [(1e-24, 1e-24, 1e-24), (1e-24, 2e-24, 1e-25), (math.nan, 1e-24, 1e-24)])
def test_noise_split_falls_back_where_no_exponent_fits(spectrum):
    assert tables.split_noise(*spectrum, fallback=1.1)[2] == 1.1
    assert math.isnan(tables.split_noise(*spectrum)[2])


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    def broken(stream, **arrays):
        stream.write(b"PK")
        raise OSError("disk full")
    monkeypatch.setattr(np, "savez_compressed", broken)
    with pytest.raises(OSError):
        characterise.write_table({"a": np.zeros(3, np.float32)}, tmp_path / "table.npz")
    assert list(tmp_path.iterdir()) == []


def test_a_failed_run_writes_no_table(tmp_path, monkeypatch):
    def run(device, length, corner, folder, kit):
        if length == 1.0:
            raise characterise.CharacterisationError(f"{device} l={length:g}u {corner}: deck.sp: no convergence")
        return synthetic.results([length])[length]
    monkeypatch.setattr(characterise, "run_length", run)
    with pytest.raises(characterise.CharacterisationError, match="l=1u tt: deck.sp: no convergence"):
        characterise.characterise(["sg13_hv_pmos"], ["tt"], tmp_path / "runs", tmp_path / "out", jobs=2,
                                  lengths=[0.5, 1.0, 2.0], progress=None)
    assert not (tmp_path / "out").exists()


def test_wrong_kit_fails_before_any_run(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="kit nokit has no ngspice set-up"):
        characterise.characterise(["sg13_hv_pmos"], ["tt"], tmp_path / "runs", tmp_path / "out", kit="nokit",
                                  progress=None)
    assert not (tmp_path / "runs").exists() and not (tmp_path / "out").exists()


def test_one_length_into_the_committed_folder_fails(capsys):
    with pytest.raises(SystemExit):
        characterise.main(["--length", "1.5", "--corner", "tt"])
    assert "--length writes tables of those lengths only" in capsys.readouterr().err


def test_failed_write_keeps_every_table(tmp_path, monkeypatch):
    (tmp_path / "first.npz").write_bytes(b"old")
    written = []

    def second_fails(stream, **arrays):
        written.append(arrays)
        if len(written) == 2:
            raise OSError("disk full")
        stream.write(b"new")
    monkeypatch.setattr(np, "savez_compressed", second_fails)
    with pytest.raises(OSError):
        characterise.write_tables({"first": {}, "second": {}}, tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["first.npz"]
    assert (tmp_path / "first.npz").read_bytes() == b"old"


@pytest.mark.parametrize("option, value", [("--device", "sg13_lv_nmos"), ("--corner", "sf_hot")])
def test_unknown_device_or_corner_fails(tmp_path, option, value, capsys):
    with pytest.raises(SystemExit):
        characterise.main([option, value, "--out", str(tmp_path)])
    assert "invalid choice" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_committed_tables_are_small_and_complete():
    paths = sorted(DATA.glob("*.npz"))
    assert [path.name for path in paths] == sorted(f"{device}_{corner}.npz" for device in characterise.DEVICES
                                                   for corner in characterise.CORNERS)
    assert sum(os.path.getsize(path) for path in paths) < 10e6
    for path in paths:
        with np.load(path) as table:
            assert str(table["command"]).startswith("binsize characterise")
            assert str(table["kit_version"]).startswith("ihp-sg13g2")
            assert str(table["ngspice_version"]).startswith("ngspice-")
            assert all(table[name].dtype == np.float32 for name in characterise.QUANTITIES)


@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slices")
    return {device: characterise.run_length(device, length, "tt", folder) for device, length in SLICES.items()}


@pytest.mark.parametrize("device", sorted(SLICES))
def test_committed_table_follows_from_the_kit(slices, device):
    fresh = slices[device]
    axis = np.array(characterise.VGS, dtype=np.float32)
    with np.load(DATA / f"{device}_tt.npz") as table:
        fresh = characterise.densities(fresh, float(table["flicker_exponent"])) | {"vn2_float": fresh["vn2_float"]}
        index = int(np.flatnonzero(np.isclose(table["l"], SLICES[device]))[0])
        for name in characterise.QUANTITIES:
            kept = np.searchsorted(axis, table[f"vgs_{name}"])
            assert np.array_equal(axis[kept], table[f"vgs_{name}"])
            committed = table[name][index].astype(np.float64)
            assert fresh[name][..., kept] == pytest.approx(committed, rel=0.005, abs=1e-30), name
        assert fresh["vn2_float"] == pytest.approx(table["vn2_float"][index].astype(np.float64), rel=0.005)


# where the 1 MHz value and the fitted thermal density share a VGS point with PSP's own thermal
# density, the 1 MHz value is far off at a tenth of them and the fit is not
@pytest.mark.parametrize("device", sorted(SLICES))
def test_one_megahertz_value_is_not_the_thermal_density(device):
    with np.load(DATA / f"{device}_tt.npz") as table:
        names = ("sid_1mhz", "thermal", "sid_op", "id")
        shared = table[f"vgs_{names[0]}"]
        for name in names[1:]:
            shared = np.intersect1d(shared, table[f"vgs_{name}"])
        values = {name: table[name][..., np.searchsorted(table[f"vgs_{name}"], shared)].astype(np.float64)
                  for name in names}
    conducting = values["id"] >= tables.MINIMUM_ID
    raw = (values["sid_1mhz"] / values["sid_op"])[conducting]
    fitted = (values["thermal"] / values["sid_op"])[conducting]
    print(f"{device} tt, {raw.size} points: 1 MHz value over sid median {np.median(raw):.3f}, 90th percentile "
          f"{np.percentile(raw, 90):.3f}; fitted thermal over sid median {np.median(fitted):.3f}, 90th percentile "
          f"{np.percentile(fitted, 90):.3f}, greatest {fitted.max():.3f}")
    assert np.percentile(raw, 90) > 1.2
    assert np.median(fitted) == pytest.approx(1.0, abs=0.05)
    assert np.percentile(fitted, 90) < 1.1
