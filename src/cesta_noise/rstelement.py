# ========================================================================
# rstelement.py  RST fast-settle element of the inverting side
# ========================================================================
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from . import ngspice
from . import sizes as sizes_file
from .kits import KitError

KIT            = "sky130"
TABLE          = "rst_element"
RUN_TIMEOUT_S  = 300

# The element is an nfet. A pfet_01v8 or pfet_01v8_lvt of 0.42/20 um with its source at VCM = 0.374 V
# passes under 10 pA at ss_cold even with its gate at -0.3 V, so its gate would have to go below VSS.
ELEMENT_MODELS = ("sky130_fd_pr__nfet_01v8",)
SWITCH_NMOS    = "sky130_fd_pr__nfet_01v8"
SWITCH_PMOS    = "sky130_fd_pr__pfet_01v8"

# benches
STEP_V         = 5e-3
C2_F           = 0.206e-12
EDGE_AT_S      = 1e-6
EDGE_S         = 10e-9
SETTLE_S       = 5e-6
BEFORE_S       = 50e-9
AC_HZ          = 1e-3

# targets
R_ON_OHM       = (0.5e9, 3e9)
OFF_SHARE      = 0.1
OFF_CORNER     = "ff_hot"
Q_LIMIT_C      = 1.7e-15
PREDICTION_TOL = 0.15

BOLTZMANN      = 1.380649e-23
CHARGE         = 1.602176634e-19
ZERO_C         = 273.15

FIGURES = ("r_on_ohm", "r_on_ac_ohm", "g_off_s", "g_off_ac_s", "q_inject_c", "q_static_c", "i_rep_a",
           "i_replica_a", "v_gate_on_v", "v_gate_off_v")


class RstElementError(ValueError):
    """An RST element that is missing, garbled, drawn for another kit or whose figures cannot be read."""


@dataclass(frozen=True)
class RstElement:
    model:            str
    w_um:             float
    l_um:             float
    replica_parallel: int
    replica_ratio:    float
    pass_n_w_um:      float
    pass_n_l_um:      float
    pass_p_w_um:      float
    pass_p_l_um:      float
    pull_w_um:        float
    pull_l_um:        float
    corner_ref_a:     dict
    corner_vcm_v:     dict


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

LEVELS = ("corner_ref_a", "corner_vcm_v")
WHOLE  = ("replica_parallel",)
SIZED  = tuple(item.name for item in fields(RstElement) if item.name not in LEVELS)


def _entry(table, key, where):
    if key not in table:
        raise RstElementError(f"{where}: '{key}' is missing")
    value = table[key]

    if key == "model":
        if value not in ELEMENT_MODELS:
            raise RstElementError(f"{where}: 'model' must be one of {', '.join(ELEMENT_MODELS)}, not {value!r}")
        return value

    if key in WHOLE:
        return sizes_file.whole(value, key, 1, where, RstElementError)

    value = sizes_file.positive(value, key, where, RstElementError)
    if key == "replica_ratio" and value > 1:
        raise RstElementError(f"{where}: 'replica_ratio' is a share of the reference current, "
                              f"at most 1, not {value!r}")
    return float(value)


def load(path):
    """The RST element of a sizes file with its corner currents and levels, or an RstElementError."""
    _, entry, where = sizes_file.part_table(path, TABLE, KIT, "the RST element", RstElementError)
    try:
        levels = sizes_file.load(path)
    except (sizes_file.SizesError, KitError) as error:
        raise RstElementError(str(error)) from None
    if not levels.corner_bias:
        raise RstElementError(f"{path}: no [bias.corner] currents")
    if not levels.corner_vcm:
        raise RstElementError(f"{path}: no [vcm.corner] levels")
    sizes_file.known_keys(entry, SIZED, where, RstElementError)
    sized = {name: _entry(entry, name, where) for name in SIZED}
    return RstElement(**sized, corner_ref_a=dict(levels.corner_bias), corner_vcm_v=dict(levels.corner_vcm))


def _levels(element, corner_name):
    missing = [table for table, levels in (("[bias.corner]", element.corner_ref_a),
                                           ("[vcm.corner]", element.corner_vcm_v)) if corner_name not in levels]
    if missing:
        raise RstElementError(f"no {' or '.join(missing)} entry for corner {corner_name}")
    return element.replica_ratio * element.corner_ref_a[corner_name], element.corner_vcm_v[corner_name]


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def _unit(name, drain, gate, source, bulk, model, w_um, l_um):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={w_um:g} l={l_um:g}"


