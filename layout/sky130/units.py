#!/usr/bin/env python3
# ========================================================================
# units.py  unit transistor cells named from the sizes file
# ========================================================================
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from cesta_noise.sizes import ROLES, SizesError, load  # noqa: E402


def number_word(value):
    """A size in um as a cell-name word: 25.0 -> 25, 0.42 -> 0p42."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def cell_name(device):
    """The unit cell of a role, e.g. pfet_01v8_w25_l4."""
    kind = device.model.split("__")[-1]
    return f"{kind}_w{number_word(device.w_um)}_l{number_word(device.l_um)}"


def unit_cells(sizes):
    """{role: unit cell name}; roles of equal unit share one cell."""
    return {role: cell_name(sizes.devices[role]) for role in ROLES}


def unit_list(sizes):
    """Lines of 'cell model w_um l_um', one for each distinct unit."""
    lines = {}
    for role in ROLES:
        device = sizes.devices[role]
        lines.setdefault(cell_name(device), f"{cell_name(device)} {device.model} {device.w_um:g} {device.l_um:g}")
    return "\n".join(lines.values()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the list of unit cells for devices.tcl.")
    parser.add_argument("--sizes", default="design/sky130/sizes.toml")
    parser.add_argument("--out", default="build/sky130/devices/units.txt")
    args = parser.parse_args(argv)

    try:
        sizes = load(args.sizes)
    except SizesError as error:
        print(f"units: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(unit_list(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
