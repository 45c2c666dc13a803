# ========================================================================
# sizer.py  sizes of the bioamp core from its noise budget
# ========================================================================
import math
import shutil
import tomllib
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import amplifier, biascell, fit, ngspice, sizes
from .kits import kit as find_kit

# ------------------------------------------------------------------------
# Targets and fixed choices
# ------------------------------------------------------------------------
# The targets keep a margin of 10% on each binding row of the specification.

MARGIN            = 0.10
PSEUDO_NOISE_UV   = 2.5
GAIN_HALF_DB      = 0.7
DC_PATH_SHARE     = 1.0
QUARTER_NOISE_UV  = 6.6
PAIR_FLICKER_MIN  = 0.60
VSD_PAIR_MIN_V    = 0.2
F_LOW_HZ          = 1.7
ROUNDS            = 10
SETTLED           = 0.01
CURRENT_STEP_A    = 1e-9

# Pair counts are multiples of four, the only arrays whose INP and INN routing is an
# exact image of each other, so that the input nets' capacitances match.
PAIR_COUNTS       = (4, 8, 12, 16)
PAIR_WIDTHS_UM    = (10.0, 12.5, 15.0, 17.5, 20.0, 22.5, 25.0)
NMIRROR_SERIES    = (4, 6, 8, 10, 12, 14, 16)
PMIRROR_SERIES    = (3, 6, 12)
TAIL_RATIOS       = (2, 3, 4, 6, 8)
C1_UNITS          = tuple(range(90, 121))
CAP_UNIT_UM       = 10.0
NOISE_CORNERS_TC  = ("ss_cold", "sf_cold", "ff_hot", "fs_hot")


class SizerError(RuntimeError):
    """A sizing run that cannot be made or did not settle."""


@dataclass(frozen=True)
class Targets:
    current_a:      float
    noise_block_uv: float
    noise_core_uv:  float
    f_high_hz:      float
    gain_db:        float
    gain_half_db:   float


def targets(rows):
    """The sizer's targets from the specification's rows, each with its margin."""
    try:
        current = rows["supply_current"]["max"] * 1e-6 * (1 - MARGIN)
        block = rows["noise"]["max"] * (1 - MARGIN)
        f_high = rows["bandwidth"]["min"] * (1 + MARGIN)
        gain = (rows["gain"]["min"] + rows["gain"]["max"]) / 2
    except (KeyError, TypeError) as error:
        raise SizerError(f"the specification lacks a row or limit the sizer needs: {error}") from None
    return Targets(current, block, math.sqrt(block ** 2 - PSEUDO_NOISE_UV ** 2), f_high, gain, GAIN_HALF_DB)


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

