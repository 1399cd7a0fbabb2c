"""binsize command line."""

import argparse
import importlib
import sys

COMMANDS = {
    "characterise": ("gm/ID tables of the hv devices from batch ngspice", "binsize.characterise"),
    "schematic": ("xschem schematic and netlist of a stage from its sizing", "binsize.xschem"),
    "layout": ("layout of a stage from its sizing", "binsize.layout.alpf"),
    "verify": ("the stage model against ngspice on sizing files", "binsize.verify"),
    "size": ("sizing of a stage by scipy on its model", "binsize.size"),
    "crossings": ("the stage's benches at every crossing of the specification's ranges", "binsize.crossings"),
    "benchmark": ("speed of the stage model against ngspice, on one core", "binsize.benchmark"),
}


def job_count(text):
    """An argparse type for -j: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} jobs; give at least 1")
    return value


def usage():
    lines = ["usage: binsize COMMAND [OPTIONS]", "", "commands:"]
    lines += [f"  {name:14} {about}" for name, (about, _) in COMMANDS.items()]
    lines += ["", "binsize COMMAND --help gives the options of a command."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] in (["-h"], ["--help"]):
        sys.stdout.write(usage())
        raise SystemExit(0)
    if not argv:
        sys.stderr.write(usage())
        raise SystemExit(2)

    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        sys.stderr.write(f"binsize: unknown command '{name}', choose from {', '.join(COMMANDS)}\n\n" + usage())
        raise SystemExit(2)

    # each command's module is imported only when it is called, so one that is broken or
    # unfinished leaves the others working
    module = importlib.import_module(COMMANDS[name][1])
    run = getattr(module, "main", None)
    if run is None:
        raise SystemExit(f"binsize: command '{name}' is not available ({module.__name__} has no main)")
    run(rest)


if __name__ == "__main__":
    main()
