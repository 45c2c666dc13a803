#!/usr/bin/env python3
# ========================================================================
# rst.py  floor plan of the RST element and switches
# ========================================================================
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise import rstelement  # noqa: E402
from cesta_noise.sizes import SizesError  # noqa: E402
from placement import DUMMY  # noqa: E402
from units import part_cells, part_sizes  # noqa: E402
from blocks import (CONTACT, CONTACT_PITCH, DNWELL_CLEAR, DNWELL_IN, GRID, IMPLANT_OVER, LAYERS,  # noqa: E402
                    PAD_ALONG, RING_TAP, RING_TO_RING, STRIP_TAP, TAB_OUT, UNIT_GAP, WELL_MARGIN, WELL_TO_RING,
                    Block, Channel, LayoutError, Ring, Row, Slot, build_block, db, draw_ring, edge_labels,
                    isolated_well, measure, nm, outer_ring, place_block, read_units, ring_offsets, ring_stack,
                    row_pins, run_script, square, tap_strips, trunks, unit_strips, drawing)
from checks import finished_cell, mirror_about, mirror_faults, spacing_faults  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

TOP   = "bioamp_rst"
PORTS = ("VDD", "VSS", "VCM", "RST", "OTAN", "OTAP", "FB", "SH", "RG", "VCMF", "FEED")

#            part            drain   gate    source
DEVICES = {
    "MQ":    ("rst_replica", "FEED", "FEED", "VCM"),
    "MR":    ("rst_element", "OTAN", "RG",   "FB"),
    "MR2":   ("rst_element", "SH",   "RG",   "FB"),
    "MSWP":  ("rst_switch",  "OTAP", "RG",   "VCM"),
    "MSWF":  ("rst_switch",  "VCMF", "RG",   "VCM"),
    "MPN":   ("rst_pass_n",  "FEED", "RST",  "RG"),
    "MPULL": ("rst_pull",    "RG",   "RSTB", "VSS"),
    "MINVN": ("rst_inv_n",   "RSTB", "RST",  "VSS"),
    "MPP":   ("rst_pass_p",  "RG",   "RSTB", "FEED"),
    "MINVP": ("rst_inv_p",   "RSTB", "RST",  "VDD"),
}

# Rows left to right as (device, quarter turns). A unit turned by 180
# degrees has its drain on the right. MR and MSWP face each other across
# the axis of the element row, so that OTAN and OTAP are mirror images.
ELEMENT_ROW = ((DUMMY, 0), ("MR2", 0), ("MR", 2), ("MSWP", 0), ("MSWF", 2))
N_ROW       = (("MPN", 0), ("MPULL", 0), ("MINVN", 2))
P_ROW       = (("MPP", 0), ("MINVP", 0))

# Trunks as x offsets (um) from the element row's axis. VCM runs between
# the two OTA inputs, and FB and VCMF flank them alike; the nets of the
# gate drive run down to the logic rows.
TRUNKS = {"OTAN": -2.0, "VCM": 0.0, "OTAP": 2.0, "VCMF": 4.0, "FB": -4.0, "SH": -6.0, "RG": -8.0,
          "FEED": -10.0, "RST": -12.0, "VDD": -14.0, "VSS": -16.0, "RSTB": -18.0}
LOGIC_CENTRE = -13.0


# ------------------------------------------------------------------------
# Blocks of the RST cell
# ------------------------------------------------------------------------
# Each block is one row and its channel inside one tap ring. Its units are
# turned one by one, and short units lead their pins out on met1 tabs.

def slot(cells, name, dummy_net=None, part=None):
    """A device's unit with its nets, or a dummy of part with every terminal on dummy_net."""
    if name == DUMMY:
        return Slot(cells[part], DUMMY, {"d": dummy_net, "g": dummy_net, "s": dummy_net})
    part, drain, gate, source = DEVICES[name]
    return Slot(cells[part], name, {"d": drain, "g": gate, "s": source})


def drain_inset(slot, turn):
    """Distance from a turned unit's drain strip to the outline on the strip's side."""
    trans = db.Trans(turn, False, 0, 0)
    box, strip = slot.unit.box.transformed(trans), slot.unit.a.transformed(trans)
    return box.right - strip.right if strip.center().x > box.center().x else strip.left - box.left


