import dataclasses

import pytest

from binsize import thd, verify, xschem
from binsize.stages import alpf
from tests.test_benches import CASES, ROOT

FIRST_CUT = str(ROOT / "tests" / "cases" / "first_cut.toml")


def test_first_cut_and_off_optimum_sizings_within_ten_percent(tmp_path, capsys):
    verify.main(["alpf", "--runs", str(tmp_path / "runs"), "--report", str(tmp_path / "prediction.md")])
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 24 * len(verify.DEFAULT_SIZINGS)
    assert not [line for line in printed if line.startswith("FAIL")]
    report = (tmp_path / "prediction.md").read_text()
    assert report.count("| integrated noise (uVrms) | ss_hot_rc_low |") == len(verify.DEFAULT_SIZINGS)


def test_model_off_by_a_fifth_fails(tmp_path, monkeypatch):
    evaluate = alpf.evaluate

    def inflated(stage, corner, **options):
        prediction = evaluate(stage, corner, **options)
        return dataclasses.replace(prediction, gain=prediction.gain * 1.2)

    monkeypatch.setattr(alpf, "evaluate", inflated)
    with pytest.raises(SystemExit, match=r"1 figures differ by more than 10%: .*gain at 1 kHz \(V/V\) at tt"):
        verify.main(["alpf", FIRST_CUT, "--runs", str(tmp_path / "runs")])


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text((ROOT / "tests" / "cases" / "first_cut.toml").read_text().replace("tail_ua = 8.0", "tail_ua = eight"))
    with pytest.raises(SystemExit, match="binsize verify: .*not a TOML file"):
        verify.main(["alpf", str(path), "--runs", str(tmp_path / "runs")])


def test_bench_moved_to_a_corner():
    text = (verify.BENCHES / "op.sp").read_text()
    moved = verify.at_corner(text, alpf.corners()["ss_hot_rc_low"])
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs",
                 ".param vdd=3\n.temp 85"):
        assert line in moved
    with pytest.raises(verify.VerifyError, match="cornerRES"):
        verify.at_corner(text.replace(".lib cornerRES.lib res_typ\n", ""), alpf.corners()["tt"])


def test_missing_device_density_fails(tmp_path):
    deck = tmp_path / "noise_split.sp"
    deck.write_text("")
    (tmp_path / "noise_split.out").write_text("inoise_spectrum = 1e-8\nonoise_spectrum = 3e-8\n"
                                              "onoise_n.xdut.xm1.nsg13_hv_pmos = 3e-9\n")
    with pytest.raises(verify.VerifyError, match="no density of .*xm2"):
        verify.contributions(deck)


# the first Newton step from 0 V on the outputs met a singular matrix on these sizings, which the
# ngspice runner fails; the nodeset of stage.inc starts the outputs near their level
@pytest.mark.parametrize("case, bench, corner", [
    ("sizing_singular_ac.toml", "ac", "tt"), ("sizing_singular_thd.toml", "thd", "ss_hot_rc_low"),
])
def test_no_singular_matrix_at_the_operating_point(tmp_path, case, bench, corner):
    out = tmp_path / "out"
    out.mkdir()
    xschem.write(CASES / case, out / "alpf.sch", out / "alpf.spice", out / "sizing.inc")
    figures = ["gain_min_db"] if bench == "ac" else []
    deck, values = verify.run_bench(tmp_path, bench, out / "alpf.spice", out / "sizing.inc", alpf.corners()[corner],
                                    figures)
    if bench == "ac":
        assert 8.5 < values["gain_min_db"] < 11.5
    else:
        assert thd.thd(*thd.read(deck.parent / "thd.dat"))["thd_db"] < -60


# the sizing's bias current reaches the benches through the written include
def test_bias_current_of_the_sizing_reaches_the_benches(tmp_path):
    path = CASES / "sizing_bias_2ua.toml"
    stage = verify.sizing.load(path)
    out = tmp_path / "out"
    xschem.write(path, out / "alpf.sch", out / "alpf.spice", out / "sizing.inc")
    corner = alpf.corners()["tt"]
    _, values = verify.run_bench(tmp_path, "devices", out / "alpf.spice", out / "sizing.inc", corner,
                                 ["mr_id", "m3_id", "m7_id", "idd"])
    prediction = alpf.evaluate(stage, corner)
    assert values["mr_id"] == pytest.approx(2e-6, rel=0.02)
    assert values["m3_id"] == pytest.approx(8e-6, rel=0.02)
    assert values["m7_id"] == pytest.approx(16e-6, rel=0.02)
    assert values["idd"] == pytest.approx(prediction.idd_a, rel=0.02)
    assert prediction.idd_a == pytest.approx(34e-6)
