# ========================================================================
# checks.py  spacing, symmetry, well and pin checks of drawn shapes
# ========================================================================
import klayout.db as db

from blocks import (BESIDE, LABEL_PURPOSE, LayoutError, fill_cell, LAYERS, PIN_CLEAR, PIN_LENGTH, PIN_PITCH, PIN_PURPOSE, PIN_WIDTH,
                    PLATE_SPACE, SPACING, WELL_SPACE)

ROUTING = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")


# ------------------------------------------------------------------------
# Spacing between nets
# ------------------------------------------------------------------------

def spacing_faults(shapes):
    """Places where metal of two different nets comes closer than its minimum spacing."""
    faults = []
    for layer, spacing in SPACING.items():
        regions = net_regions(shapes, layer)
        nets = sorted(regions)
        for index, net in enumerate(nets):
            grown = regions[net].sized(spacing - 1)
            for other in nets[index + 1:]:
                touch = grown & regions[other]
                if not touch.is_empty():
                    faults.append(f"{layer}: {net} and {other} at {touch.bbox().center().to_dtype(0.001)} um")
    return faults


def net_regions(shapes, layer):
    regions = {}
    for kind, shape, net in shapes:
        if kind == layer and net is not None:
            regions.setdefault(net, db.Region()).insert(shape)
    return {net: region.merged() for net, region in regions.items()}


# ------------------------------------------------------------------------
# Mirrored and turned nets
# ------------------------------------------------------------------------

def mirror_about(x):
    """The mirror about the vertical line at x, as mirror_faults takes it."""
    return db.Trans(db.Trans.M90, db.Vector(2 * x, 0))


def turn_about(point):
    """The turn by 180 degrees about point, as mirror_faults takes it."""
    return db.Trans(2, False, 2 * point.x, 2 * point.y)


def image_words(image):
    centre = image.disp.to_dtype(0.001) * 0.5
    if image.is_mirror():
        return f"mirrored about x = {centre.x:g} um"
    return f"turned about ({centre.x:g}, {centre.y:g}) um"


def swapped_net(net, swaps):
    """The net in a net's place in the image; a key ending in a dot swaps a prefix."""
    for one, other in swaps.items():
        for this, that in ((one, other), (other, one)):
            if net == this or (this.endswith(".") and net.startswith(this)):
                return that + net[len(this):]
    return net


def mirror_faults(shapes, image, pair, swaps=None, quiet=()):
    """The second net of pair must carry as much metal as the first on every layer, and exactly its image.

    image is mirror_about(x) or turn_about(point), or None where only the areas must match.
    With swaps, the nets beside the second must be the images of those beside the first,
    the pair itself and the nets of swaps exchanged; no net of quiet may run beside either.
    """
    first, second = pair
    exchange = {first: second, **(swaps or {})}
    faults = []
    for layer in ROUTING:
        regions = net_regions(shapes, layer)
        one, other = regions.get(first, db.Region()), regions.get(second, db.Region())
        if one.is_empty() and other.is_empty():
            continue
        if one.area() != other.area():
            faults.append(f"{layer}: {first} has {one.area() / 1e6:g} um2 but {second} {other.area() / 1e6:g} um2")
        if image is not None and not (one.transformed(image) ^ other).is_empty():
            faults.append(f"{layer}: {second} is not {first} {image_words(image)}")
        if layer.startswith("via") or (swaps is None and not quiet):
            continue

        beside = {}
        for name, region in ((first, one), (second, other)):
            grown = region.sized(BESIDE)
            beside[name] = {net for net, found in regions.items() if net != name and not (grown & found).is_empty()}
        for name in quiet:
            if name in beside[first] | beside[second]:
                faults.append(f"{layer}: {name} runs beside an input")
        if swaps is not None and {swapped_net(net, exchange) for net in beside[first]} != beside[second]:
            faults.append(f"{layer}: {first} runs beside {sorted(beside[first])} but {second} beside "
                          f"{sorted(beside[second])}")
    return faults


# ------------------------------------------------------------------------
# Wells and plates
# ------------------------------------------------------------------------

def box_gap(one, other):
    dx = max(0, other.left - one.right, one.left - other.right)
    dy = max(0, other.bottom - one.top, one.bottom - other.top)
    return (dx * dx + dy * dy) ** 0.5


def well_faults(wells):
    """N-wells, as (box, net), closer than WELL_SPACE, unless they are one well of one net."""
    faults = []
    for index, (one, net) in enumerate(wells):
        for other, other_net in wells[index + 1:]:
            if net == other_net and one.touches(other):
                continue
            if box_gap(one, other) < WELL_SPACE:
                faults.append(f"nwell: {net} and {other_net} at {one.center().to_dtype(0.001)} um are "
                              f"{box_gap(one, other) / 1000:.3f} um apart")
    return faults


