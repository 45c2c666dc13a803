# ========================================================================
# otabench.py  open-loop testbench runner of the OTA core
# ========================================================================
import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice
from . import sizes as sizes_file
from .kits import KitError

# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

GAIN_BUDGET_DB  = 62.0
VCM_STEP_V      = 0.01
OUT_HELD_V      = 0.01
RUN_TIMEOUT_S   = 900
MAX_JOBS        = 5

NOISE_BAND_HZ      = (1.0, 1000.0)
NOISE_SPOTS_HZ     = (1.0, 10.0, 100.0, 1000.0)
NOISE_PER_DECADE   = 20
NOISE_AGREEMENT    = 0.01
POWER_AGREEMENT    = 0.01
PAIR_FLICKER_MIN   = 0.60
OTA_NOISE_UVRMS    = math.sqrt(6.0**2 - 2.5**2 - 1.0**2)
LOOP_GAIN_DB       = 40.0
PHASE_SIGN_SLACK   = 30.0

BENCH_NAME      = "bioamp_ota_tb"
OTA_INSTANCE    = "xota"
RUNNER_PARAMS   = ("vdd", "iref", "cload", "vcm", "vout_op")

SCALAR_FIGURES = ("v_tail", "v_x1", "v_x2", "v_y", "v_out", "i_vdd", "gm_pair",
                  "i_tail", "i_branch_y", "i_branch_out", "i_bias", "a_ol_db", "ugf_hz")
UNIT_QUANTITIES = ("gm", "gmbs", "gds", "cgg")

# noise groups by OTA instance
NOISE_GROUPS = {
    "pair":      ("xm1", "xm2"),
    "nmirror":   ("xm3", "xm4", "xm5", "xm6"),
    "pmirror":   ("xm7", "xm8"),
    "tail_bias": ("xm9", "xm10"),
}
NOISE_PARTS = {"flicker": "1overf", "thermal": "id"}
NOISE_COMPONENTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                    "rbps", "rbsb", "rd", "rg", "rs")

# mirror nodes: diode role and every role gated by the node
MIRROR_NODES = {
    "x1": ("xm3", ("xm3", "xm5")),
    "x2": ("xm4", ("xm4", "xm6")),
    "y":  ("xm7", ("xm7", "xm8")),
}
MIRROR_ROLES = ("xm3", "xm4", "xm5", "xm6", "xm7", "xm8")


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
    for needed in ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10"):
        if needed not in roles:
            raise BenchError(f"the OTA netlist has no instance {needed.upper()}")
    return roles


# ------------------------------------------------------------------------
# Corner decks
# ------------------------------------------------------------------------

def mirror_paths(roles):
    return [roles[r].path(u) for r in MIRROR_ROLES for u in roles[r].units()]


def device_paths(roles):
    return [role.path(u) for role in roles.values() for u in role.units()]


def window_levels(vdd):
    count = int(round(vdd / VCM_STEP_V))
    return [round(step * VCM_STEP_V, 3) for step in range(count + 1)]


