# ========================================================================
# netlist.py  role subcircuits of the OTA from a sizes file
# ========================================================================
import re
from pathlib import Path

from .kits import kit
from .sizes import ROLES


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


def combine(schematic_text, sizes):
    """The schematic's netlist with the role subcircuits, and without .end."""
    body = re.sub(r"(?m)^\.end\s*\Z", "", schematic_text.rstrip() + "\n")
    if ".subckt" not in body.lower():
        raise ValueError("the schematic netlist has no .subckt: netlist it with top_is_subckt set")
    return body.rstrip() + "\n\n" + role_subckts(sizes)


def write(schematic_netlist, sizes, out):
    out = Path(out)
    out.write_text(combine(Path(schematic_netlist).read_text(), sizes))
    return out
