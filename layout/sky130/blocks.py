# ========================================================================
# blocks.py  unit cells, rows, channels, rings, trunks and pins
# ========================================================================
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from placement import DUMMY, PlacementError, Unit, interleave, row_units


class LayoutError(RuntimeError):
    """A unit cell or a placement that the router cannot use."""


# ------------------------------------------------------------------------
# Layers and dimensions
# ------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "dnwell": (64, 18), "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16

GRID = 5  # nm


def nm(um):
    """A length in um as whole nm on the 5 nm grid."""
    return int(round(um * 1000 / GRID)) * GRID


UNIT_GAP      = nm(1.2)    # between unit outlines in a row
ROW_GAP       = nm(1.2)    # between rows that share no channel
TRACK_MARGIN  = nm(1.0)    # row outline to the nearest track centre
TRACK_PITCH   = nm(0.8)
TRACK_WIDTH   = nm(0.4)
TRACK_SPACE   = nm(0.6)    # end to end on one track
TRACK_END     = nm(0.3)    # beyond the outermost via
STUB_WIDTH    = nm(0.3)
TRUNK_WIDTH   = nm(0.6)
PAD_ALONG     = nm(0.32)   # met1 under a via1, along its strip
PAD_ACROSS    = nm(0.26)
PAD_INSET     = nm(0.25)   # from a strip's end
GATE_INSET    = nm(0.4)
VIA1, VIA2, VIA3 = nm(0.15), nm(0.2), nm(0.2)
STACK_PAD     = nm(0.4)    # met2 around a via2, met1 around a via1
MET3_PAD      = nm(0.6)

RING_MARGIN   = nm(1.5)    # content to the innermost ring
RING_TAP      = nm(0.6)
RING_LI       = nm(0.4)
RING_MET1     = nm(0.5)
IMPLANT_OVER  = nm(0.13)
CONTACT       = nm(0.17)
CONTACT_PITCH = nm(0.51)
WELL_OVER_TAP = nm(0.5)
WELL_TO_RING  = nm(1.0)    # n-well edge to a p+ ring
RING_TO_RING  = nm(1.0)
STRIP_TAP     = nm(0.45)   # tap strip between unit columns
STRIP_LI      = nm(0.33)
TRUNK_PITCH   = nm(2.0)

BESIDE        = nm(1.0)    # metal this close to an input counts as its neighbour
WELL_SPACE    = nm(1.27)   # nwell.2a of the kit's deck: closer wells must merge
PLATE_SPACE   = nm(1.2)    # capm.2b_a: a MiM's bottom plate to other met3

SPACING = {"met1": nm(0.14), "met2": nm(0.14), "met3": nm(0.3), "met4": nm(0.3), "met5": nm(1.6)}

# pins of a block on its pin edge
PIN_WIDTH     = nm(0.6)
PIN_LENGTH    = nm(1.0)    # at least
PIN_PITCH     = nm(2.0)    # centre to centre, at least
PIN_CLEAR     = nm(2.0)    # only pins on met4 and no met5 this close to the pin edge

# upright units whose strips lie this close to the gate's pad lead them out on tabs
SHORT_UNIT    = nm(0.8)
TAB_OUT       = nm(0.3)    # pad centre beyond the strip's outer edge
TAB_WIDTH     = nm(0.26)


# ------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------

@dataclass
class UnitCell:
    name:   str
    index:  int
    box:    object
    a:      object   # left source/drain strip (met1)
    b:      object   # right source/drain strip
    top:    object   # gate contact strips
    bottom: object


@dataclass
class PartCell:
    name:   str
    index:  int
    box:    object
    shapes: dict     # layer: boxes of its merged shapes, largest first


def read_cell(layout, folder, name):
    """The cell of a unit read from its GDS into layout, and the file's path."""
    path = Path(folder) / f"{name}.gds"
    if not path.exists():
        raise LayoutError(f"{path}: no unit cell; run devices.tcl first")
    layout.read(str(path))
    if not layout.has_cell(name):
        raise LayoutError(f"{path}: holds no cell {name}")
    return layout.cell(name), path


def merged_boxes(layout, cell, layer):
    return [polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*LAYERS[layer]))).merged().each()]


def read_unit(layout, folder, name):
    """A unit cell read from its GDS, with its met1 terminal strips found."""
    cell, path = read_cell(layout, folder, name)
    strips = merged_boxes(layout, cell, "met1")
    sides = sorted((box for box in strips if box.height() > box.width()), key=lambda box: box.center().x)
    gates = sorted((box for box in strips if box.height() <= box.width()), key=lambda box: box.center().y)
    if len(sides) != 2 or len(gates) != 2:
        raise LayoutError(f"{path}: expected two source/drain and two gate strips on met1, found {len(strips)} shapes")
    return UnitCell(name, cell.cell_index(), cell.bbox(), sides[0], sides[1], gates[1], gates[0])


