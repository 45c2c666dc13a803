#!/usr/bin/env python3
# ========================================================================
# bias.py  floor plan of the bias cell and VCM generator
# ========================================================================
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise import netlist  # noqa: E402
from cesta_noise.kits import kit  # noqa: E402
from cesta_noise.sizes import SizesError, load  # noqa: E402
from placement import centroid_faults, neighbour_faults  # noqa: E402
from units import part_cells  # noqa: E402
from blocks import (GRID, IMPLANT_OVER, PIN_LENGTH, PIN_WIDTH, RING_TAP, TRACK_END, TRUNK_PITCH,  # noqa: E402
                    TRUNK_WIDTH, VIA1, Block, Channel, Device, LayoutError, Pin, Ring, Row, Slot, UnitCell,
                    assign_tracks, build_block, chain_nets, channel_height, db, draw_ring, fill_cell,
                    interleaved_block, local_trunks, measure, mim_plates, nm, outline_half, place_block, read_part,
                    read_units, ring_offsets, ring_stack, route_channel, row_order, run_script, square, unit_strips,
                    write_layout)
from checks import pin_faults, spacing_faults  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

TOP = "bioamp_bias"
PORTS = ("VDD", "VSS", "VBP", "VBN", "VCM", "VCMF", "FEED")

#             part            drain   gate   source
MOS = {
    "MMIR":  ("bias_mirror",  "VBN",  "VBP", "VDD"),
    "MCOPY": ("vcm_copy",     "VCM",  "VBP", "VDD"),
    "MFEED": ("rst_feed",     "FEED", "VBP", "VDD"),
    "MST":   ("startup",      "ST",   "VBN", "VDD"),
    "MND":   ("bias_ndiode",  "VBN",  "VBN", "VSS"),
    "MRAT":  ("bias_ratio",   "VBP",  "VBN", "NS"),
    "MOFF":  ("startup_off",  "ST",   "VBN", "VSS"),
    "MPULL": ("startup_pull", "VBP",  "ST",  "VSS"),
}

#            part         first  second
RESISTORS = {
    "RB": ("bias_res",  "NS",   "VSS"),
    "RV": ("vcm_res",   "VCM",  "VSS"),
}

#            name  part        top     bottom plate
CAPACITOR = ("CF", "c_filter", "VCMF", "VSS")

MOS_PARTS = sorted({part for part, *_ in MOS.values()})
PARTS = MOS_PARTS + [part for part, *_ in RESISTORS.values()] + [CAPACITOR[1]]

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# Tiers of blocks from the bottom, each tier's blocks from the left. The
# capacitors lie lowest, so that no trunk but their own crosses their met4
# plates.

TIERS = (("caps",), ("resistors", "startup"), ("nmos",), ("pmos",))

# Groups of vertical met4 trunks, a group's trunks a pitch apart about the
# middle of the span that its blocks share. The first group's port trunks
# end on the top edge as the cell's pins; every other trunk stays inside.
TRUNK_GROUPS = (
    (("VDD", "FEED", "VBP", "VBN", "VCMF", "VSS", "NS", "VCM"), ("pmos", "nmos", "resistors", "caps")),
    (("VDD", "VBN", "ST"),                                      ("startup", "pmos", "nmos")),
)

BLOCK_GAP      = nm(3.0)
OUTER_MARGIN   = nm(1.5)    # block outlines to the outer ring's tap
OUTER_BAR      = nm(1.0)
RESISTOR_GAP   = nm(2.0)
CAP_GAP        = nm(1.2)
STRAP          = nm(1.0)    # met4 over the capacitors' top plates
BRIDGE         = nm(1.0)    # met3 across the capacitors' bottom plates
TRUNK_INSET    = nm(2.0)    # a trunk to its block's ring
MCON           = nm(0.17)
TERMINAL_PAD   = (nm(0.35), nm(0.5))   # met1 over a resistor's li1 end
TERMINAL_INSET = nm(0.35)


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------

def read_parts(path):
    """(unit cell names, (parallel, series) counts) of the block's parts, or a SizesError."""
    sizes = load(path, "sky130")
    return part_cells(sizes), part_units(sizes, PARTS)


