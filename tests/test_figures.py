import pytest

from binsize import figures, lookup

PNG = b"\x89PNG\r\n\x1a\n"


def test_plots_from_committed_tables(tmp_path):
    figures.main(["--tables", str(lookup.DATA), "--out", str(tmp_path)])

    expected = {f"{device}_{name}.png" for device in figures.DEVICES for name in figures.PLOTS}
    assert {path.name for path in tmp_path.iterdir()} == expected
    for name in expected:
        content = (tmp_path / name).read_bytes()
        assert content.startswith(PNG)
        assert b"python -m binsize.figures" in content
        assert len(content) < 120_000


@pytest.mark.parametrize("tables, message", [("absent", "no such folder of tables"),
                                             ("empty", "no such table")])
def test_missing_tables_fail_without_output(tmp_path, tables, message):
    if tables == "empty":
        (tmp_path / tables).mkdir()
    output = tmp_path / "figures"

    with pytest.raises(SystemExit) as failure:
        figures.main(["--tables", str(tmp_path / tables), "--out", str(output)])

    assert message in str(failure.value.code)
    assert not output.exists()
