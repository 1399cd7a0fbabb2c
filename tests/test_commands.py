import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from binsize import characterise, crossings, files, headroom, ngspice, size, sizing, verify, xschem
from tests.test_benches import CASES, ROOT

FIRST_CUT = CASES / "first_cut.toml"


def stopped(call):
    with pytest.raises(SystemExit) as caught:
        call()
    return caught.value.code


def never(*arguments, **options):
    raise AssertionError("ran although its options were refused")


# points that did not run

def test_crossings_fail_where_no_point_ran(tmp_path, monkeypatch, capsys):
    def broken(deck, figures=(), kit=ngspice.KIT):
        raise ngspice.SimulationError(f"{pathlib.Path(deck).name}: stubbed failure")

    monkeypatch.setattr(ngspice, "run", broken)
    report = tmp_path / "crossings.md"
    code = stopped(lambda: crossings.main(["alpf", str(FIRST_CUT), "-j", "2", "--runs", str(tmp_path / "runs"),
                                           "--report", str(report)]))
    assert isinstance(code, str) and code.startswith("binsize crossings: 94 of 94 points gave no figures: ")
    assert "tt_bcs_-40c_3.0v" in code and "fs_wcs_+85c_3.6v" in code and "tt_typ_+27c_3.3v_0.8ua" in code
    assert "\n" not in code
    assert "stubbed failure" in capsys.readouterr().out
    assert "failed: op.sp: stubbed failure" in report.read_text()


def test_crossings_with_every_point_run_exit_zero(monkeypatch, tmp_path):
    values = {"idd_ua": 19.5, "ibias_v": 1.9, "pair_headroom_v": 0.5, "tail_headroom_v": 0.2,
              "follower_source_headroom_v": 0.3, "gain_min_db": 9.0, "gain_max_db": 11.0, "vn_uvrms": 6.2}
    monkeypatch.setattr(ngspice, "run", lambda deck, figures=(), kit=ngspice.KIT: values)
    monkeypatch.setattr(headroom, "measure", lambda netlist, corner, folder, stage: values)
    crossings.main(["alpf", str(FIRST_CUT), "-j", "2", "--runs", str(tmp_path / "runs"),
                    "--report", str(tmp_path / "crossings.md")])
    assert "| noise | at most 6 |" in (tmp_path / "crossings.md").read_text()


# a missing ngspice

def without_ngspice(tmp_path):
    """The environment with PATH as it is but for ngspice, whose folders are copied as links without it."""
    assert shutil.which("xschem"), "xschem is needed on PATH"
    kept = []
    for index, folder in enumerate(os.environ["PATH"].split(os.pathsep)):
        folder = pathlib.Path(folder)
        if not (folder / "ngspice").exists():
            kept.append(str(folder))
            continue
        copy = tmp_path / f"bin{index}"
        copy.mkdir()
        for entry in folder.iterdir():
            if entry.name != "ngspice":
                (copy / entry.name).symlink_to(entry)
        kept.append(str(copy))
    environment = dict(os.environ, PATH=os.pathsep.join(kept))
    assert shutil.which("ngspice", path=environment["PATH"]) is None
    return environment


def test_runner_names_a_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="deck.sp: ngspice is not on PATH"):
        ngspice.execute(deck)
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.version()


@pytest.mark.parametrize("command, said", [
    (["verify", "alpf", str(FIRST_CUT)], "binsize verify: devices.sp: ngspice is not on PATH"),
    (["crossings", "alpf", str(FIRST_CUT), "-j", "2"], "binsize crossings: 94 of 94 points gave no figures: "),
])
def test_commands_without_ngspice(tmp_path, command, said):
    runs = ["--runs", str(tmp_path / "runs")] + (["--report", str(tmp_path / "out.md")] if command[0] == "crossings" else [])
    done = subprocess.run([sys.executable, "-m", "binsize.cli", *command, *runs], cwd=ROOT, capture_output=True,
                          text=True, env=without_ngspice(tmp_path), timeout=300)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert done.stderr.strip().splitlines()[-1].startswith(said)


# unreadable paths

