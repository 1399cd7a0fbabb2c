import pytest

from binsize import xschem
from tests.test_benches import ROOT


@pytest.fixture(scope="session")
def stage_netlist(tmp_path_factory):
    """xschem's netlist of the first cut."""
    folder = tmp_path_factory.mktemp("stage")
    xschem.write(ROOT / "tests" / "cases" / "first_cut.toml", folder / "alpf.sch", folder / "alpf.spice",
                 folder / "sizing.inc")
    return folder / "alpf.spice"
