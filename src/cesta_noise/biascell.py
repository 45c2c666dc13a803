# ========================================================================
# biascell.py  constant-gm bias cell with start-up on sky130
# ========================================================================
import ast
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

from . import ngspice
from . import sizes as sizes_file
from .kits import KitError

KIT             = "sky130"
TABLE           = "bias_cell"
RESISTOR_FAMILY = "sky130_fd_pr__res_xhigh_po"
STARTED_A       = 1e-9
RESISTOR_L_UM   = (1.0, 500.0)
RUN_TIMEOUT_S   = 300

FIGURES = ("i_vdd_a", "i_ref_a", "i_startup_a", "v_vbp", "v_vbn", "v_ns")

CONTINUOUS      = "sky130A/libs.tech/combined/continuous"
RESISTOR_MODELS = f"{CONTINUOUS}/models_resistors.spice"
RESISTOR_RS     = f"sw_{RESISTOR_FAMILY}_rs"
RES_CORNERS     = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}


class BiasCellError(ValueError):
    """A bias cell that is missing, garbled, drawn for another kit or that does not start."""


@dataclass(frozen=True)
class BiasCell:
    nmos_model:          str
    nmos_w_um:           float
    nmos_l_um:           float
    ratio:               int
    resistor_model:      str
    resistor_l_um:       float
    startup_pmos_model:  str
    startup_pmos_w_um:   float
    startup_pmos_l_um:   float
    startup_pmos_series: int
    startup_pull_w_um:   float
    startup_pull_l_um:   float
    startup_off_w_um:    float
    startup_off_l_um:    float


@dataclass(frozen=True)
class TcFactor:
    corner: str
    temp:   float
    rs:     float
    tc1:    float
    tc2:    float
    tnom:   float
    factor: float
    path:   Path


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

WHOLE   = {"ratio": 2, "startup_pmos_series": 1}
MODELS  = ("nmos_model", "resistor_model", "startup_pmos_model")


def _entry(table, key, where):
    if key not in table:
        raise BiasCellError(f"{where}: '{key}' is missing")
    value = table[key]

    if key in MODELS:
        if not isinstance(value, str) or not value:
            raise BiasCellError(f"{where}: '{key}' must name a device of the kit, not {value!r}")
        if key == "resistor_model" and not value.startswith(RESISTOR_FAMILY + "_"):
            raise BiasCellError(f"{where}: '{key}' must be a {RESISTOR_FAMILY} resistor, not {value!r}")
        return value

    if key in WHOLE:
        return sizes_file.whole(value, key, WHOLE[key], where, BiasCellError)
    return sizes_file.positive(value, key, where, BiasCellError)


def load(path):
    """The bias cell and the bias device of a sizes file, or a BiasCellError."""
    _, entry, where = sizes_file.part_table(path, TABLE, KIT, "the bias cell", BiasCellError)
    try:
        bias_device = sizes_file.load(path).devices["bias"]
    except (sizes_file.SizesError, KitError) as error:
        raise BiasCellError(str(error)) from None
    names = [item.name for item in fields(BiasCell)]
    sizes_file.known_keys(entry, names, where, BiasCellError)
    cell = BiasCell(**{name: _entry(entry, name, where) for name in names})
    return cell, bias_device


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def _unit(name, drain, gate, source, bulk, model, w_um, l_um):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={w_um:g} l={l_um:g}"


def _strings(name, drain, gate, source, bulk, device):
    """A role device typed out flat: parallel strings of series units."""
    lines = []
    for string in range(device.parallel):
        nodes = [drain] + [f"{name.lower()}_{string}_{unit}" for unit in range(1, device.series)] + [source]
        for unit in range(device.series):
            lines.append(_unit(f"{name}_{string}_{unit}", nodes[unit], gate, nodes[unit + 1], bulk,
                               device.model, device.w_um, device.l_um))
    return lines


