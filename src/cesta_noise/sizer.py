# ========================================================================
# sizer.py  sizes of the bioamp core from its noise budget
# ========================================================================
import itertools
import math
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from . import amplifier, biascell, block, fit, levelshifter, ngspice, pseudoresistor, rstelement, sizes
from .kits import kit as find_kit

# ------------------------------------------------------------------------
# Targets and fixed choices
# ------------------------------------------------------------------------
# The targets keep a margin of 10% on each binding row of the specification.

MARGIN            = 0.10
GAIN_HALF_DB      = 0.7
QUARTER_NOISE_UV  = 6.6
PAIR_FLICKER_MIN  = 0.60
VSD_PAIR_MIN_V    = 0.2
# the plan's 62 dB and 0.5 dB for the predicted A_OL's error against the open-loop bench
A_OL_MIN_DB       = 62.5
ROUNDS            = 10
SETTLED           = 0.01
CURRENT_STEP_A    = 1e-9
CURRENT_SLACK     = 0.005

# Pair counts are multiples of four, the only arrays whose INP and INN routing is an
# exact image of each other, so that the input nets' capacitances match.
PAIR_COUNTS       = (4, 8, 12, 16)
PAIR_WIDTHS_UM    = (10.0, 12.5, 15.0, 17.5, 20.0, 22.5, 25.0)
NMIRROR_SERIES    = (4, 6, 8, 10, 12, 14, 16)
PMIRROR_SERIES    = (3, 6, 12)
MIRROR_PARALLEL   = (1, 2)
TAIL_RATIOS       = (2, 3, 4, 6, 8)
C1_UNITS          = tuple(range(90, 121))
CAP_UNIT_UM       = 10.0
NOISE_CORNERS_TC  = ("ss_cold", "sf_cold", "ff_hot", "fs_hot")

# DC path, VCM and rest band
SWING_V           = 0.5
SWING_MARGIN_V    = 0.06
# OUT's 1% THD edge lies this many thermal voltages below VDD − 2·Id/gm of the PMOS mirror
PMOS_EDGE_UT      = 2.0
DELTA_C_F         = 10e-15
PR_SPREAD         = 0.1
# the VCM copy is one unit of the bias PMOS: a copy of another width does not scale in weak inversion
VCM_COPY_RATIO    = 1.0
VCM_FILTER_UNITS  = 5
LOWPASS_SIDES_UM  = tuple(2.0 + 0.25 * step for step in range(33))
LOWPASS_PARALLEL  = (1, 2, 4)
SIGNAL_HZ         = 10.0
F_LOW_MAX_HZ      = 1.7
VCM_FILTER_MAX_HZ = 1.0
PEAK_MAX_DB       = 0.3
SUPPLY_STEP_V     = 0.05
SHIFT_BODY_MIN_UM = 2.0
REST_CASE         = "tt"

# RST element: a weak-inversion NMOS whose gate comes from a replica of repeated units
RST_REPLICA_UNITS = (8, 16, 32, 64, 128, 256)
RST_REPLICA_RATIO = 1 / 64
RST_FEED_SERIES   = 8
# the replica's gate sits about this far above VCM while the feed is measured
RST_GATE_ABOVE_V  = 0.4
REST_STEP_V       = 0.005
# The RST switches take the element's gate, so they open in weak inversion and leave almost no charge:
# a charge on the non-inverting input reaches OUT times 1 + C1/C2.
RST_SWITCH_UM     = (0.42, 0.5)


class SizerError(RuntimeError):
    """A sizing run that cannot be made or did not settle."""


@dataclass(frozen=True)
class Targets:
    current_a:      float
    noise_block_uv: float
    f_high_hz:      float
    gain_db:        float
    gain_half_db:   float
    cmrr_db:        float
    psrr_db:        float


def targets(rows):
    """The sizer's targets from the specification's rows, each with its margin."""
    try:
        current = rows["supply_current"]["max"] * 1e-6 * (1 - MARGIN)
        block = rows["noise"]["max"] * (1 - MARGIN)
        f_high = rows["bandwidth"]["min"] * (1 + MARGIN)
        gain = (rows["gain"]["min"] + rows["gain"]["max"]) / 2
        cmrr = rows["cmrr"]["min"] * (1 + MARGIN)
        psrr = rows["psrr"]["min"] * (1 + MARGIN)
    except (KeyError, TypeError) as error:
        raise SizerError(f"the specification lacks a row or limit the sizer needs: {error}") from None
    return Targets(current, block, f_high, gain, GAIN_HALF_DB, cmrr, psrr)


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
    pseudo:      object = None
    shifter:     object = None
    lowpass_um:  float = 5.0
    lowpass_parallel: int = 1
    rst:         object = None
    vcm_share:   float = VCM_COPY_RATIO + RST_REPLICA_RATIO
    feed_ratio:  float = RST_REPLICA_RATIO

    def numbers(self):
        """Every size as a number, for the alternation's settling test."""
        found = {"i_ref_a": self.i_ref_a, "resistor_l_um": self.cell.resistor_l_um,
                 "c1_units": self.c1_units, "c2_units": self.c2_units}
        if self.shifter is not None:
            found["shifter.resistor_l_um"] = self.shifter.resistor_l_um
            found["out_rest_v"] = self.out_rest_v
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
    vov_p:      float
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
    vsg_p, vov_p = strong("pmirror")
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
    return Point(roles, vsg_pair, vgs_n, vov_n, vov_p, vsg_p, vdsat_tail, cin, gout, i_ref, poles["nmirror"],
                 poles["pmirror"])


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