def element_block(cells):
    """MR2, MR, MSWP and MSWF in one row with a dummy at its far end, pins up into a channel."""
    names, turns = zip(*ELEMENT_ROW)
    slots = [slot(cells, name, "VCM", "rst_element") for name in names]
    gaps = [UNIT_GAP] * (len(slots) - 1)

    # The gap between MR and MSWP puts their drains' pads exactly as far apart
    # as the OTAN and OTAP trunks: each pad lies TAB_OUT beyond its strip.
    middle = names.index("MR")
    spread = nm(TRUNKS["OTAP"] - TRUNKS["OTAN"])
    insets = drain_inset(slots[middle], turns[middle]) + drain_inset(slots[middle + 1], turns[middle + 1])
    gaps[middle] = spread - insets + 2 * TAB_OUT
    row = Row(slots, 0, True, turns=list(turns), gaps=gaps)
    return Block("element", [row, Channel()], [Ring("p", "VCM")], direct=("OTAN", "OTAP"))


def logic_block(name, cells, line, ring):
    names, turns = zip(*line)
    row = Row([slot(cells, one) for one in names], 0, True, turns=list(turns))
    return Block(name, [row, Channel()], [ring])


def axis_of(block):
    """x of the element row's axis, midway between MR's and MSWP's drain pads."""
    pads = {net: point for net, point in row_pins(block.items[0], block.direct)[2]}
    if set(pads) != {"OTAN", "OTAP"}:
        raise LayoutError("the element row leads out no pads of OTAN and OTAP")
    if pads["OTAN"].y != pads["OTAP"].y:
        raise LayoutError("the OTAN and OTAP pads are not level")
    return (pads["OTAN"].x + pads["OTAP"].x) // 2


# ------------------------------------------------------------------------
# Replica array
# ------------------------------------------------------------------------
# The replica's units are all in parallel with their gates on their drains,
# so they are tiled without channels. Each column stacks its units at the
# npc spacing and joins their gate strips into a FEED comb. Columns are
# turned in pairs, so that facing strips share a net: inside a pair a VCM
# bar over a tap strip takes both sources, between pairs a FEED bar both
# drains, and a FEED strap over the top row joins the combs. The outer
# columns are dummies with every terminal on VCM.

NPC_SPACE  = nm(0.27)    # between stacked units (npc.2)
DIFF_SPACE = nm(0.27)    # diffusion to diffusion or tap (difftap.3)
NSDM_SPACE = nm(0.38)    # between implants of one kind (nsd.2)
MET1_SPACE = nm(0.14)
MET1_JOIN  = nm(0.08)    # overlap of a bar onto the strips it joins
STRAP      = nm(0.6)


def replica_gaps(layout, cell):
    """(gap inside a pair, gap between pairs) of the unit outlines, which are the n+ implant's."""
    diff = layout.cell(cell.index).bbox_per_layer(layout.layer(*LAYERS["diff"]))
    implant = (cell.box.width() - diff.width()) // 2
    inside = 2 * (DIFF_SPACE - implant) + STRIP_TAP
    if inside // 2 < STRIP_TAP // 2 + IMPLANT_OVER:
        raise LayoutError("the tap strip's p+ implant would overlap the units' n+ implant")
    return inside, max(NSDM_SPACE, DIFF_SPACE - 2 * implant)


def replica_columns(count, cell, gaps):
    """Columns of real units for the squarest array; an even count that divides count."""
    best = None
    for columns in range(2, count + 1, 2):
        if count % columns:
            continue
        pairs = columns // 2 + 1
        width = (columns + 2) * cell.box.width() + pairs * gaps[0] + (pairs - 1) * gaps[1]
        height = count // columns * (cell.box.height() + NPC_SPACE)
        if best is None or abs(width - height) < best[0]:
            best = (abs(width - height), columns)
    if best is None:
        raise LayoutError(f"{count} replica units fill no array of an even number of columns")
    return best[1]


