# ========================================================================
# netlist.py  sized role and part subcircuits from a sizes file
# ========================================================================
import functools
import re
import tomllib
from pathlib import Path

from . import biascell, levelshifter, pseudoresistor, rstelement
from . import sizes as sizes_file
from .kits import KitError, kit
from .sizes import ROLES, SizesError

PART_PREFIX = "part_"


def strings(name, model, w_um, l_um, parallel=1, series=1, length=""):
    """The .subckt NAME D G S B of parallel strings of series units of one MOS device.

    Lengths are in um, written bare for sky130 (its models scale by 1e-6) or with the
    suffix `length` ('u' on sg13g2).
    """
    lines = [f".subckt {name} D G S B"]
    for string in range(parallel):
        nodes = ["D"] + [f"n{string}_{unit}" for unit in range(1, series)] + ["S"]
        for unit in range(series):
            unit_name = f"XU{string}_{unit}" if series > 1 else f"XU{string}"
            lines.append(f"{unit_name} {nodes[unit]} G {nodes[unit + 1]} B {model} "
                         f"w={w_um:g}{length} l={l_um:g}{length}")
    lines.append(".ends")
    return "\n".join(lines)


def role_subckt(device, length=""):
    """The .subckt of one device role of the OTA."""
    return strings(f"ota_{device.role}", device.model, device.w_um, device.l_um, device.parallel, device.series,
                   length)


def role_subckts(sizes):
    """Every role's .subckt, with a title comment naming the sizes file."""
    head = f"* role subcircuits written by cesta_noise.netlist from {sizes.path}\n"
    length = kit(sizes.kit).length
    return head + "\n\n".join(role_subckt(sizes.devices[role], length) for role in ROLES) + "\n"


# ------------------------------------------------------------------------
# Parts of the whole block
# ------------------------------------------------------------------------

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


def _loaded(loader, path):
    """A part's own loader, its errors turned into a SizesError."""
    try:
        return loader(path)
    except (ValueError, KitError) as error:
        raise SizesError(str(error)) from None