def feedback(design, point, at, g_dc):
    """C1, C2, C_in and f_low = g_dc/(2π·C2) from the DC element's conductance."""
    unit = mim_capacitance(CAP_UNIT_UM, CAP_UNIT_UM, at.cap)
    c2 = design.c2_units * unit
    f_low = g_dc / (2 * math.pi * c2)
    return amplifier.Feedback(design.c1_units * unit, c2, point.cin, f_low)


def slow_loop_peak_db(f_low, f_lowpass):
    """The peak of the high-pass s/(s + ω_low/(1 + s/ω_lp)) that the low-passed DC feedback makes."""
    f = np.logspace(math.log10(f_low) - 3, math.log10(f_low) + 3, 2001)
    s = 1j * f
    response = s / (s + f_low / (1 + s / f_lowpass))
    return float(20 * np.log10(np.max(np.abs(response))))


def dc_path_figures(design, point, at, loop, dc):
    """f_low, the DC path's noise, CMRR, PSRR, OUT's rest and band, and the DC path's current."""
    temp_k = at.temp + 273.15
    g_pr = dc["g0_s"]
    pr_noise = pseudoresistor.noise_uvrms(temp_k, loop.c2, loop.c1, loop.f_low)
    lowpass_c = mim_capacitance(design.lowpass_um, design.lowpass_um, at.cap)
    f_lowpass = block.filter_corner(design.lowpass_parallel * g_pr, lowpass_c)
    filter_c = VCM_FILTER_UNITS * mim_capacitance(CAP_UNIT_UM, CAP_UNIT_UM, at.cap)
    vcm = design.vcm_ratio * dc["v_bias_resistor_v"]
    scale = ((design.shifter.resistor_l_um - levelshifter.RESISTOR_HEAD_UM)
             / (dc["shifter_l_um"] - levelshifter.RESISTOR_HEAD_UM))
    a_dm = loop.c1 / loop.c2
    ut = amplifier.thermal_voltage(temp_k)
    paths = {"mirror": block.psrr_mirror(a_dm, loop.beta, point.roles["pair"].gm, point.gout),
             "vcm": block.psrr_vcm(a_dm, loop.f_low, max(dc["vcm_sensitivity"], 1e-9),
                                   block.filter_corner(g_pr, filter_c))}
    return {
        "g_pseudo_resistor_s": g_pr,
        "f_low_hz":            loop.f_low,
        "f_lowpass_hz":        f_lowpass,
        "peak_db":             slow_loop_peak_db(loop.f_low, f_lowpass),
        "swing_at_dc_element_v": SWING_V * f_lowpass / math.hypot(f_lowpass, SIGNAL_HZ),
        "f_vcm_filter_hz":     block.filter_corner(g_pr, filter_c),
        "noise_pr_side_uvrms": pr_noise,
        "noise_pr_uvrms":      math.sqrt(2) * pr_noise,
        "cmrr_db":             block.db(block.cmrr(loop.total, DELTA_C_F, loop.f_low, PR_SPREAD, loop.total / loop.c2)),
        "psrr_mirror_db":      block.db(paths["mirror"]),
        "psrr_vcm_db":         block.db(paths["vcm"]),
        "psrr_db":             block.db(block.psrr(*paths.values())),
        "out_band_low_v":      point.vov_n + SWING_V,
        "out_band_high_v":     at.vdd - point.vov_p - PMOS_EDGE_UT * ut - SWING_V,
        "swing_margin_v":      at.vdd - point.vov_n - point.vov_p - PMOS_EDGE_UT * ut - 2 * SWING_V,
        "out_rest_v":          vcm + dc["vgs_v"] + scale * dc["v_resistor_v"],
        "i_dc_path_a":         (dc["vcm_copy"] + dc["shifter_copy"] + dc["feed_ratio"]) * point.i_ref,
    }


def figures(design, point, at, vdd_min, dc, startup_a=0.0, exact=True):
    """The predicted figures of the whole block at one corner, dc holding the DC path's runs there."""
    loop = feedback(design, point, at, dc["g0_s"])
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

    result.update(dc_path_figures(design, point, at, loop, dc))
    pseudo = (result["noise_pr_uvrms"] * 1e-6) ** 2
    result["noise_block_uvrms"] = math.sqrt(total + pseudo) * 1e6
    result["noise_block_shot_uvrms"] = math.sqrt(shot + pseudo) * 1e6
    for group, power in powers.items():
        result[f"block_share_{group}"] = power / (total + pseudo)
    result["block_share_pseudo_resistor"] = pseudo / (total + pseudo)
    result["i_block_a"] = result["i_core_a"] + result["i_dc_path_a"]
    return result


