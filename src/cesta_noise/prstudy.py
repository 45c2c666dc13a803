# ========================================================================
# prstudy.py  pseudo-resistor conductance sweep of the bioamp block
# ========================================================================
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benchcode, ngspice
from .sizer import PR_SPREAD

KIT            = "sky130"
CORNER         = "ff_hot"
NETLIST        = "build/sky130/bioamp.spice"
OUT            = "build/sky130/prstudy"
RUN_TIMEOUT_S  = 600

# 1-2-5 series from 1e-13 to 1e-10 S
SWEEP_S        = tuple(mantissa * 10.0 ** exponent for exponent in range(-13, -10)
                       for mantissa in (1, 2, 5)) + (1e-10,)

ELEMENT        = "pseudo_resistor"
SPREAD_ELEMENT = "pseudo_resistor_spread"
SPREAD_PLACE   = "XPRP"

COLUMNS        = ("g_S", "f_low_hz", "gain_db", "cmrr_db", "vn_in_uvrms")

# specification rows that the sweep crosses: row name, figure, bound
ROWS           = (("noise", "vn_in_uvrms", "max"), ("cmrr", "cmrr_db", "min"), ("low_corner", "f_low_hz", "max"))
LIMITS         = "signoff/bioamp_sky130.limits.toml"


class StudyError(RuntimeError):
    """A study netlist that cannot be written, or a run whose figures cannot be read."""


# ------------------------------------------------------------------------
# Study netlist
# ------------------------------------------------------------------------

def conductance(value):
    """A conductance in S, positive and finite, from a number or its text."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StudyError(f"the pseudo-resistor conductance must be a number in S, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise StudyError(f"the pseudo-resistor conductance must be positive and finite, not {value!r}")
    return number


def study_netlist(text, g_s, spread=PR_SPREAD):
    """The block netlist with every pseudo-resistor a linear conductance g_s, XPRP at (1 + spread)·g_s."""
    g_s = conductance(g_s)
    try:
        spread = float(spread)
    except (TypeError, ValueError):
        raise StudyError(f"the spread must be a number, not {spread!r}") from None
    if not math.isfinite(spread) or spread <= -1:
        raise StudyError(f"the spread must be finite and above -1, not {spread!r}")

    # element body
    pattern = re.compile(rf"^\.subckt[ \t]+{ELEMENT}[ \t]+A[ \t]+B[ \t]*\n(.*?)^\.ends[^\n]*$", re.S | re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise StudyError(f"the netlist defines .subckt {ELEMENT} A B {len(found)} times, not once")
    linear = (f".subckt {ELEMENT} A B\nR1 A B {{1/g_pr}}\n.ends\n\n"
              f".subckt {SPREAD_ELEMENT} A B\nR1 A B {{1/(g_pr*(1+pr_spread))}}\n.ends")
    text = pattern.sub(lambda match: linear, text)

    # non-inverting element
    place = re.compile(rf"^({SPREAD_PLACE}[ \t]+\S+[ \t]+\S+[ \t]+){ELEMENT}([ \t]*)$", re.M | re.I)
    if len(place.findall(text)) != 1:
        raise StudyError(f"the netlist places {SPREAD_PLACE} as a {ELEMENT} {len(place.findall(text))} times, not once")
    text = place.sub(lambda match: f"{match[1]}{SPREAD_ELEMENT}{match[2]}", text)

    header = ("* study copy of the bioamp block: every pseudo-resistor a linear conductance\n"
              f".param g_pr={g_s:.6g} pr_spread={spread:.6g}\n")
    return header + text


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

SOURCES = """\
XDUT VDD GND INP INN OUT RST bioamp
VSUP VDD GND dc {vdd}
VECM ECM GND dc 0 ac 0
VRST RST GND dc 0
CLOAD OUT GND {cload} m=1
EIP INP ECM D GND 0.5
EIN INN ECM D GND -0.5
VID D GND dc 0 ac 1
"""

# the differential figures, measured as the sign-off benches measure them
DIFFERENTIAL = (".control\n" + benchcode.NOISE.format(name="vn_in_uvrms") + "\n"
                + benchcode.AC.format(gain="gain_db", low="f_low_hz", high="f_high_hz") + "\n.endc\n")

# CMRR at 50 Hz as the sign-off bench measures it, the common mode driven by VECM
COMMON = (".control\n" + benchcode.REJECTION.format(drive="alter vid acmag = 0\nalter vecm acmag = 1",
                                                    reference="v(ecm)", name="cmrr_db") + "\n.endc\n")


def deck(netlist_path, control):
    return f".include {Path(netlist_path).resolve()}\n" + SOURCES + control


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def block_netlist(root=None):
    path = ngspice.project(KIT, root) / NETLIST
    if not path.is_file():
        raise StudyError(f"{path} is missing: run make netlist KIT={KIT}")
    text = path.read_text()
    if not re.search(r"^\.subckt[ \t]+bioamp[ \t]", text, re.M | re.I):
        raise StudyError(f"{path} defines no .subckt bioamp")
    return text


def tasks(text, points, folder):
    """One (g, kind, folder, netlist text, control) entry per ngspice run; g None is the kit's own element."""
    found = []
    for g_s in points:
        name = "kit" if g_s is None else f"g_{g_s:.4g}"
        if g_s is None:
            differential = common = text
        else:
            differential = study_netlist(text, g_s, 0.0)
            common = study_netlist(text, g_s, PR_SPREAD)
        found.append((g_s, "differential", Path(folder) / name / "differential", differential, DIFFERENTIAL))
        found.append((g_s, "common", Path(folder) / name / "common", common, COMMON))
    return found


