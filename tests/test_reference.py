import tomllib

import pytest

from binsize import lookup, sizing
from binsize.stages import alpf
from tests.cases.lookup_reference import figure
from tests.test_benches import CASES, ROOT

# the lookup and the stage model of commit 8423815, which solved VGS node by node with brentq
REFERENCE = tomllib.loads((CASES / "lookup_reference.toml").read_text())
RELATIVE = 1e-4


def point_name(row):
    l, vsb, vds, gm_id = row["at"]
    return f"{row['device']}_{row['corner']}_L{l:.4g}_VSB{vsb:.3g}_VDS{vds:.3g}_gmid{gm_id:.6g}"


@pytest.mark.parametrize("row", REFERENCE["points"], ids=point_name)
def test_lookup_against_the_reference(row):
    table = lookup.load(row["device"], row["corner"])
    l, vsb, vds, gm_id = row["at"]
    assert table.gm_id_range(l, vsb, vds) == pytest.approx(row["range"], rel=RELATIVE, abs=0)
    found = table.by_gm_id(gm_id, l, vds, vsb)
    for name, expected in zip(REFERENCE["point"], row["values"]):
        assert found[name] == pytest.approx(expected, rel=RELATIVE, abs=0), name


def loaded(path):
    """A sizing of the reference; an odd pair of a sizing written before the even count was a rule is
    rounded up, which the model does not see, because it reads the pair's total width only."""
    data = tomllib.loads(path.read_text())
    data["mos"]["pair"]["fingers"] += data["mos"]["pair"]["fingers"] % 2
    return sizing.check(data)


@pytest.mark.parametrize("row", REFERENCE["stages"], ids=lambda row: f"{row['sizing']}_{row['corner']}")
def test_stage_model_against_the_reference(row):
    stage = loaded(ROOT / row["sizing"])
    if "error" in row:
        with pytest.raises({"RangeError": lookup.RangeError, "ModelError": alpf.ModelError}[row["error"]]):
            alpf.evaluate(stage, row["corner"])
        return
    found = alpf.evaluate(stage, row["corner"])
    for name, expected in zip(REFERENCE["stage"], row["values"]):
        assert figure(found, name) == pytest.approx(expected, rel=RELATIVE, abs=0), name
