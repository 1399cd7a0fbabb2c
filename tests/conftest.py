import pytest

from binsize import xschem
from tests.test_benches import ROOT


@pytest.fixture(scope="session")
def stage_netlist(tmp_path_factory):
    """xschem's netlist of the committed sizing, written as make writes it."""
    folder = tmp_path_factory.mktemp("stage")
    xschem.write(ROOT / "blocks" / "alpf" / "sizing.toml", folder / "alpf.sch", folder / "alpf.spice",
                 folder / "sizing.inc")
    return folder / "alpf.spice"