def deck(cell, bias_device):
    """The deck body: the bias cell, its supply and an operating point."""
    series = cell.startup_pmos_series
    stack = ["st"] + [f"s{unit}" for unit in range(1, series)] + ["st_top"]

    lines = ["* constant-gm bias cell", ".subckt bias_cell VDD VSS VBP VBN", "", "* bias diode"]
    lines += _strings("XDIODE", "VBP", "VBP", "VDD", "VDD", bias_device)

    lines += ["", "* mirror into the NMOS diode"]
    lines += _strings("XMIRROR", "VBN", "VBP", "VDD", "VDD", bias_device)

    lines += ["", "* NMOS diode"]
    lines.append(_unit("XNDIODE", "VBN", "VBN", "VSS", "VSS", cell.nmos_model, cell.nmos_w_um, cell.nmos_l_um))

    lines += ["", "* ratio branch"]
    lines += [_unit(f"XRATIO_{index}", "VBP", "VBN", "ns", "VSS", cell.nmos_model, cell.nmos_w_um,
                    cell.nmos_l_um) for index in range(1, cell.ratio + 1)]

    lines += ["", "* degeneration resistor",
              "VSENSE_REF ns nr 0",
              f"XRES nr VSS VSS {cell.resistor_model} l={cell.resistor_l_um:g}"]

    lines += ["", "* start-up stack", "VSENSE_STARTUP VDD st_top 0"]
    lines += [_unit(f"XSTART_{unit + 1}", stack[unit], "VBN", stack[unit + 1], "VDD", cell.startup_pmos_model,
                    cell.startup_pmos_w_um, cell.startup_pmos_l_um) for unit in range(series)]

    lines += ["", "* start-up pull-down and its switch-off"]
    lines.append(_unit("XPULL", "VBP", "st", "VSS", "VSS", cell.nmos_model,
                       cell.startup_pull_w_um, cell.startup_pull_l_um))
    lines.append(_unit("XOFF", "st", "VBN", "VSS", "VSS", cell.nmos_model,
                       cell.startup_off_w_um, cell.startup_off_l_um))
    lines.append(".ends bias_cell")

    lines += ["", "* supply and cell",
              "vdd vdd 0 {vdd}",
              "xcell vdd 0 vbp vbn bias_cell"]

    lines += ["", ".control", "op",
              "let i_vdd_a     = -i(vdd)",
              "let i_ref_a     = i(v.xcell.vsense_ref)",
              "let i_startup_a = i(v.xcell.vsense_startup)",
              "let v_vbp       = v(vbp)",
              "let v_vbn       = v(vbn)",
              "let v_ns        = v(xcell.ns)"]
    lines += [f"print {name}" for name in FIGURES]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def _run_one(kit_name, cell, bias_device, at, folder, root):
    log = ngspice.run(kit_name, at, deck(cell, bias_device), folder, title="constant-gm bias cell",
                      timeout=RUN_TIMEOUT_S, root=root)
    figures = ngspice.values(log, FIGURES)
    if figures["i_ref_a"] < STARTED_A:
        raise BiasCellError(f"the bias cell did not start at {at.name}: "
                            f"i_ref_a = {figures['i_ref_a']:.3g} A (log in {folder})")
    return figures


def run(kit_name, cell, bias_device, work, jobs=2, root=None):
    """The cell's figures at every corner of the specification, by corner name."""
    sizes_file.drawn_for(kit_name, KIT, "the bias cell", BiasCellError)
    work = Path(work)
    corners = ngspice.corners(kit_name, root)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {at.name: pool.submit(_run_one, kit_name, cell, bias_device, at, work / at.name, root)
                   for at in corners}
        return {name: future.result() for name, future in futures.items()}


def solve_resistor(kit_name, cell, bias_device, target_a, corner="tt", work=None, rounds=6,
                   tolerance=0.005, root=None):
    """The cell with its resistor length set so that i_ref_a meets target_a at the corner."""
    sizes_file.drawn_for(kit_name, KIT, "the bias cell", BiasCellError)
    if not (math.isfinite(target_a) and target_a > 0):
        raise BiasCellError(f"the target current must be positive and finite, not {target_a!r}")
    if rounds < 1:
        raise BiasCellError(f"the resistor needs at least one run, not {rounds}")
    at = ngspice.corner(kit_name, corner, root)

    with tempfile.TemporaryDirectory(prefix="biascell_") as scratch:
        folder = Path(work) if work is not None else Path(scratch)
        for number in range(1, rounds + 1):
            current = _run_one(kit_name, cell, bias_device, at, folder / f"{at.name}_{number}", root)["i_ref_a"]
            if abs(current / target_a - 1) <= tolerance:
                return cell
            if number == rounds:
                break

            # constant-gm current goes as 1/R
            length = round(cell.resistor_l_um * current / target_a, 2)
            low, high = RESISTOR_L_UM
            if not low <= length <= high:
                raise BiasCellError(f"{target_a:.4g} A at {at.name} needs a resistor of {length:g} um, "
                                    f"outside {low:g} to {high:g} um")
            cell = replace(cell, resistor_l_um=length)

    raise BiasCellError(f"the resistor did not meet {target_a:.4g} A within {tolerance:.2%} at {at.name} "
                        f"in {rounds} runs (last {current:.4g} A at {cell.resistor_l_um:g} um)")


