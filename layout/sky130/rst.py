#!/usr/bin/env python3
# ========================================================================
# rst.py  floor plan of the RST element and switches
# ========================================================================
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise import rstelement  # noqa: E402
from cesta_noise.sizes import SizesError, load  # noqa: E402
from placement import DUMMY, PlacementError  # noqa: E402
from units import part_cells  # noqa: E402
from blocks import (CONTACT, CONTACT_PITCH, GRID, IMPLANT_OVER, LABEL_PURPOSE, MET3_PAD, PAD_ACROSS,  # noqa: E402
                    PAD_ALONG, PAD_INSET, PIN_PURPOSE, RING_TAP, RING_TO_RING, ROW_GAP, STACK_PAD, STRIP_TAP,
                    TRUNK_WIDTH, UNIT_GAP, VIA1, VIA2, VIA3, WELL_OVER_TAP, WELL_TO_RING, Channel, LayoutError,
                    Pin, Ring, Slot, assign_tracks, channel_height, column_gaps, db, draw_ring, fill_cell, nm,
                    pad_centres, read_units, ring_offsets, ring_stack, route_channel, square, tap_strips,
                    unit_strips, write_layout)
from checks import net_regions, spacing_faults  # noqa: E402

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
# Rows and regions
# ------------------------------------------------------------------------
# These helpers are generic: a region is the library's block of rows and
# channels inside one tap ring, with per-unit turns and gaps, short units
# led out on met1 tabs, and nets that leave their pads straight up on met4.

SHORT_UNIT = nm(0.8)     # strip to gate centre below which pins need tabs
TAB_OUT    = nm(0.3)     # pad centre beyond the strip's outer edge
TAB_WIDTH  = nm(0.26)
PIN_PITCH  = nm(2.0)
PIN_LENGTH = nm(1.0)
MET4_CLEAR = nm(2.0)     # no met4 but pins this close to the pin edge


@dataclass
class Line:
    """A row of units, each turned by quarters, with its pins led up or down."""
    slots:  list
    up:     bool
    turns:  list = None
    gaps:   list = None
    y:      int = 0
    height: int = 0


@dataclass
class Region:
    """Lines and channels, bottom first, inside one tap ring, in the region's own frame."""
    name:   str
    items:  list
    ring:   Ring
    direct: tuple = ()
    trunks: dict = field(default_factory=dict)   # net: [x in the region's frame]
    half:   int = 0
    shapes: list = field(default_factory=list)
    box:    object = None
    stacks: list = field(default_factory=list)   # (net, point) of direct nets on met4
    vias:   list = field(default_factory=list)   # (net, point) of via3s onto tracks

    @property
    def lines(self):
        return [item for item in self.items if isinstance(item, Line)]