def dc_share(design):
    """The DC path's current in reference currents: the VCM generator's copy and the RST replica's feed,
    both into the VCM resistor, and the shifter's sink."""
    return design.vcm_share + levelshifter.copy_ratio(design.shifter, design.cell)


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


def evaluate(design, fitted_devices, fits, cases, dc, exact=True):
    """{case: figures} of a design at every case of case_currents, dc holding the DC path's runs by corner."""
    vdd_min = min(case[0].vdd for case in cases.values())
    results = {}
    for name, (at, current, startup, v_resistor) in cases.items():
        point = corner_point(design, fitted_devices, fits, at, current)
        results[name] = figures(design, point, at, vdd_min, dc[at.name], startup, exact)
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


def misses(results, goal, quarter_uv):
    """Every target that the predictions miss, with its figure and by how much."""
    found = []
    case, value = worst(results, "i_block_a")
    if value > goal.current_a:
        found.append(f"current {value * 1e6:.3f} uA at {case} over {goal.current_a * 1e6:.2f} uA")
    case, value = worst(results, "noise_block_uvrms")
    if value > goal.noise_block_uv:
        found.append(f"block noise {value:.3f} uVrms at {case} over {goal.noise_block_uv:.3f} uVrms")
    case, value = worst(results, "f_high_hz", largest=False)
    if value < goal.f_high_hz:
        found.append(f"f_high {value:.0f} Hz at {case} under {goal.f_high_hz:.0f} Hz")
    case, value = worst(results, "a_ol_db", largest=False)
    if value < A_OL_MIN_DB:
        found.append(f"A_OL {value:.2f} dB at {case} under {A_OL_MIN_DB:g} dB")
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
    if quarter_uv < QUARTER_NOISE_UV:
        found.append(f"a quarter-area pair gives {quarter_uv:.3f} uVrms, under {QUARTER_NOISE_UV} uVrms")
    return found + dc_path_misses(results, goal) + rst_misses(results)


def dc_path_misses(results, goal):
    found = []
    case, value = worst(results, "swing_margin_v", largest=False)
    if value < SWING_MARGIN_V:
        found.append(f"OUT's swing margin {value:.3f} V at {case} under {SWING_MARGIN_V} V")
    outside = [case for case, result in sorted(results.items())
               if not result["out_band_low_v"] <= result["out_rest_v"] <= result["out_band_high_v"]]
    if outside:
        found.append(f"OUT rests outside its band at {', '.join(outside)}")
    for name, target in (("cmrr_db", goal.cmrr_db), ("psrr_db", goal.psrr_db)):
        case, value = worst(results, name, largest=False)
        if value < target:
            found.append(f"{name[:4].upper()} {value:.1f} dB at {case} under {target:.0f} dB")
    case, value = worst(results, "f_low_hz")
    if value > F_LOW_MAX_HZ:
        found.append(f"f_low {value:.3f} Hz at {case} over {F_LOW_MAX_HZ} Hz")
    case, value = worst(results, "f_vcm_filter_hz")
    if value > VCM_FILTER_MAX_HZ:
        found.append(f"the VCM filter's corner {value:.3f} Hz at {case} over {VCM_FILTER_MAX_HZ} Hz")
    case, value = worst(results, "peak_db")
    if value > PEAK_MAX_DB:
        found.append(f"the slow loop peaks by {value:.2f} dB at {case}, over {PEAK_MAX_DB} dB")
    return found


def rst_misses(results):
    found = []
    low, high = rstelement.R_ON_OHM
    for largest, (bound, sense) in ((False, (low, "under")), (True, (high, "over"))):
        case, value = worst(results, "rst_r_on_ohm", largest=largest)
        if (value > bound) if largest else (value < bound):
            found.append(f"the RST element's resistance {value / 1e9:.3f} GOhm at {case} {sense} {bound / 1e9:g} GOhm")
    case, value = max(((name, abs(result["rst_q_inject_c"])) for name, result in results.items()),
                      key=lambda item: item[1])
    if value > rstelement.Q_LIMIT_C:
        found.append(f"the RST element injects {value * 1e15:.3f} fC at {case}, over {rstelement.Q_LIMIT_C * 1e15:g} fC")
    off = {name: result for name, result in results.items() if name.startswith(rstelement.OFF_CORNER)}
    if not off:
        raise SizerError(f"no case of the RST element's off corner {rstelement.OFF_CORNER}")
    case, value = worst(off, "rst_g_off_share")
    if value > rstelement.OFF_SHARE:
        found.append(f"the RST element held off conducts {value:.3f} of the pseudo-resistor at {case}, "
                     f"over {rstelement.OFF_SHARE}")
    return found


