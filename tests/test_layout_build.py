import pytest

from binsize.layout import build


def test_no_folder_fails():
    with pytest.raises(SystemExit, match="usage"):
        build.main([])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="no primitive test cell or stage named prim_nothing"):
        build.main([str(tmp_path), "prim_nothing"])
    assert not list(tmp_path.iterdir())


def test_writes_every_cell(tmp_path):
    build.main([str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "prim_cmim.gds", "prim_hvnmos.gds", "prim_hvpmos.gds", "prim_rppd.gds"]
