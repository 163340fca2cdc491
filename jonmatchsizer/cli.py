# ------------------------------------------------------------------------------
# cli.py
# Command line entry point
# ------------------------------------------------------------------------------

import argparse
import sys

from . import kits, netlist, sizes

PROGRAM = "jonmatchsizer"

# Exit status
EXIT_OK    = 0
EXIT_INPUT = 2


def _netlist(arguments):
    for path in netlist.write(arguments.kit, arguments.out, arguments.sizes):
        print(f"wrote {sizes.shown(path)}")
    return EXIT_OK


def parser():
    top = argparse.ArgumentParser(prog=PROGRAM)
    commands = top.add_subparsers(dest="command", metavar="command", required=True)

    # netlist
    command = commands.add_parser("netlist", help="write the cell netlists")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KNOWN)}")
    command.add_argument("--out", help="output folder (default build/<kit>/netlist)")
    command.add_argument("--sizes", help="sizes file (default sizes/<kit>.json)")
    command.set_defaults(run=_netlist)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizes.SizesError, netlist.NetlistError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return EXIT_INPUT


if __name__ == "__main__":
    sys.exit(main())
