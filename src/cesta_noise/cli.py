# ========================================================================
# cli.py  the cesta-noise command line
# ========================================================================
import argparse
import sys

from . import calculator, netlist, sizes
from .kits import KitError, kit
from .sources import NoiseError


def _netlist(args):
    kit(args.kit)
    loaded = sizes.load(args.sizes or f"design/{args.kit}/sizes.toml")
    if loaded.kit != args.kit:
        raise sizes.SizesError(f"{loaded.path} is for kit {loaded.kit}, not {args.kit}")
    netlist.write(args.schematic, loaded, args.out)


def _noise(args):
    for line in calculator.report(args.case):
        print(line)


def parser():
    top = argparse.ArgumentParser(prog="cesta-noise", description="Device sizing of biopotential front ends")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="add the sized role subcircuits to a schematic netlist")
    command.add_argument("--kit", required=True)
    command.add_argument("--sizes")
    command.add_argument("schematic")
    command.add_argument("out")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("noise", help="densities and band rms of a noise case file")
    command.add_argument("case")
    command.set_defaults(run=_noise)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (KitError, sizes.SizesError, NoiseError, ValueError, OSError) as error:
        print(f"cesta-noise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
