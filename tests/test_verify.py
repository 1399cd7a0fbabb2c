import dataclasses

import pytest

from binsize import verify
from binsize.stages import alpf
from tests.test_benches import ROOT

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
