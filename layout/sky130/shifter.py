#!/usr/bin/env python3
# ========================================================================
# shifter.py  floor plan of the level shifter
# ========================================================================
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise import levelshifter  # noqa: E402
from cesta_noise.sizes import SizesError  # noqa: E402
from units import part_cells, part_sizes  # noqa: E402
from blocks import (CONTACT, PAD_INSET, RING_TO_RING, TAB_OUT, WELL_MARGIN, WELL_TO_RING, Block, Channel,  # noqa: E402
                    LayoutError, Ring, Row, Slot, build_block, db, edge_labels, isolated_well, measure,
                    nm, outer_ring, place_block, read_part, read_units, ring_stack, run_script, square, trunks,
                    drawing)
from checks import finished_cell, spacing_faults  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

TOP   = "bioamp_shift"
PORTS = ("VDD", "VSS", "VBN", "OUT", "SH")

#             part              drain  gate   source
FOLLOWER = ("shift_follower", "VDD", "OUT", "SOURCE")
SINK     = ("shift_sink",     "SH",  "VBN", "VSS")

# The resistor runs from the follower's source to SH; its body lies on
# the substrate, so its third terminal is VSS.
RESISTOR = ("shift_res", "SOURCE", "SH")

# Trunks over the follower, as x offsets (um) from its centre; those of the
# sink lie over the resistor, whose two ends take the trunks of SOURCE and SH.
FOLLOWER_TRUNKS = {"OUT": -2.0, "VDD": 2.0}
SINK_TRUNKS     = {"VBN": -2.0, "VSS": 2.0}

# The sink copies the bias cell's diode, whose units lie on their side as
# the library lays every unit wider than tall; the resistor keeps the
# generator's orientation, with its fingers along y like the bias resistor.
SINK_TURN  = 1

MCON_END   = nm(0.08)     # met1 beyond the last contact
MCON_PITCH = nm(0.36)

# ------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------

def resistor_ends(unit):
    """The li1 end strips of the generator's resistor, left first, in the unit's frame."""
    return sorted(unit.shapes["li"], key=lambda box: box.center().x)


def resistor_shapes(ends, nets, trans):
    """Met1 over each end strip with its contacts, and a via stack to met4 near its lower end.

    Returns (shapes, [(net, point)] of the stacks).
    """
    shapes, stacks = [], []
    for strip, net in zip(ends, nets):
        strip = strip.transformed(trans)
        shapes.append(("met1", strip, net))
        y = strip.bottom + CONTACT // 2 + MCON_END
        while y + CONTACT // 2 + MCON_END <= strip.top:
            shapes.append(("mcon", square(db.Point(strip.center().x, y), CONTACT), None))
            y += MCON_PITCH
        point = db.Point(strip.center().x, strip.bottom + PAD_INSET)
        shapes += ring_stack(point, net, True)
        stacks.append((net, point))
    return shapes, stacks


def orientation_faults(layout, cell, sink, resistor):
    """Units of the sink turned otherwise than SINK_TURN, or a resistor turned on its side."""
    faults = []
    for instance in cell.each_inst():
        name, turn = layout.cell(instance.cell_index).name, instance.trans.rot
        if name == sink and (turn - SINK_TURN) % 2:
            faults.append(f"a unit of the sink is turned by {90 * turn} degrees, not like the bias cell's diode")
        if name == resistor and turn % 2:
            faults.append(f"the resistor is turned by {90 * turn} degrees, so its fingers run along x")
    return faults


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

def slot(cells, name, device):
    """A device's unit with its nets."""
    part, drain, gate, source = device
    return Slot(cells[part], name, {"d": drain, "g": gate, "s": source})


def floor_plan(layout, cells, sink_units):
    """The follower's isolated p-well on the left; the resistor, with the sink above it, on the right.

    Returns (slots, shapes, points, outline) where points maps (net, x) to the y of every
    via or stack that its trunk must reach.
    """
    follower = Block("follower", [Channel(), Row([slot(cells, "MFOL", FOLLOWER)], 0, False)], [Ring("p", FOLLOWER[3])])
    sinks = [slot(cells, f"MSINK{index}", SINK) for index in range(sink_units)]
    sink = Block("sink", [Row(sinks, 0, True, turns=[SINK_TURN] * sink_units), Channel()], [Ring("p", "VSS")])
    for block in (follower, sink):
        measure(block, TAB_OUT)

    # x of the right column; the resistor's ends fix the trunks of its two nets
    resistor = cells[RESISTOR[0]]
    ends = resistor_ends(resistor)
    column = follower.outer + WELL_MARGIN + WELL_TO_RING + max(resistor.box.width() // 2, sink.outer)
    trunk_x = {net: nm(offset) for net, offset in FOLLOWER_TRUNKS.items()}
    trunk_x.update({net: column + nm(offset) for net, offset in SINK_TRUNKS.items()})
    trunk_x.update({net: column + end.center().x for net, end in zip(RESISTOR[1:], ends)})
    follower.trunks = {net: [trunk_x[net]] for net in ("OUT", "VDD", FOLLOWER[3])}
    sink.trunks = {net: [trunk_x[net] - column] for net in ("SH", "VBN", "VSS")}
    for block in (follower, sink):
        build_block(block)

    # the well's outline and the resistor rest on y = 0, the sink above the resistor
    points = {}
    shapes, slots = place_block(follower, db.Trans(0, WELL_MARGIN - follower.box.bottom), points)
    well, _, well_outline, tap_ring = isolated_well(follower.box, "VDD")
    place = db.Trans(column, -resistor.box.bottom)
    resistor_box = resistor.box.transformed(place)
    more, placed = place_block(sink, db.Trans(column, resistor_box.top + RING_TO_RING - sink.box.bottom), points)
    shapes += well + more
    slots += placed
    more, stacks = resistor_shapes(ends, RESISTOR[1:], place)
    shapes += more

    # outer ring, trunk points and the supply joins
    ring, more, outline = outer_ring(well_outline + resistor_box + sink.box)
    shapes += more
    for net, point in stacks:
        points.setdefault((net, point.x), []).append(point.y)
    for net, side in (("VDD", tap_ring.box.top), ("VSS", ring.box.top)):
        point = db.Point(trunk_x[net], side)
        shapes += ring_stack(point, net, True)
        points.setdefault((net, point.x), []).append(side)
    return slots + [Slot(resistor, "RS", {}, place)], shapes, points, outline


def drawn(sizes, devices_dir):
    """The layout holding the checked cell, and the cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    names = part_cells(sizes)
    cells = read_units(layout, devices_dir, {part: names[part] for part in (FOLLOWER[0], SINK[0])})
    cells[RESISTOR[0]] = read_part(layout, devices_dir, names[RESISTOR[0]], {"li": 2})
    units = levelshifter.load(sizes.path).sink_units

    slots, shapes, points, outline = floor_plan(layout, cells, units)
    shapes += trunks(points, outline.top, PORTS)
    faults = spacing_faults(shapes)
    if faults:
        raise LayoutError("routing faults:\n  " + "\n  ".join(faults[:20]))

    cell = finished_cell(layout, TOP, slots, shapes, edge_labels(points, outline.top, PORTS), outline, PORTS,
                         more=lambda layout, cell: orientation_faults(layout, cell, names[SINK[0]], names[RESISTOR[0]]))
    return layout, cell


def main(argv=None):
    return run_script("shifter", "Place and route the level shifter.", TOP, drawing(drawn), argv,
                      read=lambda path: part_sizes(path, levelshifter.load),
                      errors=(SizesError, levelshifter.LevelShifterError))


if __name__ == "__main__":
    sys.exit(main())