# ------------------------------------------------------------------------
# One sizing round
# ------------------------------------------------------------------------

def current_bound(design, cell_runs, tc_factors, corners_of, goal):
    """The largest reference current at tt whose worst case meets the current target."""
    # the bias cell's two branches, the tail, the two mirror branches (half the tail each) and the DC path
    share = 2 + 2 * design.devices["tail"].parallel / design.devices["bias"].parallel + dc_share(design)
    cases = case_currents(cell_runs, tc_factors, corners_of, scale=1 / cell_runs["tt"]["i_ref_a"])
    # the corners' currents are scaled from the round's cell, whose resistor is solved anew for the bound
    usable = goal.current_a * (1 - CURRENT_SLACK)
    bound = min((usable - startup) / (share * current) for _, current, startup, _ in cases.values())
    return math.floor(bound / CURRENT_STEP_A) * CURRENT_STEP_A


def area_um2(design):
    counts = {"pair": 2, "nmirror": 4, "pmirror": 2}
    return sum(count * design.devices[role].area_um2 for role, count in counts.items())


def violations(results, goal, quarter_uv):
    """How many of the search's constraints a candidate breaks."""
    low, high = vcm_range(results)
    broken = [
        worst(results, "noise_block_uvrms")[1] > goal.noise_block_uv,
        worst(results, "swing_margin_v", largest=False)[1] < SWING_MARGIN_V,
        worst(results, "f_high_hz", largest=False)[1] < goal.f_high_hz,
        worst(results, "a_ol_db", largest=False)[1] < A_OL_MIN_DB,
        low > high,
        worst(results, "y_margin_v", largest=False)[1] < 0,
        worst(results, "pair_flicker_share", largest=False)[1] < PAIR_FLICKER_MIN,
        quarter_uv < QUARTER_NOISE_UV,
    ]
    return sum(broken)


def short_of_psrr(results, goal):
    """Whether a candidate misses the PSRR target: ranked after the other targets, because the
    mirror path's figure is the budget's upper bound of the coupling and the rest band is not."""
    return worst(results, "psrr_db", largest=False)[1] < goal.psrr_db


def standing(design, fitted, fits, cases, dc, goal):
    """(targets broken, PSRR short, worst block noise) of a design under one fit."""
    results = evaluate(design, fitted, fits, cases, dc, exact=False)
    noise = worst(results, "noise_block_uvrms")[1]
    # the quarter-area pair matters only to a design that meets the noise target
    quarter = quarter_noise(design, fitted, fits, cases, dc) if noise <= goal.noise_block_uv else math.inf
    return violations(results, goal, quarter), short_of_psrr(results, goal), noise


def quarter_noise(design, fitted, fits, cases, dc, exact=False):
    results = evaluate(quarter_pair(design), fitted, fits, cases, dc, exact=exact)
    return worst(results, "noise_block_uvrms")[1]


def centre_gain(design, fitted, fits, cases, goal, dc):
    """The C1 unit count that puts the spread of the gain in the middle of its window."""
    def spread(units):
        results = evaluate(replace(design, c1_units=units), fitted, fits, cases, exact=False, dc=dc)
        gains = [result["gain_db"] for result in results.values()]
        return max(abs(gain - goal.gain_db) for gain in gains), units
    return min(spread(units) for units in C1_UNITS)[1]


def rank_ratio(ratio, design, fitted, fits, cell_runs, tc_factors, corners_of, goal, dc):
    """Every candidate of one tail ratio, each as a row that sorts better designs first."""
    devices = dict(design.devices)
    devices["tail"] = with_count(devices["tail"], parallel=ratio * devices["bias"].parallel)
    base = replace(design, devices=devices)
    i_ref = current_bound(base, cell_runs, tc_factors, corners_of, goal)
    cases = case_currents(cell_runs, tc_factors, corners_of, scale=i_ref / cell_runs["tt"]["i_ref_a"])
    base = replace(base, i_ref_a=i_ref)
    ranked = []
    for width, parallel, n_series, n_parallel, p_series, p_parallel in itertools.product(
            PAIR_WIDTHS_UM, PAIR_COUNTS, NMIRROR_SERIES, MIRROR_PARALLEL, PMIRROR_SERIES, MIRROR_PARALLEL):
        devices = dict(base.devices)
        devices["pair"] = replace(devices["pair"], w_um=width, parallel=parallel)
        devices["nmirror"] = with_count(devices["nmirror"], parallel=n_parallel, series=n_series)
        devices["pmirror"] = with_count(devices["pmirror"], parallel=p_parallel, series=p_series)
        candidate = replace(base, devices=devices)
        broken, short, noise = standing(candidate, fitted, fits, cases, dc, goal)
        # a design that meets every target is ranked by area; one that does not, by noise
        order = (area_um2(candidate), noise) if broken == 0 else (noise, area_um2(candidate))
        ranked.append((broken, short, *order, ratio, width, parallel, n_series, n_parallel,
                       p_series, p_parallel, cases, candidate))
    return ranked


