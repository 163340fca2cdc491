# ------------------------------------------------------------------------------
# cli.py
# Command line entry point
# ------------------------------------------------------------------------------

import argparse
import sys

from . import kits, netlist, sizes, spice

PROGRAM = "jonmatchsizer"

# Exit status
EXIT_OK    = 0
EXIT_RUN   = 1
EXIT_INPUT = 2


def _netlist(arguments):
    for path in netlist.write(arguments.kit, arguments.out, arguments.sizes):
        print(f"wrote {sizes.shown(path)}")
    return EXIT_OK


def _size(arguments):
    from .sizing import size
    size.run(arguments.kit, arguments.words, arguments.bits, arguments.valid, arguments.parity,
             out=arguments.sizes, workers=arguments.workers, seed=arguments.seed,
             generations=arguments.generations, population=arguments.population)
    return EXIT_OK


def _trim(arguments):
    from . import trim
    code, _ = trim.run(arguments.kit, arguments.corner, arguments.sizes)
    print(f"code = {code}")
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

    # size
    command = commands.add_parser("size", help="size the word from hand equations and ngspice")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KNOWN)}")
    command.add_argument("--words", type=int, required=True, help="rows, 2 to 64")
    command.add_argument("--bits", type=int, required=True, help="data bits of a word, 1 to 16")
    command.add_argument("--valid", action="store_true", help="the word has a valid cell")
    command.add_argument("--parity", action="store_true", help="the word has a parity cell")
    command.add_argument("--sizes", help="sizes file (default sizes/<kit>.json)")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: cores)")
    command.add_argument("--seed", type=int, default=1, help="optimiser seed (default 1)")
    command.add_argument("--generations", type=int, default=3,
                         help="optimiser generations after the first (default 3)")
    command.add_argument("--population", type=int, default=8,
                         help="least candidates per generation (default 8)")
    command.set_defaults(run=_size)

    # trim
    command = commands.add_parser("trim", help="find the sense-enable trim code at a corner")
    command.add_argument("--kit", required=True, help=f"one of {', '.join(kits.KNOWN)}")
    command.add_argument("--corner", required=True, help="corner of the kit, such as ss")
    command.add_argument("--sizes", help="sizes file (default sizes/<kit>.json)")
    command.set_defaults(run=_trim)

    return top


def main(argv=None):
    from . import trim
    from .measure.trim import TrimError
    from .sizing import drawn, equations, refine, size, word
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kits.KitError, sizes.SizesError, netlist.NetlistError, size.SizeError,
            trim.TrimInputError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return EXIT_INPUT
    except (spice.SpiceError, refine.RefineError, equations.ModelError,
            word.WordError, drawn.DrawnError, TrimError) as error:
        print(f"{PROGRAM}: {str(error).splitlines()[0]}", file=sys.stderr)
        return EXIT_RUN


if __name__ == "__main__":
    sys.exit(main())
