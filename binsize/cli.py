"""binsize command line."""

import sys

COMMANDS = {
    "characterise": "gm/ID tables of the hv devices from batch ngspice",
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        lines = [f"  {name:14} {about}" for name, about in COMMANDS.items()]
        raise SystemExit("usage: binsize COMMAND [OPTIONS]\n" + "\n".join(lines))
    if argv[0] == "characterise":
        from . import characterise
        characterise.main(argv[1:])


if __name__ == "__main__":
    main()
