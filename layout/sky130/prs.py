#!/usr/bin/env python3
# ========================================================================
# prs.py  floor plan of the pseudo-resistor block
# ========================================================================
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise import pseudoresistor  # noqa: E402
from cesta_noise.kits import KitError  # noqa: E402
from cesta_noise.sizes import SizesError, load, part_table, positive, whole  # noqa: E402
from units import unit_name  # noqa: E402
from blocks import (CONTACT, CONTACT_PITCH, GRID, IMPLANT_OVER, LAYERS, MET3_PAD, PIN_LENGTH, PIN_PITCH,  # noqa: E402
                    PIN_WIDTH, PLATE_SPACE, RING_MARGIN, RING_TAP, STRIP_LI, STRIP_TAP, TRACK_END, TRACK_MARGIN,
                    TRACK_WIDTH, VIA1, VIA3, WELL_OVER_TAP, WELL_SPACE, Channel, LayoutError, Pin, Ring, Slot,
                    assign_tracks, channel_height, db, draw_ring, fill_cell, mim_plates, nm, read_part, read_unit,
                    ring_stack, route_channel, run_script, square, unit_strips, write_layout)
from checks import mirror_about, mirror_faults, pin_faults, plate_faults, spacing_faults, well_faults  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

KIT   = "sky130"
TOP   = "bioamp_prs"
PORTS = ("OTAP", "OTAN", "VCMF", "VCM", "FB", "SH", "VSS")

#            A        B
INPUT_P  = ("OTAP", "VCMF")
INPUT_N  = ("OTAN", "FB")
COMMON   = ("VCM",  "VCMF")
LOWPASS  = ("FB",   "SH")
CAP_TOP, CAP_BOTTOM = "FB", "VSS"

# PRP is PRN mirrored about the block's centre line, so these nets and the
# nets inside the two elements change places in the mirror image.
INPUTS   = (INPUT_P[0], INPUT_N[0])
MIRRORED = {"OTAP": "OTAN", "VCMF": "FB", "PRP.": "PRN."}
QUIET    = ("OUT", "VDD")

# ------------------------------------------------------------------------
# Dimensions
# ------------------------------------------------------------------------

TAP_DIFF_SPACE = nm(0.27)   # difftap.3
TAP_MET1       = nm(0.33)
TAP_END        = nm(0.12)   # tap beyond its outermost contact
TIE_OVERLAP    = nm(0.08)   # gate tie over the strips it joins
ELEMENT_GAP    = WELL_SPACE
CAP_GAP        = nm(1.5)


def snap(value):
    return value // GRID * GRID


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Parts:
    element:  object   # the pseudo-resistor's unit and pair count
    lowpass:  int      # pseudo-resistors from FB to SH
    cap:      tuple    # (model, w_um, l_um) of the low-pass capacitor


def read_parts(path):
    """The block's parts from the sizes file, or a SizesError."""
    load(path, KIT)
    try:
        element = pseudoresistor.load(path)
    except pseudoresistor.PseudoResistorError as error:
        raise SizesError(str(error)) from None
    _, lowpass, where = part_table(path, "lowpass", KIT, "the low-pass filter", SizesError)
    _, capacitors, place = part_table(path, "capacitors", KIT, "the capacitors", SizesError)
    for key, table, at in (("pseudo_resistors", lowpass, where), ("c_w_um", lowpass, where),
                           ("c_l_um", lowpass, where), ("model", capacitors, place)):
        if key not in table:
            raise SizesError(f"{at}: '{key}' is missing")
    model = capacitors["model"]
    if not isinstance(model, str) or not model:
        raise SizesError(f"{place}: 'model' must name a device of the kit, not {model!r}")
    count = whole(lowpass["pseudo_resistors"], "pseudo_resistors", 1, where, SizesError)
    cap = (model, positive(lowpass["c_w_um"], "c_w_um", where, SizesError),
           positive(lowpass["c_l_um"], "c_l_um", where, SizesError))
    return Parts(element, count, cap)


# ------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------

@dataclass
class Transistor:
    cell:  object   # blocks.UnitCell
    diff:  object   # boxes of the unit's own frame
    nwell: object