def _read(path, missing):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizerError(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: not valid TOML: {error}") from None


def specification(kit_name, root):
    table = _read(Path(root, ngspice.LIMITS.format(kit=kit_name)), "no specification")
    return {row["name"]: row for row in table.get("spec", [])}


def fit_table(path, kit_name, corner_names):
    """{(role, corner): entry} of a fit.toml, every role at every corner."""
    table = _read(path, "no fit file (run cesta-noise fit first)")
    if table.get("kit") != kit_name:
        raise SizerError(f"{path} is for kit {table.get('kit')!r}, not {kit_name}")
    return index_fits(table.get("fit", []), corner_names, str(path))


NEEDED = ("gm_s", "gamma", "k_v2f", "alpha", "cox_f_m2", "total_w_um", "total_l_um", "vgs_v", "id_a")


def index_fits(entries, corner_names, where="the fit"):
    found = {}
    for entry in entries:
        key = (entry.get("role"), entry.get("corner"))
        for name in NEEDED:
            value = entry.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizerError(f"{where}: {key[0]} at {key[1]}: '{name}' is missing or not a number")
        found[key] = entry
    missing = [f"{role} at {name}" for role in sizes.ROLES for name in corner_names if (role, name) not in found]
    if missing:
        raise SizerError(f"{where} has no fit of {', '.join(missing[:4])}")
    return found


# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    kit:         str
    i_ref_a:     float
    devices:     dict
    cell:        object
    c1_units:    int
    c2_units:    int
    vcm_ratio:   float
    out_rest_v:  float
    corner_bias: dict = field(default_factory=dict)
    corner_vcm:  dict = field(default_factory=dict)

    def numbers(self):
        """Every size as a number, for the alternation's settling test."""
        found = {"i_ref_a": self.i_ref_a, "resistor_l_um": self.cell.resistor_l_um,
                 "c1_units": self.c1_units, "c2_units": self.c2_units}
        for role, device in self.devices.items():
            for name in ("w_um", "l_um", "parallel", "series"):
                found[f"{role}.{name}"] = getattr(device, name)
        return found


def largest_move(before, after):
    """The largest relative change of any size between two designs, and its name."""
    old, new = before.numbers(), after.numbers()
    moves = {name: abs(new[name] - old[name]) / abs(old[name]) for name in old}
    name = max(sorted(moves), key=lambda key: moves[key])
    return moves[name], name


def with_count(device, parallel=None, series=None):
    return replace(device, parallel=parallel or device.parallel, series=series or device.series)


# ------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------

# sw_cap_mim_ca and sw_cap_mim_dw of the kit's parameters_cap_nom, _high and _low files
def mim_capacitance(w_um, l_um, corner_cap):
    """cap_mim_m3_1 of the kit: ca·(w + dw)·(l + dw), with ca and dw at the corner."""
    ca = {"typ": 2e-15, "high": 2e-15 + 2.3e-16, "low": 2e-15 - 2.2e-16}[corner_cap]
    dw = {"typ": 0.15, "high": 0.15 + 0.095, "low": 0.15 - 0.095}[corner_cap]
    return ca * (w_um + dw) * (l_um + dw)


# ------------------------------------------------------------------------
# One corner from the fitted point
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """Role figures at a corner, scaled from the fitted point to a design and current."""

    roles:      dict
    vsg_pair:   float
    vgs_n:      float
    vov_n:      float
    vsg_p:      float
    vdsat_tail: float
    cin:        float
    gout:       float
    i_ref:      float
    pole_n:     float
    pole_p:     float


def role_point(entry, device, fitted, current):
    """An amplifier.Role of a device at a current, from its fit at another size and current.

    Weak inversion (the pair) keeps gm/Id; strong inversion (mirrors, tail) keeps the
    square law, so gm goes as the root of I·W/L.
    """
    ratio = current / entry["id_a"]
    if device.role == "pair":
        gm = entry["gm_s"] * ratio
    else:
        shape = (device.parallel / fitted.parallel) * (fitted.series / device.series)
        gm = entry["gm_s"] * math.sqrt(ratio * shape)
    area = device.area_um2 * 1e-12
    return amplifier.Role(gm, entry["gamma"], entry["k_v2f"], entry["alpha"], entry["cox_f_m2"], area, current)


def corner_point(design, fitted_devices, fits, at, i_ref):
    """The roles, node voltages and loads of the core at a corner and reference current."""
    devices = design.devices
    tail = i_ref * devices["tail"].parallel / devices["bias"].parallel
    currents = {"pair": tail / 2, "nmirror": tail / 2, "pmirror": tail / 2, "tail": tail, "bias": i_ref}
    roles = {role: role_point(fits[(role, at.name)], devices[role], fitted_devices[role], currents[role])
             for role in sizes.ROLES}

    pair = fits[("pair", at.name)]
    width, fitted_width = devices["pair"].w_um * devices["pair"].parallel, fitted_devices["pair"].w_um * fitted_devices["pair"].parallel
    density = (currents["pair"] / width) / (pair["id_a"] / fitted_width)
    vsg_pair = pair["vgs_v"] + pair["id_a"] / pair["gm_s"] * math.log(density)

    def strong(role):
        entry = fits[(role, at.name)]
        overdrive = 2 * entry["id_a"] / entry["gm_s"]
        gm = roles[role].gm
        new_overdrive = 2 * currents[role] / gm
        return entry["vgs_v"] - overdrive + new_overdrive, new_overdrive

    vgs_n, vov_n = strong("nmirror")
    vsg_p, _ = strong("pmirror")
    ut = amplifier.thermal_voltage(at.temp + 273.15)
    vdsat_tail = 2 * tail / roles["tail"].gm + 2 * ut

    cgg = pair.get("cgg_f")
    if not isinstance(cgg, (int, float)) or not cgg > 0:
        raise SizerError(f"the fit of pair at {at.name} has no gate capacitance cgg_f")
    cin = cgg * devices["pair"].area_um2 / fitted_devices["pair"].area_um2

    # mirror poles: each diode's gm against the gates of its own stack and its copy
    poles = {}
    for role in ("nmirror", "pmirror"):
        entry = fits[(role, at.name)]
        value = entry.get("cgg_f")
        if not isinstance(value, (int, float)) or not value > 0:
            raise SizerError(f"the fit of {role} at {at.name} has no gate capacitance cgg_f")
        cgg = value * devices[role].area_um2 / fitted_devices[role].area_um2
        poles[role] = roles[role].gm / (2 * math.pi * 2 * cgg)

    gout = 0.0
    for role in ("nmirror", "pmirror"):
        entry = fits[(role, at.name)]
        value = entry.get("gout_s")
        if not isinstance(value, (int, float)) or not value > 0:
            raise SizerError(f"the fit of {role} at {at.name} has no output conductance gout_s")
        gout += value * (currents[role] / entry["id_a"]) * (fitted_devices[role].series / devices[role].series)
    return Point(roles, vsg_pair, vgs_n, vov_n, vsg_p, vdsat_tail, cin, gout, i_ref, poles["nmirror"], poles["pmirror"])


def open_loop_gain(point, cload, f):
    """A_OL(f) of the current-mirror OTA: gm1·Z_out·H_n·(1 + H_p)/2, H a mirror's one-pole response."""
    s = 1j * np.asarray(f, dtype=float)
    gm1 = point.roles["pair"].gm
    dominant = point.gout / (2 * math.pi * cload)
    h_n, h_p = 1 / (1 + s / point.pole_n), 1 / (1 + s / point.pole_p)
    return gm1 / point.gout / (1 + s / dominant) * h_n * (1 + h_p) / 2


def unity_gain_frequency(point, cload):
    """Where |A_OL| falls through one, by bisection in log frequency."""
    low, high = math.log(point.gout / (2 * math.pi * cload)), math.log(1e10)
    if abs(open_loop_gain(point, cload, math.exp(low))) <= 1 or abs(open_loop_gain(point, cload, math.exp(high))) >= 1:
        raise SizerError("the open-loop gain does not fall through one between the dominant pole and 10 GHz")
    for _ in range(80):
        middle = (low + high) / 2
        if abs(open_loop_gain(point, cload, math.exp(middle))) > 1:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# ------------------------------------------------------------------------
# Figures of a design at a corner
# ------------------------------------------------------------------------

def feedback(design, point, at):
    unit = mim_capacitance(CAP_UNIT_UM, CAP_UNIT_UM, at.cap)
    return amplifier.Feedback(design.c1_units * unit, design.c2_units * unit, point.cin, F_LOW_HZ)


def figures(design, point, at, vdd_min, startup_a=0.0, exact=True):
    """The predicted figures of the core at one corner; exact integrals unless searching."""
    loop = feedback(design, point, at)
    temp_k = at.temp + 273.15
    gm1 = point.roles["pair"].gm
    a_ol = gm1 / point.gout
    open_loop = math.sqrt(amplifier.open_loop_noise(point.roles, temp_k)) * 1e6 if exact else math.nan
    if exact:
        powers = amplifier.band_noise(loop, point.roles, temp_k)
        shot = sum(amplifier.band_noise(loop, point.roles, temp_k, pair_shot=True).values())
        flicker = amplifier.flicker_power(loop, point.roles, temp_k)
    else:
        powers, flicker = amplifier.grid_noise(loop, point.roles, temp_k)
        shot = sum(amplifier.grid_noise(loop, point.roles, temp_k, pair_shot=True)[0].values())
    total = sum(powers.values())
    tail = point.roles["tail"].id
    cload = at.params["cload"]
    result = {
        "i_ref_a":          point.i_ref,
        "i_tail_a":         tail,
        "i_core_a":         2 * point.i_ref + 2 * tail + startup_a,
        "i_ota_a":          point.i_ref + 2 * tail,
        "i_with_dc_path_a": (2 + DC_PATH_SHARE) * point.i_ref + 2 * tail + startup_a,
        "gm_pair_s":        gm1,
        "a_ol_db":          20 * math.log10(a_ol),
        "ugf_hz":           unity_gain_frequency(point, cload) if exact else math.nan,
        "mirror_pole_n_hz": point.pole_n,
        "mirror_pole_p_hz": point.pole_p,
        "c1_f":             loop.c1,
        "c2_f":             loop.c2,
        "cin_f":            loop.cin,
        "beta":             loop.beta,
        "gain_db":          20 * math.log10(loop.closed_loop_gain(a_ol)),
        "f_high_hz":        loop.f_high(gm1, cload),
        "noise_core_uvrms": math.sqrt(total) * 1e6,
        "noise_ota_open_uvrms": open_loop,
        "noise_core_shot_uvrms": math.sqrt(shot) * 1e6,
        "pair_flicker_share": flicker["pair"] / sum(flicker.values()),
        "window_low_v":     point.vgs_n + VSD_PAIR_MIN_V - point.vsg_pair,
        "window_high_v":    vdd_min - point.vdsat_tail - point.vsg_pair,
        "y_margin_v":       at.vdd - point.vsg_p - point.vov_n,
    }
    for group, power in powers.items():
        result[f"share_{group}"] = power / total
    return result


def quarter_pair(design):
    """The design with the pair's W·L divided by four (a quarter of its units)."""
    pair = design.devices["pair"]
    quarter = replace(pair, w_um=pair.w_um / 4)
    return replace(design, devices={**design.devices, "pair": quarter})


# ------------------------------------------------------------------------
# Evaluation at every corner
# ------------------------------------------------------------------------

def case_currents(cell_runs, tc_factors, corners_of, scale=1.0):
    """{case: (corner, reference current, start-up current, bias resistor voltage)}.

    Every corner is taken flat, as ngspice has it, and cold and hot again with the bias
    resistor scaled by its tc1 and tc2. The resistor's voltage, n·U_T·ln(ratio), does not
    move with its resistance, so it is the same in both.
    """
    cases = {}
    for at in corners_of:
        run = cell_runs[at.name]
        cases[at.name] = (at, run["i_ref_a"] * scale, run["i_startup_a"], run["v_ns"])
        if at.name in NOISE_CORNERS_TC:
            current = biascell.tc_current(run["i_ref_a"] * scale, tc_factors[at.name])
            cases[f"{at.name}_tc"] = (at, current, run["i_startup_a"], run["v_ns"])
    return cases


def evaluate(design, fitted_devices, fits, cases, exact=True):
    """{case: figures} of a design at every case of case_currents."""
    vdd_min = min(case[0].vdd for case in cases.values())
    results = {}
    for name, (at, current, startup, v_resistor) in cases.items():
        point = corner_point(design, fitted_devices, fits, at, current)
        results[name] = figures(design, point, at, vdd_min, startup, exact)
        results[name]["v_bias_resistor_v"] = v_resistor
        results[name]["vcm_v"] = design.vcm_ratio * v_resistor
    return results


def worst(results, name, largest=True):
    """The case with the largest (or least) figure, and the figure."""
    pick = max if largest else min
    case = pick(sorted(results), key=lambda key: results[key][name])
    return case, results[case][name]


def window(results):
    """The common input common-mode window of every case: (low, high)."""
    low = max(result["window_low_v"] for result in results.values())
    high = min(result["window_high_v"] for result in results.values())
    return low, high


def vcm_range(results):
    """The range of VCM/V_R, VCM over the bias resistor's voltage, that fits every case's window.

    VCM is the bias current through a resistor of the bias resistor's type, so it is a fixed
    multiple of the bias resistor's voltage n·U_T·ln(ratio): it rises with temperature as
    the pair's source-gate voltage falls, and never moves with VDD.
    """
    low = max(result["window_low_v"] / result["v_bias_resistor_v"] for result in results.values())
    high = min(result["window_high_v"] / result["v_bias_resistor_v"] for result in results.values())
    return low, high


def misses(results, goal, quarter_uv=None):
    """Every target that the predictions miss, with its figure and by how much."""
    found = []
    case, value = worst(results, "i_with_dc_path_a")
    if value > goal.current_a:
        found.append(f"current {value * 1e6:.3f} uA at {case} over {goal.current_a * 1e6:.2f} uA")
    case, value = worst(results, "noise_core_uvrms")
    if value > goal.noise_core_uv:
        found.append(f"core noise {value:.3f} uVrms at {case} over {goal.noise_core_uv:.3f} uVrms")
    case, value = worst(results, "f_high_hz", largest=False)
    if value < goal.f_high_hz:
        found.append(f"f_high {value:.0f} Hz at {case} under {goal.f_high_hz:.0f} Hz")
    for largest in (True, False):
        case, value = worst(results, "gain_db", largest)
        if abs(value - goal.gain_db) > goal.gain_half_db:
            found.append(f"gain {value:.2f} dB at {case} outside {goal.gain_db:g} ± {goal.gain_half_db:g} dB")
    case, value = worst(results, "pair_flicker_share", largest=False)
    if value < PAIR_FLICKER_MIN:
        found.append(f"pair flicker share {value:.1%} at {case} under {PAIR_FLICKER_MIN:.0%}")
    low, high = vcm_range(results)
    if low > high:
        found.append(f"no VCM fits every window: VCM/V_R must be at least {low:.3f} and at most {high:.3f}")
    outside = [case for case, result in sorted(results.items())
               if not result["window_low_v"] <= result["vcm_v"] <= result["window_high_v"]]
    if outside and low <= high:
        found.append(f"VCM lies outside the window at {', '.join(outside)}")
    case, value = worst(results, "y_margin_v", largest=False)
    if value < 0:
        found.append(f"the Y-side NMOS mirror leaves saturation at {case} by {-value:.3f} V")
    if quarter_uv is not None and quarter_uv < QUARTER_NOISE_UV:
        found.append(f"a quarter-area pair gives {quarter_uv:.3f} uVrms, under {QUARTER_NOISE_UV} uVrms")
    return found


# ------------------------------------------------------------------------
# One sizing round
# ------------------------------------------------------------------------

def current_bound(design, cell_runs, tc_factors, corners_of, goal):
    """The largest reference current at tt whose worst case meets the current target."""
    # the bias cell's two branches, the tail, the two mirror branches (half the tail each) and the DC path
    share = 2 + 2 * design.devices["tail"].parallel / design.devices["bias"].parallel + DC_PATH_SHARE
    cases = case_currents(cell_runs, tc_factors, corners_of, scale=1 / cell_runs["tt"]["i_ref_a"])
    bound = min((goal.current_a - startup) / (share * current) for _, current, startup, _ in cases.values())
    return math.floor(bound / CURRENT_STEP_A) * CURRENT_STEP_A


def area_um2(design):
    counts = {"pair": 2, "nmirror": 4, "pmirror": 2}
    return sum(count * design.devices[role].area_um2 for role, count in counts.items())


def violations(results, goal, quarter_uv):
    """How many of the search's constraints a candidate breaks."""
    low, high = vcm_range(results)
    broken = [
        worst(results, "noise_core_uvrms")[1] > goal.noise_core_uv,
        worst(results, "f_high_hz", largest=False)[1] < goal.f_high_hz,
        low > high,
        worst(results, "y_margin_v", largest=False)[1] < 0,
        worst(results, "pair_flicker_share", largest=False)[1] < PAIR_FLICKER_MIN,
        quarter_uv < QUARTER_NOISE_UV,
    ]
    return sum(broken)


def quarter_noise(design, fitted, fits, cases):
    results = evaluate(quarter_pair(design), fitted, fits, cases, exact=False)
    return worst(results, "noise_core_uvrms")[1]


def centre_gain(design, fitted, fits, cases, goal):
    """The C1 unit count that puts the spread of the gain in the middle of its window."""
    def spread(units):
        results = evaluate(replace(design, c1_units=units), fitted, fits, cases, exact=False)
        gains = [result["gain_db"] for result in results.values()]
        return max(abs(gain - goal.gain_db) for gain in gains), units
    return min(spread(units) for units in C1_UNITS)[1]


def size_round(design, fitted, fits, cell_runs, tc_factors, corners_of, goal):
    """The next design: current at its bound, then the least device area that meets the targets."""
    ranked = []
    for ratio in TAIL_RATIOS:
        devices = dict(design.devices)
        devices["tail"] = with_count(devices["tail"], parallel=ratio * devices["bias"].parallel)
        base = replace(design, devices=devices)
        i_ref = current_bound(base, cell_runs, tc_factors, corners_of, goal)
        cases = case_currents(cell_runs, tc_factors, corners_of, scale=i_ref / cell_runs["tt"]["i_ref_a"])
        base = replace(base, i_ref_a=i_ref)
        for width in PAIR_WIDTHS_UM:
            for parallel in PAIR_COUNTS:
                for n_series in NMIRROR_SERIES:
                    for p_series in PMIRROR_SERIES:
                        devices = dict(base.devices)
                        devices["pair"] = replace(devices["pair"], w_um=width, parallel=parallel)
                        devices["nmirror"] = with_count(devices["nmirror"], series=n_series)
                        devices["pmirror"] = with_count(devices["pmirror"], series=p_series)
                        candidate = replace(base, devices=devices)
                        results = evaluate(candidate, fitted, fits, cases, exact=False)
                        noise = worst(results, "noise_core_uvrms")[1]
                        # the quarter-area pair matters only to a design that meets the noise target
                        quarter = quarter_noise(candidate, fitted, fits, cases) if noise <= goal.noise_core_uv else math.inf
                        broken = violations(results, goal, quarter)
                        # a design that meets every target is ranked by area; one that does not, by noise
                        order = (area_um2(candidate), noise) if broken == 0 else (noise, area_um2(candidate))
                        ranked.append((broken, *order, ratio, width, parallel, n_series, p_series, cases, candidate))
    best = min(ranked, key=lambda row: row[:8])
    chosen, cases = best[-1], best[-2]

    chosen = replace(chosen, c1_units=centre_gain(chosen, fitted, fits, cases, goal))
    low, high = vcm_range(evaluate(chosen, fitted, fits, cases, exact=False))
    return replace(chosen, vcm_ratio=round((low + high) / 2, 3))


# ------------------------------------------------------------------------
# Alternation with the fit
# ------------------------------------------------------------------------

def first_guess(kit_name):
    """The fixed starting point of every run, so that two runs give the same file."""
    model = find_kit(kit_name)
    devices = {
        "pair":    sizes.Device("pair", model.pmos, 25.0, 4.0, 8, 1),
        "nmirror": sizes.Device("nmirror", model.nmos, 4.0, 20.0, 1, 10),
        "pmirror": sizes.Device("pmirror", "sky130_fd_pr__pfet_01v8_lvt", 8.0, 20.0, 1, 6),
        "tail":    sizes.Device("tail", model.pmos, 8.0, 8.0, 2, 1),
        "bias":    sizes.Device("bias", model.pmos, 8.0, 8.0, 1, 1),
    }
    cell = biascell.BiasCell(nmos_model=model.nmos, nmos_w_um=4.0, nmos_l_um=8.0, ratio=8,
                             resistor_model="sky130_fd_pr__res_xhigh_po_0p35", resistor_l_um=40.0,
                             startup_pmos_model=model.pmos, startup_pmos_w_um=0.42, startup_pmos_l_um=20.0,
                             startup_pmos_series=4, startup_pull_w_um=1.0, startup_pull_l_um=1.0,
                             startup_off_w_um=2.0, startup_off_l_um=1.0)
    return Design(kit_name, 0.25e-6, devices, cell, 105, 1, 5.0, 0.85)


@dataclass
class Outcome:
    design:    Design
    results:   dict
    fits:      list
    rounds:    int
    moves:     list
    quarter:   float
    cell_runs: dict
    tc:        dict


def settle_cell(kit_name, design, work, jobs, root):
    """The bias cell's resistor for the design's current, and the cell's run at every corner."""
    bias = design.devices["bias"]
    cell = biascell.solve_resistor(kit_name, design.cell, bias, design.i_ref_a, "tt", Path(work, "solve"), root=root)
    runs = biascell.run(kit_name, cell, bias, Path(work, "cell"), jobs, root)
    design = replace(design, cell=cell, corner_bias={name: runs[name]["i_ref_a"] for name in runs},
                     corner_vcm={name: round(design.vcm_ratio * runs[name]["v_ns"], 4) for name in runs})
    return design, runs


def fit_design(kit_name, design, work, jobs, root):
    path = Path(work, "sizes.toml")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(design))
    _, fits = fit.fit_kit(kit_name, path, Path(work, "fit"), jobs, root)
    return fits