def corner_deck(corner, options, condition, roles):
    """The runner's part of a corner's deck: kit, conditions and probe lists."""
    probes = {
        "pair_units":         [roles["xm2"].path(u) for u in roles["xm2"].units()],
        "tail_strings":       [roles["xm9"].path(u) for u in roles["xm9"].tops()],
        "branch_y_strings":   [roles["xm5"].path(u) for u in roles["xm5"].tops()],
        "branch_out_strings": [roles["xm6"].path(u) for u in roles["xm6"].tops()],
        "bias_strings":       [roles["xm10"].path(u) for u in roles["xm10"].tops()],
        "mirror_units":       mirror_paths(roles),
        "window_vcm":         [f"{level:.3f}" for level in window_levels(corner.vdd)],
    }
    lines = [f"* corner {corner.name} of the {BENCH_NAME} bench, written by cesta_noise.otabench",
             *ngspice.model_lines("sky130", corner),
             f".temp {corner.temp:g}",
             f".option {options}",
             f".param vdd={corner.vdd:g} iref={condition['iref']:.9g} cload={corner.params['cload']:g}",
             f".param vcm={condition['vcm']:.9g} vout_op={condition['vout_op']:.9g}",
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


def parse_points(text, tag, width):
    """The numbers of every `tag = ...` line of a bench log, width to a line."""
    points = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals or name.strip() != tag:
            continue
        words = value.split()
        if len(words) != width:
            raise BenchError(f"{tag} '{line.strip()}' does not hold {width} numbers")
        points.append(tuple(_number(tag, word) for word in words))
    if not points:
        raise BenchError(f"the bench output holds no {tag} lines")
    return points


def parse_contributions(text):
    """Integrated output noise of every device and part, as rms volts."""
    total = None
    devices = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        number = _number(name, value.strip())
        if name == "onoise_total":
            total = number
            continue
        if not name.startswith("onoise_total."):
            raise BenchError(f"noise vector {name} is not a device contribution")
        segments = name[len("onoise_total."):].split(".")
        part = "total"
        if segments[-1] in NOISE_COMPONENTS:
            part = segments.pop()
        devices.setdefault(".".join(segments), {})[part] = number
    if total is None:
        raise BenchError("onoise_total is missing from the bench output")
    return total, devices


def device_group(path, groups=NOISE_GROUPS):
    """The noise group of a device, from its OTA instance in the path."""
    segments = path.split(".")
    if len(segments) >= 3 and segments[1] == OTA_INSTANCE:
        for group, instances in groups.items():
            if segments[2] in instances:
                return group
    raise BenchError(f"noise contributor {path} fits no device group")


def group_noise(devices, total, expected=(), groups=NOISE_GROUPS):
    """Output noise power of each group, split into flicker and thermal parts.

    Every device must fit a group, and every expected device must bring its
    total, flicker and thermal contributions.
    """
    for path in expected:
        if path not in devices:
            raise BenchError(f"noise contribution of {path} is missing")
    powers = {group: {"total": 0.0, "flicker": 0.0, "thermal": 0.0} for group in groups}
    for path, parts in devices.items():
        group = device_group(path, groups)
        for part in ("total", *NOISE_PARTS.values()):
            if part not in parts:
                raise BenchError(f"noise contribution {path}.{part} is missing")
        powers[group]["total"] += parts["total"] ** 2
        for name, part in NOISE_PARTS.items():
            powers[group][name] += parts[part] ** 2
    if total <= 0:
        raise BenchError(f"total output noise {total} is not positive")

    output_power = total ** 2
    flicker_power = sum(power["flicker"] for power in powers.values())
    if flicker_power <= 0:
        raise BenchError("the devices give no flicker noise")
    figures = {}
    for group, power in powers.items():
        for name in NOISE_PARTS:
            figures[f"share_{group}_{name}"] = power[name] / output_power
    figures["pair_flicker_fraction"] = powers["pair"]["flicker"] / flicker_power
    figures["group_power_error"] = sum(p["total"] for p in powers.values()) / output_power - 1.0
    figures["largest_noise_group"] = max(powers, key=lambda group: powers[group]["total"])
    return figures


# ------------------------------------------------------------------------
# Input-referred noise
# ------------------------------------------------------------------------

def integrate_density(points):
    """Integral of a power density over its frequencies, power law per segment."""
    ordered = sorted(points)
    area = 0.0
    for (f1, s1), (f2, s2) in zip(ordered, ordered[1:]):
        if f1 <= 0 or s1 <= 0 or s2 <= 0:
            raise BenchError(f"noise density {s1:g} at {f1:g} Hz cannot be integrated")
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1.0) < 1e-9:
            area += s1 * f1 * math.log(ratio)
        else:
            area += s1 * f1 / (slope + 1.0) * (ratio ** (slope + 1.0) - 1.0)
    return area


def _log_interpolate(points, frequency):
    """Value at frequency from (f, value) points, linear in log f."""
    ordered = sorted(points)
    if not ordered[0][0] * (1 - 1e-9) <= frequency <= ordered[-1][0] * (1 + 1e-9):
        raise BenchError(f"{frequency:g} Hz lies outside {ordered[0][0]:g} to {ordered[-1][0]:g} Hz")
    for (f1, v1), (f2, v2) in zip(ordered, ordered[1:]):
        if frequency <= f2 * (1 + 1e-9):
            if f2 == f1:
                return v1
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return v1 + min(max(share, 0.0), 1.0) * (v2 - v1)
    return ordered[-1][1]


