#!/usr/bin/env python3
# ========================================================================
# units.py  unit cells of the OTA roles and block parts
# ========================================================================
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from cesta_noise import netlist  # noqa: E402
from cesta_noise.kits import KitError, kit  # noqa: E402
from cesta_noise.sizes import ROLES, SizesError, load  # noqa: E402

KIT = "sky130"

# ------------------------------------------------------------------------
# Folded poly resistor
# ------------------------------------------------------------------------
# Magic extracts the generator's snake of nx fingers of length l as
# nx * l + 1.20 um + 0.13 um for each turn (measured on sky130A), so the
# fingers are shortened by both to give the part's length. The outline
# margins are measured on the generator's cells with guard 0 too.

RESISTOR_WIDTH_UM = {"sky130_fd_pr__res_xhigh_po_0p35": 0.35}

SNAKE_END_LENGTH_UM    = 1.20
SNAKE_TURN_LENGTH_UM   = 0.13
FINGER_SPACE_UM        = 0.48
SIDE_MARGIN_UM         = 0.46
SNAKE_END_HEIGHT_UM    = 3.08
STRAIGHT_END_HEIGHT_UM = 4.56
TALLEST_UM             = 60.0


def snake_length(fingers, finger_um):
    """The length Magic extracts from a resistor of that many fingers."""
    if fingers == 1:
        return finger_um
    return fingers * finger_um + SNAKE_END_LENGTH_UM + (fingers - 1) * SNAKE_TURN_LENGTH_UM


def resistor_outline(fingers, finger_um, width_um):
    """(width, height) in um of the generator's resistor cell without a guard ring."""
    across = fingers * width_um + (fingers - 1) * FINGER_SPACE_UM + 2 * SIDE_MARGIN_UM
    return across, finger_um + (STRAIGHT_END_HEIGHT_UM if fingers == 1 else SNAKE_END_HEIGHT_UM)


def fold(length_um, width_um):
    """(fingers, finger length) of the squarest cell no taller than TALLEST_UM.

    Folds have an even count of fingers, so both ends lie on the same side.
    """
    folds = [(1, length_um)]
    for fingers in range(2, int(length_um / width_um) + 1, 2):
        finger_um = round((length_um - snake_length(fingers, 0)) / fingers, 2)
        if finger_um <= width_um:
            break
        folds.append((fingers, finger_um))

    def skew(candidate):
        across, height = resistor_outline(*candidate, width_um)
        return abs(height - across)

    fitting = [candidate for candidate in folds if resistor_outline(*candidate, width_um)[1] <= TALLEST_UM]
    if not fitting:
        raise SizesError(f"a resistor of {length_um:g} um does not fold into a cell {TALLEST_UM:g} um tall")
    return min(fitting, key=skew)


# ------------------------------------------------------------------------
# Cell names and generator lines
# ------------------------------------------------------------------------

def number_word(value):
    """A size in um as a cell-name word: 25.0 -> 25, 0.42 -> 0p42."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def unit_name(model, w_um, l_um):
    """The unit cell of a device, e.g. pfet_01v8_w25_l4 or res_xhigh_po_0p35_l123p56."""
    kind = model.split("__")[-1]
    if model in RESISTOR_WIDTH_UM:
        return f"{kind}_l{number_word(l_um)}"
    return f"{kind}_w{number_word(w_um)}_l{number_word(l_um)}"


def cell_name(device):
    """The unit cell of a role, e.g. pfet_01v8_w25_l4."""
    return unit_name(device.model, device.w_um, device.l_um)


def generator_line(model, w_um, l_um):
    """'cell model w l [name value ...]': the unit cell and the Magic generator's parameters."""
    cell = unit_name(model, w_um, l_um)
    if model not in RESISTOR_WIDTH_UM:
        return f"{cell} {model} {w_um:g} {l_um:g}"
    fingers, finger_um = fold(l_um, w_um)
    return f"{cell} {model} {w_um:g} {finger_um:g} nx {fingers} snake {1 if fingers > 1 else 0}"


# ------------------------------------------------------------------------
# Devices of the roles and parts
# ------------------------------------------------------------------------

def part_devices(sizes):
    """{part: (model, w_um, l_um)} of every part of the block, read through the netlist writer.

    A resistor part has the width of its model.
    """
    table = tomllib.loads(Path(sizes.path).read_text())
    suffix = kit(sizes.kit).length
    devices = {}
    for part, maker in netlist.part_makers(table, sizes.path, suffix).items():
        found = set()
        for line in maker().splitlines():
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            model = next(word for word in reversed(words) if "=" not in word)
            values = dict(word.split("=", 1) for word in words if "=" in word)
            l_um = float(values["l"].removesuffix(suffix))
            w_um = float(values["w"].removesuffix(suffix)) if "w" in values else RESISTOR_WIDTH_UM.get(model)
            if w_um is None:
                raise SizesError(f"part {part}: no width for {model}, and no folded unit is known for it")
            found.add((model, w_um, l_um))
        if len(found) != 1:
            raise SizesError(f"part {part}: its units are not all of one device ({len(found)} kinds)")
        devices[part] = found.pop()
    return devices


def unit_cells(sizes):
    """{role: unit cell name}; roles of equal unit share one cell."""
    return {role: cell_name(sizes.devices[role]) for role in ROLES}


def part_cells(sizes):
    """{part: unit cell name}, e.g. part_cells(sizes)["rst_replica"]."""
    return {part: unit_name(*device) for part, device in part_devices(sizes).items()}


def part_sizes(path, table):
    """The sizes of a block, with its parts' unit cells and its own table, read by table, checked."""
    sizes = load(path, "sky130")
    part_cells(sizes)
    table(sizes.path)
    return sizes


def unit_list(sizes):
    """Lines for devices.tcl, one for each distinct unit: the OTA roles, then the parts."""
    devices = [(sizes.devices[role].model, sizes.devices[role].w_um, sizes.devices[role].l_um) for role in ROLES]
    devices += part_devices(sizes).values()
    lines = {}
    for device in devices:
        lines.setdefault(unit_name(*device), generator_line(*device))
    return "\n".join(lines.values()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the list of unit cells for devices.tcl.")
    parser.add_argument("--sizes", default="design/sky130/sizes.toml")
    parser.add_argument("--out", default="build/sky130/devices/units.txt")
    args = parser.parse_args(argv)

    try:
        sizes = load(args.sizes, KIT)
        text = unit_list(sizes)
    except (SizesError, KitError) as error:
        print(f"units: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
