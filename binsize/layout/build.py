"""Write the GDS of the primitive test cells and of the stage."""

import pathlib
import sys

from . import alpf, cmim, mos, new_layout, rppd, save  # noqa: F401 the primitives register their test cells
from .registry import BUILDERS
from .route import RoutingError

STAGES = {"alpf": alpf}


def write(name, folder):
    path = pathlib.Path(folder) / f"{name}.gds"
    if name in STAGES:
        return STAGES[name].write(STAGES[name].SIZING, path)
    layout = new_layout()
    BUILDERS[name](layout)
    return save(layout, path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python -m binsize.layout.build FOLDER [CELL ...]")
    folder, names = argv[0], argv[1:]
    for name in names:
        if name not in BUILDERS and name not in STAGES:
            raise SystemExit(f"no primitive test cell or stage named {name}")
    for name in names or sorted(BUILDERS):
        try:
            print(write(name, folder))
        except (ValueError, RoutingError) as error:
            raise SystemExit(f"binsize.layout.build: {error}") from None


if __name__ == "__main__":
    main()
