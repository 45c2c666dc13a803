# ========================================================================
# otabench.py  open-loop testbench runner of the OTA core
# ========================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import sizes as sizes_file

# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

GAIN_BUDGET_DB  = 62.0
VCM_STEP_V      = 0.01
VCM_NOMINAL_V   = 0.4
OUT_HELD_V      = 0.01
RUN_TIMEOUT_S   = 900
MAX_JOBS        = 5

BENCH_NAME      = "bioamp_ota_tb"
OTA_INSTANCE    = "xota"
LIBRARY         = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT       = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SCALAR_FIGURES = ("v_tail", "v_x1", "v_x2", "v_y", "v_out", "i_vdd", "gm_pair",
                  "i_tail", "i_branch_y", "i_branch_out", "i_bias", "a_ol_db", "ugf_hz")
UNIT_QUANTITIES = ("gm", "gmbs", "gds")


class BenchError(RuntimeError):
    """A bench that could not run, or whose output is incomplete or garbled."""


# ------------------------------------------------------------------------
# OTA netlist
# ------------------------------------------------------------------------

@dataclass
class Unit:
    name:   str
    drain:  str
    source: str
    model:  str


@dataclass
class Role:
    instance: str
    subckt:   str
    strings:  list = field(default_factory=list)

    def path(self, unit):
        """The ngspice name of the kit's MOSFET inside one unit."""
        return f"m.{OTA_INSTANCE}.{self.instance}.{unit.name}.m{unit.model}".lower()

    def units(self):
        return [unit for string in self.strings for unit in string]

    def tops(self):
        return [string[0] for string in self.strings]


def _subckts(text):
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = blocks.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return blocks


def _strings(name, lines):
    """The series strings of a role subcircuit, each listed from D down to S."""
    units = [Unit(words[0], words[1], words[3], words[5]) for words in lines]
    by_drain = {unit.drain: unit for unit in units}
    strings = []
    for top in (unit for unit in units if unit.drain == "D"):
        string, unit = [top], top
        while unit.source != "S":
            unit = by_drain.get(unit.source)
            if unit is None or unit in string:
                raise BenchError(f"role subcircuit {name}: broken series string from {top.name}")
            string.append(unit)
        strings.append(string)
    if not strings or sum(map(len, strings)) != len(units):
        raise BenchError(f"role subcircuit {name}: units outside the strings from D to S")
    return strings


def read_roles(netlist_text):
    """The role of every device instance of the bioamp_ota subcircuit."""
    blocks = _subckts(netlist_text)
    if "bioamp_ota" not in blocks:
        raise BenchError("the OTA netlist has no .subckt bioamp_ota")
    roles = {}
    for words in blocks["bioamp_ota"]:
        if len(words) != 6 or not words[0].lower().startswith("x"):
            continue
        instance, subckt = words[0].lower(), words[5].lower()
        if subckt not in blocks:
            raise BenchError(f"the OTA netlist has no .subckt {subckt} for {words[0]}")
        roles[instance] = Role(instance, subckt, _strings(subckt, blocks[subckt]))
    for needed in ("xm2", "xm5", "xm6", "xm8", "xm9", "xm10"):
        if needed not in roles:
            raise BenchError(f"the OTA netlist has no instance {needed.upper()}")
    return roles


# ------------------------------------------------------------------------
# Corner decks
# ------------------------------------------------------------------------

def window_levels(vdd):
    count = int(round(vdd / VCM_STEP_V))
    return [round(step * VCM_STEP_V, 3) for step in range(count + 1)]


def corner_deck(corner, library, options, iref, roles):
    """The runner's part of a corner's deck: kit, conditions and probe lists."""
    probes = {
        "pair_units":         [roles["xm2"].path(u) for u in roles["xm2"].units()],
        "tail_strings":       [roles["xm9"].path(u) for u in roles["xm9"].tops()],
        "branch_y_strings":   [roles["xm5"].path(u) for u in roles["xm5"].tops()],
        "branch_out_strings": [roles["xm6"].path(u) for u in roles["xm6"].tops()],
        "bias_strings":       [roles["xm10"].path(u) for u in roles["xm10"].tops()],
        "stack_units":        [roles[r].path(u) for r in ("xm6", "xm8") for u in roles[r].units()],
        "window_vcm":         [f"{level:.3f}" for level in window_levels(corner["vdd"])],
    }
    lines = [f"* corner {corner['name']} of the {BENCH_NAME} bench, written by cesta_noise.otabench",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']:g}",
             f".option {options}",
             f".param vdd={corner['vdd']:g} iref={iref:g} cload={corner['params']['cload']:g}",
             ".control"]
    lines += [f"set {name} = ( {' '.join(values)} )" for name, values in probes.items()]
    lines += [".endc", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------

def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"figure {name}: cannot read '{text}' as a number") from None
    if not math.isfinite(value):
        raise BenchError(f"figure {name}: value '{text}' is not finite")
    return value