@dataclass
class Capacitor:
    index:  int
    box:    object
    top:    object   # met4 of the top plate
    bottom: object   # met3 of the bottom plate


def layer_box(layout, index, kind):
    return layout.cell(index).bbox_per_layer(layout.layer(*LAYERS[kind]))


def read_transistor(layout, folder, name):
    cell = read_unit(layout, folder, name)
    diff, nwell = layer_box(layout, cell.index, "diff"), layer_box(layout, cell.index, "nwell")
    if diff.empty() or nwell.empty():
        raise LayoutError(f"{name}: a pseudo-resistor unit must be a PMOS drawn in its own n-well")
    return Transistor(cell, diff, nwell)


def read_capacitor(layout, folder, name):
    """A MiM unit with the met4 over its top plate and the met3 of its bottom plate."""
    part = read_part(layout, folder, name, {"met3": 1, "capm": 1, "met4": 2})
    return Capacitor(part.index, part.box, mim_plates(part)[0], part.shapes["met3"][0])


def read_cells(layout, folder, parts):
    element = parts.element
    return (read_transistor(layout, folder, unit_name(element.model, element.w_um, element.l_um)),
            read_capacitor(layout, folder, unit_name(*parts.cap)))


# ------------------------------------------------------------------------
# Pseudo-resistor elements
# ------------------------------------------------------------------------

@dataclass
class Element:
    name:      str
    slots:     list
    shapes:    list
    wells:     list                 # (box, net)
    terminals: dict                 # {net: point} of the two ends
    box:       object = None

    def moved(self, trans):
        """A copy of the element under trans."""
        slots = [Slot(slot.unit, slot.device, slot.nets, trans * slot.trans) for slot in self.slots]
        shapes = [(kind, shape.transformed(trans), net) for kind, shape, net in self.shapes]
        wells = [(box.transformed(trans), net) for box, net in self.wells]
        terminals = {net: trans * point for net, point in self.terminals.items()}
        return Element(self.name, slots, shapes, wells, terminals, self.box.transformed(trans))