def size(kit_name, root, work, jobs=None, rounds=ROUNDS):
    """Alternate sizing and fitting until no size moves by more than 1%."""
    if find_kit(kit_name).name != "sky130":
        raise SizerError(f"the sizer sizes the sky130 block only in this release, not {kit_name}")
    goal = targets(specification(kit_name, root))
    corners_of = ngspice.corners(kit_name, root)
    tc = {at.name: biascell.resistor_tc_factor(kit_name, at).factor for at in corners_of}
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)

    design, moves = first_guess(kit_name), []
    for number in range(1, rounds + 1):
        folder = work / f"round{number}"
        design, runs = settle_cell(kit_name, design, folder, jobs, root)
        entries = fit_design(kit_name, design, folder, jobs, root)
        fits = index_fits(entries, [at.name for at in corners_of])
        following = size_round(design, design.devices, fits, runs, tc, corners_of, goal)
        move, name = largest_move(design, following)
        moves.append((move, name))
        design = following
        if move <= SETTLED:
            break
    else:
        raise SizerError(f"the sizes did not settle in {rounds} rounds: the last round moved {name} by {move:.1%}")

    folder = work / "final"
    design, runs = settle_cell(kit_name, design, folder, jobs, root)
    entries = fit_design(kit_name, design, folder, jobs, root)
    fits = index_fits(entries, [at.name for at in corners_of])
    cases = case_currents(runs, tc, corners_of)
    results = evaluate(design, design.devices, fits, cases)
    quarter = worst(evaluate(quarter_pair(design), design.devices, fits, cases), "noise_core_uvrms")[1]
    return Outcome(design, results, entries, number, moves, quarter, runs, tc), goal