def parse_output(text, unit_paths, levels):
    """Scalar figures, unit quantities and sweep points of one bench log."""
    lines = {}
    sweep = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name = name.strip()
        if name == "sweep_point":
            words = value.split()
            if len(words) != 3:
                raise BenchError(f"sweep point '{line.strip()}' does not hold VCM, gain and OUT")
            sweep.append(tuple(_number("sweep_point", word) for word in words))
        else:
            lines.setdefault(name, value.strip())

    figures = {}
    for name in SCALAR_FIGURES:
        if name not in lines:
            raise BenchError(f"figure {name} is missing from the bench output")
        figures[name] = _number(name, lines[name])

    units = {}
    for path in unit_paths:
        units[path] = {}
        for quantity in UNIT_QUANTITIES:
            key = f"@{path}[{quantity}]"
            if key not in lines:
                raise BenchError(f"figure {key} is missing from the bench output")
            units[path][quantity] = _number(key, lines[key])

    if len(sweep) != len(levels):
        raise BenchError(f"the common-mode sweep gave {len(sweep)} points, not {len(levels)}")
    return figures, units, sweep


# ------------------------------------------------------------------------
# Common-mode window
# ------------------------------------------------------------------------

def pick_window(points, out_level, nominal=VCM_NOMINAL_V, budget=GAIN_BUDGET_DB, held=OUT_HELD_V):
    """Lowest and highest VCM of the run of passing sweep points around nominal.

    A point passes when its gain meets the budget and OUT sits within held of
    out_level. Without a passing run through nominal the longest run is used.
    """
    ordered = sorted(points)
    runs, current = [], []
    for vcm, gain, out in ordered:
        if gain >= budget and abs(out - out_level) <= held:
            current.append(vcm)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        raise BenchError(f"no VCM of the sweep meets {budget:g} dB with OUT held")

    around = [run for run in runs if run[0] <= nominal <= run[-1]]
    run = around[0] if around else max(runs, key=lambda run: (len(run), -abs(run[0] - nominal)))
    return run[0], run[-1]


# ------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------

def stack_resistance(units_bottom_up):
    """Output resistance of a series stack from its unit gm, gmbs and gds."""
    resistance = None
    for unit in units_bottom_up:
        if unit["gds"] <= 0:
            raise BenchError(f"unit output conductance {unit['gds']} is not positive")
        ro = 1.0 / unit["gds"]
        if resistance is None:
            resistance = ro
        else:
            resistance = resistance + ro + (unit["gm"] + unit["gmbs"]) * ro * resistance
    return resistance


def role_conductance(role, units):
    """Output conductance of a role, its series strings in parallel."""
    return sum(1.0 / stack_resistance([units[role.path(u)] for u in reversed(string)])
               for string in role.strings)


def hand_check(figures, units, roles):
    gds6 = role_conductance(roles["xm6"], units)
    gds8 = role_conductance(roles["xm8"], units)
    gain = figures["gm_pair"] / (gds6 + gds8)
    return {"hand_gds6": gds6, "hand_gds8": gds8, "hand_a_ol_db": 20.0 * math.log10(gain)}


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def netlist_bench(root, out):
    """The bench netlisted by xschem, the OTA left to the .include."""
    target = out / "xschem" / f"{BENCH_NAME}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "--command", "set top_is_subckt 0; xschem netlist",
               "--rcfile", str(root / "circuits/sky130/xschemrc"),
               "-o", str(target.parent), "-N", target.name,
               str(root / f"circuits/sky130/{BENCH_NAME}.sch")]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"xschem did not netlist the bench: {error}") from None
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"xschem did not netlist the bench:\n{done.stderr.strip()}")

    text = target.read_text()
    if re.search(r"(?im)^\.subckt\s", text):
        raise BenchError("the bench netlist holds a .subckt: the OTA must come from its .include")
    if not re.search(rf"(?im)^{OTA_INSTANCE}\s.*\sbioamp_ota\s*$", text):
        raise BenchError(f"the bench netlist has no instance {OTA_INSTANCE.upper()} of bioamp_ota")
    return target


