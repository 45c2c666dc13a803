#!/usr/bin/env python3
# ========================================================================
# bioamp.py  floor plan of the whole amplifier
# ========================================================================
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from blocks import (BESIDE, GRID, LABEL_PURPOSE, LAYERS, PIN_PURPOSE, PIN_WIDTH, TRACK_MARGIN,  # noqa: E402
                    TRACK_PITCH, TRACK_SPACE, VIA3, Channel, LayoutError, Pin, Track, db, drawn_extent, fill_cell,
                    nm, route_channel, run_script, square, write_layout)
from checks import net_regions, spacing_faults  # noqa: E402

# ------------------------------------------------------------------------
# Blocks and nets
# ------------------------------------------------------------------------

TOP    = "bioamp"
PORTS  = ("VDD", "VSS", "INP", "INN", "OUT", "RST")
ROW    = ("bioamp_bias", "bioamp_shift", "bioamp_ota", "bioamp_prs", "bioamp_rst")   # left to right
ABOVE  = "bioamp_caps"

# pins whose block calls them by another name than the whole amplifier does
RENAME = {"bioamp_ota": {"INP": "OTAP", "INN": "OTAN"}}

# the OTA inputs run nearest the capacitors, each between two VSS tracks
INPUTS = ("OTAP", "OTAN")
SHIELD = "VSS"

BLOCK_GAP   = nm(4.0)
SHIFT_STEP  = nm(0.5)
STUB_CLEAR  = PIN_WIDTH + nm(0.3)    # met4 stubs of two nets, centre to centre
TIE_INSET   = nm(1.0)    # shield ties from the channel's ends

DROPPED = (LABEL_PURPOSE, PIN_PURPOSE)


# ------------------------------------------------------------------------
# Reading blocks
# ------------------------------------------------------------------------

class Placed:
    def __init__(self, name, cell, box, pins):
        self.name, self.cell, self.box, self.pins = name, cell, box, pins
        self.trans = db.Trans()

    def placed_pins(self):
        return [(net, self.trans * point, box.transformed(self.trans)) for net, point, box in self.pins]


def read_block(layout, folder, name):
    """A block's cell copied into the layout without its labels, and its met4 pins by net."""
    path = Path(folder) / f"{name}.gds"
    if not path.exists():
        raise LayoutError(f"{path}: no layout of {name}")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        raise LayoutError(f"{path}: holds no cell {name}")
    top = source.cell(name)

    label, pin = source.find_layer(*LAYERS["met4"][:1], LABEL_PURPOSE), source.find_layer(LAYERS["met4"][0], PIN_PURPOSE)
    texts = [shape.text for shape in top.shapes(label).each() if shape.is_text()] if label is not None else []
    boxes = [shape.box for shape in top.shapes(pin).each() if shape.is_box()] if pin is not None else []
    rename = RENAME.get(name, {})
    pins = []
    for text in texts:
        point = db.Point(text.x, text.y)
        under = [box for box in boxes if box.contains(point)]
        if len(under) != 1:
            raise LayoutError(f"{path}: the label {text.string} lies on {len(under)} met4 pin shapes")
        pins.append((rename.get(text.string, text.string), point, under[0]))
    if not pins:
        raise LayoutError(f"{path}: {name} has no met4 pins")

    cell = layout.create_cell(name)
    cell.copy_tree(top)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in DROPPED:
            cell.shapes(index).clear()
    return Placed(name, cell, top.bbox(), pins)


def pin_edge(block):
    """The bounding-box edge that holds every pin of a block: 'top' or 'bottom'."""
    tops = all(box.top == block.box.top for _net, _point, box in block.pins)
    bottoms = all(box.bottom == block.box.bottom for _net, _point, box in block.pins)
    if tops == bottoms:
        raise LayoutError(f"{block.name}: its pins must all end on its upper edge or all on its lower edge")
    return "top" if tops else "bottom"


# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------

