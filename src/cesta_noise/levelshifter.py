# ========================================================================
# levelshifter.py  level shifter of the DC feedback on sky130
# ========================================================================
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import biascell, ngspice
from . import sizes as sizes_file

KIT              = "sky130"
TABLE            = "level_shifter"
SIZES            = "design/sky130/sizes.toml"
NMOS_FAMILY      = "sky130_fd_pr__nfet_01v8"
RESISTOR_FAMILY  = biascell.RESISTOR_FAMILY
RESISTOR_HEAD_UM = 0.0592
RUN_TIMEOUT_S    = 120

SWEEP_V          = (0.60, 1.20, 0.005)
FIGURES          = ("v_out", "v_source", "i_vdd", "gm_follower")
REST_AGREEMENT_V = 1e-3


class LevelShifterError(ValueError):
    """A level shifter that is missing, garbled, drawn for another kit or that cannot rest OUT."""


@dataclass(frozen=True)
class LevelShifter:
    follower_model:  str
    follower_w_um:   float
    follower_l_um:   float
    resistor_model:  str
    resistor_l_um:   float
    sink_model:      str
    sink_w_um:       float
    sink_l_um:       float
    sink_units:      int


@dataclass(frozen=True)
class Design:
    cell:            biascell.BiasCell
    i_ref:           dict
    vcm:             dict
    rest_v:          float
    v_bias_resistor: dict


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

MODELS = {"follower_model": NMOS_FAMILY, "sink_model": NMOS_FAMILY, "resistor_model": RESISTOR_FAMILY + "_"}
WHOLE  = {"sink_units": 1}


def _entry(table, key, where):
    if key not in table:
        raise LevelShifterError(f"{where}: '{key}' is missing")
    value = table[key]

    if key in MODELS:
        if not isinstance(value, str) or not value.startswith(MODELS[key]):
            raise LevelShifterError(f"{where}: '{key}' must be a {MODELS[key].rstrip('_')} device, not {value!r}")
        return value

    if key in WHOLE:
        return sizes_file.whole(value, key, WHOLE[key], where, LevelShifterError)
    return sizes_file.positive(value, key, where, LevelShifterError)


def load(path):
    """The level shifter of a sizes file, or a LevelShifterError."""
    _, entry, where = sizes_file.part_table(path, TABLE, KIT, "the level shifter", LevelShifterError)
    names = [item.name for item in fields(LevelShifter)]
    sizes_file.known_keys(entry, names, where, LevelShifterError)
    return LevelShifter(**{name: _entry(entry, name, where) for name in names})


# ------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------

def resistor_ratio(shifter, cell):
    """R_shift/R_bias for two resistors of one type and width: the bodies scale after the head."""
    if shifter.resistor_model != cell.resistor_model:
        raise LevelShifterError(f"the shift resistor {shifter.resistor_model} is not of the bias resistor's "
                                f"type {cell.resistor_model}")
    return (shifter.resistor_l_um - RESISTOR_HEAD_UM) / (cell.resistor_l_um - RESISTOR_HEAD_UM)


def copy_ratio(shifter, cell):
    """The sink's current over the bias cell's NMOS diode current."""
    unit = (shifter.sink_w_um / shifter.sink_l_um) / (cell.nmos_w_um / cell.nmos_l_um)
    return shifter.sink_units * unit


def predicted_drop(shifter, cell, v_bias_resistor_v):
    """The resistor's PTAT drop: the bias resistor's voltage times both ratios."""
    return v_bias_resistor_v * resistor_ratio(shifter, cell) * copy_ratio(shifter, cell)


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def _device(name, drain, gate, source, bulk, model, w_um, l_um):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={w_um:g} l={l_um:g}"


def subcircuit(shifter):
    """The level shifter as a subcircuit of kit devices."""
    lines = [".subckt level_shifter IN OUT VDD VSS VBN", "",
             "* follower, its bulk on its source in a deep n-well",
             _device("XFOLLOW", "VDD", "IN", "S", "S", shifter.follower_model,
                     shifter.follower_w_um, shifter.follower_l_um),
             "", "* PTAT drop",
             f"XRES S OUT VSS {shifter.resistor_model} l={shifter.resistor_l_um:g}",
             "", "* copy of the reference current"]
    lines += [_device(f"XSINK_{unit}", "OUT", "VBN", "VSS", "VSS", shifter.sink_model,
                      shifter.sink_w_um, shifter.sink_l_um) for unit in range(1, shifter.sink_units + 1)]
    lines.append(".ends level_shifter")
    return lines


