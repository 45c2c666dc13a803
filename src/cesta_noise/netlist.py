# ========================================================================
# netlist.py  sized role and part subcircuits from a sizes file
# ========================================================================
import re
import tomllib
from pathlib import Path

from .kits import kit
from .sizes import ROLES, SizesError

PART_PREFIX = "part_"


def role_subckt(device, length=""):
    """The .subckt of one device role: parallel strings of series units.

    Lengths are in um, written bare for sky130 (its models scale by 1e-6) or with the
    suffix `length` ('u' on sg13g2).
    """
    lines = [f".subckt ota_{device.role} D G S B"]
    for string in range(device.parallel):
        nodes = ["D"] + [f"n{string}_{unit}" for unit in range(1, device.series)] + ["S"]
        for unit in range(device.series):
            name = f"XU{string}_{unit}" if device.series > 1 else f"XU{string}"
            lines.append(f"{name} {nodes[unit]} G {nodes[unit + 1]} B {device.model} "
                         f"w={device.w_um:g}{length} l={device.l_um:g}{length}")
    lines.append(".ends")
    return "\n".join(lines)


def role_subckts(sizes):
    """Every role's .subckt, with a title comment naming the sizes file."""
    head = f"* role subcircuits written by cesta_noise.netlist from {sizes.path}\n"
    length = kit(sizes.kit).length
    return head + "\n\n".join(role_subckt(sizes.devices[role], length) for role in ROLES) + "\n"


# ------------------------------------------------------------------------
# Parts of the whole block
# ------------------------------------------------------------------------

def _mos(name, model, w_um, l_um, parallel=1, series=1, length=""):
    """A sized MOS part (D G S B) of parallel strings of series units."""
    lines = [f".subckt {PART_PREFIX}{name} D G S B"]
    for string in range(parallel):
        nodes = ["D"] + [f"n{string}_{unit}" for unit in range(1, series)] + ["S"]
        for unit in range(series):
            lines.append(f"XU{string}_{unit} {nodes[unit]} G {nodes[unit + 1]} B {model} "
                         f"w={w_um:g}{length} l={l_um:g}{length}")
    lines.append(".ends")
    return "\n".join(lines)


def _resistor(name, model, l_um, length=""):
    """A sized poly resistor part (P N B)."""
    return "\n".join([f".subckt {PART_PREFIX}{name} P N B", f"XU0 P N B {model} l={l_um:g}{length}", ".ends"])


# The kit's mult scales only the MiM's mismatch, not its capacitance, so units are repeated.
def _mim(name, model, w_um, l_um, units, length=""):
    """A MiM part (P N) of repeated units, top plate on P."""
    lines = [f".subckt {PART_PREFIX}{name} P N"]
    lines += [f"XU{unit} P N {model} w={w_um:g}{length} l={l_um:g}{length}" for unit in range(units)]
    lines.append(".ends")
    return "\n".join(lines)


def _entry(table, name, where):
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise SizesError(f"{where} [{name}]: missing, but the schematic uses it")
    return entry


def _value(entry, key, where, kind=(int, float)):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, kind) or (not isinstance(value, str) and value <= 0):
        raise SizesError(f"{where}: '{key}' is missing or not valid: {value!r}")
    return value


