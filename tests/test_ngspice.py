import shutil

import pytest

from binsize import ngspice
from tests.test_benches import CASES


def test_run_folder_has_one_thread_and_iteration_limits(tmp_path):
    ngspice.prepare(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert "option itl1=100 itl2=50 itl4=10" in lines
    assert any(line.startswith("osdi") for line in lines)


def test_unparsed_figure_fails(tmp_path):
    shutil.copy(CASES / "echo_figures.sp", tmp_path / "deck.sp")
    with pytest.raises(ngspice.SimulationError, match="deck.sp: unparsed line: noise_uvrms = nan"):
        ngspice.run(tmp_path / "deck.sp", ["gain_db"])


def test_parse_keeps_the_last_value():
    assert ngspice.parse("a = 1\nb = 2e-3 V\na = -4\n") == {"a": -4.0, "b": 2e-3}


@pytest.mark.parametrize("line", ["x = inf", "x = 1.0.3", "x = volts"])
def test_parse_refuses_values_that_are_not_numbers(line):
    with pytest.raises(ngspice.SimulationError, match="unparsed line"):
        ngspice.parse(line)


def test_missing_kit_names_the_deck(tmp_path):
    shutil.copy(CASES / "echo_figures.sp", tmp_path / "deck.sp")
    with pytest.raises(ngspice.SimulationError, match="deck.sp: kit nokit has no ngspice set-up"):
        ngspice.execute(tmp_path / "deck.sp", kit="nokit")


def test_version_is_read():
    assert ngspice.version().startswith("ngspice-")