def subcircuit(element):
    """The element, its replica and its gate switches as .subckt rst_element."""
    # The element is one device. The floating inner nodes of a series stack are kicked below VSS when the
    # gate falls, and the unit at A then turns back on and drains C2.
    # Element and replica sit in an isolated p-well on VCM: a junction to VSS on an input would leak more
    # than the pseudo-resistor beside it carries.
    lines = [".subckt rst_element A B RST RSTB VDD VSS IREP VCM", "", "* element",
             _unit("XR", "A", "gate", "B", "VCM", element.model, element.w_um, element.l_um)]

    lines += ["", "* replica diode"]
    lines += [_unit(f"XQ_{unit}", "IREP", "IREP", "VCM", "VCM", element.model, element.w_um, element.l_um)
              for unit in range(1, element.replica_parallel + 1)]

    lines += ["", "* gate switch",
              _unit("XPASS_N", "IREP", "RST", "gate", "VSS", SWITCH_NMOS, element.pass_n_w_um,
                    element.pass_n_l_um),
              _unit("XPASS_P", "IREP", "RSTB", "gate", "VDD", SWITCH_PMOS, element.pass_p_w_um,
                    element.pass_p_l_um),
              _unit("XPULL", "gate", "RSTB", "VSS", "VSS", SWITCH_NMOS, element.pull_w_um, element.pull_l_um),
              ".ends rst_element"]
    return "\n".join(lines) + "\n"


def deck(element, corner_name, off_probe_ohm=None):
    """The deck body at a corner: the element held on, held off and switched off beside C2.

    With off_probe_ohm an ideal resistor is placed across the element that is held off.
    """
    i_rep, vcm = _levels(element, corner_name)
    low, high = vcm - STEP_V, vcm + STEP_V
    edge_end = EDGE_AT_S + EDGE_S
    before = EDGE_AT_S - BEFORE_S
    after = edge_end + SETTLE_S
    charge = f"@m.{{}}.xr.m{element.model}[qd]"

    lines = ["* RST fast-settle element", subcircuit(element).rstrip()]

    lines += ["", "* supply, levels and RST",
              "vdd     vdd  0 {vdd}",
              f"vcm     vcm  0 {vcm:.6g}",
              f"va      va   0 {vcm:.6g} ac 1",
              "vhigh   high 0 {vdd}",
              f"vrst    rst  0 pwl(0 {{vdd}} {EDGE_AT_S:g} {{vdd}} {edge_end:g} 0)",
              f"vrstb   rstb 0 pwl(0 0 {EDGE_AT_S:g} 0 {edge_end:g} {{vdd}})"]

    lines += ["", "* RST held high",
              "vsense_on    va   a_on 0",
              "vsense_rep   r_on vcm  0",
              f"irep_on      vdd  g_on {i_rep:.6g}",
              "xon  a_on vcm high 0 vdd 0 g_on r_on rst_element"]

    # the held-off element's channel current is sensed at B, apart from its junction to the p-well on VCM
    lines += ["", "* RST held low",
              "vsense_off   b_off vcm 0",
              f"irep_off     vdd  g_off {i_rep:.6g}",
              "xoff va b_off 0 high vdd 0 g_off vcm rst_element"]
    if off_probe_ohm is not None:
        lines.append(f"rprobe       va b_off {off_probe_ohm:g}")

    lines += ["", "* RST falling beside C2",
              f"c2           a_q  0 {C2_F:g}",
              f"irep_q       vdd  g_q {i_rep:.6g}",
              "xq   a_q vcm rst rstb vdd 0 g_q vcm rst_element"]

    lines += ["", ".control",
              "op",
              "let i_replica_a = i(vsense_rep)",
              "let v_gate_on_v = v(xon.gate)",
              f"let i_rep_a     = {i_rep:.6g}",
              f"let q_static_c  = {charge.format('xon')} - {charge.format('xoff')}",
              "print i_replica_a v_gate_on_v i_rep_a q_static_c",
              "",
              "* resistance and conductance by secant",
              f"dc va {low:.6g} {high:.6g} {2 * STEP_V:g}",
              "let i_on        = i(vsense_on)",
              "let i_off       = i(vsense_off)",
              f"let r_on_ohm    = {2 * STEP_V:g} / (i_on[1] - i_on[0])",
              f"let g_off_s     = (i_off[1] - i_off[0]) / {2 * STEP_V:g}",
              "print r_on_ohm g_off_s",
              "",
              "* resistance and conductance by admittance",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "let r_on_ac_ohm = 1 / real(i(vsense_on))",
              "let g_off_ac_s  = real(i(vsense_off))",
              "print r_on_ac_ohm g_off_ac_s",
              "",
              "* charge on C2",
              f"tran {EDGE_S / 2:g} {after + BEFORE_S:g}",
              f"meas tran v_before find v(a_q) at={before:g}",
              f"meas tran v_after find v(a_q) at={after:g}",
              f"meas tran v_gate_off_v find v(xq.gate) at={after:g}",
              f"let q_inject_c  = (v_after - v_before) * {C2_F:g}",
              "print q_inject_c",
              ".endc"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def run_corner(kit_name, element, corner_name, folder, off_probe_ohm=None, root=None):
    """The element's figures at one corner, with off_probe_ohm as in deck."""
    sizes_file.drawn_for(kit_name, KIT, "the RST element", RstElementError)
    at = ngspice.corner(kit_name, corner_name, root)
    log = ngspice.run(kit_name, at, deck(element, at.name, off_probe_ohm), folder,
                      title="RST fast-settle element", timeout=RUN_TIMEOUT_S, root=root)
    try:
        figures = ngspice.values(log, FIGURES)
    except ngspice.NgspiceError as error:
        raise RstElementError(f"{error} at {at.name} (log in {folder})") from None
    figures["temp_c"] = at.temp
    return figures


def run(kit_name, element, work, jobs=2, root=None):
    """The element's figures at every corner of the specification, by corner name."""
    sizes_file.drawn_for(kit_name, KIT, "the RST element", RstElementError)
    work = Path(work)
    corners = ngspice.corners(kit_name, root)
    for at in corners:
        _levels(element, at.name)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {at.name: pool.submit(run_corner, kit_name, element, at.name, work / at.name, root=root)
                   for at in corners}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_C) / CHARGE


