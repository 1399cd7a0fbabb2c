"""Cases that miss their bar stay in and run; each is listed in signoff/pending with both figures."""

import pytest

from tests.test_benches import ROOT


def listed():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0] for row in rows if row.strip() and not row.startswith("#")}


def case(name, *values):
    """A parameter set that is expected to fail, strictly, while binsize:miss:NAME is listed."""
    key = f"binsize:miss:{name}"
    marks = [pytest.mark.xfail(strict=True, reason=f"listed miss {key}")] if key in listed() else []
    return pytest.param(*values, id=name, marks=marks)
