import pathlib
import subprocess
import sys

import pytest

from binsize import cli


def exit_code(argv):
    with pytest.raises(SystemExit) as stopped:
        cli.main(argv)
    return stopped.value.code


def test_unknown_command(capsys):
    assert exit_code(["charactrise"]) == 2
    said = capsys.readouterr()
    assert "unknown command 'charactrise'" in said.err
    assert "characterise" in said.err and "schematic" in said.err
    assert said.out == ""


def test_no_command(capsys):
    assert exit_code([]) == 2
    said = capsys.readouterr()
    assert said.err.startswith("usage: binsize COMMAND")
    assert said.out == ""


@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help(flag, capsys):
    assert exit_code([flag]) == 0
    said = capsys.readouterr().out
    assert said.startswith("usage: binsize COMMAND")
    for name in ("characterise", "schematic"):
        assert f"\n  {name} " in said


@pytest.mark.parametrize("name", ["characterise", "schematic"])
def test_command_help(name, capsys):
    assert exit_code([name, "--help"]) == 0
    assert capsys.readouterr().out.startswith(f"usage: binsize {name}")


def test_installed_command():
    command = pathlib.Path(sys.executable).parent / "binsize"
    done = subprocess.run([str(command), "--help"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "characterise" in done.stdout and "schematic" in done.stdout