def size_round(design, fitted, fits, cell_runs, tc_factors, corners_of, goal, dc, jobs=1):
    """The next design: current at its bound, then the least device area that meets the targets.

    The tail ratios are ranked in jobs processes.
    """
    arguments = (design, fitted, fits, cell_runs, tc_factors, corners_of, goal, dc)
    if (jobs or 1) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(TAIL_RATIOS))) as pool:
            parts = list(pool.map(rank_ratio, TAIL_RATIOS, *([item] * len(TAIL_RATIOS) for item in arguments)))
    else:
        parts = [rank_ratio(ratio, *arguments) for ratio in TAIL_RATIOS]
    ranked = [row for part in parts for row in part]
    best = min(ranked, key=lambda row: row[:11])
    chosen, cases = best[-1], best[-2]

    chosen = replace(chosen, c1_units=centre_gain(chosen, fitted, fits, cases, goal, dc))
    low, high = vcm_range(evaluate(chosen, fitted, fits, cases, exact=False, dc=dc))
    chosen = replace(chosen, vcm_ratio=round((low + high) / 2, 3))
    chosen = widest_lowpass(chosen, fitted, fits, cases, dc)
    return rest_out(chosen, fitted, fits, cases, dc)


def rest_out(design, fitted, fits, cases, dc):
    """The design with its shift resistor centred and OUT's rest at the level it then takes at tt."""
    design = replace(design, shifter=centre_rest(design, evaluate(design, fitted, fits, cases, exact=False, dc=dc),
                                                 cases, dc))
    rest = evaluate(design, fitted, fits, cases, exact=False, dc=dc)[REST_CASE]["out_rest_v"]
    return replace(design, out_rest_v=round(rest / REST_STEP_V) * REST_STEP_V)


def widest_lowpass(design, fitted, fits, cases, dc):
    """The low-pass of the DC feedback with the lowest corner whose slow loop peaks by at most PEAK_MAX_DB.

    The corner is the pseudo-resistors' parallel conductance over the capacitor, and the
    peak depends only on it over f_low, so it does not depend on the corner. A lower corner
    takes more of OUT's swing off the DC element.
    """
    options = []
    for parallel, side in itertools.product(LOWPASS_PARALLEL, LOWPASS_SIDES_UM):
        candidate = replace(design, lowpass_um=side, lowpass_parallel=parallel)
        results = evaluate(candidate, fitted, fits, cases, exact=False, dc=dc)
        peak = worst(results, "peak_db")[1]
        corner = worst(results, "f_lowpass_hz")[1]
        options.append((peak > PEAK_MAX_DB, corner if peak <= PEAK_MAX_DB else peak, parallel, side))
    _, _, parallel, side = min(options)
    return replace(design, lowpass_um=side, lowpass_parallel=parallel)


def centre_rest(design, results, cases, dc):
    """The shift resistor's length that puts OUT's rest in the middle of the range every band allows.

    OUT rests at VCM + V_gs + the resistor's drop, and the drop grows with the resistor's
    body at the drop per um that the run measured at its own length. Each case's band
    gives a range of body lengths; the middle of the range all cases share is taken, and
    no less than SHIFT_BODY_MIN_UM where that middle is shorter.
    """
    head = levelshifter.RESISTOR_HEAD_UM
    lows, highs = [], []
    for name, result in results.items():
        entry = dc[cases[name][0].name]
        per_um = entry["v_resistor_v"] / (entry["shifter_l_um"] - head)
        if not (per_um > 0 and math.isfinite(per_um)):
            raise SizerError(f"the level shifter's resistor carries no drop in its run at {name}")
        fixed = result["vcm_v"] + entry["vgs_v"]
        lows.append((result["out_band_low_v"] - fixed) / per_um)
        highs.append((result["out_band_high_v"] - fixed) / per_um)
    body = max((max(lows) + min(highs)) / 2, SHIFT_BODY_MIN_UM)
    return replace(design.shifter, resistor_l_um=round(body + head, 2))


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
    pseudo = pseudoresistor.PseudoResistor(model=model.pmos, w_um=1.0, l_um=1.0, pairs=1)
    shifter = levelshifter.LevelShifter(follower_model="sky130_fd_pr__nfet_01v8_lvt", follower_w_um=16.0,
                                        follower_l_um=8.0, resistor_model="sky130_fd_pr__res_xhigh_po_0p35",
                                        resistor_l_um=116.15, sink_model=model.nmos, sink_w_um=4.0, sink_l_um=8.0,
                                        sink_units=1)
    return Design(kit_name, 0.25e-6, devices, cell, 105, 1, 5.0, 0.85, pseudo=pseudo, shifter=shifter)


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
    dc:        dict = None
    cycle_from: int = 0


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


