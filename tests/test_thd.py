import math
import os
import subprocess

import numpy as np
import pytest

from binsize import ngspice, thd

AMPLITUDE = 0.3
OFFSET = 0.05
STEP = 0.5e-6
WINDOW = ["--frequency", "1e3", "--start", "1e-3", "--stop", "3e-3", "--points", "4096"]
DECK = """\
wrdata of an ideal sine
v1 a 0 sin(0 1 1k)
r1 a 0 1k
v2 b 0 0
r2 b 0 1k
.tran 0.5u 3m
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vout = v(a) - v(b)
wrdata thd.dat vout
.endc
.end
"""


def waveform(path, harmonics=None):
    """A 1 kHz sine with harmonics given in dB below it, on a jittered grid, written as wrdata does."""
    random = np.random.default_rng(7)
    times = np.arange(6001) * STEP
    times[1:-1] += random.uniform(-0.3, 0.3, len(times) - 2) * STEP
    values = OFFSET + AMPLITUDE * np.sin(2 * math.pi * 1e3 * times)
    for order, level in (harmonics or {}).items():
        values += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * math.pi * order * 1e3 * times + order)

    lines = [" time            vout           "]
    lines += [f" {time:.8e} {value: .8e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, *argv):
    thd.main([str(word) for word in argv])
    return ngspice.parse(capsys.readouterr().out)


def failure(capsys, *argv):
    with pytest.raises(SystemExit) as exit:
        thd.main([str(word) for word in argv])
    assert exit.value.code not in (0, None)
    assert "thd_db" not in capsys.readouterr().out
    return str(exit.value.code)


def shares(total):
    """H2, H3 and H5 levels in dB whose root sum of squares is exactly total."""
    return {order: total + 10 * math.log10(share) for order, share in ((2, 0.6), (3, 0.3), (5, 0.1))}


@pytest.mark.parametrize("truth", [-59.5, -60.5])
def test_known_distortion_against_the_limit(tmp_path, capsys, truth):
    found = figures(capsys, waveform(tmp_path / "thd.dat", shares(truth)), *WINDOW)
    assert found["thd_db"] == pytest.approx(truth, abs=0.05)
    assert (found["thd_db"] <= -60) == (truth <= -60)
    assert found["fundamental_v"] == pytest.approx(AMPLITUDE, rel=1e-3)


def test_unequal_harmonics_in_either_order(tmp_path, capsys):
    first = figures(capsys, waveform(tmp_path / "first.dat", {2: -62, 3: -70}), *WINDOW)
    second = figures(capsys, waveform(tmp_path / "second.dat", {2: -70, 3: -62}), *WINDOW)
    truth = 10 * math.log10(10 ** -6.2 + 10 ** -7)
    assert first["thd_db"] == pytest.approx(truth, abs=0.05)
    assert second["thd_db"] == pytest.approx(first["thd_db"], abs=0.01)
    assert (first["hd2_db"], first["hd3_db"]) == pytest.approx((-62, -70), abs=0.05)
    assert (second["hd2_db"], second["hd3_db"]) == pytest.approx((-70, -62), abs=0.05)


def test_pure_sine_floor(tmp_path, capsys):
    assert figures(capsys, waveform(tmp_path / "thd.dat"), *WINDOW)["thd_db"] < -90


def test_file_written_by_ngspice(tmp_path, capsys):
    (tmp_path / "deck.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = figures(capsys, tmp_path / "thd.dat", *WINDOW)
    assert found["thd_db"] < -90
    assert found["fundamental_v"] == pytest.approx(1, rel=1e-4)


def test_window_of_a_fraction_of_periods_fails(tmp_path, capsys):
    path = waveform(tmp_path / "thd.dat", shares(-60))
    assert "1.9 periods" in failure(capsys, path, "--start", "1e-3", "--stop", "2.9e-3")


def test_missing_file_fails(tmp_path, capsys):
    assert "missing.dat: no such file" in failure(capsys, tmp_path / "missing.dat", *WINDOW)


@pytest.mark.parametrize("text, reason", [
    (" time vout \n 0 0.1 \n 1e-3 volts \n", "line 3: not a number"),
    (" time vout \n", "no rows"),
    ("", "empty file"),
    (" time vout \n 0 0.1 \n 1e-3 \n", "line 3: expected 2 columns, found 1"),
    (" time vout \n 0 0.1 \n 1e-3 nan \n", "line 3: value is not finite"),
    (" time vout \n 0 0.1 \n 2e-3 0.2 \n 1e-3 0.3 \n", "not strictly increasing"),
    (" time vout \n 0 0.1 \n 1e-3 0.2 \n", "outside the data"),
])
def test_garbled_file_fails(tmp_path, capsys, text, reason):
    (tmp_path / "thd.dat").write_text(text)
    message = failure(capsys, tmp_path / "thd.dat", *WINDOW)
    assert "thd.dat" in message and reason in message


def test_flat_output_has_no_fundamental():
    times = np.linspace(0, 3e-3, 6001)
    with pytest.raises(thd.ThdError, match="no fundamental"):
        thd.thd(times, np.full_like(times, 0.05), 1e3, 1e-3, 3e-3)
