# ========================================================================
# cli.py  the cesta-noise command line
# ========================================================================
import argparse
import sys

from . import calculator, fit, netlist, sizes
from .ngspice import NgspiceError, corners
from .kits import KitError, kit
from .sources import NoiseError


def _netlist(args):
    kit(args.kit)
    loaded = sizes.load(args.sizes or f"design/{args.kit}/sizes.toml", args.kit)
    netlist.write(args.schematic, loaded, args.out)


def _noise(args):
    for line in calculator.report(args.case):
        print(line)


def _fit(args):
    kit(args.kit)
    sizes_path = args.sizes or f"design/{args.kit}/sizes.toml"
    work = args.work or f"build/{args.kit}/fit"
    loaded, fits = fit.fit_kit(args.kit, sizes_path, work)
    fit.write(args.kit, sizes_path, fits, args.out or f"design/{args.kit}/fit.toml")
    if args.plots:
        fit.plot(args.kit, fits, args.plots)
    if args.report:
        # The sky130 models carry no gate current, so only sg13g2 gets the sweep table.
        gate = fit.gate_sweeps(args.kit, loaded, "pair", ("ss_cold", "tt", "ff_hot"), work) if args.kit == "sg13g2" else {}
        with open(args.report, "w") as handle:
            handle.write(fit.tables(args.kit, sizes_path, fits, gate))
    largest, smallest = fit.extreme_residuals(fits)
    print(f"fits = {len(fits)}")
    print(f"largest_residual = {largest['residual']:.4e}")
    print(f"smallest_residual = {smallest['residual']:.4e}")


def _gate(args):
    kit(args.kit)
    loaded = sizes.load(args.sizes or f"design/{args.kit}/sizes.toml", args.kit)
    names = args.corner or [entry.name for entry in corners(args.kit)]
    for name, points in fit.gate_sweeps(args.kit, loaded, args.role, names, args.work or f"build/{args.kit}/gate").items():
        for vgs, ig, drain in points:
            tag = f"{vgs:.3f}".replace(".", "p")
            print(f"ig_{args.role}_{name}_vgs{tag} = {ig:.4e}")
            print(f"id_{args.role}_{name}_vgs{tag} = {drain:.4e}")


def parser():
    top = argparse.ArgumentParser(prog="cesta-noise", description="Device sizing of biopotential front ends")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="add the sized role subcircuits to a schematic netlist")
    command.add_argument("--kit", required=True)
    command.add_argument("--sizes")
    command.add_argument("schematic")
    command.add_argument("out")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("fit", help="fit K, alpha, gamma and gate current of every role and corner")
    command.add_argument("--kit", required=True)
    command.add_argument("--sizes")
    command.add_argument("--out")
    command.add_argument("--work")
    command.add_argument("--plots")
    command.add_argument("--report")
    command.set_defaults(run=_fit)

    command = commands.add_parser("gate", help="gate current of a role device against its gate-source voltage")
    command.add_argument("--kit", required=True)
    command.add_argument("--role", default="pair", choices=sizes.ROLES)
    command.add_argument("--corner", action="append")
    command.add_argument("--sizes")
    command.add_argument("--work")
    command.set_defaults(run=_gate)

    command = commands.add_parser("noise", help="densities and band rms of a noise case file")
    command.add_argument("case")
    command.set_defaults(run=_noise)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (KitError, sizes.SizesError, NoiseError, NgspiceError, fit.FitError, ValueError, OSError) as error:
        print(f"cesta-noise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