def supply_currents(kit_name, design, work, jobs, root):
    """The bias cell's current at every corner with VDD raised by SUPPLY_STEP_V."""
    body = biascell.deck(design.cell, design.devices["bias"])

    def one(at):
        raised = replace(at, vdd=at.vdd + SUPPLY_STEP_V)
        log = ngspice.run(kit_name, raised, body, Path(work, at.name), title="bias cell at a raised supply", root=root)
        return ngspice.values(log, ["i_ref_a"])["i_ref_a"]

    corners_of = ngspice.corners(kit_name, root)
    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        futures = {at.name: pool.submit(one, at) for at in corners_of}
        return {name: future.result() for name, future in futures.items()}


def copy_deck(design, i_ref_a, vcm_v):
    """The deck body: the bias PMOS at the reference current, the VCM copy at VCM and the RST feed at the
    replica's gate level."""
    bias, feed = design.devices["bias"], rst_feed(design)
    if (bias.parallel, bias.series) != (1, 1):
        raise SizerError("the VCM copy and the RST feed are drawn for a bias PMOS of one unit")
    unit = f"{bias.model} w={bias.w_um:g} l={bias.l_um:g}"
    nodes = ["vf"] + [f"nf{index}" for index in range(1, feed["series"])] + ["vdd"]
    lines = ["vsup   vdd 0   {vdd}",
             f"iref   vbp 0   {i_ref_a:.6e}",
             f"xdiode vbp vbp vdd vdd {unit}",
             f"vcopy  vc  0   {vcm_v:.6g}",
             f"xcopy  vc  vbp vdd vdd {unit}",
             f"vfeed  vf  0   {vcm_v + RST_GATE_ABOVE_V:.6g}"]
    lines += [f"xfeed{index} {nodes[index]} vbp {nodes[index + 1]} vdd {feed['model']} w={feed['w_um']:g} "
              f"l={feed['l_um']:g}" for index in range(feed["series"])]
    lines += [".control", "op",
              f"let vcm_copy   = i(vcopy) / {i_ref_a:.6e}",
              f"let feed_ratio = i(vfeed) / {i_ref_a:.6e}",
              "print vcm_copy feed_ratio", ".endc"]
    return "\n".join(lines) + "\n"


def copy_currents(kit_name, design, work, jobs, root):
    """{corner: {'vcm_copy', 'feed_ratio'}}: the VCM copy's and the RST feed's currents in reference
    currents, at each corner's own reference current and VCM."""
    def one(at):
        log = ngspice.run(kit_name, at, copy_deck(design, design.corner_bias[at.name], design.corner_vcm[at.name]),
                          Path(work, at.name), title="VCM copy and RST feed", root=root)
        found = ngspice.values(log, ["vcm_copy", "feed_ratio"])
        for name, value in found.items():
            if not value > 0:
                raise SizerError(f"the {name} run at {at.name} gives {value:.4g} (log in {Path(work, at.name)})")
        return found

    corners_of = ngspice.corners(kit_name, root)
    with ThreadPoolExecutor(max_workers=max(1, jobs or 1)) as pool:
        futures = {at.name: pool.submit(one, at) for at in corners_of}
        return {name: future.result() for name, future in futures.items()}


def with_copies(design, dc):
    """The design with the VCM resistor's and the RST feed's shares of the reference current measured at tt."""
    return replace(design, vcm_share=dc[REST_CASE]["vcm_copy"] + dc[REST_CASE]["feed_ratio"],
                   feed_ratio=dc[REST_CASE]["feed_ratio"])


def settle_dc(kit_name, design, runs, work, jobs, root):
    """The DC path's element runs at every corner: pseudo-resistor, level shifter and supply step."""
    work = Path(work)
    sizes_path = work / "sizes.toml"
    sizes_path.parent.mkdir(parents=True, exist_ok=True)
    sizes_path.write_text(document(design))
    pseudo = pseudoresistor.run(kit_name, design.pseudo, design.corner_vcm, work / "pseudo", jobs or 1, root)
    shifts = levelshifter.run(kit_name, design.shifter, work / "shifter", jobs or 1, root, v_in=design.out_rest_v,
                              sizes_path=sizes_path)
    raised = supply_currents(kit_name, design, work / "supply", jobs, root)
    copies = copy_currents(kit_name, design, work / "copies", jobs, root)
    copy = levelshifter.copy_ratio(design.shifter, design.cell)
    found = {}
    for name, run in runs.items():
        sensitivity = abs(raised[name] / run["i_ref_a"] - 1) / SUPPLY_STEP_V * design.corner_vcm[name]
        found[name] = {"g0_s": pseudo[name]["g0_s"], "vgs_v": shifts[name]["vgs"],
                       "v_resistor_v": shifts[name]["v_resistor"], "shifter_l_um": design.shifter.resistor_l_um,
                       "shifter_copy": copy, "v_bias_resistor_v": run["v_ns"], "vcm_sensitivity": sensitivity,
                       **copies[name]}
    return found