def deck(shifter, cell, i_ref_a, v_in):
    """The deck body: the shifter fed from a copy of the bias cell's NMOS diode, one input and a sweep."""
    low, high, step = SWEEP_V
    gm = f"@m.xls.xfollow.m{shifter.follower_model}[gm]"
    lines = subcircuit(shifter)
    lines += ["", "* reference current into a copy of the bias cell's NMOS diode",
              f"iref   0   vbn {i_ref_a:.6e}",
              _device("XDIODE", "vbn", "vbn", "0", "0", cell.nmos_model, cell.nmos_w_um, cell.nmos_l_um),
              "", "* supply and input",
              "vsup   vdd 0   {vdd}",
              f"vin    in  0   {v_in:.6g}",
              "xls in out vdd 0 vbn level_shifter"]

    lines += ["", ".control", "op",
              "let v_out       = v(out)",
              "let v_source    = v(xls.s)",
              "let i_vdd       = -i(vsup)",
              f"let gm_follower = {gm}"]
    lines += [f"print {name}" for name in FIGURES]
    lines += [f"dc vin {low:g} {high:g} {step:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata sweep.txt v(out)",
              ".endc"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def design(kit_name, root=None, sizes_path=None):
    """The bias cell, currents, VCM and OUT rest of the project's sizes file."""
    sizes_file.drawn_for(kit_name, KIT, "the level shifter", LevelShifterError)
    path = Path(sizes_path) if sizes_path is not None else ngspice.project(kit_name, root) / SIZES
    try:
        cell, _ = biascell.load(path)
        loaded = sizes_file.load(path, kit_name)
        predicted = tomllib.loads(path.read_text()).get("prediction", {})
    except (biascell.BiasCellError, sizes_file.SizesError) as error:
        raise LevelShifterError(str(error)) from None
    voltages = {name: entry.get("v_bias_resistor_v") for name, entry in predicted.items()
                if isinstance(entry, dict)}
    return Design(cell, dict(loaded.corner_bias), dict(loaded.corner_vcm or {}), loaded.out_rest_v, voltages)


def _corner_figure(table, name, what, where):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LevelShifterError(f"the sizes file gives no {what} for corner {name} ({where})")
    return float(value)


def _run_one(kit_name, shifter, cell, at, i_ref_a, v_in, folder, root):
    log = ngspice.run(kit_name, at, deck(shifter, cell, i_ref_a, v_in), folder, title="level shifter",
                      timeout=RUN_TIMEOUT_S, root=root)
    found = ngspice.values(log, FIGURES)
    sweep = ngspice.table(Path(folder) / "sweep.txt", ["v-sweep", "v(out)"])
    return {"v_in": v_in, "v_out": found["v_out"], "shift": v_in - found["v_out"],
            "vgs": v_in - found["v_source"], "v_resistor": found["v_source"] - found["v_out"],
            "i_vdd": found["i_vdd"], "gm_follower": found["gm_follower"],
            "sweep_in": sweep["v-sweep"], "sweep_out": sweep["v(out)"]}


def run(kit_name, shifter, work, jobs=2, root=None, v_in=None, sizes_path=None):
    """The shifter's figures at every corner for one input, by corner name.

    The input defaults to OUT's rest in the sizes file, and each corner's reference current
    is taken from the same file.
    """
    setup = design(kit_name, root, sizes_path)
    v_in = setup.rest_v if v_in is None else v_in
    work = Path(work)
    corners = ngspice.corners(kit_name, root)
    currents = {at.name: _corner_figure(setup.i_ref, at.name, "reference current", "[bias.corner]")
                for at in corners}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {at.name: pool.submit(_run_one, kit_name, shifter, setup.cell, at, currents[at.name], v_in,
                                        work / at.name, root)
                   for at in corners}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------
# OUT's rest
# ------------------------------------------------------------------------

def solve(sweep_in, sweep_out, vcm_v):
    """The input at which the shifter's output meets VCM: at DC the input is OUT itself."""
    sweep_in = np.asarray(sweep_in, dtype=float)
    sweep_out = np.asarray(sweep_out, dtype=float)
    if sweep_in.size < 2 or sweep_in.shape != sweep_out.shape:
        raise LevelShifterError("the sweep needs two or more points of input and output")
    if np.any(np.diff(sweep_in) <= 0) or np.any(np.diff(sweep_out) <= 0):
        raise LevelShifterError("the shifter's output does not rise with its input over the sweep")
    if not sweep_out[0] <= vcm_v <= sweep_out[-1]:
        raise LevelShifterError(f"VCM {vcm_v:.4f} V lies outside the output's sweep, "
                                f"{sweep_out[0]:.4f} to {sweep_out[-1]:.4f} V")
    return float(np.interp(vcm_v, sweep_out, sweep_in))


def rest(kit_name, shifter, work, jobs=2, root=None, sizes_path=None):
    """OUT's rest at every corner: the root of VCM = OUT_rest − shift(OUT_rest).

    The root is found on each corner's sweep and then run once more as the input, where
    the output must meet VCM within REST_AGREEMENT_V.
    """
    setup = design(kit_name, root, sizes_path)
    work = Path(work)
    figures = run(kit_name, shifter, work / "sweep", jobs, root, sizes_path=sizes_path)
    corners = {at.name: at for at in ngspice.corners(kit_name, root)}
    roots = {name: solve(figure["sweep_in"], figure["sweep_out"],
                         _corner_figure(setup.vcm, name, "VCM", "[vcm.corner]"))
             for name, figure in figures.items()}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(_run_one, kit_name, shifter, setup.cell, corners[name], setup.i_ref[name],
                                     roots[name], work / "rest" / name, root)
                   for name in figures}
        checks = {name: future.result() for name, future in futures.items()}

    found = {}
    for name, check in checks.items():
        vcm = setup.vcm[name]
        if abs(check["v_out"] - vcm) > REST_AGREEMENT_V:
            raise LevelShifterError(f"with OUT at {roots[name]:.4f} V the shifter gives {check['v_out']:.4f} V "
                                    f"at {name}, not VCM {vcm:.4f} V")
        found[name] = {"out_rest_v": roots[name], "shift_v": check["shift"], "vcm_v": vcm,
                       "v_out": check["v_out"], "i_vdd": check["i_vdd"]}
    return found