def plate_faults(shapes, plate, net):
    """Met3 of other nets closer than PLATE_SPACE to a MiM's bottom plate."""
    near = db.Region(plate.enlarged(PLATE_SPACE - 1, PLATE_SPACE - 1))
    return [f"met3: {owner} at {shape.bbox().center().to_dtype(0.001)} um is closer than {PLATE_SPACE / 1000:g} um "
            f"to the capacitor's bottom plate" for kind, shape, owner in shapes
            if kind == "met3" and owner != net and not (db.Region(shape) & near).is_empty()]


# ------------------------------------------------------------------------
# Pins of a drawn cell
# ------------------------------------------------------------------------

def own_shapes(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return [] if index is None else list(cell.shapes(index).each())


def cell_region(layout, cell, number, datatype):
    """The cell's shapes on one layer, those of its instances included."""
    index = layout.find_layer(number, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def pin_faults(layout, cell, ports, edge="top"):
    """Where a drawn cell breaks the pin contract of a block.

    Every port must have one label on met4 over one pin shape, PIN_WIDTH wide, at least
    PIN_LENGTH long, covered by met4 and ending on the cell's upper (or lower) edge, and
    PIN_PITCH or more from the next pin. No met4 but the pins and no met5 may lie within
    PIN_CLEAR of that edge.
    """
    met4, met5 = LAYERS["met4"], LAYERS["met5"]
    outline = cell.bbox()
    y = outline.top if edge == "top" else outline.bottom
    low, high = (y - PIN_CLEAR, y) if edge == "top" else (y, y + PIN_CLEAR)
    pins = [shape.box for shape in own_shapes(layout, cell, met4[0], PIN_PURPOSE) if shape.is_box()]
    texts = [shape.text for shape in own_shapes(layout, cell, met4[0], LABEL_PURPOSE) if shape.is_text()]
    metal = cell_region(layout, cell, *met4)

    faults = [f"{text.string}: a label of no port" for text in texts if text.string not in ports]
    found = {}
    for port in ports:
        labels = [text for text in texts if text.string == port]
        if len(labels) != 1:
            faults.append(f"{port}: {len(labels)} labels on met4")
            continue
        point = db.Point(labels[0].x, labels[0].y)
        boxes = [box for box in pins if box.contains(point)]
        if len(boxes) != 1:
            faults.append(f"{port}: {len(boxes)} pin shapes under its label")
            continue
        box = found[port] = boxes[0]
        end = box.top if edge == "top" else box.bottom
        if box.width() != PIN_WIDTH or box.height() < PIN_LENGTH or end != y:
            faults.append(f"{port}: the pin {box} is not {PIN_WIDTH / 1000:g} um wide, {PIN_LENGTH / 1000:g} um "
                          f"long and on the {edge} edge")
        if (metal & db.Region(box)).area() != box.area():
            faults.append(f"{port}: the pin is not covered by met4")

    order = sorted(found.items(), key=lambda item: item[1].center().x)
    for (one, left), (other, right) in zip(order, order[1:]):
        if right.center().x - left.center().x < PIN_PITCH:
            faults.append(f"{one} and {other}: pins closer than {PIN_PITCH / 1000:g} um")
    band = db.Region(db.Box(outline.left, low, outline.right, high))
    lanes = db.Region([db.Box(box.left, low, box.right, high) for box in found.values()])
    stray = ((metal & band) - lanes) + (cell_region(layout, cell, *met5) & band)
    if not stray.is_empty():
        faults.append(f"met4 or met5 other than pins within {PIN_CLEAR / 1000:g} um of the {edge} edge at "
                      f"{stray.bbox().to_dtype(0.001)} um")
    return faults


def finished_cell(layout, name, slots, shapes, labels, outline, ports, more=None):
    """The block's top cell filled and held to its outline and its pin contract.

    more, given the layout and the cell, returns further faults of the block's own.
    """
    cell = layout.create_cell(name)
    fill_cell(layout, cell, slots, shapes, labels)
    if cell.bbox() != outline:
        raise LayoutError(f"the cell's shapes reach beyond its outer ring: {cell.dbbox()}")
    faults = pin_faults(layout, cell, ports) + (more(layout, cell) if more else [])
    if faults:
        raise LayoutError("faults:\n  " + "\n  ".join(faults))
    return cell