def test_folder_as_sizing_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match=f"{tmp_path}: unreadable sizing file"):
        sizing.load(tmp_path)
    code = stopped(lambda: verify.main(["alpf", str(tmp_path), "--runs", str(tmp_path / "runs")]))
    assert code.startswith(f"binsize verify: {tmp_path}: unreadable sizing file")
    code = stopped(lambda: xschem.main(["alpf", str(tmp_path), "--sch", str(tmp_path / "a.sch"),
                                        "--netlist", str(tmp_path / "a.spice"), "--include", str(tmp_path / "a.inc")]))
    assert code.startswith(f"binsize schematic: {tmp_path}: unreadable sizing file")


def test_folder_as_calibration_fails(tmp_path, monkeypatch):
    with pytest.raises(size.SizingFailed, match=f"{tmp_path}: unreadable THD calibration"):
        size.read_calibration(tmp_path)
    monkeypatch.setattr(size.search, "search", never)
    code = stopped(lambda: size.main(["alpf", "--calibration", str(tmp_path), "--out", str(tmp_path / "sizing.toml")]))
    assert code == f"binsize size: --calibration {tmp_path}: is a folder, not a file"


# reports into a missing folder, refused before anything runs

def test_verify_report_in_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "compare", never)
    code = stopped(lambda: verify.main(["alpf", str(FIRST_CUT), "--report", str(tmp_path / "nodir" / "prediction.md")]))
    assert code == f"binsize verify: --report {tmp_path / 'nodir' / 'prediction.md'}: folder {tmp_path / 'nodir'} does not exist"


def test_crossings_report_in_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run", never)
    monkeypatch.setattr(xschem, "write", never)
    code = stopped(lambda: crossings.main(["alpf", "--runs", str(tmp_path / "runs"),
                                           "--report", str(tmp_path / "nodir" / "crossings.md")]))
    assert code == f"binsize crossings: --report {tmp_path / 'nodir' / 'crossings.md'}: folder {tmp_path / 'nodir'} does not exist"


def test_size_out_in_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(size.search, "search", never)
    code = stopped(lambda: size.main(["alpf", "--out", str(tmp_path / "nodir" / "sizing.toml")]))
    assert code == f"binsize size: --out {tmp_path / 'nodir' / 'sizing.toml'}: folder {tmp_path / 'nodir'} does not exist"


def test_writable_accepts_a_file_in_an_existing_folder(tmp_path):
    assert files.writable(tmp_path / "report.md") == tmp_path / "report.md"
    with pytest.raises(files.OutputError, match="is a folder"):
        files.writable(tmp_path)


# mirror finger widths

def mirrored(width):
    data = tomllib.loads(FIRST_CUT.read_text())
    data["bias"]["follower_ua"] = 3.0
    data["mos"]["reference"] = {"w_um": 1.1, "l_um": 10.0, "fingers": 1, "units": 1}
    data["mos"]["follower_source"] = {"w_um": width, "l_um": 10.0, "fingers": 3, "units": 1}
    data["mos"]["tail_source"] = {"w_um": 1.1, "l_um": 10.0, "fingers": 1, "units": 8}
    data["mos"]["follower_cascode"]["units"] = 3
    return data


def test_finger_width_equal_in_floating_point_is_taken():
    assert 3.3 / 3 != 1.1
    stage = sizing.check(mirrored(3.3))
    assert stage["mos"]["follower_source"]["w_um"] == 3.3


def test_finger_width_just_outside_the_tolerance_is_refused():
    assert abs(3.30001 / 3 / 1.1 - 1) > sizing.SIZE_TOLERANCE
    with pytest.raises(sizing.SizingError, match=r"mos.follower_source.w_um: finger width 1.10000333 um differs from that of mos.reference \(1.1 um\)"):
        sizing.check(mirrored(3.30001))


# job counts

@pytest.mark.parametrize("main", [crossings.main, characterise.main])
@pytest.mark.parametrize("jobs", ["0", "-3", "two"])
def test_job_count_below_one_is_a_usage_error(main, jobs, capsys, monkeypatch):
    monkeypatch.setattr(xschem, "write", never)
    monkeypatch.setattr(characterise, "characterise", never)
    assert stopped(lambda: main(["alpf", "-j", jobs] if main is crossings.main else ["-j", jobs])) == 2
    said = capsys.readouterr().err
    assert said.startswith("usage: binsize ") and "-j/--jobs" in said
