#!/usr/bin/env python3
# ========================================================================
# ota.py  floor plan of the OTA core
# ========================================================================
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise.sizes import SizesError, load  # noqa: E402
from placement import DUMMY, common_centroid, off_centre, turned_image, with_dummies  # noqa: E402
from units import unit_cells  # noqa: E402
from blocks import (GRID, TRACK_END, TRACK_MARGIN, TRACK_PITCH, TRACK_WIDTH, TRUNK_PITCH, VIA3, Block, Channel, Device,  # noqa: E402
                    LayoutError, Ring, Row, Slot, Trunk, build_block, db, edge_pins, fill_cell, interleaved_block,
                    local_trunks, measure, nets_of, nm, place_block, read_units, run_script, square, trunks,
                    write_layout)
from checks import mirror_faults, spacing_faults, turn_about  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

TOP = "bioamp_ota"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "VBP")

#            role       drain   gate   source
DEVICES = {
    "M1":  ("pair",    "X1",   "INN", "TAIL"),
    "M2":  ("pair",    "X2",   "INP", "TAIL"),
    "M3":  ("nmirror", "X1",   "X1",  "VSS"),
    "M4":  ("nmirror", "X2",   "X2",  "VSS"),
    "M5":  ("nmirror", "Y",    "X1",  "VSS"),
    "M6":  ("nmirror", "OUT",  "X2",  "VSS"),
    "M7":  ("pmirror", "Y",    "Y",   "VDD"),
    "M8":  ("pmirror", "OUT",  "Y",   "VDD"),
    "M9":  ("tail",    "TAIL", "VBP", "VDD"),
    "M10": ("bias",    "VBP",  "VBP", "VDD"),
}

# The pair's routing is its own image turned about its centre, with the two
# sides exchanged. OUT and VDD must not run beside an input.
INPUTS  = ("INN", "INP")
SIDES   = {"X1": "X2"}
QUIET   = ("OUT", "VDD")

# Vertical met4 trunks that join a net's tracks across blocks, as x offsets
# (um) from the centre of the block they are laid over. The pair's nets sit in
# mirror pairs about its centre, and TAIL trunks flank INN and INP so that both
# inputs have the same neighbours.
TRUNK_OFFSETS = {
    "pair":    {"TAIL": (-6.0, -2.0, 2.0, 6.0), "INN": (-4.0,), "INP": (4.0,),
                "X1": (-8.0,), "X2": (8.0,), "VSS": (-10.0,)},
    "pmirror": {"Y": (-12.0,), "OUT": (12.0,), "VDD": (-14.0, 14.0)},
}

BLOCK_GAP     = nm(3.0)
COLUMN_GAP    = nm(12.0)   # room for link trunks between the columns
FOLD_RATIO    = 1.25
LEFT_COLUMN   = ("nmirror", "pmirror", "tail")   # bottom to top


# ------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------

def device(sizes, name):
    role, drain, gate, source = DEVICES[name]
    size = sizes.devices[role]
    return Device(name, role, drain, gate, source, size.parallel, size.series)


def interleaved(name, devices, sizes, cells, supply, rings, rows=1):
    return interleaved_block(name, [device(sizes, one) for one in devices], cells, supply, rings, rows)


def pair_block(sizes, cells):
    """The input pair as a two-row common-centroid array framed by dummies."""
    device = sizes.devices["pair"]
    if device.series != 1:
        raise LayoutError("the pair is laid out as parallel units only, not series strings")
    units = common_centroid(device.parallel, device.parallel, rows=2, names=("M1", "M2"))
    if off_centre(units, "M1", "M2"):
        raise LayoutError("the pair's centroids do not coincide")
    framed = with_dummies(units)
    cell = cells["pair"]
    _, drain_a, gate_a, tail = DEVICES["M1"]
    _, drain_b, gate_b, _ = DEVICES["M2"]
    base = 1 if cell.box.width() > cell.box.height() else 0

    # Rows 0 and 2 lead their pins up and are turned by 180 degrees, and rows
    # 1 and 3 lead them down. With a multiple of four columns the array is then
    # its own image turned about its centre with M1 and M2 exchanged, and so
    # is the routing of INN and INP.
    rows = []
    for row in range(4):
        slots = []
        for unit in sorted((unit for unit in framed if unit.row == row), key=lambda unit: unit.column):
            if unit.device == DUMMY:
                nets = {"d": tail, "g": tail, "s": tail}
            else:
                _, drain, gate, source = DEVICES[unit.device]
                nets = {"d": drain, "g": gate, "s": source}
            slots.append(Slot(cell, unit.device, nets))
        up = row % 2 == 0
        rows.append(Row(slots, (base + 2) % 4 if up else base, up))

    # track orders, outwards from the active rows
    outward_a = [drain_a, drain_b, tail, gate_a, tail, gate_b, tail]
    outward_b = [drain_b, drain_a, tail, gate_b, tail, gate_a, tail]
    items = [rows[0], Channel(order=outward_a[::-1]), rows[1], rows[2], Channel(order=outward_b), rows[3]]
    return Block("pair", items, [Ring("n", tail), Ring("p", "VSS")], turned=turned_image(units, "M1", "M2"))


def blocks_of(sizes, cells):
    """The OTA's blocks by name. The n-mirror folds into two rows where one row would be far wider than the p-mirror."""
    pmirror = interleaved("pmirror", ["M7", "M8"], sizes, cells, "VDD", [Ring("n", "VDD")])
    nmirror = interleaved("nmirror", ["M3", "M4", "M5", "M6"], sizes, cells, "VSS", [Ring("p", "VSS")])
    for block in (pmirror, nmirror):
        measure(block)
    even = all(device(sizes, name).units % 2 == 0 for name in ("M3", "M4", "M5", "M6"))
    if even and nmirror.outer > FOLD_RATIO * pmirror.outer:
        nmirror = interleaved("nmirror", ["M3", "M4", "M5", "M6"], sizes, cells, "VSS", [Ring("p", "VSS")], rows=2)
    blocks = [nmirror, pmirror, interleaved("tail", ["M9", "M10"], sizes, cells, "VDD", [Ring("n", "VDD")]),
              pair_block(sizes, cells)]
    for block in blocks:
        measure(block)
    return {block.name: block for block in blocks}


