"""Write the GDS of every primitive test cell."""

import pathlib
import sys

import klayout.db as db

from . import new_layout

BUILDERS = {}


def register(name):
    """Add a test cell builder: a function of a layout that returns the top cell."""
    def wrap(function):
        BUILDERS[name] = function
        return function
    return wrap


def load():
    from . import mos, rppd, cmim  # noqa: F401 the modules register their test cells


def write(name, folder):
    load()
    layout = new_layout()
    top = BUILDERS[name](layout)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    partial = path.with_suffix(".gds.part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(partial), options)
    partial.rename(path)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python -m binsize.layout.build FOLDER [CELL ...]")
    folder, names = argv[0], argv[1:]
    load()
    for name in names or sorted(BUILDERS):
        if name not in BUILDERS:
            raise SystemExit(f"no primitive test cell named {name}")
        print(write(name, folder))


if __name__ == "__main__":
    # run through the package's module, whose registry the primitives fill
    from binsize.layout.build import main as run
    run()