def read_part(layout, folder, name, counts):
    """A unit cell without met1 strips (a resistor or a MiM unit), with its shapes on the layers of counts.

    counts maps each layer to the number of merged shapes that the cell must hold on it.
    """
    cell, path = read_cell(layout, folder, name)
    shapes = {}
    for layer, count in counts.items():
        boxes = merged_boxes(layout, cell, layer)
        if len(boxes) != count:
            raise LayoutError(f"{path}: expected {count} shapes on {layer}, found {len(boxes)}")
        shapes[layer] = sorted(boxes, key=lambda box: -box.area())
    return PartCell(name, cell.cell_index(), cell.bbox(), shapes)


def mim_plates(part):
    """(top plate, bottom-plate strip) of a MiM unit read with its capm and met4: the met4 over the capm, and the other."""
    capm = part.shapes["capm"][0]
    plates = [box for box in part.shapes["met4"] if box.overlaps(capm)]
    strips = [box for box in part.shapes["met4"] if not box.overlaps(capm)]
    if len(plates) != 1 or len(strips) != 1:
        raise LayoutError(f"{part.name}: expected one met4 plate over the capm and one met4 strip beside it")
    return plates[0], strips[0]


def pad_centres(unit, direction):
    """{terminal: (point, along-x)} of the via1 on each terminal, in the unit's own frame.

    direction is the local axis along which the terminal stubs leave the unit.
    """
    a, b = unit.a, unit.b
    if direction.y:
        end = (lambda box: box.top - PAD_INSET) if direction.y > 0 else (lambda box: box.bottom + PAD_INSET)
        gate = unit.top if direction.y > 0 else unit.bottom
        return {"d": (db.Point(a.center().x, end(a)), False),
                "s": (db.Point(b.center().x, end(b)), False),
                "g": (db.Point(gate.center().x, gate.center().y), True)}
    quarter = a.height() // 4 // GRID * GRID
    gate = unit.top
    x = gate.right - GATE_INSET if direction.x > 0 else gate.left + GATE_INSET
    return {"d": (db.Point(a.center().x, quarter), False),
            "s": (db.Point(b.center().x, -quarter), False),
            "g": (db.Point(x, gate.center().y), True)}


# ------------------------------------------------------------------------
# Rows, channels and blocks
# ------------------------------------------------------------------------

@dataclass
class Slot:
    unit:   UnitCell
    device: str
    nets:   dict
    trans:  object = None


@dataclass
class Row:
    slots:    list
    rotation: int
    pins_up:  bool
    y:        int = 0
    height:   int = 0
    turns:    list = None   # quarter turns of each unit, in place of rotation
    gaps:     list = None   # between unit outlines, in place of UNIT_GAP


@dataclass
class Pin:
    net:     str
    x:       int
    y:       int
    from_up: bool


@dataclass
class Track:
    net:   str
    level: int
    x0:    int
    x1:    int
    y:     int = 0


@dataclass
class Channel:
    order:  list = None
    tracks: list = field(default_factory=list)
    y:      int = 0
    height: int = 0


@dataclass
class Ring:
    kind: str
    net:  str
    box:  object = None


@dataclass
class Block:
    name:     str
    items:    list
    rings:    list
    shapes:   list = field(default_factory=list)
    box:      object = None
    half:     int = 0      # content half-width
    outer:    int = 0      # outline half-width
    centre:   int = 0      # x of the content centre in the top cell
    trunks:   dict = field(default_factory=dict)   # net: [x in the block's frame]
    joins:    list = field(default_factory=list)   # (net, point) where an outer ring meets a trunk
    turned:   bool = False  # turning the block by 180 degrees exchanges its two devices
    direct:   tuple = ()    # nets that leave their pads straight up to met4
    stacks:   list = field(default_factory=list)   # (net, point) of the direct nets' via stacks


@dataclass
class Trunk:
    net:    str
    x:      int
    blocks: set = field(default_factory=set)


def square(centre, size):
    return db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)