def place_line(line, y_bottom):
    """Unit transforms of a line centred on x = 0, outlines resting on y_bottom."""
    turns = line.turns or [0] * len(line.slots)
    gaps = line.gaps or [UNIT_GAP] * (len(line.slots) - 1)
    boxes = [slot.unit.box.transformed(db.Trans(turn, False, 0, 0)) for slot, turn in zip(line.slots, turns)]
    width = sum(box.width() for box in boxes) + sum(gaps)
    line.height = max(box.height() for box in boxes)
    x = -(width // 2 // GRID * GRID)
    for index, (slot, box, turn) in enumerate(zip(line.slots, boxes, turns)):
        lift = (line.height - box.height()) // 2 // GRID * GRID
        slot.trans = db.Trans(turn, False, x - box.left, y_bottom + lift - box.bottom)
        x += box.width() + (gaps[index] if index < len(gaps) else 0)
    line.y = y_bottom


def rect(point, width, height):
    return db.Box(point.x - width // 2, point.y - height // 2, point.x + width // 2, point.y + height // 2)


def tab(strip, outward, net):
    """A met1 tab from a strip's centre to a via1 beyond its outer edge; returns (pad centre, shapes)."""
    edge = strip.right if outward > 0 else strip.left
    x = edge + outward * TAB_OUT
    y = strip.center().y
    far = x + outward * (PAD_ALONG // 2)
    box = db.Box(min(strip.center().x, far), y - TAB_WIDTH // 2, max(strip.center().x, far), y + TAB_WIDTH // 2)
    point = db.Point(x, y)
    return point, [("met1", box, net), ("via1", square(point, VIA1), net)]


def turned_pads(slot, up):
    """Pads of a unit turned by a quarter, where the library's row leads them: [(net, point, shapes)]."""
    turn = db.Trans(slot.trans.rot, False, 0, 0)
    local = turn.inverted() * db.Vector(0, 1 if up else -1)
    pads = []
    for terminal, (point, along_x) in pad_centres(slot.unit, local).items():
        centre = slot.trans * point
        width, height = (PAD_ALONG, PAD_ACROSS) if along_x else (PAD_ACROSS, PAD_ALONG)
        net = slot.nets[terminal]
        pad = rect(db.Point(0, 0), width, height).transformed(turn).moved(centre.x, centre.y)
        pads.append((net, centre, [("met1", pad, net), ("via1", square(centre, VIA1), net)]))
    return pads


def upright_pads(slot, up, direct):
    """Pads of a unit turned by 0 or 180 degrees: [(net, point, shapes)].

    Long units take their source and drain at the strips' ends; short ones, and every
    direct net, take them on tabs beyond the strips, clear of the gate's stub.
    """
    box = slot.unit.box.transformed(slot.trans)
    gates = sorted((slot.unit.top.transformed(slot.trans), slot.unit.bottom.transformed(slot.trans)),
                   key=lambda strip: strip.center().y)
    gate = gates[-1] if up else gates[0]
    pads = []
    for terminal, strip in (("d", slot.unit.a.transformed(slot.trans)), ("s", slot.unit.b.transformed(slot.trans))):
        net = slot.nets[terminal]
        if net in direct or abs(strip.center().x - gate.center().x) < SHORT_UNIT:
            point, shapes = tab(strip, 1 if strip.center().x > box.center().x else -1, net)
        else:
            point = db.Point(strip.center().x, strip.top - PAD_INSET if up else strip.bottom + PAD_INSET)
            shapes = [("met1", rect(point, PAD_ACROSS, PAD_ALONG), net), ("via1", square(point, VIA1), net)]
        pads.append((net, point, shapes))
    point, net = gate.center(), slot.nets["g"]
    pads.append((net, point, [("met1", rect(point, PAD_ALONG, PAD_ACROSS), net), ("via1", square(point, VIA1), net)]))
    return pads


def line_pins(line, direct=()):
    """Pins of a line for its channel, its pads, and the pads of the nets that leave straight up."""
    pins, shapes, stacks = [], [], []
    for slot in line.slots:
        if slot.trans.rot % 2:
            pads = turned_pads(slot, line.up)
        else:
            pads = upright_pads(slot, line.up, direct)
        for net, point, more in pads:
            shapes += more
            if net in direct:
                stacks.append((net, point))
            else:
                pins.append(Pin(net, point.x, point.y, not line.up))
    return pins, shapes, stacks


def channel_pins(region, index):
    """Pins that the lines beside a channel lead into it."""
    pins = []
    below = region.items[index - 1] if index > 0 else None
    above = region.items[index + 1] if index + 1 < len(region.items) else None
    if isinstance(below, Line) and below.up:
        pins += line_pins(below, region.direct)[0]
    if isinstance(above, Line) and not above.up:
        pins += line_pins(above, region.direct)[0]
    return pins


def measure(region):
    """Lines placed in x, and the content's half-width."""
    for line in region.lines:
        place_line(line, 0)
    boxes = [slot.unit.box.transformed(slot.trans) for line in region.lines for slot in line.slots]
    region.half = max(max(-box.left, box.right) for box in boxes) + TAB_OUT


def via_stack(point, net):
    """Vias from a met1 pad up to met4 at one point."""
    return [("met2", square(point, STACK_PAD), net), ("via2", square(point, VIA2), net),
            ("met3", square(point, MET3_PAD), net), ("via3", square(point, VIA3), net)]


def build(region):
    """Place, route and ring one region, content centred on x = 0 and resting on y = 0."""
    ring, half = region.ring, region.half
    offset = ring_offsets([ring], half)[0]
    ring_sides = {ring.net: [-offset, offset]}

    # tracks from x alone
    for index, item in enumerate(region.items):
        if isinstance(item, Channel):
            assign_tracks(item, channel_pins(region, index), ring_sides, region.trunks, (-half, half))
            item.height = channel_height(item)

    # lines and channels stacked from the bottom
    y, previous = 0, None
    for item in region.items:
        if isinstance(item, Line):
            y += ROW_GAP if isinstance(previous, Line) else 0
            place_line(item, y)
            y += item.height
        else:
            item.y = y
            y += item.height
        previous = item
    top = y

    # pads, channels, ring joins and trunk vias
    shapes = []
    for line in region.lines:
        _, more, stacks = line_pins(line, region.direct)
        shapes += more
        for net, point in stacks:
            shapes += via_stack(point, net)
            region.stacks.append((net, point))
        for slot in line.slots:
            shapes += unit_strips(slot)
    for index, item in enumerate(region.items):
        if not isinstance(item, Channel):
            continue
        shapes += route_channel(item, channel_pins(region, index))
        for track in item.tracks:
            if track.net == ring.net:
                shapes += [shape for x in ring_sides[ring.net] for shape in ring_stack(db.Point(x, track.y), track.net)]
            for x in region.trunks.get(track.net, []):
                point = db.Point(x, track.y)
                shapes.append(("via3", square(point, VIA3), track.net))
                region.vias.append((track.net, point))

    # ring, tap strips and well
    rise = offset - half
    ring.box = db.Box(-offset, -rise, offset, top + rise)
    shapes += draw_ring(ring) + tap_strips(ring, column_gaps(region.lines))
    over = RING_TAP // 2 + (WELL_OVER_TAP if ring.kind == "n" else IMPLANT_OVER)
    region.box = ring.box.enlarged(over, over)
    if ring.kind == "n":
        shapes.append(("nwell", db.Region(region.box), None))
    region.shapes = shapes
    return region


def outline_half(region):
    """Half-width of a measured region's outline: its ring's implant or n-well."""
    offset = ring_offsets([region.ring], region.half)[0]
    return offset + RING_TAP // 2 + (WELL_OVER_TAP if region.ring.kind == "n" else IMPLANT_OVER)


def moved(region, shift):
    """The region's shapes, units, vias and stacks in the cell's frame."""
    region.shapes = [(kind, shape.transformed(shift), net) for kind, shape, net in region.shapes]
    region.box = region.box.transformed(shift)
    region.ring.box = region.ring.box.transformed(shift)
    region.stacks = [(net, shift * point) for net, point in region.stacks]
    region.vias = [(net, shift * point) for net, point in region.vias]
    for line in region.lines:
        for slot in line.slots:
            slot.trans = shift * slot.trans
    return region


# ------------------------------------------------------------------------
# Isolated p-well, outer ring and edge pins
# ------------------------------------------------------------------------
# An nfet whose bulk is not VSS sits in a p-well cut off from the substrate
# by deep n-well. Magic and the KLayout deck ask that the n-well ring cover
# the deep n-well's edge by 0.4 um outside and 1.03 um inside (nwell.5,
# nwell.6), that no other n-well come within 4.5 um (nwell.7), and that no
# p+ implant straddle its edge (dnwell.5).

DIFF          = (65, 20)
DNWELL_OUT    = nm(0.6)    # n-well beyond the deep n-well's edge
DNWELL_IN     = nm(1.2)    # n-well inside it
DNWELL_CLEAR  = nm(4.5)    # to any other n-well
WELL_MARGIN   = WELL_TO_RING + DNWELL_IN + DNWELL_OUT   # content to the ring's outline

LAYERS_EXTRA = {"dnwell": (64, 18)}


def isolated_well(content, net):
    """Deep n-well under content, and the n-well ring with its n+ taps on net over its edge.

    Returns (shapes, the deep n-well's box, the outline of the ring's n-well, the tap ring).
    """
    inner = content.enlarged(WELL_TO_RING, WELL_TO_RING)
    deep = inner.enlarged(DNWELL_IN, DNWELL_IN)
    outer = deep.enlarged(DNWELL_OUT, DNWELL_OUT)
    middle = (DNWELL_IN + DNWELL_OUT) // 2 // GRID * GRID
    ring = Ring("n", net, inner.enlarged(middle, middle))
    shapes = [("dnwell", db.Region(deep), None), ("nwell", db.Region(outer) - db.Region(inner), None)]
    return shapes + draw_ring(ring), deep, outer, ring


def outer_ring(content, net="VSS"):
    """The p+ tap ring on VSS around a whole cell; returns (ring, shapes, outline)."""
    middle = WELL_TO_RING + RING_TAP // 2
    ring = Ring("p", net, content.enlarged(middle, middle))
    over = RING_TAP // 2 + IMPLANT_OVER
    return ring, draw_ring(ring), ring.box.enlarged(over, over)


def trunk_shapes(points, edge, ports):
    """Met4 trunks through their via points; a port's trunk runs on to the pin edge at y = edge."""
    shapes = []
    for (net, x), ys in sorted(points.items()):
        high = edge if net in ports else max(ys) + nm(0.3)
        if net not in ports and high > edge - MET4_CLEAR:
            raise LayoutError(f"the inner trunk of {net} comes within 2 um of the pin edge")
        shapes.append(("met4", db.Box(x - TRUNK_WIDTH // 2, min(ys) - nm(0.3), x + TRUNK_WIDTH // 2, high), net))
    return shapes


def edge_labels(points, edge, ports):
    """Label and pin shape of each port at the top of its trunk."""
    xs = {}
    for net, x in points:
        if net in ports:
            xs.setdefault(net, []).append(x)
    missing = [port for port in ports if port not in xs]
    if missing:
        raise LayoutError(f"no trunk reaches the pin edge for {missing}")
    doubled = [port for port, found in xs.items() if len(found) > 1]
    if doubled:
        raise LayoutError(f"more than one trunk of {doubled} reaches the pin edge")
    order = sorted((found[0], port) for port, found in xs.items())
    for (left, one), (right, other) in zip(order, order[1:]):
        if right - left < PIN_PITCH:
            raise LayoutError(f"the pins {one} and {other} are {(right - left) / 1000:g} um apart")
    labels = []
    for x, port in order:
        pin = db.Box(x - TRUNK_WIDTH // 2, edge - PIN_LENGTH, x + TRUNK_WIDTH // 2, edge)
        labels.append(("met4", port, pin.center(), pin))
    return labels


def fill(layout, name, slots, shapes, labels):
    """A new cell with the units, shapes and labels; deep n-well goes on its own layer."""
    cell = layout.create_cell(name)
    fill_cell(layout, cell, slots, [shape for shape in shapes if shape[0] != "dnwell"], labels)
    for kind, shape, _net in shapes:
        if kind == "dnwell":
            cell.shapes(layout.layer(*LAYERS_EXTRA["dnwell"])).insert(shape)
    return cell


def mirror_faults(shapes, axis_x, left, right):
    """Metal and vias of net right must be exactly those of net left mirrored about x = axis_x."""
    mirror = db.Trans(db.Trans.M90, db.Vector(2 * axis_x, 0))
    faults = []
    for layer in ("met1", "via1", "met2", "via2", "met3", "via3", "met4"):
        regions = net_regions(shapes, layer)
        one, other = regions.get(left, db.Region()), regions.get(right, db.Region())
        if one.is_empty() and other.is_empty():
            continue
        if not (one.transformed(mirror) ^ other).is_empty():
            faults.append(f"{layer}: {right} is not {left} mirrored about x = {axis_x / 1000:g} um")
    return faults


def pin_faults(layout, cell, ports):
    """Where the cell's pins break the contract of a block: every port a met4 pin 0.6 um wide
    and at least 1 um long, ending on the upper edge, 2 um from the next, alone near that edge."""
    edge = cell.bbox().top
    met4, label_layer, pin_layer = (layout.layer(71, purpose) for purpose in (20, LABEL_PURPOSE, PIN_PURPOSE))
    pins = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
    labels = {shape.text.string: shape.text.trans.disp for shape in cell.shapes(label_layer).each() if shape.is_text()}
    faults = []
    found = {}
    for port in ports:
        if port not in labels:
            faults.append(f"{port}: no label on met4")
            continue
        point = db.Point(labels[port].x, labels[port].y)
        boxes = [box for box in pins if box.contains(point)]
        if len(boxes) != 1:
            faults.append(f"{port}: {len(boxes)} pin shapes under its label")
            continue
        box = boxes[0]
        found[port] = box
        if box.width() != TRUNK_WIDTH or box.height() < PIN_LENGTH or box.top != edge:
            faults.append(f"{port}: the pin {box} is not 0.6 um wide, 1 um long and on the edge")
        metal = db.Region(cell.begin_shapes_rec(met4)) & db.Region(box)
        if metal.area() != box.area():
            faults.append(f"{port}: the pin is not covered by met4")
    order = sorted(found.items(), key=lambda item: item[1].center().x)
    for (one, left), (other, right) in zip(order, order[1:]):
        if right.center().x - left.center().x < PIN_PITCH:
            faults.append(f"{one} and {other}: pins closer than 2 um")
    band = db.Region(db.Box(cell.bbox().left, edge - MET4_CLEAR, cell.bbox().right, edge))
    lanes = db.Region()
    for box in found.values():
        lanes.insert(db.Box(box.left, edge - MET4_CLEAR, box.right, edge))
    stray = (db.Region(cell.begin_shapes_rec(met4)) & band) - lanes
    stray += db.Region(cell.begin_shapes_rec(layout.layer(72, 20))) & band
    if not stray.is_empty():
        faults.append(f"met4 or met5 other than pins within 2 um of the edge at {stray.bbox()}")
    return faults


# ------------------------------------------------------------------------
# Regions of the RST cell
# ------------------------------------------------------------------------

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


def element_region(cells):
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
    line = Line(slots, up=True, turns=list(turns), gaps=gaps)
    return Region("element", [line, Channel()], Ring("p", "VCM"), direct=("OTAN", "OTAP"))


def logic_region(name, cells, row, ring):
    names, turns = zip(*row)
    line = Line([slot(cells, one) for one in names], up=True, turns=list(turns))
    return Region(name, [line, Channel()], ring)


def axis_of(region):
    """x of the element row's axis, midway between MR's and MSWP's drain pads."""
    pads = {net: point for net, point in line_pins(region.lines[0], region.direct)[2]}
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
    diff = layout.cell(cell.index).bbox_per_layer(layout.layer(*DIFF))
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


def replica_region(layout, cells, count, feed_x):
    """The replica array with its VCM ring, content resting on y = 0 and centred on x = 0.

    feed_x is the FEED trunk's x in the region's frame, where a via stack leaves the strap.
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
        line = Line([slot(cells, name, "VCM", "rst_replica") for _ in range(rows)], up=True)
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
    shapes += [("via1", square(point, VIA1), "FEED")] + via_stack(point, "FEED")

    region = Region("replica", lines, ring, half=half, shapes=shapes)
    region.box = ring.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
    region.stacks.append(("FEED", point))
    return region


def unit_strips_of(line):
    """The met1 strips of a line's units with their nets."""
    return [shape for one in line.slots for shape in unit_strips(one)]


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

def floor_plan(layout, cells, count):
    """Every region built and placed in the cell's frame, the axis at x = 0.

    Returns (regions, shapes, points, outline) where points maps (net, x) to the y of
    every via or stack that its trunk must reach.
    """
    element = element_region(cells)
    nrow = logic_region("n_logic", cells, N_ROW, Ring("p", "VSS"))
    prow = logic_region("p_logic", cells, P_ROW, Ring("n", "VDD"))
    for region in (element, nrow, prow):
        measure(region)

    # x of every region's centre, and its trunks in its own frame
    axis = axis_of(element)
    centres = {"element": -axis, "replica": -axis, "n_logic": nm(LOGIC_CENTRE), "p_logic": nm(LOGIC_CENTRE)}
    serves = {"element": ("VCM", "VCMF", "FB", "SH", "RG"),
              "n_logic": ("FEED", "RG", "RST", "RSTB", "VSS"), "p_logic": ("FEED", "RG", "RST", "RSTB", "VDD")}
    for region in (element, nrow, prow):
        region.trunks = {net: [nm(TRUNKS[net]) - centres[region.name]] for net in serves[region.name]}
        build(region)
    replica = replica_region(layout, cells, count, nm(TRUNKS["FEED"]) - centres["replica"])

    # The logic rows lie at the bottom, the isolated p-well above them. The
    # replica rests where the well's n-well keeps 1 um from the n-logic ring,
    # and higher if the p-logic n-well would come within 4.5 um of the deep
    # n-well, whose edge lies WELL_TO_RING + DNWELL_IN below the replica.
    moved(prow, db.Trans(centres["p_logic"], -prow.box.bottom))
    moved(nrow, db.Trans(centres["n_logic"], prow.box.top + WELL_TO_RING - nrow.box.bottom))
    floor = nrow.box.top + WELL_TO_RING + WELL_MARGIN
    floor += max(0, prow.box.top + DNWELL_CLEAR - (floor - WELL_TO_RING - DNWELL_IN))
    moved(replica, db.Trans(centres["replica"], floor - replica.box.bottom))
    moved(element, db.Trans(centres["element"], replica.box.top + RING_TO_RING - element.box.bottom))

    content = replica.box + element.box
    well, deep, well_outline, tap_ring = isolated_well(content, "VDD")
    if deep.bottom - prow.box.top < DNWELL_CLEAR:
        raise LayoutError("the p-logic n-well comes within 4.5 um of the deep n-well")
    shapes = list(well)

    # outer ring, and the supply trunks joined to the rings they cross
    ring, more, outline = outer_ring(well_outline + nrow.box + prow.box)
    shapes += more
    points = {}
    for region in (element, replica, nrow, prow):
        shapes += region.shapes
        for net, point in region.vias + region.stacks:
            points.setdefault((net, point.x), []).append(point.y)
    vdd, vss, vcm = (nm(TRUNKS[net]) for net in ("VDD", "VSS", "VCM"))
    for net, x, side in (("VDD", vdd, tap_ring.box.top), ("VDD", vdd, tap_ring.box.bottom),
                         ("VSS", vss, ring.box.top), ("VCM", vcm, replica.ring.box.top)):
        point = db.Point(x, side)
        shapes += ring_stack(point, net, True)
        points.setdefault((net, x), []).append(side)
    return (element, replica, nrow, prow), shapes, points, outline


def planned(sizes, devices_dir):
    """(layout, regions, shapes with trunks, trunk points, outline) of the floor plan."""
    layout = db.Layout()
    layout.dbu = 0.001
    parts = {part for part, *_ in DEVICES.values()}
    cells = read_units(layout, devices_dir, {part: name for part, name in part_cells(sizes).items() if part in parts})
    regions, shapes, points, outline = floor_plan(layout, cells, rstelement.load(sizes.path).replica_parallel)
    return layout, regions, shapes + trunk_shapes(points, outline.top, PORTS), points, outline


def drawn(sizes, devices_dir):
    """The layout holding the checked cell, and the cell."""
    layout, regions, shapes, points, outline = planned(sizes, devices_dir)
    faults = spacing_faults(shapes) + mirror_faults(shapes, 0, "OTAN", "OTAP")
    if faults:
        raise LayoutError("routing faults:\n  " + "\n  ".join(faults[:20]))

    slots = [slot for region in regions for line in region.lines for slot in line.slots]
    cell = fill(layout, TOP, slots, shapes, edge_labels(points, outline.top, PORTS))
    if cell.bbox() != outline:
        raise LayoutError(f"the cell's shapes reach beyond its outer ring: {cell.dbbox()}")
    faults = pin_faults(layout, cell, PORTS)
    if faults:
        raise LayoutError("pin faults:\n  " + "\n  ".join(faults))
    return layout, cell


def draw(sizes, devices_dir, out):
    layout, cell = drawn(sizes, devices_dir)
    write_layout(layout, out)
    return cell.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the RST element and its switches.")
    parser.add_argument("--sizes", default="design/sky130/sizes.toml")
    parser.add_argument("--devices", default="build/sky130/devices")
    parser.add_argument("--out", default="build/sky130/bioamp_rst.gds")
    args = parser.parse_args(argv)

    try:
        sizes = load(args.sizes, "sky130")
        part_cells(sizes)
        rstelement.load(sizes.path)
    except (SizesError, rstelement.RstElementError) as error:
        print(f"rst: {error}", file=sys.stderr)
        return 2

    try:
        box = draw(sizes, args.devices, args.out)
    except (LayoutError, PlacementError) as error:
        print(f"rst: {error}", file=sys.stderr)
        return 1
    print(f"rst: wrote {args.out}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