def check_band(frequencies, band=NOISE_BAND_HZ, per_decade=NOISE_PER_DECADE):
    low, high = min(frequencies), max(frequencies)
    if abs(low / band[0] - 1) > 1e-4 or abs(high / band[1] - 1) > 1e-4:
        raise BenchError(f"the noise run spans {low:g} to {high:g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    needed = per_decade * math.log10(band[1] / band[0]) + 1
    if len(frequencies) < round(needed):
        raise BenchError(f"the noise run has {len(frequencies)} points, fewer than {needed:.0f}")


def input_noise(noise_points, ac_points, spots=NOISE_SPOTS_HZ):
    """Input-referred densities and rms, the output density divided by |A(f)| per point."""
    check_band([f for f, *_ in noise_points])
    gain_db = [(f, magnitude) for f, magnitude, _ in ac_points]
    density = []
    for frequency, output, _ in noise_points:
        gain = 10 ** (_log_interpolate(gain_db, frequency) / 20)
        density.append((frequency, output / gain))
    figures = {"noise_in_uvrms": math.sqrt(integrate_density([(f, d * d) for f, d in density])) * 1e6}
    log_density = [(f, math.log(d)) for f, d in density if d > 0]
    if len(log_density) != len(density):
        raise BenchError("the noise run gives a density that is not positive")
    for spot in spots:
        figures[f"noise_in_{spot:g}hz_nv"] = math.exp(_log_interpolate(log_density, spot)) * 1e9
    return figures


def check_agreement(value, reference, limit, what):
    if reference <= 0 or abs(value / reference - 1.0) > limit:
        raise BenchError(f"{what}: {value:.6g} against {reference:.6g}, more than {limit:.0%} apart")


# ------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------

def _crossing(points, level, index):
    """First frequency where column index falls through level, with the other columns there."""
    for before, after in zip(points, points[1:]):
        if before[index] >= level > after[index]:
            share = (before[index] - level) / (before[index] - after[index])
            frequency = before[0] * (after[0] / before[0]) ** share
            return frequency, [b + share * (a - b) for b, a in zip(before[1:], after[1:])]
    raise BenchError(f"the open-loop response never falls through {level:g}")


def loop_figures(ac_points, loop_gain_db=LOOP_GAIN_DB):
    """Crossovers and phase margins of A_OL, phase taken from its low-frequency sign."""
    ordered = sorted(ac_points)
    first_phase = ordered[0][2]
    reference = 180.0 * round(first_phase / 180.0)
    if abs(first_phase - reference) > PHASE_SIGN_SLACK:
        raise BenchError(f"low-frequency phase {first_phase:g} deg is not near 0 or 180 deg")
    relative = [(f, magnitude, phase - reference) for f, magnitude, phase in ordered]
    if relative[0][1] < loop_gain_db:
        raise BenchError(f"the low-frequency gain {relative[0][1]:g} dB is below {loop_gain_db:g} dB")

    f_loop, (_, phase_loop) = _crossing(relative, loop_gain_db, 1)
    f_unity, (_, phase_unity) = _crossing(relative, 0.0, 1)
    f_phase, _ = _crossing(relative, -135.0, 2)
    return {"f_40db_hz": f_loop, "pm_40db_deg": 180.0 + phase_loop,
            "f_unity_hz": f_unity, "pm_unity_deg": 180.0 + phase_unity,
            "f_phase_135_hz": f_phase}


# ------------------------------------------------------------------------
# Mirror pole estimate
# ------------------------------------------------------------------------

def diode_conductance(units_bottom_up):
    """Small-signal conductance of a series stack with every gate on its top drain."""
    def top_voltage(current):
        node = 0.0
        for unit in units_bottom_up:
            if unit["gds"] <= 0:
                raise BenchError(f"unit output conductance {unit['gds']} is not positive")
            node += (current - unit["gm"] * (1.0 - node) + unit["gmbs"] * node) / unit["gds"]
        return node

    # The top voltage is affine in the current, so two trial currents solve it for 1 V.
    offset = top_voltage(0.0)
    slope = top_voltage(1.0) - offset
    if slope == 0:
        raise BenchError("the diode stack has no conductance")
    return (1.0 - offset) / slope


def mirror_poles(units, roles):
    """Pole of every mirror node, diode conductance against the gate capacitance."""
    figures = {}
    for node, (diode, gated) in MIRROR_NODES.items():
        conductance = sum(diode_conductance([units[roles[diode].path(u)] for u in reversed(string)])
                          for string in roles[diode].strings)
        capacitance = sum(units[roles[r].path(u)]["cgg"] for r in gated for u in roles[r].units())
        if capacitance <= 0:
            raise BenchError(f"gate capacitance {capacitance} on {node.upper()} is not positive")
        figures[f"hand_g_{node}"] = conductance
        figures[f"hand_c_{node}"] = capacitance
        figures[f"hand_p_{node}_hz"] = conductance / (2 * math.pi * capacitance)
    figures["hand_f_135_hz"] = mirror_phase_point(figures["hand_p_x1_hz"], figures["hand_p_x2_hz"],
                                                  figures["hand_p_y_hz"])
    return figures


def mirror_phase(frequency, p_x1, p_x2, p_y):
    """Phase in degrees of the two signal paths to OUT, X2 direct and X1 through Y."""
    s = 1j * frequency
    response = 0.5 * (1 / (1 + s / p_x2) + 1 / ((1 + s / p_x1) * (1 + s / p_y)))
    return math.degrees(math.atan2(response.imag, response.real))


def mirror_phase_point(p_x1, p_x2, p_y, target=-45.0):
    """Frequency where the mirror paths add target degrees to the dominant pole."""
    low, high = 1e-3 * min(p_x1, p_x2, p_y), 1e3 * max(p_x1, p_x2, p_y)
    if mirror_phase(high, p_x1, p_x2, p_y) > target:
        raise BenchError("the mirror poles never reach the phase point")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mirror_phase(middle, p_x1, p_x2, p_y) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------
# Common-mode window
# ------------------------------------------------------------------------

def pick_window(points, out_level, nominal, budget=GAIN_BUDGET_DB, held=OUT_HELD_V):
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
    check_bench_params(text)
    return target


def check_bench_params(text):
    """Refuse a bench that sets a parameter of its own that corner.spice sets per corner."""
    for name in RUNNER_PARAMS:
        if re.search(rf"(?im)^\.param\b.*\b{name}\s*=", text):
            raise BenchError(f"the bench netlist sets .param {name}, which corner.spice sets per corner")


def run_corner(corner, bench, ota, options, condition, roles, out):
    folder = out / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(ngspice.spiceinit("sky130")) + "\n")
    (folder / "corner.spice").write_text(corner_deck(corner, options, condition, roles))
    shutil.copyfile(ota, folder / "bioamp_ota.spice")
    shutil.copyfile(bench, folder / bench.name)

    try:
        log = ngspice.execute("sky130", folder, bench.name, RUN_TIMEOUT_S)
    except ngspice.NgspiceError as error:
        raise BenchError(f"corner {corner.name}: {error}") from None

    try:
        return corner_figures(corner, log, roles, condition)
    except BenchError as error:
        raise BenchError(f"corner {corner.name}: {error}") from None