def part_makers(table, where, length=""):
    """{part name: function giving its .subckt text}, read lazily from the sizes file's tables."""
    def get(section, key, kind=(int, float)):
        return _value(_entry(table, section, where), key, f"{where} [{section}]", kind)

    def device(role):
        entry = _entry(table.get("device", {}), role, f"{where} [device]")
        return [_value(entry, key, f"{where} [device.{role}]", kind) for key, kind in
                (("model", str), ("w_um", (int, float)), ("l_um", (int, float)), ("parallel", int), ("series", int))]

    def pseudo_unit():
        if get("pseudo_resistor", "pairs", int) != 1:
            raise SizesError(f"{where} [pseudo_resistor]: the schematic draws one pair, "
                             f"not {table['pseudo_resistor']['pairs']}")
        return _mos("pr_unit", get("pseudo_resistor", "model", str), get("pseudo_resistor", "w_um"),
                    get("pseudo_resistor", "l_um"), length=length)

    def bias_mirror():
        model, w, l, parallel, series = device("bias")
        return _mos("bias_mirror", model, w, l, parallel, series, length)

    def cell_nmos(name, parallel=1):
        return _mos(name, get("bias_cell", "nmos_model", str), get("bias_cell", "nmos_w_um"),
                    get("bias_cell", "nmos_l_um"), parallel, length=length)

    def cell_device(name, prefix, series=1):
        model = get("bias_cell", f"{prefix}_model", str) if prefix == "startup_pmos" else \
            get("bias_cell", "nmos_model", str)
        return _mos(name, model, get("bias_cell", f"{prefix}_w_um"), get("bias_cell", f"{prefix}_l_um"),
                    series=series, length=length)

    def capacitors(name, units):
        return _mim(name, get("capacitors", "model", str), get("capacitors", "unit_w_um"),
                    get("capacitors", "unit_l_um"), units, length)

    def rst(name, prefix, model_key="model", table_name="rst_element"):
        return _mos(name, get(table_name, model_key, str), get(table_name, f"{prefix}w_um"),
                    get(table_name, f"{prefix}l_um"), length=length)

    kit_nmos, kit_pmos = kit(table.get("kit", "sky130")).nmos, kit(table.get("kit", "sky130")).pmos
    return {
        "bias_mirror":     bias_mirror,
        "bias_ndiode":     lambda: cell_nmos("bias_ndiode"),
        "bias_ratio":      lambda: cell_nmos("bias_ratio", get("bias_cell", "ratio", int)),
        "bias_res":        lambda: _resistor("bias_res", get("bias_cell", "resistor_model", str),
                                             get("bias_cell", "resistor_l_um"), length),
        "startup":         lambda: cell_device("startup", "startup_pmos", get("bias_cell", "startup_pmos_series", int)),
        "startup_pull":    lambda: cell_device("startup_pull", "startup_pull"),
        "startup_off":     lambda: cell_device("startup_off", "startup_off"),
        "vcm_copy":        lambda: _mos("vcm_copy", get("vcm_generator", "copy_model", str),
                                        get("vcm_generator", "copy_w_um"), get("vcm_generator", "copy_l_um"),
                                        length=length),
        "vcm_res":         lambda: _resistor("vcm_res", get("vcm_generator", "resistor_model", str),
                                             get("vcm_generator", "resistor_l_um"), length),
        "pr_unit":         pseudo_unit,
        "shift_follower":  lambda: _mos("shift_follower", get("level_shifter", "follower_model", str),
                                        get("level_shifter", "follower_w_um"), get("level_shifter", "follower_l_um"),
                                        length=length),
        "shift_res":       lambda: _resistor("shift_res", get("level_shifter", "resistor_model", str),
                                             get("level_shifter", "resistor_l_um"), length),
        "shift_sink":      lambda: _mos("shift_sink", get("level_shifter", "sink_model", str),
                                        get("level_shifter", "sink_w_um"), get("level_shifter", "sink_l_um"),
                                        get("level_shifter", "sink_units", int), length=length),
        "rst_element":     lambda: rst("rst_element", ""),
        "rst_replica":     lambda: _mos("rst_replica", get("rst_element", "model", str), get("rst_element", "w_um"),
                                        get("rst_element", "l_um"), get("rst_element", "replica_parallel", int),
                                        length=length),
        "rst_pass_n":      lambda: _mos("rst_pass_n", kit_nmos, get("rst_element", "pass_n_w_um"),
                                        get("rst_element", "pass_n_l_um"), length=length),
        "rst_pass_p":      lambda: _mos("rst_pass_p", kit_pmos, get("rst_element", "pass_p_w_um"),
                                        get("rst_element", "pass_p_l_um"), length=length),
        "rst_pull":        lambda: _mos("rst_pull", kit_nmos, get("rst_element", "pull_w_um"),
                                        get("rst_element", "pull_l_um"), length=length),
        "rst_feed":        lambda: _mos("rst_feed", get("rst_feed", "model", str), get("rst_feed", "w_um"),
                                        get("rst_feed", "l_um"), series=get("rst_feed", "series", int),
                                        length=length),
        "rst_switch":      lambda: rst("rst_switch", "", table_name="rst_switch"),
        "rst_inv_n":       lambda: _mos("rst_inv_n", get("rst_inverter", "n_model", str),
                                        get("rst_inverter", "n_w_um"), get("rst_inverter", "n_l_um"), length=length),
        "rst_inv_p":       lambda: _mos("rst_inv_p", get("rst_inverter", "p_model", str),
                                        get("rst_inverter", "p_w_um"), get("rst_inverter", "p_l_um"), length=length),
        "c1":              lambda: capacitors("c1", get("capacitors", "c1_units", int)),
        "c2":              lambda: capacitors("c2", get("capacitors", "c2_units", int)),
        "c_filter":        lambda: capacitors("c_filter", get("vcm_generator", "filter_c_units", int)),
        "c_lowpass":       lambda: _mim("c_lowpass", get("capacitors", "model", str), get("lowpass", "c_w_um"),
                                        get("lowpass", "c_l_um"), 1, length),
    }


def used_parts(schematic_text):
    """The part names that the schematic's instances name, in order of first use."""
    found = []
    for line in schematic_text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        for word in words[1:]:
            if "=" in word:
                break
            if word.lower().startswith(PART_PREFIX) and word.lower() not in found:
                found.append(word.lower())
    return [name[len(PART_PREFIX):] for name in found]


def part_subckts(schematic_text, sizes):
    """The .subckt text of every part that the schematic names, from the sizes file's tables."""
    names = used_parts(schematic_text)
    if not names:
        return ""
    table = tomllib.loads(Path(sizes.path).read_text())
    makers = part_makers(table, str(sizes.path), kit(sizes.kit).length)
    unknown = [name for name in names if name not in makers]
    if unknown:
        raise SizesError(f"the schematic names parts that no sizes table gives: "
                         f"{', '.join(PART_PREFIX + name for name in unknown)}")
    head = f"* part subcircuits written by cesta_noise.netlist from {sizes.path}\n"
    return head + "\n\n".join(makers[name]() for name in names) + "\n"


def _without_end(text):
    body = re.sub(r"(?m)^\.end\s*\Z", "", text.rstrip() + "\n")
    if ".subckt" not in body.lower():
        raise ValueError("the schematic netlist has no .subckt: netlist it with top_is_subckt set")
    return body.rstrip()


def combine(schematic_text, sizes, others=()):
    """The schematic's netlist, the netlists of the cells it instantiates (others) and the role and
    part subcircuits, without .end."""
    bodies = [_without_end(schematic_text)] + [_without_end(text) for text in others]
    parts = part_subckts("\n".join(bodies), sizes)
    return "\n\n".join(bodies) + "\n\n" + role_subckts(sizes) + ("\n" + parts if parts else "")


def write(schematic_netlist, sizes, out, others=()):
    out = Path(out)
    out.write_text(combine(Path(schematic_netlist).read_text(), sizes,
                           [Path(other).read_text() for other in others]))
    return out