# ------------------------------------------------------------------------
# Resistor temperature coefficients
# ------------------------------------------------------------------------

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def _evaluate(text, names, where):
    """A SPICE parameter expression of numbers, names, + - * / and the kit's GAUSS terms."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        # Monte Carlo draws are taken at their mean. Only the kit's mc section switches them on.
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in ("gauss", "agauss") and node.args):
            return walk(node.args[0])
        raise BiasCellError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {text!r}")

    try:
        tree = ast.parse(text.replace("{", "(").replace("}", ")").strip(), mode="eval")
    except SyntaxError:
        raise BiasCellError(f"{where}: cannot parse {text!r}") from None
    return walk(tree.body)


def _logical_lines(text):
    """The lines of a SPICE file with continuation lines joined and comments removed."""
    lines = []
    for line in text.split("\n"):
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _corner_parameters(kit_name, at):
    """The .param values that the kit's corner section sets ahead of its model files."""
    found = {}
    for line in ngspice.model_lines(kit_name, at):
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1].lower()] = _evaluate(match[2], {}, f"corner {at.name}")
    return found


def _sheet_resistance(kit_name, at):
    res = RES_CORNERS.get(at.res)
    if res is None:
        raise BiasCellError(f"corner {at.name} has resistor corner {at.res!r}, not typ, high or low")
    path = ngspice.pdk_root() / CONTINUOUS / f"parameters_res_{res}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BiasCellError(f"{path}: no such file") from None

    matches = [line for line in _logical_lines(text)
               if re.match(rf"\.param\s+{RESISTOR_RS}\s*=", line, re.I)]
    if len(matches) != 1:
        raise BiasCellError(f"{path}: {RESISTOR_RS} is set {len(matches)} times, not once")
    expression = matches[0].split("=", 1)[1]
    return _evaluate(expression, _corner_parameters(kit_name, at), str(path))


def _body_model(path):
    """The parameters of the .model resbody line inside the res_xhigh_po subcircuit."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BiasCellError(f"{path}: no such file") from None

    body, inside = [], False
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == RESISTOR_FAMILY:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and [word.lower() for word in words[:3]] == [".model", "resbody", "r"]:
            body.append(line)
    else:
        if not inside:
            raise BiasCellError(f"{path}: no .subckt {RESISTOR_FAMILY}")
        raise BiasCellError(f"{path}: .subckt {RESISTOR_FAMILY} is not closed by .ends")
    if len(body) != 1:
        raise BiasCellError(f"{path}: .subckt {RESISTOR_FAMILY} holds {len(body)} .model resbody r lines, not one")

    found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", " ".join(body[0].split()[3:]).lower()))
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in found]
    if missing:
        raise BiasCellError(f"{path}: .model resbody r states no {', '.join(missing)}")
    return found


def resistor_tc_factor(kit_name, corner, root=None):
    """The body temperature factor of res_xhigh_po at a corner, which ngspice leaves out."""
    sizes_file.drawn_for(kit_name, KIT, "the bias cell", BiasCellError)
    at = corner if isinstance(corner, ngspice.Corner) else ngspice.corner(kit_name, corner, root)
    path = ngspice.pdk_root() / RESISTOR_MODELS

    model = _body_model(path)
    rs = _sheet_resistance(kit_name, at)
    where = f"{path} .model resbody r"
    tc1 = _evaluate(model["tc1"], {RESISTOR_RS: rs}, where)
    tc2 = _evaluate(model["tc2"], {}, where)
    tnom = _evaluate(model["tnom"], {}, where)

    # ngspice holds the resistor at its tnom value at every temperature, so the factor is taken from tnom.
    delta = at.temp - tnom
    factor = 1 + tc1 * delta + tc2 * delta ** 2
    return TcFactor(at.name, at.temp, rs, tc1, tc2, tnom, factor, path)


def tc_current(current_a, factor):
    """A constant-gm current with the resistor's temperature factor applied."""
    return current_a / factor