def corner_figures(corner, log, roles, condition):
    levels = window_levels(corner.vdd)
    figures, units, sweep = parse_output(log, mirror_paths(roles), levels)
    result = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd}
    result.update(condition)
    result.update(figures)
    result.update(hand_check(figures, units, roles))
    result["window_low_v"], result["window_high_v"] = pick_window(sweep, condition["vout_op"], condition["vcm"])
    result["sweep_low_v"], result["sweep_high_v"] = levels[0], levels[-1]

    # noise
    ac_points = parse_points(log, "ac_point", 3)
    noise_points = parse_points(log, "noise_point", 3)
    total, devices = parse_contributions(log)
    ngspice_input = _number("inoise_total", _scalar(log, "inoise_total")) * 1e6
    result.update(input_noise(noise_points, ac_points))
    result["noise_in_ngspice_uvrms"] = ngspice_input
    result["noise_out_uvrms"] = total * 1e6
    result.update(group_noise(devices, total, device_paths(roles)))
    # ngspice divides each segment of inoise_total by the gain at its upper end, so
    # it reads high where the gain falls in the band. The fine noise grid keeps that small.
    check_agreement(result["noise_in_uvrms"], ngspice_input, NOISE_AGREEMENT,
                    "integrated input noise against inoise_total")
    check_agreement(1.0 + result["group_power_error"], 1.0, POWER_AGREEMENT,
                    "sum of group noise powers against onoise_total")

    # loop
    result.update(loop_figures(ac_points))
    result.update(mirror_poles(units, roles))
    return result