def replica_block(layout, cells, count, feed_x):
    """The replica array with its VCM ring, content resting on y = 0 and centred on x = 0.

    feed_x is the FEED trunk's x in the block's frame, where a via stack leaves the strap.
    """
    cell = cells["rst_replica"]
    inside, between = replica_gaps(layout, cell)
    columns = replica_columns(count, cell, (inside, between))
    rows = count // columns
    pitch = cell.box.height() + NPC_SPACE

    # columns left to right: a dummy, the real ones, a dummy
    gaps = [inside if index % 2 == 0 else between for index in range(columns + 1)]
    width = (columns + 2) * cell.box.width() + sum(gaps)
    x = -(width // 2 // GRID * GRID)
    lines = []
    for index in range(columns + 2):
        name = DUMMY if index in (0, columns + 1) else "MQ"
        line = Row([slot(cells, name, "VCM", "rst_replica") for _ in range(rows)], 0, True)
        for row, one in enumerate(line.slots):
            one.trans = db.Trans(2 * (index % 2), False, x - cell.box.left, row * pitch - cell.box.bottom)
        lines.append(line)
        x += cell.box.width() + (gaps[index] if index < len(gaps) else 0)

    def placed(line, row, strip):
        return getattr(cell, strip).transformed(line.slots[row].trans)

    def gates(line, row):
        return sorted((placed(line, row, "top"), placed(line, row, "bottom")), key=lambda box: box.bottom)

    # Gate combs. A dummy's comb reaches over its outer strips and on into
    # the VCM bar beside it; a plate would be wide metal, which needs twice
    # the spacing (met1.3).
    shapes = []
    for line in lines:
        dummy = line.slots[0].device == DUMMY
        outer, inner = sorted((placed(line, 0, "a"), placed(line, 0, "b")), key=lambda box: abs(box.center().x))[::-1]
        for row in range(rows - 1):
            lower, upper = gates(line, row)[1], gates(line, row + 1)[0]
            join = db.Box(lower.left, lower.bottom, lower.right, upper.top)
            if dummy:
                join += db.Box(outer.left, join.bottom, outer.right, join.top)
                join += db.Box(inner.left, join.bottom, inner.right, join.top)
            shapes.append(("met1", join, "VCM" if dummy else "FEED"))
        if dummy:
            top = max(placed(line, rows - 1, strip).top for strip in ("a", "b"))
            shapes.append(("met1", db.Box(outer.left, outer.bottom, outer.right, top), "VCM"))
        shapes += unit_strips_of(line)

    # VCM bars inside the pairs, FEED bars between them, the FEED strap on top
    top_gate = gates(lines[1], rows - 1)[1]
    strap = db.Box(gates(lines[1], 0)[0].left, top_gate.bottom, gates(lines[-2], 0)[0].right, top_gate.bottom + STRAP)
    ring = Ring("p", "VCM")
    half = width // 2
    offset = ring_offsets([ring], half)[0]
    rise = offset - half
    ring.box = db.Box(-offset, -rise, offset, strap.top + rise)
    bar_top = max(placed(lines[0], rows - 1, strip).top for strip in ("a", "b"))
    taps = []
    for index in range(columns + 1):
        left, right = gates(lines[index], 0)[0], gates(lines[index + 1], 0)[0]
        if gaps[index] == inside:
            bar = db.Box(left.right + MET1_SPACE, ring.box.bottom, right.left - MET1_SPACE, bar_top)
            shapes.append(("met1", bar, "VCM"))
            taps.append((left.right + right.left) // 2 // GRID * GRID)
        else:
            bottom, top = gates(lines[index], 0)[0].bottom, gates(lines[index], rows - 1)[1].top
            shapes.append(("met1", db.Box(left.right - MET1_JOIN, bottom, right.left + MET1_JOIN, top), "FEED"))
    shapes.append(("met1", strap, "FEED"))

    # ring, tap strips with contacts up to their bars, and the FEED stack
    shapes += draw_ring(ring) + tap_strips(ring, taps)
    for x in taps:
        y = ring.box.bottom + RING_TAP // 2 + nm(0.5)
        while y + CONTACT // 2 <= bar_top - MET1_JOIN:
            shapes.append(("mcon", square(db.Point(x, y), CONTACT), None))
            y += CONTACT_PITCH
    if not strap.left + PAD_ALONG < feed_x < strap.right - PAD_ALONG:
        raise LayoutError(f"the FEED trunk at x = {feed_x / 1000:g} um misses the replica's strap")
    point = db.Point(feed_x, strap.center().y)
    shapes += ring_stack(point, "FEED", True)

    box = ring.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
    return Block("replica", lines, [ring], shapes=shapes, box=box, half=half, stacks=[("FEED", point)])


def unit_strips_of(line):
    """The met1 strips of a line's units with their nets."""
    return [shape for one in line.slots for shape in unit_strips(one)]


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

def floor_plan(layout, cells, count):
    """Every block built and placed in the cell's frame, the axis at x = 0.

    Returns (slots, shapes, points, outline) where points maps (net, x) to the y of
    every via or stack that its trunk must reach.
    """
    element = element_block(cells)
    nrow = logic_block("n_logic", cells, N_ROW, Ring("p", "VSS"))
    prow = logic_block("p_logic", cells, P_ROW, Ring("n", "VDD"))
    for block in (element, nrow, prow):
        measure(block, TAB_OUT)

    # x of every block's centre, and its trunks in its own frame
    axis = axis_of(element)
    centres = {"element": -axis, "replica": -axis, "n_logic": nm(LOGIC_CENTRE), "p_logic": nm(LOGIC_CENTRE)}
    serves = {"element": ("VCM", "VCMF", "FB", "SH", "RG"),
              "n_logic": ("FEED", "RG", "RST", "RSTB", "VSS"), "p_logic": ("FEED", "RG", "RST", "RSTB", "VDD")}
    for block in (element, nrow, prow):
        block.trunks = {net: [nm(TRUNKS[net]) - centres[block.name]] for net in serves[block.name]}
        build_block(block)
    replica = replica_block(layout, cells, count, nm(TRUNKS["FEED"]) - centres["replica"])

    # The logic rows lie at the bottom, the isolated p-well above them. The
    # replica rests where the well's n-well keeps 1 um from the n-logic ring,
    # and higher if the p-logic n-well would come within 4.5 um of the deep
    # n-well, whose edge lies WELL_TO_RING + DNWELL_IN below the replica.
    shapes, slots, points = [], [], {}

    def place(block, y):
        more, placed = place_block(block, db.Trans(centres[block.name], y - block.box.bottom), points)
        shapes.extend(more)
        slots.extend(placed)

    place(prow, 0)
    place(nrow, prow.box.top + WELL_TO_RING)
    floor = nrow.box.top + WELL_TO_RING + WELL_MARGIN
    floor += max(0, prow.box.top + DNWELL_CLEAR - (floor - WELL_TO_RING - DNWELL_IN))
    place(replica, floor)
    place(element, replica.box.top + RING_TO_RING)

    content = replica.box + element.box
    well, deep, well_outline, tap_ring = isolated_well(content, "VDD")
    if deep.bottom - prow.box.top < DNWELL_CLEAR:
        raise LayoutError("the p-logic n-well comes within 4.5 um of the deep n-well")
    shapes += well

    # outer ring, and the supply trunks joined to the rings they cross
    ring, more, outline = outer_ring(well_outline + nrow.box + prow.box)
    shapes += more
    vdd, vss, vcm = (nm(TRUNKS[net]) for net in ("VDD", "VSS", "VCM"))
    for net, x, side in (("VDD", vdd, tap_ring.box.top), ("VDD", vdd, tap_ring.box.bottom),
                         ("VSS", vss, ring.box.top), ("VCM", vcm, replica.rings[0].box.top)):
        point = db.Point(x, side)
        shapes += ring_stack(point, net, True)
        points.setdefault((net, x), []).append(side)
    return slots, shapes, points, outline


def planned(sizes, devices_dir):
    """(layout, placed slots, shapes with trunks, trunk points, outline) of the floor plan."""
    layout = db.Layout()
    layout.dbu = 0.001
    parts = {part for part, *_ in DEVICES.values()}
    cells = read_units(layout, devices_dir, {part: name for part, name in part_cells(sizes).items() if part in parts})
    slots, shapes, points, outline = floor_plan(layout, cells, rstelement.load(sizes.path).replica_parallel)
    return layout, slots, shapes + trunks(points, outline.top, PORTS), points, outline


def drawn(sizes, devices_dir):
    """The layout holding the checked cell, and the cell."""
    layout, slots, shapes, points, outline = planned(sizes, devices_dir)
    faults = spacing_faults(shapes) + mirror_faults(shapes, mirror_about(0), ("OTAN", "OTAP"))
    if faults:
        raise LayoutError("routing faults:\n  " + "\n  ".join(faults[:20]))

    cell = finished_cell(layout, TOP, slots, shapes, edge_labels(points, outline.top, PORTS), outline, PORTS)
    return layout, cell


def main(argv=None):
    return run_script("rst", "Place and route the RST element and its switches.", TOP, drawing(drawn), argv,
                      read=lambda path: part_sizes(path, rstelement.load),
                      errors=(SizesError, rstelement.RstElementError))


if __name__ == "__main__":
    sys.exit(main())