def run_corner(corner, bench, ota, library, options, iref, roles, out):
    folder = out / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(corner_deck(corner, library, options, iref, roles))
    shutil.copyfile(ota, folder / "bioamp_ota.spice")
    shutil.copyfile(bench, folder / bench.name)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"corner {corner['name']}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"corner {corner['name']}: ngspice exited with {done.returncode}")

    unit_paths = [roles[r].path(u) for r in ("xm6", "xm8") for u in roles[r].units()]
    levels = window_levels(corner["vdd"])
    try:
        figures, units, sweep = parse_output(log, unit_paths, levels)
    except BenchError as error:
        raise BenchError(f"corner {corner['name']}: {error}") from None

    result = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"]}
    result.update(figures)
    result.update(hand_check(figures, units, roles))
    out_level = float(_parameter(bench.read_text(), "vout_op"))
    result["window_low_v"], result["window_high_v"] = pick_window(sweep, out_level)
    result["sweep_low_v"], result["sweep_high_v"] = levels[0], levels[-1]
    return result


def _parameter(text, name):
    found = re.search(rf"(?im)^\.param\b.*\b{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"the bench netlist sets no .param {name}")
    return found.group(1)


# ------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------

def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not valid TOML: {error}") from None


def load_setup(root):
    """Corners, simulator options, kit library and reference current."""
    signoff = _toml(root / "signoff/bioamp_sky130.toml")
    options = signoff.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise BenchError("signoff/bioamp_sky130.toml: [spice] options missing")
    limits = _toml(root / signoff.get("include", "signoff/bioamp_sky130.limits.toml"))
    corners = limits.get("corner")
    if not corners:
        raise BenchError("the limits file lists no corners")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk_root) / LIBRARY
    if not library.exists():
        raise BenchError(f"{library}: the kit library is missing")
    sections = set(re.findall(r"(?im)^\.lib\s+(\S+)\s*$", library.read_text()))
    for corner in corners:
        if corner.get("process") not in sections:
            raise BenchError(f"corner {corner.get('name')}: no section '{corner.get('process')}' in {library}")
        if "cload" not in corner.get("params", {}):
            raise BenchError(f"corner {corner.get('name')}: no cload in its params")

    try:
        sized = sizes_file.load(root / "design/sky130/sizes.toml")
    except sizes_file.SizesError as error:
        raise BenchError(str(error)) from None
    return corners, options.strip(), library, sized.i_bias_a


# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

def write_results(results, path):
    lines = ["# ========================================================================",
             "# results.toml  OTA open-loop bench figures, written by cesta_noise.otabench",
             "# ========================================================================", ""]
    for name, result in results.items():
        lines.append(f"[{name}]")
        width = max(map(len, result))
        for key, value in result.items():
            text = f'"{value}"' if isinstance(value, str) else f"{value:.7g}"
            lines.append(f"{key.ljust(width)} = {text}")
        lines.append("")
    path.write_text("\n".join(lines))


def summary(results):
    head = (f"{'corner':8} {'a_ol_db':>8} {'hand_db':>8} {'ugf_khz':>8} {'gm_us':>7} "
            f"{'itail_ua':>8} {'idd_ua':>7} {'vcm_low':>8} {'vcm_high':>8}")
    rows = [head]
    for name, r in results.items():
        rows.append(f"{name:8} {r['a_ol_db']:8.2f} {r['hand_a_ol_db']:8.2f} {r['ugf_hz'] / 1e3:8.1f} "
                    f"{r['gm_pair'] * 1e6:7.3f} {r['i_tail'] * 1e6:8.3f} {r['i_vdd'] * 1e6:7.3f} "
                    f"{r['window_low_v']:8.2f} {r['window_high_v']:8.2f}")
    return "\n".join(rows)


def run(root, out, names=None, jobs=MAX_JOBS):
    root, out = Path(root).resolve(), Path(out).resolve()
    corners, options, library, iref = load_setup(root)
    if names:
        known = {corner["name"]: corner for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise BenchError(f"unknown corners {', '.join(unknown)}")
        corners = [known[name] for name in names]

    ota = root / "build/sky130/bioamp_ota.spice"
    if not ota.exists():
        raise BenchError(f"{ota}: missing (run make netlist)")
    roles = read_roles(ota.read_text())
    out.mkdir(parents=True, exist_ok=True)
    bench = netlist_bench(root, out)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = {corner["name"]: pool.submit(run_corner, corner, bench, ota, library,
                                               options, iref, roles, out)
                   for corner in corners}
    results, failures = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("\n".join(failures))
    write_results(results, out / "results.toml")
    return results


def main(argv=None):
    command = argparse.ArgumentParser(prog="otabench", description="open-loop bench of the OTA core")
    command.add_argument("--root", default=".")
    command.add_argument("--out", default="build/sky130/ota_bench")
    command.add_argument("--corner", action="append", dest="corners")
    command.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = command.parse_args(argv)
    try:
        results = run(args.root, args.out, args.corners, args.jobs)
    except BenchError as error:
        print(f"otabench: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