def _scalar(text, name):
    found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError(f"figure {name} is missing from the bench output")
    return found.group(1)


# ------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------

def load_setup(root, sizes_path=None):
    """Corners, simulator options and sizes."""
    try:
        corners = ngspice.corners("sky130", root)
        options = ngspice.options("sky130", root)
        ngspice.pdk_root()
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    for corner in corners:
        if "cload" not in corner.params:
            raise BenchError(f"corner {corner.name}: no cload in its params")

    try:
        sized = sizes_file.load(sizes_path or root / "design/sky130/sizes.toml", "sky130")
    except (sizes_file.SizesError, KitError) as error:
        raise BenchError(str(error)) from None
    return corners, options.strip(), sized


def corner_conditions(sized, corners):
    """Reference current, VCM and OUT's rest level of each corner, from the sizes."""
    try:
        sized.check_corners([corner.name for corner in corners])
    except sizes_file.SizesError as error:
        raise BenchError(str(error)) from None
    conditions = {}
    for corner in corners:
        condition = {"iref": sized.i_ref_at(corner.name), "vcm": sized.vcm_at(corner.name), "vout_op": sized.out_rest_v}
        for name in ("vcm", "vout_op"):
            if not condition[name] < corner.vdd:
                raise BenchError(f"corner {corner.name}: {name} = {condition[name]:g} V is not below "
                                 f"the {corner.vdd:g} V supply")
        conditions[corner.name] = condition
    return conditions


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

    rows += ["", f"{'corner':8} {'vn_uvrms':>8} {'vn_1hz':>7} {'vn_1khz':>7} {'pair_fl':>7} "
                 f"{'f40_hz':>7} {'pm40':>6} {'pm_ugf':>6} {'f135_hz':>7} {'hand_hz':>7}"]
    for name, r in results.items():
        rows.append(f"{name:8} {r['noise_in_uvrms']:8.3f} {r['noise_in_1hz_nv']:7.1f} "
                    f"{r['noise_in_1000hz_nv']:7.1f} {r['pair_flicker_fraction']:7.3f} "
                    f"{r['f_40db_hz']:7.0f} {r['pm_40db_deg']:6.1f} {r['pm_unity_deg']:6.1f} "
                    f"{r['f_phase_135_hz']:7.0f} {r['hand_f_135_hz']:7.0f}")
    rows += noise_notes(results)
    return "\n".join(rows)


def noise_notes(results, budget=OTA_NOISE_UVRMS, pair_minimum=PAIR_FLICKER_MIN):
    """Warnings on the noisiest corner and on corners short of the pair's flicker share."""
    notes = []
    worst = max(results, key=lambda name: results[name]["noise_in_uvrms"])
    if results[worst]["noise_in_uvrms"] >= budget:
        notes.append(f"note: {worst} gives {results[worst]['noise_in_uvrms']:.2f} uVrms, "
                     f"at or above the core's {budget:.2f} uVrms")
    for name, result in results.items():
        if result["pair_flicker_fraction"] < pair_minimum:
            notes.append(f"note: {name} puts {result['pair_flicker_fraction']:.1%} of the flicker "
                         f"power in the pair, below {pair_minimum:.0%}")
    return notes


def run(root, out, names=None, jobs=MAX_JOBS, sizes_path=None):
    root, out = Path(root).resolve(), Path(out).resolve()
    corners, options, sized = load_setup(root, sizes_path)
    if names:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise BenchError(f"unknown corners {', '.join(unknown)}")
        corners = [known[name] for name in names]
    conditions = corner_conditions(sized, corners)

    ota = root / "build/sky130/bioamp_ota.spice"
    if not ota.exists():
        raise BenchError(f"{ota}: missing (run make netlist)")
    roles = read_roles(ota.read_text())
    out.mkdir(parents=True, exist_ok=True)
    bench = netlist_bench(root, out)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = {corner.name: pool.submit(run_corner, corner, bench, ota, options, conditions[corner.name],
                                            roles, out)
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
    command.add_argument("--sizes", help="sizes file (default: design/sky130/sizes.toml under the root)")
    command.add_argument("--corner", action="append", dest="corners")
    command.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = command.parse_args(argv)
    try:
        results = run(args.root, args.out, args.corners, args.jobs, args.sizes)
    except BenchError as error:
        print(f"otabench: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
