# ========================================================================
# inputcap.py  capacitance on the two OTA inputs of a netlist
# ========================================================================
import argparse
import os
import re
import sys
from pathlib import Path

CELL   = "bioamp"
INPUTS = ("OTAP", "OTAN")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class InputCapError(RuntimeError):
    """A netlist whose input capacitance cannot be read."""


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def number(text):
    """A SPICE number with its scale suffix, in base units."""
    found = NUMBER.match(text.strip())
    if not found:
        raise InputCapError(f"not a SPICE number: {text!r}")
    scale = SCALE[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def cell_lines(text, cell=CELL):
    """Logical lines of one subcircuit, continuation lines joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            lines.append(line)
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise InputCapError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise InputCapError(f"the subcircuit {cell} has no .ends")
    return lines


def net_capacitance(text, nets=INPUTS, cell=CELL):
    """{net: farads} of every capacitor of the cell with a terminal on the net.

    A capacitor between two of the nets counts on both. Each net must appear on some
    element of the cell, or the netlist is not the cell's. Names are compared without
    case, as SPICE does, because Magic's netlist writes inner nets in lower case.
    """
    lines = cell_lines(text, cell)
    ports = {word.lower() for word in lines[0].split()[2:]}
    totals = {net: 0.0 for net in nets}
    seen = {net for net in nets if net.lower() in ports}
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in ".":
            continue
        nodes = {word.lower() for word in words[1:] if "=" not in word}
        seen |= {net for net in nets if net.lower() in nodes}
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise InputCapError(f"unparsed capacitor line: {line}")
        value = number(words[3])
        ends = {word.lower() for word in words[1:3]}
        for net in nets:
            if net.lower() in ends:
                totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise InputCapError(f"the cell {cell} has no net {', '.join(missing)}")
    return totals


# ------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the capacitance on the two OTA inputs of a netlist, in fF.")
    parser.add_argument("netlist", nargs="?", help="default: $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("inputcap: give a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        text = Path(path).read_text()
    except OSError as error:
        print(f"inputcap: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 2
    try:
        totals = net_capacitance(text)
    except InputCapError as error:
        print(f"inputcap: {path}: {error}", file=sys.stderr)
        return 1
    for net in INPUTS:
        print(f"{net.lower()}_cap_ff = {totals[net] * 1e15:.4f}")
    print(f"input_cap_diff_ff = {abs(totals[INPUTS[0]] - totals[INPUTS[1]]) * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