def part_makers(table, path, length=""):
    """{part name: function giving its .subckt text}, each read from the sizes file when it is called.

    Parts with a loader of their own (bias cell, pseudo-resistor, level shifter, RST element)
    are read through it; the plain tables through the sizes file's checks.
    """
    where = str(path)

    def get(section, key, kind="number"):
        entry = table.get(section)
        if not isinstance(entry, dict):
            raise SizesError(f"{where} [{section}]: missing, but the schematic uses it")
        place = f"{where} [{section}]"
        if key not in entry:
            raise SizesError(f"{place}: '{key}' is missing")
        if kind == "model":
            if not isinstance(entry[key], str) or not entry[key]:
                raise SizesError(f"{place}: '{key}' must name a device of the kit, not {entry[key]!r}")
            return entry[key]
        if kind == "whole":
            return sizes_file.whole(entry[key], key, 1, place, SizesError)
        return sizes_file.positive(entry[key], key, place, SizesError)

    def mos(name, model, w_um, l_um, parallel=1, series=1):
        return strings(PART_PREFIX + name, model, w_um, l_um, parallel, series, length)

    @functools.cache
    def cell():
        return _loaded(biascell.load, path)

    def pseudo_unit():
        element = _loaded(pseudoresistor.load, path)
        if element.pairs != 1:
            raise SizesError(f"{where} [pseudo_resistor]: the schematic draws one pair, not {element.pairs}")
        return mos("pr_unit", element.model, element.w_um, element.l_um)

    @functools.cache
    def shifter():
        return _loaded(levelshifter.load, path)

    @functools.cache
    def rst():
        return _loaded(rstelement.load, path)

    def capacitors(name, units):
        return _mim(name, get("capacitors", "model", "model"), get("capacitors", "unit_w_um"),
                    get("capacitors", "unit_l_um"), units, length)

    return {
        "bias_mirror":     lambda: mos("bias_mirror", cell()[1].model, cell()[1].w_um, cell()[1].l_um,
                                       cell()[1].parallel, cell()[1].series),
        "bias_ndiode":     lambda: mos("bias_ndiode", cell()[0].nmos_model, cell()[0].nmos_w_um, cell()[0].nmos_l_um),
        "bias_ratio":      lambda: mos("bias_ratio", cell()[0].nmos_model, cell()[0].nmos_w_um, cell()[0].nmos_l_um,
                                       cell()[0].ratio),
        "bias_res":        lambda: _resistor("bias_res", cell()[0].resistor_model, cell()[0].resistor_l_um, length),
        "startup":         lambda: mos("startup", cell()[0].startup_pmos_model, cell()[0].startup_pmos_w_um,
                                       cell()[0].startup_pmos_l_um, series=cell()[0].startup_pmos_series),
        "startup_pull":    lambda: mos("startup_pull", cell()[0].nmos_model, cell()[0].startup_pull_w_um,
                                       cell()[0].startup_pull_l_um),
        "startup_off":     lambda: mos("startup_off", cell()[0].nmos_model, cell()[0].startup_off_w_um,
                                       cell()[0].startup_off_l_um),
        "vcm_copy":        lambda: mos("vcm_copy", get("vcm_generator", "copy_model", "model"),
                                       get("vcm_generator", "copy_w_um"), get("vcm_generator", "copy_l_um")),
        "vcm_res":         lambda: _resistor("vcm_res", get("vcm_generator", "resistor_model", "model"),
                                             get("vcm_generator", "resistor_l_um"), length),
        "pr_unit":         pseudo_unit,
        "shift_follower":  lambda: mos("shift_follower", shifter().follower_model, shifter().follower_w_um,
                                       shifter().follower_l_um),
        "shift_res":       lambda: _resistor("shift_res", shifter().resistor_model, shifter().resistor_l_um, length),
        "shift_sink":      lambda: mos("shift_sink", shifter().sink_model, shifter().sink_w_um, shifter().sink_l_um,
                                       shifter().sink_units),
        "rst_element":     lambda: mos("rst_element", rst().model, rst().w_um, rst().l_um),
        "rst_replica":     lambda: mos("rst_replica", rst().model, rst().w_um, rst().l_um, rst().replica_parallel),
        "rst_pass_n":      lambda: mos("rst_pass_n", rstelement.SWITCH_NMOS, rst().pass_n_w_um, rst().pass_n_l_um),
        "rst_pass_p":      lambda: mos("rst_pass_p", rstelement.SWITCH_PMOS, rst().pass_p_w_um, rst().pass_p_l_um),
        "rst_pull":        lambda: mos("rst_pull", rstelement.SWITCH_NMOS, rst().pull_w_um, rst().pull_l_um),
        "rst_feed":        lambda: mos("rst_feed", get("rst_feed", "model", "model"), get("rst_feed", "w_um"),
                                       get("rst_feed", "l_um"), series=get("rst_feed", "series", "whole")),
        "rst_switch":      lambda: mos("rst_switch", get("rst_switch", "model", "model"), get("rst_switch", "w_um"),
                                       get("rst_switch", "l_um")),
        "rst_inv_n":       lambda: mos("rst_inv_n", get("rst_inverter", "n_model", "model"),
                                       get("rst_inverter", "n_w_um"), get("rst_inverter", "n_l_um")),
        "rst_inv_p":       lambda: mos("rst_inv_p", get("rst_inverter", "p_model", "model"),
                                       get("rst_inverter", "p_w_um"), get("rst_inverter", "p_l_um")),
        "c1":              lambda: capacitors("c1", get("capacitors", "c1_units", "whole")),
        "c2":              lambda: capacitors("c2", get("capacitors", "c2_units", "whole")),
        "c_filter":        lambda: capacitors("c_filter", get("vcm_generator", "filter_c_units", "whole")),
        "c_lowpass":       lambda: _mim("c_lowpass", get("capacitors", "model", "model"), get("lowpass", "c_w_um"),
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
    makers = part_makers(table, sizes.path, kit(sizes.kit).length)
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
