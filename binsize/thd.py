"""Harmonic distortion of the alpf stage from the vout column of an ngspice wrdata file."""

import argparse
import math
import pathlib

import numpy as np

FREQUENCY = 1e3
WINDOW = 2e-3
POINTS = 4096
HARMONICS = range(2, 10)
PERIOD_TOLERANCE = 1e-6
# a fundamental this far below the largest bin (the DC of a flat output) is rounding noise, not a tone
FUNDAMENTAL_FLOOR = 1e-9


class ThdError(ValueError):
    pass


def read(path):
    """The time and vout columns of a file written by wrdata with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ThdError("no such file") from None
    except UnicodeDecodeError:
        raise ThdError("not a text file") from None
    except OSError as error:
        raise ThdError(error.strerror or str(error)) from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ThdError("empty file")

    # header
    number, names = lines[0]
    names = [name.lower() for name in names]
    if len(names) != 2 or "time" not in names or names[0] == names[1]:
        raise ThdError(f"line {number}: expected a header of time and one vector, found {' '.join(names)!r}")
    column = names.index("time")

    # rows
    rows = []
    for number, words in lines[1:]:
        if len(words) != 2:
            raise ThdError(f"line {number}: expected 2 columns, found {len(words)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ThdError(f"line {number}: not a number: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ThdError(f"line {number}: value is not finite: {' '.join(words)!r}")
        rows.append(row)
    if not rows:
        raise ThdError("no rows after the header")

    data = np.array(rows)
    return data[:, column], data[:, 1 - column]


def thd(times, values, frequency=FREQUENCY, start=None, stop=None, points=POINTS):
    """THD over harmonics 2 to 9, hd2, hd3 and the fundamental's peak amplitude of vout in [start, stop).

    The window defaults to the last 2 ms of the data and must hold a whole number of periods.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ThdError("time and vout must be two columns of at least two rows")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ThdError("time or vout is not finite")
    backwards = np.flatnonzero(np.diff(times) <= 0)
    if len(backwards):
        raise ThdError(f"time is not strictly increasing after {times[backwards[0]]:.8e} s")
    stop = float(times[-1]) if stop is None else float(stop)
    start = stop - WINDOW if start is None else float(start)

    # window
    if not 0 < frequency < math.inf:
        raise ThdError(f"frequency {frequency:g} Hz is not a positive number")
    if not start < stop:
        raise ThdError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < times[0] or stop > times[-1]:
        raise ThdError(f"window {start:g} s to {stop:g} s is outside the data "
                       f"({times[0]:g} s to {times[-1]:g} s)")
    periods = frequency * (stop - start)
    index = round(periods)
    if index < 1 or abs(periods - index) > PERIOD_TOLERANCE:
        raise ThdError(f"window {start:g} s to {stop:g} s holds {periods:.6g} periods of {frequency:g} Hz, "
                       f"not a whole number")
    if max(HARMONICS) * index >= points / 2:
        raise ThdError(f"harmonic {max(HARMONICS)} at bin {max(HARMONICS) * index} is at or above "
                       f"the Nyquist bin of {points} points")

    # uniform resampling and spectrum
    grid = start + np.arange(points) * (stop - start) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, times, values)))
    fundamental = spectrum[index]
    if not fundamental > FUNDAMENTAL_FLOOR * spectrum.max():
        raise ThdError(f"no fundamental at {frequency:g} Hz, so the distortion cannot be computed")
    harmonics = {order: spectrum[order * index] for order in HARMONICS}
    total = math.sqrt(sum(value ** 2 for value in harmonics.values()))
    if not (total > 0 and harmonics[2] > 0 and harmonics[3] > 0):
        raise ThdError("a harmonic is exactly zero, so its level in dB cannot be computed")

    return {
        "thd_db": 20 * math.log10(total / fundamental),
        "hd2_db": 20 * math.log10(harmonics[2] / fundamental),
        "hd3_db": 20 * math.log10(harmonics[3] / fundamental),
        "fundamental_v": 2 * fundamental / points,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m binsize.thd",
                                     description="harmonic distortion of vout from an ngspice wrdata file")
    parser.add_argument("file", help="wrdata file with time and vout columns")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="Hz of the fundamental")
    parser.add_argument("--start", type=float, help="s; default: 2 ms before the stop")
    parser.add_argument("--stop", type=float, help="s, excluded; default: the last time in the file")
    parser.add_argument("--points", type=int, default=POINTS, help="uniform samples in the window")
    options = parser.parse_args(argv)
    try:
        times, values = read(options.file)
        figures = thd(times, values, options.frequency, options.start, options.stop, options.points)
    except ThdError as error:
        raise SystemExit(f"binsize.thd: {options.file}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name == "fundamental_v" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
