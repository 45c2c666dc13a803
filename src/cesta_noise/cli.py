# ========================================================================
# cli.py  the cesta-noise command line
# ========================================================================
import argparse
import sys
from pathlib import Path

from . import calculator, fit, netlist, ngspice, sizer, sizes
from .kits import KitError, kit
from .sources import NoiseError


def _netlist(args):
    kit(args.kit)
    loaded = sizes.load(args.sizes or f"design/{args.kit}/sizes.toml", args.kit)
    netlist.write(args.schematic, loaded, args.out, args.cell or ())


def _noise(args):
    for line in calculator.report(args.case):
        print(line)


def _jobs(text):
    try:
        number = int(text)
    except ValueError:
        number = 0
    if number < 1:
        raise argparse.ArgumentTypeError(f"must be a whole number of 1 or more, not {text!r}")
    return number


def _project_path(given, root, default):
    """A path given on the command line as it stands, else the default under the project."""
    return Path(given) if given else root / default


def _shown(path, root):
    """A path inside the project relative to it, so that the generated files read the same everywhere."""
    try:
        return Path(path).resolve().relative_to(root).as_posix()
    except ValueError:
        return str(path)


def _fit(args):
    kit(args.kit)
    root = ngspice.project(args.kit, args.project)
    sizes_path = _project_path(args.sizes, root, f"design/{args.kit}/sizes.toml")
    work = _project_path(args.work, root, f"build/{args.kit}/fit")
    out = _project_path(args.out, root, f"design/{args.kit}/fit.toml")
    loaded, fits = fit.fit_kit(args.kit, sizes_path, work, args.jobs, root)

    # outputs, each moved into place only once all of them are made
    shown = _shown(sizes_path, root)
    files = {out: fit.document(args.kit, shown, fits)}
    if args.plots:
        files.update({Path(args.plots, name): image for name, image in fit.plot(args.kit, fits).items()})
    if args.report:
        # The sky130 models carry no gate current, so only sg13g2 gets the sweep table.
        gate = fit.gate_sweeps(args.kit, loaded, "pair", ("ss_cold", "tt", "ff_hot"), work, args.jobs,
                               root) if args.kit == "sg13g2" else {}
        files[Path(args.report)] = fit.tables(args.kit, shown, fits, gate)
    fit.publish(files)

    largest, smallest = fit.extreme_residuals(fits)
    print(f"fits = {len(fits)}")
    print(f"largest_residual = {largest['residual']:.4e}")
    print(f"smallest_residual = {smallest['residual']:.4e}")


def _gate(args):
    kit(args.kit)
    root = ngspice.project(args.kit, args.project)
    loaded = sizes.load(_project_path(args.sizes, root, f"design/{args.kit}/sizes.toml"), args.kit)
    names = args.corner or [entry.name for entry in ngspice.corners(args.kit, root)]
    work = _project_path(args.work, root, f"build/{args.kit}/gate")
    for name, points in fit.gate_sweeps(args.kit, loaded, args.role, names, work, args.jobs, root).items():
        for vgs, ig, drain in points:
            tag = f"{vgs:.3f}".replace(".", "p")
            print(f"ig_{args.role}_{name}_vgs{tag} = {ig:.4e}")
            print(f"id_{args.role}_{name}_vgs{tag} = {drain:.4e}")


def _size(args):
    kit(args.kit)
    root = ngspice.project(args.kit, args.project)
    work = _project_path(args.work, root, f"build/{args.kit}/size")
    sizes_out = _project_path(args.out, root, f"design/{args.kit}/sizes.toml")
    fit_out = _project_path(args.fit_out, root, f"design/{args.kit}/fit.toml")
    outcome, goal = sizer.size(args.kit, root, work, args.jobs)
    found = sizer.write(args.kit, root, outcome, goal, sizes_out, fit_out)
    low, high = sizer.vcm_range(outcome.results)
    print(f"rounds = {outcome.rounds}")
    print(f"i_ref_a = {outcome.design.i_ref_a:.4e}")
    print(f"quarter_pair_noise_uvrms = {outcome.quarter:.4f}")
    print(f"vcm_ratio_low = {low:.4f}")
    print(f"vcm_ratio_high = {high:.4f}")
    print(f"vcm_ratio = {outcome.design.vcm_ratio:.3f}")
    for case, result in outcome.results.items():
        print(f"vcm_{case}_v = {result['vcm_v']:.4f}  # window {result['window_low_v']:.4f} to {result['window_high_v']:.4f}")
    for name in ("noise_core_uvrms", "noise_core_shot_uvrms", "noise_block_uvrms", "i_block_a", "gain_db",
                 "f_low_hz", "peak_db"):
        case, value = sizer.worst(outcome.results, name)
        print(f"worst_{name} = {value:.6g}  # {case}")
    for name in ("f_high_hz", "gain_db", "pair_flicker_share", "cmrr_db", "psrr_db", "swing_margin_v"):
        case, value = sizer.worst(outcome.results, name, largest=False)
        print(f"least_{name} = {value:.6g}  # {case}")
    for text in found:
        print(f"miss: {text}")


def _run_options(command):
    command.add_argument("--project", help="project folder (default: found up from the working folder)")
    command.add_argument("--jobs", type=_jobs, default=fit.default_jobs(),
                         help="ngspice runs at once (default: half the cores, at least 1)")


def parser():
    top = argparse.ArgumentParser(prog="cesta-noise", description="Device sizing of biopotential front ends")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="add the sized role subcircuits to a schematic netlist")
    command.add_argument("--kit", required=True)
    command.add_argument("--sizes")
    command.add_argument("--cell", action="append", help="the xschem netlist of a cell that the schematic instantiates")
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
    _run_options(command)
    command.set_defaults(run=_fit)

    command = commands.add_parser("gate", help="gate current of a role device against its gate-source voltage")
    command.add_argument("--kit", required=True)
    command.add_argument("--role", default="pair", choices=sizes.ROLES)
    command.add_argument("--corner", action="append")
    command.add_argument("--sizes")
    command.add_argument("--work")
    _run_options(command)
    command.set_defaults(run=_gate)

    command = commands.add_parser("size", help="size the block from the specification and the fitted constants")
    command.add_argument("--kit", required=True)
    command.add_argument("--out")
    command.add_argument("--fit-out")
    command.add_argument("--work")
    _run_options(command)
    command.set_defaults(run=_size)

    command = commands.add_parser("noise", help="densities and band rms of a noise case file")
    command.add_argument("case")
    command.set_defaults(run=_noise)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (KitError, sizes.SizesError, NoiseError, ngspice.NgspiceError, fit.FitError, sizer.SizerError,
            ValueError, OSError) as error:
        print(f"cesta-noise: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