def part_units(sizes, parts):
    """{part: (parallel, series)} as the netlist writer types out each part from the sizes file."""
    table = tomllib.loads(Path(sizes.path).read_text())
    makers = netlist.part_makers(table, sizes.path, kit(sizes.kit).length)
    counts = {}
    for part in parts:
        lines = [line.split() for line in makers[part]().splitlines() if line.startswith(("X", "x"))]
        strings = sum(1 for words in lines if words[1] in ("D", "P"))
        if not lines or strings == 0 or len(lines) % strings:
            raise SizesError(f"part {part}: its units do not form equal strings")
        counts[part] = (strings, len(lines) // strings)
    return counts


# ------------------------------------------------------------------------
# Resistor and capacitor cells
# ------------------------------------------------------------------------

def turned_to(box, centre, upward):
    """The quarter turn that brings box to the side of centre that faces up (or down)."""
    for rotation in range(4):
        turn = db.Trans(rotation, False, 0, 0)
        offset = box.transformed(turn).center() - centre.transformed(turn).center()
        if abs(offset.x) < abs(offset.y) and (offset.y > 0) == upward:
            return rotation
    raise LayoutError("no quarter turn brings the terminals to one side")


def side_by_side(boxes, gap):
    """Left edges of boxes in a row centred on x = 0."""
    width = sum(box.width() for box in boxes) + gap * (len(boxes) - 1)
    x, lefts = -(width // 2 // GRID * GRID), []
    for box in boxes:
        lefts.append(x)
        x += box.width() + gap
    return lefts, width // 2 // GRID * GRID + GRID


# ------------------------------------------------------------------------
# Blocks of transistors
# ------------------------------------------------------------------------

def mos_device(name, counts):
    part, drain, gate, source = MOS[name]
    parallel, series = counts[part]
    return Device(name, part, drain, gate, source, parallel, series)


def plain_slots(device, cells):
    """Slots of a device that matches nothing: its strings side by side, without dummies."""
    return [Slot(cells[device.unit], device.name, {"d": drain, "g": device.gate, "s": source})
            for drain, source in chain_nets(device)]


def startup_block(device, cells):
    """The start-up string lying flat, one unit to a row, rows paired about a channel.

    Its units are too narrow to be turned on their side, where their three pins would
    crowd into the width of one unit.
    """
    cell = cells[device.unit]
    rotation = 0 if cell.box.width() >= cell.box.height() else 1
    items = []
    for index, (drain, source) in enumerate(chain_nets(device)):
        slot = Slot(cell, device.name, {"d": drain, "g": device.gate, "s": source})
        if index % 2 == 0:
            items += [Row([slot], rotation, True), Channel()]
            continue
        items.append(Row([slot], rotation, False))

        # The lower unit's drain and source stubs rise under the upper unit's, so
        # each must end on a track below the one its upper neighbour descends to.
        lower = items[-3].slots[0].nets
        items[-2].order = [lower["d"], device.gate, lower["s"], source]
    return Block("startup", items, [Ring("n", "VDD")])


def mos_blocks(counts, cells):
    """The p-mirror row with the feed string, the start-up string, and the NMOS ratio row."""
    mirrors = [mos_device(name, counts) for name in ("MMIR", "MCOPY", "MFEED")]
    pmos = interleaved_block("pmos", mirrors, cells, "VDD", [Ring("n", "VDD")])
    startup = startup_block(mos_device("MST", counts), cells)

    # MOFF and MPULL sit outside the dummies, so the ratio row keeps its symmetry
    nmos = interleaved_block("nmos", [mos_device(name, counts) for name in ("MND", "MRAT")], cells, "VSS",
                             [Ring("p", "VSS")])
    row = nmos.items[0]
    row.slots = (plain_slots(mos_device("MOFF", counts), cells) + row.slots
                 + plain_slots(mos_device("MPULL", counts), cells))
    return [pmos, startup, nmos]


# ------------------------------------------------------------------------
# Resistor block
# ------------------------------------------------------------------------

def resistor_block(cells):
    """Both resistors side by side with their ends up, under a channel, in a p+ guard ring on VSS."""
    parts = [(name, cells[part], first, second) for name, (part, first, second) in RESISTORS.items()]
    turns = [db.Trans(turned_to(cell.shapes["li"][0] + cell.shapes["li"][1], cell.box, True), False, 0, 0)
             for _, cell, _, _ in parts]
    boxes = [cell.box.transformed(turn) for (_, cell, _, _), turn in zip(parts, turns)]
    lefts, half = side_by_side(boxes, RESISTOR_GAP)
    height = max(box.height() for box in boxes)

    # ends aligned at the top of the row
    slots = []
    for (name, cell, first, second), turn, box, left in zip(parts, turns, boxes, lefts):
        trans = db.Trans(turn.rot, False, left - box.left, height - box.top)
        slots.append(Slot(cell, name, {"first": first, "second": second}, trans))
    block = Block("resistors", [Row(slots, 0, True, 0, height), Channel()], [Ring("p", "VSS")], half=half)
    block.outer = outline_half(block)
    return block


def terminal(point, net):
    """Mcon, met1 pad and via1 on a resistor's li1 end, and the pin they lead to."""
    width, height = TERMINAL_PAD
    pad = db.Box(point.x - width // 2, point.y - height // 2, point.x + width // 2, point.y + height // 2)
    shapes = [("mcon", square(point, MCON), net), ("met1", pad, net), ("via1", square(point, VIA1), net)]
    return Pin(net, point.x, point.y, False), shapes


def build_resistors(block):
    row, channel = block.items
    ring = block.rings[0]
    pins, shapes = [], []
    for slot in row.slots:
        ends = sorted((end.transformed(slot.trans) for end in slot.unit.shapes["li"]), key=lambda end: end.center().x)
        for end, net in zip(ends, (slot.nets["first"], slot.nets["second"])):
            pin, more = terminal(db.Point(end.center().x, end.top - TERMINAL_INSET), net)
            pins.append(pin)
            shapes += more

    offset = ring_offsets(block.rings, block.half)[0]
    assign_tracks(channel, pins, {ring.net: [-offset, offset]}, block.trunks, (-block.half, block.half))
    channel.y, channel.height = row.height, channel_height(channel)
    shapes += route_channel(channel, pins)
    for track in channel.tracks:
        if track.net == ring.net:
            shapes += [shape for side in (-offset, offset) for shape in ring_stack(db.Point(side, track.y), ring.net)]
    return close_block(block, row.height + channel.height, shapes)


def close_block(block, top, shapes):
    """A block's ring drawn around content that rests on y = 0, and its outline."""
    ring = block.rings[0]
    offset = ring_offsets(block.rings, block.half)[0]
    rise = offset - block.half
    ring.box = db.Box(-offset, -rise, offset, top + rise)
    block.shapes = shapes + draw_ring(ring)
    block.box = ring.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
    return block


# ------------------------------------------------------------------------
# Capacitor block
# ------------------------------------------------------------------------

def capacitor_block(cells, units):
    """MiM units in a row, turned so that each one's met4 strip of the bottom plate lies below its top plate.

    There the strap over the top plates and the trunks from above never cross it.
    """
    name, part, top_net, bottom_net = CAPACITOR
    cell = cells[part]
    plate, strip = mim_plates(cell)
    turn = db.Trans(turned_to(strip, plate, False), False, 0, 0)
    box = cell.box.transformed(turn)
    lefts, half = side_by_side([box] * units, CAP_GAP)
    slots = [Slot(cell, name, {"top": top_net, "bottom": bottom_net}, db.Trans(turn.rot, False, left - box.left,
                                                                                -box.bottom)) for left in lefts]
    block = Block("caps", [Row(slots, 0, True, 0, box.height())], [Ring("p", bottom_net)], half=half)
    block.outer = outline_half(block)
    return block


def build_capacitors(block):
    """Top plates joined by a met4 strap, bottom plates by a met3 bar onto the ring, and the trunks' joins."""
    *_, top_net, bottom_net = CAPACITOR
    row = block.items[0]
    plates = [mim_plates(slot.unit)[0].transformed(slot.trans) for slot in row.slots]
    offset = ring_offsets(block.rings, block.half)[0]
    strap = db.Box(plates[0].left, plates[0].top - STRAP, plates[-1].right, plates[0].top)
    middle = plates[0].center().y
    bar = db.Box(-offset - nm(0.3), middle - BRIDGE // 2, offset + nm(0.3), middle + BRIDGE // 2)
    shapes = [("met4", strap, top_net), ("met3", bar, bottom_net)] + [("met4", plate, top_net) for plate in plates]
    shapes += [shape for side in (-offset, offset) for shape in ring_stack(db.Point(side, middle), bottom_net)]
    block = close_block(block, row.height, shapes)

    for net in (top_net, bottom_net):
        if net not in block.trunks:
            raise LayoutError(f"no {net} trunk reaches the capacitors")
    top_x, bottom_x = block.trunks[top_net][0], block.trunks[bottom_net][0]
    if not strap.left < top_x < strap.right:
        raise LayoutError(f"the {top_net} trunk at x = {top_x / 1000:g} um misses the capacitor strap")
    join = db.Point(bottom_x, block.rings[0].box.top)
    block.shapes += ring_stack(join, bottom_net, True)
    block.joins = [(top_net, db.Point(top_x, strap.center().y)), (bottom_net, join)]
    return block


# ------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------
# The ratio row keeps the diode at the centroid of the ratio units, and
# every matched unit of both rows has a matched unit or a dummy beside it.

def matching_faults(blocks):
    ratio, mirrors = (row_order(blocks[name].items[0].slots) for name in ("nmos", "pmos"))
    return (centroid_faults(ratio, "MND", "MRAT") + neighbour_faults(ratio, ("MND", "MRAT"))
            + neighbour_faults(mirrors, ("MMIR", "MCOPY", "MFEED")))


# ------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------

def block_nets(block):
    return {net for item in block.items if isinstance(item, Row) for slot in item.slots for net in slot.nets.values()}


def inside(block):
    """(left, right) in top-cell x where a trunk may cross the block and meet its tracks."""
    offset = ring_offsets(block.rings, block.half)[0] - TRUNK_INSET
    return block.centre - offset, block.centre + offset


def place_x(blocks):
    """Block centres in x: each tier centred on x = 0."""
    for tier in TIERS:
        width = sum(2 * blocks[name].outer for name in tier) + BLOCK_GAP * (len(tier) - 1)
        x = -(width // 2 // GRID * GRID)
        for name in tier:
            blocks[name].centre = x + blocks[name].outer
            x += 2 * blocks[name].outer + BLOCK_GAP


def plan_trunks(blocks):
    """[(net, x)] of every trunk, the port trunks first, and each block's trunks in its own frame."""
    plan = []
    for nets, names in TRUNK_GROUPS:
        spans = [inside(blocks[name]) for name in names]
        left, right = max(span[0] for span in spans), min(span[1] for span in spans)
        reach = (len(nets) - 1) * TRUNK_PITCH
        if right - left < reach:
            raise LayoutError(f"the trunks of {', '.join(nets)} find no common span over {', '.join(names)}")
        start = ((left + right - reach) // 2) // GRID * GRID
        plan += [(net, start + index * TRUNK_PITCH) for index, net in enumerate(nets)]
    xs = sorted(x for _, x in plan)
    if any(b - a < TRUNK_PITCH for a, b in zip(xs, xs[1:])):
        raise LayoutError("two trunk groups overlap")

    for block in blocks.values():
        nets = block_nets(block) | {ring.net for ring in block.rings}
        block.trunks = {}
        for net, x in plan:
            low, high = inside(block)
            if net in nets and low <= x <= high:
                block.trunks.setdefault(net, []).append(x - block.centre)
        unserved = sorted(nets & {net for net, _ in plan} - set(block.trunks))
        if unserved:
            raise LayoutError(f"{block.name}: no trunk of {', '.join(unserved)} crosses the block")
        if sum(isinstance(item, Channel) for item in block.items) > 1:
            local_trunks(block, [x - block.centre for _, x in plan])
    return plan


# ------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------

def assemble(blocks, plan):
    """Blocks moved to their tiers, and the outer ring around them.

    Returns the shapes, the placed slots, the points that each trunk must reach and the ring.
    """
    shapes, slots, points = [], [], {}
    y = 0
    for tier in TIERS:
        for name in tier:
            block = blocks[name]
            more, placed = place_block(block, db.Trans(block.centre, y - block.box.bottom), points)
            shapes += more
            slots += placed
        y = max(blocks[name].box.top for name in tier) + BLOCK_GAP

    # The outer ring is joined on met1 to the ring of the lowest block, so
    # that no via stack of its own comes near the pins' edge.
    content = db.Box()
    for block in blocks.values():
        content += block.box
    outer = Ring("p", "VSS", content.enlarged(OUTER_MARGIN + RING_TAP // 2, OUTER_MARGIN + RING_TAP // 2))
    lowest = blocks[TIERS[0][0]]
    if (lowest.rings[-1].kind, lowest.rings[-1].net) != (outer.kind, outer.net):
        raise LayoutError(f"the ring of {lowest.name} is not a {outer.kind}+ ring on {outer.net}")
    bar = db.Box(lowest.centre - OUTER_BAR // 2, outer.box.bottom, lowest.centre + OUTER_BAR // 2,
                 lowest.rings[-1].box.bottom)
    shapes += draw_ring(outer) + [("met1", bar, outer.net)]
    return shapes, slots, points, outer


def trunks_and_pins(points, plan, edge):
    """Met4 trunks over their points, the port trunks carried on to the top edge, and the pin labels."""
    ports = {}
    for net, x in plan:
        if net in PORTS:
            ports.setdefault(net, x)
    shapes, labels = [], []
    for (net, x), ys in sorted(points.items()):
        port = ports.get(net) == x
        top = edge if port else max(ys) + TRACK_END
        shapes.append(("met4", db.Box(x - TRUNK_WIDTH // 2, min(ys) - TRACK_END, x + TRUNK_WIDTH // 2, top), net))
        if port:
            pin = db.Box(x - PIN_WIDTH // 2, edge - PIN_LENGTH, x + PIN_WIDTH // 2, edge)
            labels.append(("met4", net, pin.center(), pin))
    missing = sorted(set(PORTS) - {label[1] for label in labels})
    if missing:
        raise LayoutError(f"the ports {missing} reach no trunk")
    return shapes, labels


# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

def draw(parts, devices_dir, out):
    names, counts = parts
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_units(layout, devices_dir, {part: names[part] for part in MOS_PARTS})
    for part, *_ in RESISTORS.values():
        cells[part] = read_part(layout, devices_dir, names[part], {"li": 2})
    cells[CAPACITOR[1]] = read_part(layout, devices_dir, names[CAPACITOR[1]], {"capm": 1, "met4": 2})

    # blocks, measured
    blocks = {}
    for block in mos_blocks(counts, cells):
        measure(block)
        blocks[block.name] = block
    blocks["resistors"] = resistor_block(cells)
    blocks["caps"] = capacitor_block(cells, counts[CAPACITOR[1]][0])

    faults = matching_faults(blocks)
    if faults:
        raise LayoutError("matching faults: " + "; ".join(faults))

    # trunks, then blocks routed to them
    place_x(blocks)
    plan = plan_trunks(blocks)
    for block in blocks.values():
        if block.name == "resistors":
            build_resistors(block)
        elif block.name == "caps":
            build_capacitors(block)
        else:
            build_block(block)

    shapes, slots, points, outer = assemble(blocks, plan)
    shapes += [shape for slot in slots if isinstance(slot.unit, UnitCell) for shape in unit_strips(slot)]
    outline = outer.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
    more, labels = trunks_and_pins(points, plan, outline.top)
    shapes += more
    faults = spacing_faults(shapes)
    if faults:
        raise LayoutError(f"{len(faults)} layout faults: " + "; ".join(faults[:5]))

    top = layout.create_cell(TOP)
    fill_cell(layout, top, slots, shapes, labels)
    if top.bbox() != outline:
        raise LayoutError(f"the cell's extent {top.bbox()} is not its outer ring's {outline}")
    faults = pin_faults(layout, top, PORTS)
    if faults:
        raise LayoutError(f"{len(faults)} pin faults: " + "; ".join(faults[:5]))
    write_layout(layout, out)
    return top.dbbox(), labels


def report(drawn):
    box, labels = drawn
    pins = ", ".join(f"{port} {centre.x / 1000 - box.left:.2f}" for _, port, centre, _ in
                     sorted(labels, key=lambda label: label[2].x))
    return f"{box.width():.2f} x {box.height():.2f} um; pins at x = {pins} um from the left edge"


def main(argv=None):
    return run_script("bias", "Place and route the bioamp bias cell and VCM generator.", TOP, draw, argv,
                      read=read_parts, errors=(SizesError,), report=report)


if __name__ == "__main__":
    sys.exit(main())