# ------------------------------------------------------------------------
# Floor plan and trunks
# ------------------------------------------------------------------------

def floorplan_x(blocks, gap):
    """Block centres in x: the mirrors and the tail in a left column, the pair on the right."""
    left = max(blocks[name].outer for name in LEFT_COLUMN)
    pair = blocks["pair"].outer
    width = -(-(2 * left + gap + 2 * pair) // (2 * GRID)) * 2 * GRID
    for name in LEFT_COLUMN:
        blocks[name].centre = -(width // 2) + left
    blocks["pair"].centre = width // 2 - pair


def shared_nets(blocks):
    """Nets that the pair shares with the left column; each gets a link trunk between the columns."""
    left = set().union(*(nets_of(blocks[name]) for name in LEFT_COLUMN))
    return sorted(left & nets_of(blocks["pair"]))


def plan_trunks(blocks, links):
    """Trunks in top-cell x, and the link trunks between the columns by net.

    A trunk serves every block that holds its net and spans its x; a link trunk serves the
    blocks of the left column, and a jumper under the pair joins it to the pair's own trunk.
    """
    plan = [Trunk(net, blocks[name].centre + nm(offset)) for name, table in TRUNK_OFFSETS.items()
            for net, offsets in table.items() for offset in offsets]
    for trunk in plan:
        trunk.blocks = {name for name, block in blocks.items()
                        if trunk.net in nets_of(block) and abs(trunk.x - block.centre) < block.outer}
    gap_left = blocks[LEFT_COLUMN[0]].centre + max(blocks[name].outer for name in LEFT_COLUMN)
    gap_right = blocks["pair"].centre - blocks["pair"].outer
    middle = (gap_left + gap_right) // 2
    link_x = {}
    for index, net in enumerate(links):
        link_x[net] = (middle + (2 * index - len(links) + 1) * TRUNK_PITCH // 2) // GRID * GRID
        plan.append(Trunk(net, link_x[net], {name for name in LEFT_COLUMN if net in nets_of(blocks[name])}))
    for block in blocks.values():
        block.trunks = {}
        for trunk in plan:
            if block.name in trunk.blocks:
                block.trunks.setdefault(trunk.net, []).append(trunk.x - block.centre)
        local_trunks(block, [trunk.x - block.centre for trunk in plan])
    missing = [net for net in links if net not in blocks["pair"].trunks]
    if missing:
        raise LayoutError(f"the pair has no trunk of {missing} for a link to reach")
    return link_x


def assemble(blocks):
    """Blocks built and moved to their places; returns the shapes, the placed slots and the trunks' via points."""
    links = shared_nets(blocks)
    floorplan_x(blocks, max(COLUMN_GAP, (len(links) + 3) * TRUNK_PITCH))
    link_x = plan_trunks(blocks, links)
    for block in blocks.values():
        build_block(block)

    # The pair sits on a band of jumpers, one for each link, so that no link
    # track crosses between the columns beside another.
    band = 2 * TRACK_MARGIN + (len(links) - 1) * TRACK_PITCH if links else 0
    places, y = {"pair": band}, 0
    for name in LEFT_COLUMN:
        places[name] = y
        y += blocks[name].box.height() + BLOCK_GAP

    shapes, slots, points = [], [], {}
    for index, net in enumerate(links):
        y = TRACK_MARGIN + index * TRACK_PITCH
        target = blocks["pair"].centre + min(blocks["pair"].trunks[net])
        shapes.append(("met3", db.Box(link_x[net] - TRACK_END, y - TRACK_WIDTH // 2, target + TRACK_END, y + TRACK_WIDTH // 2), net))
        for x in (link_x[net], target):
            shapes.append(("via3", square(db.Point(x, y), VIA3), net))
            points.setdefault((net, x), []).append(y)

    for name, block in blocks.items():
        more, placed = place_block(block, db.Trans(block.centre, places[name] - block.box.bottom), points)
        shapes += more
        slots += placed
    return shapes, slots, points


def draw(sizes, devices_dir, out):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_units(layout, devices_dir, unit_cells(sizes))

    blocks = blocks_of(sizes, cells)
    shapes, slots, points = assemble(blocks)
    shapes += trunks(points)
    pair = blocks["pair"]
    faults = spacing_faults(shapes)
    faults += mirror_faults(shapes, turn_about(pair.box.center()) if pair.turned else None, INPUTS, SIDES, QUIET)
    if faults:
        raise LayoutError("routing faults:\n  " + "\n  ".join(faults[:20]))

    # every port is led to the upper edge, where the channel of the whole block runs
    edge = max(box.top for box in (block.box for block in blocks.values()))
    stubs, labels = edge_pins(shapes, PORTS, edge)
    shapes += stubs
    faults = spacing_faults(shapes)
    if faults:
        raise LayoutError("pin faults:\n  " + "\n  ".join(faults[:20]))

    top = layout.create_cell(TOP)
    fill_cell(layout, top, slots, shapes, labels)
    write_layout(layout, out)
    return top.dbbox()


def main(argv=None):
    return run_script("ota", "Place and route the bioamp OTA core from its sizes.", TOP, draw, argv, read=load,
                      errors=(SizesError,))


if __name__ == "__main__":
    sys.exit(main())