def returning(held, following):
    """The round from which the alternation repeats itself, where the next design is one it held before."""
    for index, (design, *_) in enumerate(held[:-1]):
        if largest_move(design, following)[0] <= SETTLED:
            return index
    return None


def cycle_choice(cycle, goal, tc_factors, corners_of):
    """The design of a cycle that breaks fewest targets under the worst of every fit of the cycle, then the smallest.

    Two designs on either side of a target can each be favoured by the other's fit, so
    each is held to all the fits that the cycle made.
    """
    ranked = []
    for design, _, runs in cycle:
        cases = case_currents(runs, tc_factors, corners_of)
        standings = [standing(design, fitted, fits, cases, dc, goal) for _, (fitted, fits, dc), _ in cycle]
        broken = max(broken for broken, _, _ in standings)
        short = any(short for _, short, _ in standings)
        ranked.append((broken, short, area_um2(design), len(ranked), design))
    return min(ranked)[-1]


def size(kit_name, root, work, jobs=None, rounds=ROUNDS):
    """Alternate sizing and fitting until no size moves by more than 1%."""
    if find_kit(kit_name).name != "sky130":
        raise SizerError(f"the sizer sizes the sky130 block only in this release, not {kit_name}")
    goal = targets(specification(kit_name, root))
    corners_of = ngspice.corners(kit_name, root)
    tc = {at.name: biascell.resistor_tc_factor(kit_name, at).factor for at in corners_of}
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)

    design, moves, held, since = first_guess(kit_name), [], [], None
    for number in range(1, rounds + 1):
        folder = work / f"round{number}"
        design, runs = settle_cell(kit_name, design, folder, jobs, root)
        dc = settle_dc(kit_name, design, runs, folder / "dc", jobs, root)
        design = with_copies(design, dc)
        entries = fit_design(kit_name, design, folder, jobs, root)
        fits = index_fits(entries, [at.name for at in corners_of])
        held.append((design, (design.devices, fits, dc), runs))
        following = size_round(design, design.devices, fits, runs, tc, corners_of, goal, dc, jobs=jobs)
        move, name = largest_move(design, following)
        moves.append((move, name))
        if move <= SETTLED:
            design = following
            break
        since = returning(held, following)
        if since is not None:
            design = cycle_choice(held[since:], goal, tc, corners_of)
            break
        design = following
    else:
        raise SizerError(f"the sizes did not settle in {rounds} rounds: the last round moved {name} by {move:.1%}")

    folder = work / "final"
    design, runs = settle_cell(kit_name, design, folder, jobs, root)
    dc = settle_dc(kit_name, design, runs, folder / "dc", jobs, root)
    design = with_copies(design, dc)
    entries = fit_design(kit_name, design, folder, jobs, root)
    fits = index_fits(entries, [at.name for at in corners_of])
    cases = case_currents(runs, tc, corners_of)
    # the shift resistor is centred once more on the final design's own runs; its drop scales with its body
    design = replace(design, shifter=centre_rest(design, evaluate(design, design.devices, fits, cases, exact=False,
                                                                  dc=dc), cases, dc))
    design = replace(design, rst=rst_element(design, corners_of))
    rst = rstelement.run(kit_name, design.rst, folder / "rst", jobs or 1, root)
    results = evaluate(design, design.devices, fits, cases, dc=dc)
    rst_figures(design.rst, results, cases, rst)
    quarter = quarter_noise(design, design.devices, fits, cases, dc, exact=True)
    cycle = 0 if since is None else since + 1
    return Outcome(design, results, entries, number, moves, quarter, runs, tc, dc, cycle), goal


# ------------------------------------------------------------------------
# RST element
# ------------------------------------------------------------------------

def rst_replica_units(corner_ref, temps, ratio=RST_REPLICA_RATIO, units=RST_REPLICA_UNITS):
    """The replica unit count whose U_T/I_F spread over the corners sits geometrically centred in R_ON_OHM."""
    low, high = rstelement.R_ON_OHM
    centre = math.sqrt(low * high)

    def off_centre(count):
        spread = [math.log(rstelement.thermal_voltage(temps[name]) * count / (ratio * current) / centre)
                  for name, current in corner_ref.items()]
        return max(abs(max(spread)), abs(min(spread))), count
    if not corner_ref:
        raise SizerError("the RST element needs the reference current of at least one corner")
    return min(off_centre(count) for count in units)[1]


def rst_element(design, corners_of):
    """The RST element of a design: its replica sized to the bias cell's corner currents."""
    temps = {at.name: at.temp for at in corners_of}
    count = rst_replica_units(design.corner_bias, temps, ratio=design.feed_ratio)
    return rstelement.RstElement(model=find_kit(design.kit).nmos, w_um=0.42, l_um=8.0, replica_parallel=count,
                                 replica_ratio=round(design.feed_ratio, 6), pass_n_w_um=0.42, pass_n_l_um=0.5,
                                 pass_p_w_um=0.42, pass_p_l_um=0.5, pull_w_um=0.42, pull_l_um=1.0,
                                 corner_ref_a=dict(design.corner_bias), corner_vcm_v=dict(design.corner_vcm))