# ------------------------------------------------------------------------
# sizes.toml
# ------------------------------------------------------------------------

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6e}"


def _table(name, pairs):
    width = max(len(key) for key, _ in pairs)
    return [f"[{name}]"] + [f"{key:<{width}} = {_value(value)}" for key, value in pairs] + [""]


def _rule(title):
    return ["# " + "-" * 72, f"# {title}", "# " + "-" * 72, ""]


def document(design, outcome=None, goal=None, command=None):
    """The text of sizes.toml: the sizes, and the predictions where an outcome is given."""
    command = command or f"cesta-noise size --kit {design.kit}"
    lines = [f"# Generated by `{command}`; not edited.",
             "# " + "=" * 72,
             f"# sizes.toml  sizes of bioamp on {design.kit} from the sizer",
             "# " + "=" * 72,
             "",
             f'kit    = "{design.kit}"',
             'origin = "sizer"',
             ""]
    lines += _rule("Bias")
    lines += _table("bias", [("i_ref_a", design.i_ref_a)])
    if design.corner_bias:
        lines += _table("bias.corner", list(design.corner_bias.items()))
    lines += _table("bias_cell", [(item.name, getattr(design.cell, item.name)) for item in fields(design.cell)])
    lines += _table("output", [("rest_v", design.out_rest_v)])
    vcm = [("level_v", design.corner_vcm.get("tt", 0.0)), ("ratio", design.vcm_ratio)]
    lines += _table("vcm", vcm if design.corner_vcm else vcm[1:])
    if design.corner_vcm:
        lines += _table("vcm.corner", list(design.corner_vcm.items()))
    lines += _rule("Capacitors")
    lines += _table("capacitors", [("model", find_kit(design.kit).mim), ("unit_w_um", CAP_UNIT_UM),
                                   ("unit_l_um", CAP_UNIT_UM), ("c1_units", design.c1_units),
                                   ("c2_units", design.c2_units)])
    lines += _rule("Device roles")
    for role in sizes.ROLES:
        device = design.devices[role]
        lines += _table(f"device.{role}", [("model", device.model), ("w_um", device.w_um), ("l_um", device.l_um),
                                           ("parallel", device.parallel), ("series", device.series)])
    if outcome is not None:
        lines += predictions(outcome, goal)
    return "\n".join(lines).rstrip() + "\n"