def predicted_r_ohm(element, i_replica_a, temp_c):
    """U_T/I_F, with I_F the replica's current scaled to the element's W/L."""
    if isinstance(i_replica_a, bool) or not isinstance(i_replica_a, (int, float)) \
            or not math.isfinite(i_replica_a) or i_replica_a <= 0:
        raise RstElementError(f"the replica current must be positive and finite, not {i_replica_a!r}")
    forward = i_replica_a / element.replica_parallel
    return thermal_voltage(temp_c) / forward


def prediction_misses(element, figures, corners, tolerance=PREDICTION_TOL):
    """Corners where the simulated r_on_ohm is further than tolerance from U_T/I_F."""
    if not (isinstance(tolerance, (int, float)) and 0 < tolerance < 1):
        raise RstElementError(f"the tolerance must lie between 0 and 1, not {tolerance!r}")
    if not corners:
        raise RstElementError("no corner to compare")
    found = []
    for name in corners:
        values = _figures(figures, name, ("r_on_ohm", "i_replica_a", "temp_c"))
        predicted = predicted_r_ohm(element, values["i_replica_a"], values["temp_c"])
        ratio = values["r_on_ohm"] / predicted
        if abs(ratio - 1) > tolerance:
            found.append(f"{name}: r_on_ohm {values['r_on_ohm']:.4g} is {ratio:.3f} times U_T/I_F "
                         f"{predicted:.4g}, outside {tolerance:.0%}")
    return found


# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------

def _figures(figures, corner_name, names):
    found = figures.get(corner_name) if isinstance(figures, dict) else None
    if not isinstance(found, dict):
        raise RstElementError(f"no figures for corner {corner_name}")
    values = {}
    for name in names:
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RstElementError(f"{corner_name}: {name} is {value!r}, not a finite number")
        values[name] = float(value)
    return values


def misses(figures, corners, pseudo_s, off_corner=OFF_CORNER):
    """The targets that the figures miss, one line each, or an empty list."""
    if isinstance(pseudo_s, bool) or not isinstance(pseudo_s, (int, float)) \
            or not math.isfinite(pseudo_s) or pseudo_s <= 0:
        raise RstElementError(f"the pseudo-resistor's conductance must be positive and finite, not {pseudo_s!r}")
    if not corners:
        raise RstElementError("no corner to check")
    if off_corner not in corners:
        raise RstElementError(f"the off-state corner {off_corner} is not among {', '.join(corners)}")

    found = []
    low, high = R_ON_OHM
    for name in corners:
        values = _figures(figures, name, ("r_on_ohm", "g_off_s", "q_inject_c"))
        if not low <= values["r_on_ohm"] <= high:
            found.append(f"{name}: r_on_ohm {values['r_on_ohm']:.4g} outside {low:.3g} to {high:.3g}")
        if abs(values["q_inject_c"]) > Q_LIMIT_C:
            found.append(f"{name}: q_inject_c {values['q_inject_c']:.4g} beyond {Q_LIMIT_C:.3g} in size")
        if name == off_corner and values["g_off_s"] > OFF_SHARE * pseudo_s:
            found.append(f"{name}: g_off_s {values['g_off_s']:.4g} above {OFF_SHARE:g} x {pseudo_s:.3g}")
    return found