def place_row(row, y_bottom):
    """Unit transforms of a row, centred on x = 0, outlines resting on y_bottom."""
    turns = row.turns or [row.rotation] * len(row.slots)
    gaps = row.gaps or [UNIT_GAP] * (len(row.slots) - 1)
    boxes = [slot.unit.box.transformed(db.Trans(turn, False, 0, 0)) for slot, turn in zip(row.slots, turns)]
    width = sum(box.width() for box in boxes) + sum(gaps)
    row.height = max(box.height() for box in boxes)
    x = -(width // 2 // GRID * GRID)
    for index, (slot, box, turn) in enumerate(zip(row.slots, boxes, turns)):
        lift = (row.height - box.height()) // 2 // GRID * GRID
        slot.trans = db.Trans(turn, False, x - box.left, y_bottom + lift - box.bottom)
        x += box.width() + (gaps[index] if index < len(gaps) else 0)
    row.y = y_bottom


def row_order(slots):
    """The slots of a placed row as placement units, left to right."""
    ordered = sorted(slots, key=lambda slot: slot.trans.disp.x)
    return [Unit(0, column, slot.device) for column, slot in enumerate(ordered)]


def tab(strip, outward, net):
    """A met1 tab from a strip's centre to a via1 beyond its outer edge; returns (pad centre, shapes)."""
    edge = strip.right if outward > 0 else strip.left
    x = edge + outward * TAB_OUT
    y = strip.center().y
    far = x + outward * (PAD_ALONG // 2)
    box = db.Box(min(strip.center().x, far), y - TAB_WIDTH // 2, max(strip.center().x, far), y + TAB_WIDTH // 2)
    point = db.Point(x, y)
    return point, [("met1", box, net), ("via1", square(point, VIA1), net)]


def row_pins(row, direct=()):
    """Pins of a row, the met1 pads and via1s that lead them onto met2, and the pads of direct nets.

    An upright unit (turned by 0 or 180 degrees) takes its drain and source on tabs beyond
    its strips, clear of the gate's stub, where the strips lie within SHORT_UNIT of the
    gate's pad or the net is direct. Returns (pins, shapes, [(net, point)] of direct pads).
    """
    sign = 1 if row.pins_up else -1
    pins, shapes, stacks = [], [], []
    for slot in row.slots:
        turn = db.Trans(slot.trans.rot, False, 0, 0)
        local = turn.inverted() * db.Vector(0, sign)
        centres = pad_centres(slot.unit, local)
        strips = {"d": slot.unit.a, "s": slot.unit.b} if slot.trans.rot % 2 == 0 else {}
        for terminal, (point, along_x) in centres.items():
            net = slot.nets[terminal]
            strip = strips.get(terminal)
            if strip is not None and (net in direct or abs(strip.center().x - centres["g"][0].x) < SHORT_UNIT):
                strip, box = strip.transformed(slot.trans), slot.unit.box.transformed(slot.trans)
                centre, more = tab(strip, 1 if strip.center().x > box.center().x else -1, net)
            else:
                centre = slot.trans * point
                width, height = (PAD_ALONG, PAD_ACROSS) if along_x else (PAD_ACROSS, PAD_ALONG)
                pad = db.Box(-width // 2, -height // 2, width // 2, height // 2).transformed(turn)
                more = [("met1", pad.moved(centre.x, centre.y), net), ("via1", square(centre, VIA1), net)]
            shapes += more
            if net in direct:
                stacks.append((net, centre))
            else:
                pins.append(Pin(net, centre.x, centre.y, not row.pins_up))
    return pins, shapes, stacks


def unit_strips(slot):
    """The unit's own met1 strips with their nets, for the spacing check."""
    unit, trans = slot.unit, slot.trans
    return [("met1", unit.a.transformed(trans), slot.nets["d"]), ("met1", unit.b.transformed(trans), slot.nets["s"]),
            ("met1", unit.top.transformed(trans), slot.nets["g"]), ("met1", unit.bottom.transformed(trans), slot.nets["g"])]


def neighbour_pins(block, index):
    """Pins that the rows beside a channel lead into it."""
    pins = []
    below = block.items[index - 1] if index > 0 else None
    above = block.items[index + 1] if index + 1 < len(block.items) else None
    if isinstance(below, Row) and below.pins_up:
        pins += row_pins(below, block.direct)[0]
    if isinstance(above, Row) and not above.pins_up:
        pins += row_pins(above, block.direct)[0]
    return pins


# ------------------------------------------------------------------------
# Channel routing
# ------------------------------------------------------------------------

def drawn_extent(low, high):
    """A track's met3 from its outermost points, at least 1.2 um long."""
    left, right = low - TRACK_END, high + TRACK_END
    if right - left < nm(1.2):
        middle = (left + right) // 2 // GRID * GRID
        left, right = middle - nm(0.6), middle + nm(0.6)
    return left, right


def net_span(net, pins, ring_sides, trunk_x):
    xs = [pin.x for pin in pins if pin.net == net] + trunk_x.get(net, []) + ring_sides.get(net, [])
    return min(xs), max(xs)


def assign_tracks(channel, pins, ring_sides, trunk_x, full_span=None):
    """Tracks of a channel, level 0 at the bottom: the fixed order if given, else left-edge packing."""
    nets = list(dict.fromkeys(pin.net for pin in pins))
    if channel.order:
        missing = set(nets) - set(channel.order)
        if missing:
            raise LayoutError(f"the channel order lacks the nets {sorted(missing)}")
        tracks = []
        for level, net in enumerate(channel.order):
            known = net in nets or net in ring_sides or net in trunk_x
            low, high = net_span(net, pins, ring_sides, trunk_x) if known else full_span
            low, high = min(low, full_span[0]), max(high, full_span[1])
            tracks.append(Track(net, level, *drawn_extent(low, high)))
        channel.tracks = tracks
        return

    ends, tracks = [], []
    for low, high, net in sorted(net_span(net, pins, ring_sides, trunk_x) + (net,) for net in nets):
        left, right = drawn_extent(low, high)
        level = next((level for level, end in enumerate(ends) if end + TRACK_SPACE <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        tracks.append(Track(net, level, left, right))
    channel.tracks = tracks


def channel_height(channel):
    levels = 1 + max(track.level for track in channel.tracks)
    return 2 * TRACK_MARGIN + (levels - 1) * TRACK_PITCH


def route_channel(channel, pins, stub=("met2", "via2", STUB_WIDTH)):
    """Met3 tracks of one channel at its final height, and the stubs and vias that reach them.

    stub names the layer that leads each pin to its track, the via onto met3, and the
    stub's width: met2 and via2 inside a block, met4 and via3 between blocks.
    """
    layer, via, width = stub
    shapes = []
    for track in channel.tracks:
        track.y = channel.y + TRACK_MARGIN + track.level * TRACK_PITCH
        shapes.append(("met3", db.Box(track.x0, track.y - TRACK_WIDTH // 2, track.x1, track.y + TRACK_WIDTH // 2), track.net))
    for pin in pins:
        choices = [track for track in channel.tracks if track.net == pin.net and track.x0 + TRACK_END <= pin.x <= track.x1 - TRACK_END]
        if not choices:
            raise LayoutError(f"no track for {pin.net} at x = {pin.x / 1000:g} um")
        track = max(choices, key=lambda one: one.y) if pin.from_up else min(choices, key=lambda one: one.y)
        reach = VIA2 // 2 + nm(0.1)
        low, high = (track.y - reach, pin.y + nm(0.2)) if pin.from_up else (pin.y - nm(0.2), track.y + reach)
        shapes.append((layer, db.Box(pin.x - width // 2, low, pin.x + width // 2, high), pin.net))
        shapes.append((via, square(db.Point(pin.x, track.y), VIA2), pin.net))
    return shapes


# ------------------------------------------------------------------------
# Rings and wells
# ------------------------------------------------------------------------

def annulus(centre_box, width):
    outer = centre_box.enlarged(width // 2, width // 2)
    inner = centre_box.enlarged(-(width // 2), -(width // 2))
    return db.Region(outer) - db.Region(inner)


def ring_contacts(centre_box):
    """Contact squares along a ring's centre line, clear of its corners."""
    boxes = []
    sides = ((centre_box.left, centre_box.right, centre_box.bottom, True), (centre_box.left, centre_box.right, centre_box.top, True),
             (centre_box.bottom, centre_box.top, centre_box.left, False), (centre_box.bottom, centre_box.top, centre_box.right, False))
    for start, stop, fixed, horizontal in sides:
        clear = nm(0.5) if horizontal else nm(1.0)
        position = start + clear
        while position <= stop - clear:
            boxes.append(square(db.Point(position, fixed) if horizontal else db.Point(fixed, position), CONTACT))
            position += CONTACT_PITCH
    return boxes


def draw_ring(ring):
    """Tap, implant, licon, li1, mcon and met1 of one tap ring."""
    implant = "nsdm" if ring.kind == "n" else "psdm"
    contacts = ring_contacts(ring.box)
    return ([("tap", annulus(ring.box, RING_TAP), None),
             (implant, annulus(ring.box, RING_TAP + 2 * IMPLANT_OVER), None),
             ("li", annulus(ring.box, RING_LI), None),
             ("met1", annulus(ring.box, RING_MET1), ring.net)]
            + [("licon", box, None) for box in contacts] + [("mcon", box, None) for box in contacts])


def column_gaps(rows):
    """Mid-points of the gaps between unit columns, the same in every row."""
    gaps = None
    for row in rows:
        boxes = sorted((slot.unit.box.transformed(slot.trans) for slot in row.slots), key=lambda box: box.left)
        found = [(left.right + right.left) // 2 // GRID * GRID for left, right in zip(boxes, boxes[1:])]
        if gaps is not None and found != gaps:
            raise LayoutError("rows of one block must share their column gaps")
        gaps = found
    return gaps


def tap_strips(ring, gaps):
    """Contacted tap strips from the ring's lower side to its upper side, one in each column gap.

    Tall units would otherwise hold diffusion more than 15 um from a tap (LU.2, LU.3).
    """
    implant = "nsdm" if ring.kind == "n" else "psdm"
    bottom, top = ring.box.bottom, ring.box.top
    shapes = []
    for x in gaps:
        strip = db.Box(x - STRIP_TAP // 2, bottom, x + STRIP_TAP // 2, top)
        shapes += [("tap", strip, None), (implant, strip.enlarged(IMPLANT_OVER, 0), None),
                   ("li", db.Box(x - STRIP_LI // 2, bottom, x + STRIP_LI // 2, top), None)]
        y = bottom + RING_TAP // 2 + nm(0.5)
        while y <= top - RING_TAP // 2 - nm(0.5):
            shapes.append(("licon", square(db.Point(x, y), CONTACT), None))
            y += CONTACT_PITCH
    return shapes


def via_stack(point, net, to_met4=True):
    """Met2 and via2 over a via1, and met3 and via3 on to met4, at one point."""
    shapes = [("met2", square(point, STACK_PAD), net), ("via2", square(point, VIA2), net)]
    if to_met4:
        shapes += [("met3", square(point, MET3_PAD), net), ("via3", square(point, VIA3), net)]
    return shapes


def ring_stack(point, net, to_met4=False):
    """Vias from a ring's met1 to met3, or on to met4, at one point."""
    return [("via1", square(point, VIA1), net)] + via_stack(point, net, to_met4)


# An nfet whose bulk is not VSS sits in a p-well cut off from the substrate
# by deep n-well. Magic and the KLayout deck ask that the n-well ring cover
# the deep n-well's edge by 0.4 um outside and 1.03 um inside (nwell.5,
# nwell.6), that no other n-well come within 4.5 um (nwell.7), and that no
# p+ implant straddle its edge (dnwell.5).

DNWELL_OUT    = nm(0.6)    # n-well beyond the deep n-well's edge
DNWELL_IN     = nm(1.2)    # n-well inside it
DNWELL_CLEAR  = nm(4.5)    # to any other n-well
WELL_MARGIN   = WELL_TO_RING + DNWELL_IN + DNWELL_OUT   # content to the isolated well's outline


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


# ------------------------------------------------------------------------
# Block assembly
# ------------------------------------------------------------------------

def ring_offsets(rings, half):
    """Distance from x = 0 to each ring's centre line, innermost first."""
    offsets, offset = [], half + RING_MARGIN + RING_TAP // 2
    for ring in rings:
        offsets.append(offset)
        outside = WELL_OVER_TAP + WELL_TO_RING if ring.kind == "n" else RING_TO_RING
        offset += RING_TAP + outside
    return offsets


def outer_ring_join(ring, x):
    """An outer ring joined to its net's trunk where the trunk crosses the ring's lower side."""
    if not ring.box.left < x < ring.box.right:
        raise LayoutError(f"the {ring.net} trunk at x = {x / 1000:g} um misses its ring")
    point = db.Point(x, ring.box.bottom)
    return point, ring_stack(point, ring.net, True)


def outline_half(block):
    """Half-width of the block's outline: its outer ring's implant or n-well."""
    offset = ring_offsets(block.rings, block.half)[-1]
    return offset + RING_TAP // 2 + (WELL_OVER_TAP if block.rings[-1].kind == "n" else IMPLANT_OVER)


def measure(block, margin=0):
    """Rows placed in x, and the block's content and outline half-widths; margin is room beyond the outermost unit."""
    rows = [item for item in block.items if isinstance(item, Row)]
    for row in rows:
        place_row(row, 0)
    block.half = max(max(-slot.unit.box.transformed(slot.trans).left, slot.unit.box.transformed(slot.trans).right)
                     for row in rows for slot in row.slots) + margin
    block.outer = outline_half(block)


def build_block(block):
    """Place, route and ring one block in its own frame, content centred on x = 0 and resting on y = 0."""
    rows = [item for item in block.items if isinstance(item, Row)]
    half = block.half
    offsets = ring_offsets(block.rings, half)
    first = block.rings[0]
    ring_sides = {first.net: [-offsets[0], offsets[0]]}

    # tracks from x alone
    for index, item in enumerate(block.items):
        if isinstance(item, Channel):
            assign_tracks(item, neighbour_pins(block, index), ring_sides, block.trunks, (-half, half))
            item.height = channel_height(item)

    # rows and channels stacked from the bottom
    y, previous = 0, None
    for item in block.items:
        if isinstance(item, Row):
            y += ROW_GAP if isinstance(previous, Row) else 0
            place_row(item, y)
            y += item.height
        else:
            item.y = y
            y += item.height
        previous = item
    top = y

    # wiring, direct stacks and inner ring joins
    shapes = []
    for row in rows:
        _, more, stacks = row_pins(row, block.direct)
        shapes += more
        for net, point in stacks:
            shapes += via_stack(point, net)
        block.stacks += stacks
        for slot in row.slots:
            shapes += unit_strips(slot)
    for index, item in enumerate(block.items):
        if isinstance(item, Channel):
            shapes += route_channel(item, neighbour_pins(block, index))
            for track in item.tracks:
                if track.net == first.net:
                    shapes += [shape for x in ring_sides[first.net] for shape in ring_stack(db.Point(x, track.y), track.net)]

    # rings, wells and outer ring joins
    outline = db.Box()
    for ring, offset in zip(block.rings, offsets):
        rise = offset - half
        ring.box = db.Box(-offset, -rise, offset, top + rise)
        shapes += draw_ring(ring)
        if ring is first:
            shapes += tap_strips(ring, column_gaps(rows))
        else:
            for x in block.trunks.get(ring.net, []):
                join, more = outer_ring_join(ring, x)
                shapes += more
                block.joins.append((ring.net, join))
        outline += ring.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
        if ring.kind == "n":
            well = ring.box.enlarged(RING_TAP // 2 + WELL_OVER_TAP, RING_TAP // 2 + WELL_OVER_TAP)
            shapes.append(("nwell", db.Region(well), None))
            outline += well
    block.shapes, block.box = shapes, outline
    return block


def place_block(block, shift, points):
    """The block moved by shift into the cell, with a via3 where each of its trunks crosses a track of its net.

    Returns the moved shapes and slots, and adds to points, by (net, x), the y of every
    via3, ring join and stack that the net's trunk must reach.
    """
    shapes = [(kind, shape.transformed(shift), net) for kind, shape, net in block.shapes]
    block.box = block.box.transformed(shift)
    for ring in block.rings:
        ring.box = ring.box.transformed(shift)
    block.joins = [(net, shift * point) for net, point in block.joins]
    block.stacks = [(net, shift * point) for net, point in block.stacks]
    for net, point in block.joins + block.stacks:
        points.setdefault((net, point.x), []).append(point.y)

    slots = []
    for item in block.items:
        if isinstance(item, Row):
            for slot in item.slots:
                slot.trans = shift * slot.trans
                slots.append(slot)
            continue
        for track in item.tracks:
            track.y += shift.disp.y
            for x in block.trunks.get(track.net, []):
                point = db.Point(shift.disp.x + x, track.y)
                shapes.append(("via3", square(point, VIA3), track.net))
                points.setdefault((track.net, point.x), []).append(point.y)
    block.shapes = shapes
    return shapes, slots


# ------------------------------------------------------------------------
# Interleaved devices
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:     str
    unit:     str      # key of its unit cell
    drain:    str
    gate:     str
    source:   str
    parallel: int = 1
    series:   int = 1

    @property
    def units(self):
        return self.parallel * self.series


def chain_nets(device):
    """(drain, source) of a device's units in row order: parallel strings of series units."""
    nets = []
    for index in range(device.units):
        string, step = divmod(index, device.series)
        upper = device.drain if step == 0 else f"{device.name}.{string}.{step}"
        lower = device.source if step == device.series - 1 else f"{device.name}.{string}.{step + 1}"
        nets.append((upper, lower))
    return nets


def interleaved_block(name, devices, cells, supply, rings, rows=1):
    """Devices interleaved unit by unit, a dummy at each row end, pins led up into a channel above each row.

    A second row holds the first row's mirror image, so every device keeps its centroid at
    the array centre, and each series string runs out along the first row and back along
    the second.
    """
    by_name = {device.name: device for device in devices}
    counts = {device.name: device.units for device in devices}
    order = interleave(counts)
    if rows == 2:
        if any(count % 2 for count in counts.values()):
            raise LayoutError(f"{name}: two rows need an even unit count for every device, not {counts}")
        lines = [order[:len(order) // 2], order[len(order) // 2:]]
    else:
        lines = [order]

    # string nets in walking order
    chains = {device.name: chain_nets(device) for device in devices}
    walk = [(0, column) for column in range(len(lines[0]))]
    if rows == 2:
        walk += [(1, column) for column in reversed(range(len(lines[1])))]
    used, nets_at = {device.name: 0 for device in devices}, {}
    for place in walk:
        device = lines[place[0]][place[1]]
        nets_at[place] = chains[device][used[device]]
        used[device] += 1

    items = []
    for row, line in enumerate(lines):
        slots = []
        for unit in row_units(line):
            if unit.device == DUMMY:
                neighbour = by_name[line[0] if unit.column == 0 else line[-1]]
                slots.append(Slot(cells[neighbour.unit], DUMMY, {"d": supply, "g": supply, "s": supply}))
                continue
            device = by_name[unit.device]
            drain, source = nets_at[(row, unit.column - 1)]
            slots.append(Slot(cells[device.unit], device.name, {"d": drain, "g": device.gate, "s": source}))
        # Long-gate units lie on their side, so the row stays short. The
        # second row is turned by 180 degrees, so its strings run leftwards.
        turn = 1 if max(slot.unit.box.width() - slot.unit.box.height() for slot in slots) > 0 else 0
        items += [Row(slots, (turn + 2 * row) % 4, True), Channel()]
    return Block(name, items, rings)


# ------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------

def nets_of(block):
    nets = {ring.net for ring in block.rings}
    for index, item in enumerate(block.items):
        if isinstance(item, Channel):
            nets |= {pin.net for pin in neighbour_pins(block, index)} | set(item.order or [])
    return nets


def local_trunks(block, taken):
    """A trunk over the block for each net that reaches more than one of its channels and has none yet."""
    seen = {}
    for index, item in enumerate(block.items):
        if isinstance(item, Channel):
            for pin in neighbour_pins(block, index):
                seen.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
    taken = list(taken)
    for net, channels in sorted(seen.items()):
        if len(channels) < 2 or net in block.trunks:
            continue
        xs = [x for found in channels.values() for x in found]
        start = sum(xs) // len(xs) // GRID * GRID
        for step in range(400):
            x = start + (step + 1) // 2 * nm(0.5) * (1 if step % 2 else -1)
            if all(abs(x - other) >= TRUNK_PITCH for other in taken):
                break
        else:
            raise LayoutError(f"{block.name}: no room for a trunk of {net}")
        taken.append(x)
        block.trunks[net] = [x]


def trunks(points, edge=None, ports=()):
    """Met4 trunks through their via points; a port's trunk runs on to the pin edge at y = edge.

    Every other trunk must end PIN_CLEAR or more below that edge.
    """
    shapes = []
    for (net, x), ys in sorted(points.items()):
        high = edge if net in ports else max(ys) + TRACK_END
        if edge is not None and net not in ports and high > edge - PIN_CLEAR:
            raise LayoutError(f"the inner trunk of {net} comes within {PIN_CLEAR / 1000:g} um of the pin edge")
        shapes.append(("met4", db.Box(x - TRUNK_WIDTH // 2, min(ys) - TRACK_END, x + TRUNK_WIDTH // 2, high), net))
    return shapes


def port_labels(shapes, ports):
    """One label and pin shape for each port: on a met4 trunk, else on the longest met3 track."""
    labels = []
    for port in ports:
        trunk = [shape for kind, shape, net in shapes if kind == "met4" and net == port]
        tracks = [shape for kind, shape, net in shapes if kind == "met3" and net == port]
        if trunk:
            box, layer = max(trunk, key=lambda box: box.height()), "met4"
        elif tracks:
            box, layer = max(tracks, key=lambda box: box.width()), "met3"
        else:
            raise LayoutError(f"the port {port} has no metal to label")
        centre = box.center()
        pin = db.Box(centre.x - nm(0.2), centre.y - nm(0.15), centre.x + nm(0.2), centre.y + nm(0.15))
        labels.append((layer, port, centre, pin))
    return labels


# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

def read_units(layout, folder, names):
    """{key: UnitCell} for {key: unit cell name}; keys of one name share one cell."""
    cells, read = {}, {}
    for key, name in names.items():
        if name not in read:
            read[name] = read_unit(layout, folder, name)
        cells[key] = read[name]
    return cells


def fill_cell(layout, cell, slots, shapes, labels):
    """Unit instances, drawn shapes, and port labels with their pin shapes, into one cell."""
    for slot in slots:
        cell.insert(db.CellInstArray(slot.unit.index, slot.trans))
    for kind, shape, _net in shapes:
        cell.shapes(layout.layer(*LAYERS[kind])).insert(shape)
    for layer, port, centre, pin in labels:
        number = LAYERS[layer][0]
        cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.Text(port, db.Trans(centre.x, centre.y)))
        cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(pin)


def write_layout(layout, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


# ------------------------------------------------------------------------
# Pins on a cell's edge
# ------------------------------------------------------------------------

def edge_pins(shapes, ports, edge_y, upward=True):
    """Met4 stubs that lead each port from its own metal to the cell's edge at edge_y.

    A port leaves from the end of its met4 trunk nearest the edge, or else from a via3 on
    its met3 track at the first x whose path to the edge is clear of other nets' met4.
    Returns the stubs (with vias) and the labels of port_labels' form.
    """
    others = {}
    for kind, shape, net in shapes:
        if kind == "met4" and net is not None:
            others.setdefault(net, db.Region()).insert(shape)

    def clear(net, x, y0):
        low, high = (y0, edge_y) if upward else (edge_y, y0)
        lane = db.Region(db.Box(x - PIN_WIDTH // 2, low, x + PIN_WIDTH // 2, high)).sized(SPACING["met4"] - 1)
        return all((lane & region).is_empty() for other, region in others.items() if other != net)

    stubs, labels = [], []
    for port in ports:
        trunks = [shape for kind, shape, net in shapes if kind == "met4" and net == port]
        tracks = [shape for kind, shape, net in shapes if kind == "met3" and net == port]
        found = None
        for box in sorted(trunks, key=lambda box: -box.top if upward else box.bottom):
            x, y0 = box.center().x, box.top if upward else box.bottom
            if clear(port, x, y0):
                found = (x, y0, [])
                break
        if found is None:
            for box in sorted(tracks, key=lambda box: -box.center().y if upward else box.center().y):
                y0 = box.center().y
                for x in range(box.left + nm(0.5), box.right - nm(0.5), nm(0.5)):
                    if clear(port, x, y0):
                        point = db.Point(x, y0)
                        found = (x, y0, [("met3", square(point, MET3_PAD), port), ("via3", square(point, VIA3), port)])
                        break
                if found:
                    break
        if found is None:
            raise LayoutError(f"the port {port} has no clear path to the cell's edge")
        x, y0, vias = found
        low, high = (y0 - nm(0.2), edge_y) if upward else (edge_y, y0 + nm(0.2))
        stub = db.Box(x - PIN_WIDTH // 2, low, x + PIN_WIDTH // 2, high)
        stubs += vias + [("met4", stub, port)]
        others.setdefault(port, db.Region()).insert(stub)
        end = edge_y - nm(0.5) if upward else edge_y + nm(0.5)
        pin = db.Box(x - PIN_WIDTH // 2, end - nm(0.5), x + PIN_WIDTH // 2, end + nm(0.5))
        labels.append(("met4", port, db.Point(x, end), pin))
    return stubs, labels


def edge_labels(points, edge, ports):
    """Label and pin shape of each port at the top of its trunk, which must be the port's only one."""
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


# ------------------------------------------------------------------------
# Command line of a floor-plan script
# ------------------------------------------------------------------------

SIZES   = "design/sky130/sizes.toml"
FOLDERS = {"devices": ("build/sky130/devices", "folder of the unit cells' GDS files"),
           "blocks":  ("build/sky130",         "folder of the blocks' GDS files")}


def extent(box):
    """A cell's size and area in um, for the line that a script prints."""
    return f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2"


def drawing(drawn):
    """A draw function for run_script from one that returns the layout and its top cell."""
    def draw(sizes, devices_dir, out):
        layout, cell = drawn(sizes, devices_dir)
        write_layout(layout, out)
        return cell.dbbox()
    return draw


def run_script(name, description, top, draw, argv=None, read=None, errors=(), folder="devices", report=extent):
    """Parse the command line, read the sizes, draw the cell, and return the exit status.

    read turns the --sizes file into draw's first argument; any of errors that it raises
    exits with 2. draw(..., folder, out) writes the GDS and returns what report turns into
    the end of the line that names the file; a LayoutError or PlacementError exits with 1.
    Without read the script takes no sizes file.
    """
    default, help_text = FOLDERS[folder]
    parser = argparse.ArgumentParser(description=description)
    if read is not None:
        parser.add_argument("--sizes", default=SIZES)
    parser.add_argument(f"--{folder}", default=default, help=help_text)
    parser.add_argument("--out", default=f"build/sky130/{top}.gds")
    args = parser.parse_args(argv)

    inputs = ()
    if read is not None:
        try:
            inputs = (read(args.sizes),)
        except errors as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 2

    try:
        result = draw(*inputs, getattr(args, folder), args.out)
    except (LayoutError, PlacementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {args.out}, {report(result)}")
    return 0