def predictions(outcome, goal):
    low, high = window(outcome.results)
    ratio_low, ratio_high = vcm_range(outcome.results)
    found = misses(outcome.results, goal, outcome.quarter)
    lines = _rule("Predictions")
    lines += _table("targets", [("current_a", goal.current_a), ("noise_core_uvrms", goal.noise_core_uv),
                                ("noise_block_uvrms", goal.noise_block_uv), ("f_high_hz", goal.f_high_hz),
                                ("gain_db", goal.gain_db), ("gain_half_db", goal.gain_half_db),
                                ("f_low_hz", F_LOW_HZ), ("dc_path_share", DC_PATH_SHARE)])
    summary = [("rounds", outcome.rounds), ("area_um2", area_um2(outcome.design)),
               ("quarter_pair_noise_uvrms", outcome.quarter), ("vcm_ratio_low", ratio_low),
               ("vcm_ratio_high", ratio_high), ("fixed_window_low_v", low), ("fixed_window_high_v", high)]
    summary += [(f"move_round{number}", move) for number, (move, _) in enumerate(outcome.moves, 1)]
    lines += _table("summary", summary)
    lines += ["misses = [" + ", ".join(f'"{text}"' for text in found) + "]", ""]
    for case, result in outcome.results.items():
        lines += _table(f"prediction.{case}", list(result.items()))
    return lines


def write(kit_name, root, outcome, goal, sizes_out, fit_out, command=None):
    """sizes.toml and fit.toml, each moved into place only once both are made."""
    try:
        shown = Path(sizes_out).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        shown = str(sizes_out)
    files = {Path(sizes_out): document(outcome.design, outcome, goal, command),
             Path(fit_out): fit.document(kit_name, shown, outcome.fits)}
    fit.publish(files)
    return misses(outcome.results, goal, outcome.quarter)