def tap_shapes(box, net):
    """An n+ tap strip, contacted on li1 and met1."""
    centre = box.center().x
    count = max(1, (box.height() - 2 * TAP_END - CONTACT) // CONTACT_PITCH + 1)
    first = box.center().y - (count - 1) * CONTACT_PITCH // 2
    contacts = [square(db.Point(centre, first + step * CONTACT_PITCH), CONTACT) for step in range(count)]
    li = db.Box(centre - STRIP_LI // 2, box.bottom, centre + STRIP_LI // 2, box.top)
    metal = db.Box(centre - TAP_MET1 // 2, box.bottom, centre + TAP_MET1 // 2, box.top)
    return ([("tap", box, None), ("nsdm", box.enlarged(IMPLANT_OVER, IMPLANT_OVER), None), ("li", li, None),
             ("met1", metal, net)] + [("licon", contact, None) for contact in contacts]
            + [("mcon", contact, None) for contact in contacts])


def gate_ties(strip, cell):
    """Met1 from both gate strips to the strip at their nearer ends."""
    ties = []
    for gate in (cell.top, cell.bottom):
        right = strip.center().x > gate.center().x
        x0, x1 = (gate.right - TIE_OVERLAP, strip.right) if right else (strip.left, gate.left + TIE_OVERLAP)
        upper = gate.center().y > strip.center().y
        y0, y1 = (strip.top - TIE_OVERLAP, gate.top) if upper else (gate.bottom, strip.bottom + TIE_OVERLAP)
        ties.append(db.Box(x0, y0, x1, y1))
    return ties


def element(name, a, b, pairs, unit):
    """One pseudo-resistor in its own frame, centred on the origin.

    Pairs of diode-connected units run from A on the left to B on the right.
    Each unit's well is tied to its source, and the sources that meet at a
    joint share one well and one tap, so no well holds a middle node.
    """
    joints = [a] + [f"{name}.j{pair}" for pair in range(1, pairs)] + [b]
    middles = [f"{name}.m{pair}" for pair in range(1, pairs + 1)]
    cell, diff_half = unit.cell, unit.diff.width() // 2
    groups = [["tap", ("MA", 1)]] + [[("MB", pair), "tap", ("MA", pair + 1)] for pair in range(1, pairs)]
    groups += [[("MB", pairs), "tap"]]

    slots, shapes, wells, terminals, drains = [], [], [], {}, {}
    left = 0
    for index, group in enumerate(groups):
        net = joints[index]

        # taps and units of one well
        cursor, tap, units = None, None, []
        for item in group:
            if item == "tap":
                start = 0 if cursor is None else cursor + TAP_DIFF_SPACE
                tap = db.Box(start, unit.diff.bottom, start + STRIP_TAP, unit.diff.top)
                cursor = start + STRIP_TAP
            else:
                centre = diff_half if cursor is None else cursor + TAP_DIFF_SPACE + diff_half
                units.append((item, centre - unit.diff.center().x))
                cursor = centre + diff_half
        well = tap.enlarged(WELL_OVER_TAP, WELL_OVER_TAP)
        for _, x in units:
            well += unit.nwell.moved(x, 0)
        shift = left - well.left
        tap, well = tap.moved(shift, 0), well.moved(shift, 0)
        shapes += tap_shapes(tap, net) + [("nwell", well, None)]
        wells.append((well, net))
        left = well.right + WELL_SPACE

        # source joins and gate ties
        metal = db.Box(tap.center().x - TAP_MET1 // 2, tap.bottom, tap.center().x + TAP_MET1 // 2, tap.top)
        for (kind, pair), x in units:
            trans = db.Trans(x + shift, 0)
            middle = middles[pair - 1]
            if kind == "MA":
                source, drain, nets = cell.a, cell.b, {"d": net, "g": middle, "s": middle}
            else:
                source, drain, nets = cell.b, cell.a, {"d": middle, "g": middle, "s": net}
            slots.append(Slot(cell, f"{name}.{kind}{pair}", nets, trans))
            source = source.transformed(trans)
            shapes.append(("met1", metal + source, net))
            shapes += [("met1", tie.transformed(trans), middle) for tie in gate_ties(drain, cell)]
            drains[(kind, pair)] = drain.transformed(trans)
            if index in (0, len(groups) - 1):
                low, high = (metal.right, source.left) if source.left > metal.right else (source.right, metal.left)
                terminals[net] = db.Point(snap((low + high) // 2), source.center().y)

    # middle-node bridges
    for pair, middle in enumerate(middles, start=1):
        shapes.append(("met1", drains[("MA", pair)] + drains[("MB", pair)], middle))

    box = db.Box()
    for well, _ in wells:
        box += well
    for slot in slots:
        box += cell.box.transformed(slot.trans)
    found = Element(name, slots, shapes, wells, terminals, box)
    return found.moved(db.Trans(-snap(box.center().x), -snap(box.center().y)))


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

@dataclass
class Plan:
    slots:   list
    shapes:  list
    checked: list     # shapes and the units' own strips
    wells:   list
    labels:  list
    pins:    dict     # net: x on the upper edge
    outline: object
    plate:   object   # the capacitor's bottom plate


def free_x(preferred, taken, inner, half):
    """The x nearest preferred, between inner and half from the centre line, PIN_PITCH or more from every x taken."""
    step = PIN_PITCH // 4
    for count in range(2 * half // step + 1):
        x = preferred + (count + 1) // 2 * step * (1 if count % 2 else -1)
        if inner <= abs(x) <= half - PIN_WIDTH and all(abs(x - other) >= PIN_PITCH for other in taken):
            return x
    raise LayoutError(f"no room on the upper edge for a pin near x = {preferred / 1000:g} um")


def floorplan(parts, unit, capacitor):
    """PRP and PRN mirrored about x = 0 under the pins, a channel, then PRF, the low-pass elements and the capacitor.

    Each input element leads its ends straight up to their pins; the lower row
    leads its ends up into the channel, whose tracks meet the pins' met4.
    """
    pairs = parts.element.pairs

    # input elements
    prn = element("PRN", *INPUT_N, pairs, unit)
    prp = element("PRP", *INPUT_P, pairs, unit)
    offset = max(WELL_SPACE // 2 - prn.box.left, PIN_PITCH // 2 - prn.terminals[INPUT_N[0]].x)
    ends = {net: offset + prn.terminals[net].x for net in INPUT_N}

    # lower row from the left
    lower = [element("PRF", *COMMON, pairs, unit)]
    lower += [element(f"LP{index}", *LOWPASS, pairs, unit) for index in range(1, parts.lowpass + 1)]
    widths = [item.box.width() for item in lower] + [capacitor.box.width()]
    gaps = [ELEMENT_GAP] * (len(lower) - 1) + [CAP_GAP]
    height = max([item.box.height() for item in lower] + [capacitor.box.height()])
    middle, x = snap(height // 2), -snap((sum(widths) + sum(gaps)) // 2)
    for index, item in enumerate(lower):
        lower[index] = item.moved(db.Trans(x - item.box.left, middle))
        x += widths[index] + gaps[index]
    cap = db.Trans(x - capacitor.box.left, middle - capacitor.box.center().y)
    cap_box = capacitor.box.transformed(cap)
    strap_x = snap((cap * capacitor.top.center()).x)

    # pin positions, the inputs' first and no other over them
    pins = {INPUT_P[0]: -ends[INPUT_N[0]], INPUT_N[0]: ends[INPUT_N[0]],
            INPUT_P[1]: -ends[INPUT_N[1]], INPUT_N[1]: ends[INPUT_N[1]]}
    half = max([offset + prn.box.right, -cap_box.left, cap_box.right]
               + [max(-item.box.left, item.box.right) for item in lower])
    taken = list(pins.values()) + [strap_x]
    for net, preferred in ((COMMON[0], lower[0].terminals[COMMON[0]].x),
                           (LOWPASS[1], lower[-1].terminals[LOWPASS[1]].x), (CAP_BOTTOM, cap_box.center().x)):
        pins[net] = free_x(snap(preferred), taken, offset + prn.box.right + PIN_PITCH // 2, half)
        taken.append(pins[net])
    trunk_x = {net: [pins[net]] for net in (COMMON[0], COMMON[1], LOWPASS[0], LOWPASS[1])}
    trunk_x[CAP_TOP].append(strap_x)

    # channel
    taps = [Pin(net, point.x, point.y, False) for item in lower for net, point in item.terminals.items()]
    span = (lower[0].box.left, cap_box.right)
    channel = Channel()
    assign_tracks(channel, taps, {}, trunk_x, span)
    # The lowest track may pass over the capacitor, so the channel starts high
    # enough to keep it PLATE_SPACE from the bottom plate.
    channel.y = max(height, cap_box.top + PLATE_SPACE + TRACK_WIDTH // 2 - TRACK_MARGIN)
    channel.height = channel_height(channel)
    shapes = route_channel(channel, taps) + [("via1", square(db.Point(pin.x, pin.y), VIA1), pin.net) for pin in taps]
    via3 = {}
    for track in channel.tracks:
        for x in trunk_x.get(track.net, []):
            via3.setdefault((track.net, x), []).append(track.y)
            shapes.append(("via3", square(db.Point(x, track.y), VIA3), track.net))

    # upper row on the channel
    lift = channel.y + channel.height - prn.box.bottom
    prn = prn.moved(db.Trans(offset, lift))
    prp = prp.moved(db.Trans(db.Trans.M90, db.Vector(-offset, lift)))
    for item in (prp, prn):
        for net, point in item.terminals.items():
            shapes += ring_stack(point, net, True)
            via3.setdefault((net, point.x), []).append(point.y)

    # ring
    elements = [prp, prn] + lower
    content = cap_box + db.Box(span[0], channel.y, span[1], channel.y + channel.height)
    for item in elements:
        content += item.box
    half = max(-content.left, content.right)
    inner = db.Box(-half, content.bottom, half, content.top)
    ring = Ring("p", CAP_BOTTOM, inner.enlarged(RING_MARGIN + RING_TAP // 2, RING_MARGIN + RING_TAP // 2))
    outline = ring.box.enlarged(RING_TAP // 2 + IMPLANT_OVER, RING_TAP // 2 + IMPLANT_OVER)
    shapes += draw_ring(ring)

    # capacitor plates
    plate = capacitor.bottom.transformed(cap)
    join = db.Point(ring.box.right, snap(plate.center().y))
    shapes.append(("met3", db.Box(plate.right - MET3_PAD, join.y - MET3_PAD // 2, join.x + MET3_PAD // 2,
                                  join.y + MET3_PAD // 2), CAP_BOTTOM))
    shapes += ring_stack(join, CAP_BOTTOM)
    reach = max(via3[(CAP_TOP, strap_x)]) + TRACK_END
    shapes.append(("met4", db.Box(strap_x - PIN_WIDTH // 2, capacitor.top.transformed(cap).center().y,
                                  strap_x + PIN_WIDTH // 2, reach), CAP_TOP))

    # pins down to their lowest via
    shapes += ring_stack(db.Point(pins[CAP_BOTTOM], ring.box.top), CAP_BOTTOM, True)
    via3[(CAP_BOTTOM, pins[CAP_BOTTOM])] = [ring.box.top]
    labels = []
    for net in PORTS:
        x = pins[net]
        bottom = min(min(via3[(net, x)]) - TRACK_END, outline.top - PIN_LENGTH)
        shapes.append(("met4", db.Box(x - PIN_WIDTH // 2, bottom, x + PIN_WIDTH // 2, outline.top), net))
        pin = db.Box(x - PIN_WIDTH // 2, outline.top - PIN_LENGTH, x + PIN_WIDTH // 2, outline.top)
        labels.append(("met4", net, pin.center(), pin))

    slots = [slot for item in elements for slot in item.slots]
    for item in elements:
        shapes += item.shapes
    checked = shapes + [strip for slot in slots for strip in unit_strips(slot)]
    slots.append(Slot(capacitor, "CLP", {"P": CAP_TOP, "N": CAP_BOTTOM}, cap))
    wells = [well for item in elements for well in item.wells]
    return Plan(slots, shapes, checked, wells, labels, pins, outline, plate)


# ------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------

def input_faults(shapes):
    """The two inputs mirrored about the centre line, with mirrored neighbours and no quiet net beside them."""
    return mirror_faults(shapes, mirror_about(0), INPUTS, MIRRORED, QUIET)


# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

def faults_in(faults):
    more = f" and {len(faults) - 3} more" if len(faults) > 3 else ""
    return f"{'; '.join(faults[:3])}{more}"


def draw(parts, devices_dir, out):
    layout = db.Layout()
    layout.dbu = 0.001
    unit, capacitor = read_cells(layout, devices_dir, parts)

    plan = floorplan(parts, unit, capacitor)
    faults = spacing_faults(plan.checked) + well_faults(plan.wells) + input_faults(plan.checked)
    faults += plate_faults(plan.shapes, plan.plate, CAP_BOTTOM)
    if faults:
        raise LayoutError(f"layout faults: {faults_in(faults)}")

    top = layout.create_cell(TOP)
    fill_cell(layout, top, plan.slots, plan.shapes, plan.labels)
    if top.bbox() != plan.outline:
        raise LayoutError(f"the cell's extent {top.dbbox()} is not its ring's outline")
    faults = pin_faults(layout, top, PORTS)
    if faults:
        raise LayoutError(f"pin faults: {faults_in(faults)}")
    write_layout(layout, out)
    return top.dbbox(), plan


def report(drawn):
    box, plan = drawn
    pins = ", ".join(f"{net} {plan.pins[net] / 1000:g}" for net in PORTS)
    return f"{box.width():.2f} x {box.height():.2f} um; pins at x = {pins} um"


def main(argv=None):
    return run_script("prs", "Place and route the bioamp's pseudo-resistors and low-pass capacitor.", TOP, draw, argv,
                      read=read_parts, errors=(SizesError, KitError), report=report)


if __name__ == "__main__":
    sys.exit(main())