def rst_feed(design):
    """The PMOS copy that feeds the replica from VDD: a series string of the bias PMOS's width over
    RST_FEED_SERIES, gated by VBP. Its narrow units carry several times their drawn share in weak
    inversion, so the ratio written is the one measured at tt."""
    bias = design.devices["bias"]
    width = bias.w_um * RST_REPLICA_RATIO * RST_FEED_SERIES
    return {"model": bias.model, "w_um": round(width, 4), "l_um": bias.l_um, "series": RST_FEED_SERIES,
            "ratio": round(design.feed_ratio, 6)}


def vcm_copy(design):
    """The PMOS copy that feeds the VCM resistor: one unit of the bias PMOS."""
    bias = design.devices["bias"]
    return {"copy_model": bias.model, "copy_w_um": bias.w_um, "copy_l_um": bias.l_um}


def rst_inverter(design):
    """The inverter that makes RST's complement for the replica's pass gate."""
    kit_devices = find_kit(design.kit)
    return {"n_model": kit_devices.nmos, "n_w_um": 0.42, "n_l_um": 0.5,
            "p_model": kit_devices.pmos, "p_w_um": 0.84, "p_l_um": 0.5}


def rst_figures(element, results, cases, figures):
    """The RST element's ngspice figures, and its U_T/I_F, beside each case's other predictions."""
    for name, result in results.items():
        found = figures[cases[name][0].name]
        result["rst_r_on_hand_ohm"] = rstelement.predicted_r_ohm(element, found["i_replica_a"], found["temp_c"])
        result["rst_r_on_ohm"] = found["r_on_ohm"]
        result["rst_q_inject_c"] = found["q_inject_c"]
        result["rst_g_off_s"] = found["g_off_s"]
        result["rst_g_off_share"] = found["g_off_s"] / result["g_pseudo_resistor_s"]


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
    if design.pseudo is not None:
        lines += _rule("DC path")
        lines += _table("pseudo_resistor", [(item.name, getattr(design.pseudo, item.name)) for item in fields(design.pseudo)])
        lines += _table("vcm_generator", [("copy_ratio", VCM_COPY_RATIO), ("current_share", round(design.vcm_share, 6)),
                                          ("resistor_model", design.cell.resistor_model),
                                          ("resistor_l_um", round(block.vcm_resistor_length(
                                              design.vcm_ratio, design.cell.resistor_l_um, design.vcm_share), 2)),
                                          ("filter_c_units", VCM_FILTER_UNITS), *vcm_copy(design).items()])
        lines += _table("lowpass", [("c_w_um", design.lowpass_um), ("c_l_um", design.lowpass_um),
                                    ("pseudo_resistors", design.lowpass_parallel)])
        lines += _table("level_shifter", [(item.name, getattr(design.shifter, item.name))
                                          for item in fields(design.shifter)])
    if design.rst is not None:
        lines += _rule("RST elements")
        lines += _table("rst_element", [(name, getattr(design.rst, name)) for name in rstelement.SIZED])
        lines += _table("rst_feed", list(rst_feed(design).items()))
        lines += _table("rst_switch", [("model", design.rst.model), ("w_um", RST_SWITCH_UM[0]),
                                       ("l_um", RST_SWITCH_UM[1]), ("count", 2)])
        lines += _table("rst_inverter", list(rst_inverter(design).items()))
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
    lines += _table("targets", [("current_a", goal.current_a), ("noise_block_uvrms", goal.noise_block_uv),
                                ("f_high_hz", goal.f_high_hz), ("gain_db", goal.gain_db),
                                ("gain_half_db", goal.gain_half_db), ("a_ol_min_db", A_OL_MIN_DB),
                                ("cmrr_db", goal.cmrr_db), ("psrr_db", goal.psrr_db),
                                ("f_low_max_hz", F_LOW_MAX_HZ), ("vcm_filter_max_hz", VCM_FILTER_MAX_HZ),
                                ("swing_v", SWING_V),
                                ("swing_margin_v", SWING_MARGIN_V), ("pmos_edge_ut", PMOS_EDGE_UT),
                                ("delta_c_f", DELTA_C_F),
                                ("pseudo_resistor_spread", PR_SPREAD), ("peak_max_db", PEAK_MAX_DB),
                                ("dc_path_share", dc_share(outcome.design))])
    summary = [("rounds", outcome.rounds), ("area_um2", area_um2(outcome.design)),
               ("quarter_pair_noise_uvrms", outcome.quarter), ("vcm_ratio_low", ratio_low),
               ("vcm_ratio_high", ratio_high), ("fixed_window_low_v", low), ("fixed_window_high_v", high)]
    summary += [(f"move_round{number}", move) for number, (move, _) in enumerate(outcome.moves, 1)]
    summary += [("cycle_from_round", outcome.cycle_from)]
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