def run_one(at, task, root=None):
    g_s, kind, folder, text, control = task
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "bioamp_study.spice"
    netlist_path.write_text(text)
    title = "pseudo-resistor study, kit element" if g_s is None else f"pseudo-resistor study, g = {g_s:.3g} S"
    try:
        log = ngspice.run(KIT, at, deck(netlist_path, control), folder, title=f"{title}, {kind}",
                          timeout=RUN_TIMEOUT_S, root=root)
        names = ["vn_in_uvrms", "gain_db", "f_low_hz"] if kind == "differential" else ["cmrr_db"]
        return ngspice.values(log, names)
    except ngspice.NgspiceError as error:
        raise StudyError(f"{title}, {kind} run: {error}") from None


def sweep(points=SWEEP_S, folder=OUT, jobs=1, corner=CORNER, reference=True, root=None):
    """Rows of COLUMNS, the kit's own element first (g_S None) when reference is set."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise StudyError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    points = [conductance(g_s) for g_s in points]
    if len({f"{g_s:.4g}" for g_s in points}) != len(points):
        raise StudyError("the sweep names a conductance twice")
    text = block_netlist(root)
    at = ngspice.corner(KIT, corner, root)
    folder = Path(folder).resolve()

    work = tasks(text, ([None] if reference else []) + points, folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run_one(at, task, root), work))

    rows = {}
    for task, figures in zip(work, results):
        rows.setdefault(task[0], {"g_S": task[0]}).update(figures)
    for row in rows.values():
        check(row)
    return list(rows.values())


def check(row):
    """A row whose figures are all present and physical."""
    where = "kit element" if row["g_S"] is None else f"g = {row['g_S']:.3g} S"
    for name in COLUMNS[1:]:
        if name not in row:
            raise StudyError(f"{where}: no {name}")
    if not 0.01 < row["f_low_hz"] < 1e6:
        raise StudyError(f"{where}: f_low {row['f_low_hz']:.4g} Hz lies outside the swept band")
    if not row["vn_in_uvrms"] > 0:
        raise StudyError(f"{where}: input-referred noise {row['vn_in_uvrms']:.4g} uVrms")


# ------------------------------------------------------------------------
# Specification crossings
# ------------------------------------------------------------------------

def limits(root=None):
    """The bound of each row in ROWS, from the specification."""
    path = ngspice.project(KIT, root) / LIMITS
    rows = {entry.get("name"): entry for entry in tomllib.loads(path.read_text()).get("spec", [])}
    found = {}
    for name, figure, side in ROWS:
        if name not in rows or side not in rows[name]:
            raise StudyError(f"{path}: no {side} bound in the spec row {name}")
        found[name] = (figure, side, float(rows[name][side]))
    return found


def crossing(rows, figure, side, bound):
    """Where a figure meets its bound: ("at", g) log-interpolated, ("below", None) or ("beyond", None)."""
    swept = sorted((row for row in rows if row["g_S"] is not None), key=lambda row: row["g_S"])
    if not swept:
        raise StudyError("no swept conductance to find a crossing in")
    passes = [(row[figure] <= bound) if side == "max" else (row[figure] >= bound) for row in swept]
    if not passes[0]:
        return "below", None
    for low, high, low_passes, high_passes in zip(swept, swept[1:], passes, passes[1:]):
        if low_passes and not high_passes:
            scale = math.log10 if figure == "f_low_hz" else float
            share = (scale(bound) - scale(low[figure])) / (scale(high[figure]) - scale(low[figure]))
            return "at", 10 ** (math.log10(low["g_S"]) + share * math.log10(high["g_S"] / low["g_S"]))
    return "beyond", None


# ------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------

def table(rows, bounds, corner=CORNER):
    lines = [f"pseudo-resistor conductance study at {corner}",
             f"cmrr_db with XPRP at (1 + {PR_SPREAD:g})·g; the kit row is the unmodified netlist, without spread",
             f"{COLUMNS[0]:>10} {COLUMNS[1]:>10} {COLUMNS[2]:>8} {COLUMNS[3]:>8} {COLUMNS[4]:>12}"]
    for row in rows:
        g_text = "kit" if row["g_S"] is None else f"{row['g_S']:.3g}"
        lines.append(f"{g_text:>10} {row['f_low_hz']:>10.4g} {row['gain_db']:>8.2f} {row['cmrr_db']:>8.2f} "
                     f"{row['vn_in_uvrms']:>12.3f}")

    # crossings
    for name, (figure, side, bound) in bounds.items():
        state, g_s = crossing(rows, figure, side, bound)
        where = f"at g = {g_s:.3g} S" if state == "at" else f"{state} the sweep"
        lines.append(f"{name} ({figure} {'<=' if side == 'max' else '>='} {bound:g}) is lost {where}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cesta_noise.prstudy",
                                     description="pseudo-resistor conductance sweep of the bioamp block")
    parser.add_argument("--out", default=OUT, help=f"folder of the runs (default {OUT})")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs in parallel (default 1)")
    parser.add_argument("--corner", default=CORNER, help=f"corner of the specification (default {CORNER})")
    parser.add_argument("--g", nargs="+", default=None, help="conductances in S (default the 1-2-5 series)")
    args = parser.parse_args(argv)

    try:
        points = SWEEP_S if args.g is None else [conductance(value) for value in args.g]
        bounds = limits()
        rows = sweep(points, args.out, args.jobs, args.corner)
        text = table(rows, bounds, args.corner)
    except (StudyError, ngspice.NgspiceError) as error:
        print(f"prstudy: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "prstudy.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