def place_row(blocks):
    """Row blocks from left to right, upper edges on y = 0, centred on x = 0."""
    width = sum(block.box.width() for block in blocks) + BLOCK_GAP * (len(blocks) - 1)
    x = -(width // 2 // GRID * GRID)
    for block in blocks:
        if pin_edge(block) != "top":
            raise LayoutError(f"{block.name}: a block of the row leads its pins to its upper edge")
        block.trans = db.Trans(x - block.box.left, -block.box.top)
        x += block.box.width() + BLOCK_GAP


def conflicts(upper, lower):
    """Pairs of pins from above and below of different nets whose stubs would meet."""
    return [(a, b) for a in upper for b in lower if a.net != b.net and abs(a.x - b.x) < STUB_CLEAR]


def place_above(block, lower_pins, height):
    """The capacitor block over the channel at the first clear shift from the centre of the row's input pins.

    The capacitors' OTAP and OTAN pins lie on either side of their centre, so centring them
    over the row's input pins gives the two input tracks equal lengths.
    """
    if pin_edge(block) != "bottom":
        raise LayoutError(f"{block.name}: the block above the channel leads its pins to its lower edge")
    own = {net: point.x for net, point, _box in block.pins}
    inputs = [pin.x for pin in lower_pins if pin.net in INPUTS]
    if not inputs or not all(net in own for net in INPUTS):
        raise LayoutError("the row and the capacitors must each have pins of OTAP and OTAN")
    centre = (min(inputs) + max(inputs)) // 2 - (own["OTAP"] + own["OTAN"]) // 2
    for step in range(400):
        shift = centre + (step + 1) // 2 * SHIFT_STEP * (1 if step % 2 else -1)
        shift = shift // GRID * GRID
        trans = db.Trans(shift, height - block.box.bottom)
        upper = [Pin(net, (trans * point).x, height, True) for net, point, _box in block.pins]
        if not conflicts(upper, lower_pins):
            block.trans = trans
            return upper
    raise LayoutError("no shift of the capacitors keeps their stubs clear of the row's")


# ------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------

def pack(spans, base):
    """Left-edge packing of (low, high, net) spans into levels from base upwards."""
    ends, tracks = [], []
    for low, high, net in sorted(spans):
        left, right = drawn_extent(low, high)
        level = next((level for level, end in enumerate(ends) if end + TRACK_SPACE <= left), len(ends))
        if level == len(ends):
            ends.append(right)
        ends[level] = right
        tracks.append(Track(net, base + level, left, right))
    return tracks, base + len(ends)


def assign(pins, span):
    """Tracks in two groups: every other net at the bottom, then the OTA inputs between VSS shields.

    Each input track has a VSS track over the channel's width on either side, so both
    inputs see the same neighbours and no other net runs beside them.
    """
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin.x)
    routed = {net: xs for net, xs in nets.items() if len(xs) > 1 or net == SHIELD}
    missing = [net for net in INPUTS if net not in routed]
    if missing:
        raise LayoutError(f"the channel has no pins of {', '.join(missing)}")
    general = [(min(xs), max(xs), net) for net, xs in routed.items() if net not in INPUTS and net != SHIELD]
    tracks, level = pack(general, 0)
    for net in INPUTS:
        tracks.append(Track(SHIELD, level, *drawn_extent(*span)))
        tracks.append(Track(net, level + 1, *drawn_extent(min(routed[net]), max(routed[net]))))
        level += 2
    tracks.append(Track(SHIELD, level, *drawn_extent(*span)))
    return tracks, routed


def shield_ties(tracks, span):
    """Met4 bars with via3s that join the VSS tracks at both ends of the channel."""
    levels = [track for track in tracks if track.net == SHIELD]
    low, high = min(track.y for track in levels), max(track.y for track in levels)
    shapes = []
    for x in (span[0] + TIE_INSET, span[1] - TIE_INSET):
        shapes.append(("met4", db.Box(x - PIN_WIDTH // 2, low - nm(0.2), x + PIN_WIDTH // 2, high + nm(0.2)), SHIELD))
        shapes += [("via3", square(db.Point(x, track.y), VIA3), SHIELD) for track in levels]
    return shapes


def channel_of(tracks):
    channel = Channel(tracks=tracks)
    channel.height = 2 * TRACK_MARGIN + max(track.level for track in tracks) * TRACK_PITCH
    return channel


def input_neighbours(shapes):
    """Nets other than the inputs and VSS whose met3 runs within BESIDE of an input's met3."""
    regions = net_regions(shapes, "met3")
    found = set()
    for net in INPUTS:
        grown = regions.get(net, db.Region()).sized(BESIDE)
        found |= {other for other, region in regions.items() if other not in INPUTS + (SHIELD,) and not (grown & region).is_empty()}
    return sorted(found)


# ------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------

def draw(folder, out):
    layout = db.Layout()
    layout.dbu = 0.001
    row = [read_block(layout, folder, name) for name in ROW]
    above = read_block(layout, folder, ABOVE)

    place_row(row)
    lower = []
    for block in row:
        for net, point, _box in block.placed_pins():
            pin = Pin(net, point.x, 0, False)
            pin.block = block.name
            lower.append(pin)

    # the channel's height sets where the capacitors sit, and their shift does not change it
    left = min(block.box.transformed(block.trans).left for block in row)
    right = max(block.box.transformed(block.trans).right for block in row)
    probe = place_above(above, lower, 0)
    tracks, routed = assign(lower + probe, (left, right))
    channel = channel_of(tracks)
    upper = place_above(above, lower, channel.height)
    tracks, routed = assign(lower + upper, (left, right))
    channel = channel_of(tracks)
    if channel.height != upper[0].y:
        raise LayoutError("the capacitors' shift changed the channel's height")

    pins = [pin for pin in lower + upper if pin.net in routed]
    shapes = route_channel(channel, pins, stub=("met4", "via3", PIN_WIDTH))
    shapes += shield_ties(channel.tracks, (left, right))
    faults = spacing_faults(shapes)
    beside = input_neighbours(shapes)
    if beside:
        faults.append(f"met3: {', '.join(beside)} run beside the OTA inputs")
    if faults:
        raise LayoutError("channel faults:\n  " + "\n  ".join(faults[:20]))

    # ports labelled on met4 over a pin of the block that holds them
    labels = []
    placed = {net: box for block in row + [above] for net, _point, box in block.placed_pins()}
    for port in PORTS:
        if port not in placed:
            raise LayoutError(f"no block has a pin of the port {port}")
        box = placed[port]
        shapes.append(("met4", box, port))
        labels.append(("met4", port, box.center(), box))

    top = layout.create_cell(TOP)
    for block in row + [above]:
        top.insert(db.CellInstArray(block.cell.cell_index(), block.trans))
    fill_cell(layout, top, [], shapes, labels)
    write_layout(layout, out)
    return top.dbbox()


def main(argv=None):
    return run_script("bioamp", "Place the bioamp's blocks and route the channel between them.", TOP, draw, argv,
                      folder="blocks")


if __name__ == "__main__":
    sys.exit(main())
