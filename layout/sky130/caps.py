#!/usr/bin/env python3
# ========================================================================
# caps.py  floor plan of the input capacitor array
# ========================================================================
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(HERE))

from cesta_noise.kits import KitError, kit  # noqa: E402
from cesta_noise.sizes import SizesError, load, part_table, positive, whole  # noqa: E402
from units import unit_name  # noqa: E402
from placement import DUMMY, PlacementError, Unit, centroid_faults, neighbour_kind_faults  # noqa: E402
from blocks import (BESIDE, IMPLANT_OVER, PIN_WIDTH, RING_TAP, VIA3, LayoutError, Ring, db, draw_ring,  # noqa: E402
                    fill_cell, mim_plates, nm, read_part, run_script, square, write_layout)
from checks import net_regions, pin_faults, spacing_faults  # noqa: E402

# ------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------

TOP = "bioamp_caps"
KIT = "sky130"
PORTS = ("OTAP", "INP", "VSS", "OUT", "INN", "OTAN")

#            top     bottom
PLATES = {
    "C1P":  ("OTAP", "INP"),
    "C1N":  ("OTAN", "INN"),
    "C2P":  ("OTAP", "VSS"),
    "C2N":  ("OTAN", "OUT"),
    DUMMY:  ("VSS",  "VSS"),
}
SWAP = {"C1P": "C1N", "C1N": "C1P", "C2P": "C2N", "C2N": "C2P",
        "OTAP": "OTAN", "OTAN": "OTAP", "INP": "INN", "INN": "INP"}


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitors:
    model:    str
    w_um:     float
    l_um:     float
    c1_units: int
    c2_units: int


def read_capacitors(path):
    """The [capacitors] table of a sky130 sizes file, or a SizesError."""
    load(path, KIT)
    _, entry, where = part_table(path, "capacitors", KIT, "the input capacitor array", SizesError)
    for key in ("model", "unit_w_um", "unit_l_um", "c1_units", "c2_units"):
        if key not in entry:
            raise SizesError(f"{where}: '{key}' is missing")
    mim = kit(KIT).mim
    if entry["model"] != mim:
        raise SizesError(f"{where}: 'model' must be the kit's MiM capacitor {mim}, not {entry['model']!r}")
    return Capacitors(mim, positive(entry["unit_w_um"], "unit_w_um", where, SizesError),
                      positive(entry["unit_l_um"], "unit_l_um", where, SizesError),
                      whole(entry["c1_units"], "c1_units", 1, where, SizesError),
                      whole(entry["c2_units"], "c2_units", 1, where, SizesError))


# ------------------------------------------------------------------------
# Unit placement
# ------------------------------------------------------------------------
# Core columns run from -k to k with C2 in column 0, core rows from 0 to
# R - 1, and a frame of dummies surrounds the core. Turning the array by
# 180 degrees about its centre exchanges every C1P unit with a C1N unit and
# the C2P block with the C2N block.

PATTERNS_TRIED = 64     # column orders tried for each array size
SPARES_TRIED   = 64     # sets of spare slots tried for each column order


@dataclass(frozen=True)
class Plan:
    columns: int      # C1 columns a side, k
    rows:    int      # core rows, R
    pattern: tuple    # devices of columns -1, -2, ... -k
    spares:  tuple    # (column, row) of C1P's empty slots
    units:   tuple    # Unit(row, column, device) of the framed grid


def patterns(columns):
    """Column orders from the middle outwards, C1P next to C2 and no three columns of one device in a row.

    The orders that leave the spare slots the least offset in x to cancel come first, and
    among them those made of pairs.
    """
    found = []
    for tail in itertools.product(("C1P", "C1N"), repeat=columns - 1):
        line = ("C1P",) + tail
        if any(len(set(line[index:index + 3])) == 1 for index in range(columns - 2)):
            continue
        offset = sum((index + 1) * (1 if name == "C1P" else -1) for index, name in enumerate(line))
        runs = [len(list(group)) for _, group in itertools.groupby(line)]
        found.append((abs(offset), runs.count(1), line))
    return [line for _, _, line in sorted(found)]


def c2_rows(rows, c2_units):
    """Core rows of the C2P block, from the second row above the array centre."""
    first = rows // 2 + 1
    return list(range(first, first + c2_units))


def spare_slots(pattern, rows, spares):
    """Sets of C1P's empty slots at the column ends that keep its centroid at the array centre.

    Half of them are the top slots of their columns and half the bottom slots, so they
    cancel in y. Their columns must add up to the offset in x that the full columns leave.
    """
    columns = [-(index + 1) for index, name in enumerate(pattern) if name == "C1P"]
    columns += [index + 1 for index, name in enumerate(pattern) if name == "C1N"]
    target = rows * sum(columns)
    choices = sorted(itertools.combinations(sorted(columns, key=lambda column: (-abs(column), column)), spares // 2),
                     key=lambda chosen: -sum(abs(column) for column in chosen))
    by_sum = {}
    for chosen in choices:
        by_sum.setdefault(sum(chosen), []).append(chosen)
    for top in choices:
        for bottom in by_sum.get(target - sum(top), []):
            yield tuple((column, rows - 1) for column in top) + tuple((column, 0) for column in bottom)


def framed_units(columns, rows, pattern, spares, c2_units):
    """The framed grid as placement units; row 0 and column 0 hold the frame's lower left corner."""
    core = {}
    for index, name in enumerate(pattern):
        for row in range(rows):
            core[(-(index + 1), row)] = name
            core[(index + 1, rows - 1 - row)] = SWAP[name]
    for column, row in spares:
        core[(column, row)] = DUMMY
        core[(-column, rows - 1 - row)] = DUMMY
    upper = c2_rows(rows, c2_units)
    for row in range(rows):
        core[(0, row)] = "C2P" if row in upper else "C2N" if rows - 1 - row in upper else DUMMY
    return tuple(Unit(row + 1, column + columns + 1, core.get((column, row), DUMMY))
                 for column in range(-columns - 1, columns + 2) for row in range(-1, rows + 1))


def plan_units(c1_units, c2_units, pitch, overhead=(0, 0), widest=30):
    """The smallest framed array whose C1P and C1N centroids coincide and whose C2 blocks match.

    pitch is the unit pitch (x, y) and overhead the width and height that rings and
    channels add; both only rank the candidates.
    """
    found = []
    for columns in range(1, widest + 1):
        least = -(-c1_units // columns)
        for rows in range(least, least + 8):
            spares = columns * rows - c1_units
            if spares % 2 or spares // 2 > columns or rows // 2 + c2_units > rows - 1:
                continue
            width = (2 * columns + 3) * pitch[0] + overhead[0]
            height = (rows + 2) * pitch[1] + overhead[1]
            found.append((width * height, abs(width - height), columns, rows, spares))
    for _, _, columns, rows, spares in sorted(found):
        for pattern in patterns(columns)[:PATTERNS_TRIED]:
            for slots in itertools.islice(spare_slots(pattern, rows, spares), SPARES_TRIED):
                units = framed_units(columns, rows, pattern, slots, c2_units)
                if not placement_faults(units) and joinable(units, columns, rows, c2_units):
                    return Plan(columns, rows, pattern, slots, units)
    raise PlacementError(f"no framed common-centroid array holds c1_units = {c1_units} and c2_units = {c2_units} "
                         f"a side with dummies around both C2 blocks")


# ------------------------------------------------------------------------
# Placement checks
# ------------------------------------------------------------------------

def turn_faults(units):
    """The turn about the array centre must map the grid onto itself with the sides exchanged."""
    rows = 1 + max(unit.row for unit in units)
    columns = 1 + max(unit.column for unit in units)
    at = {(unit.row, unit.column): unit.device for unit in units}
    wrong = [(row, column) for (row, column), name in at.items()
             if at.get((rows - 1 - row, columns - 1 - column)) != SWAP.get(name, name)]
    return [f"{len(wrong)} units are not the turned images of their partners, first at {wrong[0]}"] if wrong else []


def placement_faults(units):
    """The turned grid, C1P and C1N on one centroid, the C2 centroids turned images, and C2 neighbours alike."""
    return (turn_faults(units) + centroid_faults(units, "C1P", "C1N")
            + centroid_faults(units, "C2P", "C2N", turned=True) + neighbour_kind_faults(units, "C2P", "C2N"))


def joinable(units, columns, rows, c2_units):
    """True when the column left of C2P holds C1P beside C2P's top unit and above it.

    C2P's top plate joins that column in the gap above the unit, where the column's
    exits to the top frame row cannot pass.
    """
    at = {(unit.column - columns - 1, unit.row - 1): unit.device for unit in units}
    top = max(c2_rows(rows, c2_units))
    return at.get((-1, top)) == at.get((-1, top + 1)) == "C1P"


# ------------------------------------------------------------------------
# Unit cell and pitch
# ------------------------------------------------------------------------

CAPM_TO_MET3  = nm(1.34)   # capm to unrelated met3 (capm.11 of Magic's rules)
VIA3_PAD      = nm(0.8)    # met3 under a group of four via3
VIA4          = nm(0.8)
VIA4_PAD      = nm(1.18)   # met4 around a via4
VIA4_TOP      = nm(1.6)    # met5 around a via4, at met5's least width
MET5_WIDTH    = nm(1.6)
MET5_BESIDE   = nm(2.0)    # met5 this close to an input counts as its neighbour
BRIDGE        = nm(1.0)    # met4 between the top plates of a column
TIE           = nm(1.0)    # met4 from a dummy's top plate to its own bottom plate
GAP_VIA       = nm(0.6)    # via4 centre above a capm edge, in the gap between units
LANE          = nm(1.0)    # met3 lane or lead
LINE_OFFSET   = nm(1.6)    # side lines from the frame column's plate centre
PIN_STUB      = nm(2.5)    # met4 pin from the pin edge

# channel, outwards from the frame's met3 edge
LANE_CENTRE   = nm(1.7)    # met3 lane, 1.4 um from the frame's capm
SHIELD_NEAR   = nm(3.8)    # VSS met4 under the met5 lane
SHIELD_FAR    = nm(6.2)
RING_CLEAR    = nm(1.8)    # frame met3 or shield to the ring's centre line
LEAD_ROOM     = nm(10.5)   # frame met3 to the pin edge
OUT_VIA4      = nm(1.3)    # 2 um clear of the OTAN lane on met5
OUT_MET4_END  = nm(2.95)
OUT_VIA3      = nm(2.75)
OUT_MET3_TOP  = nm(2.5)

# above the pin edge
PIN_VIA3      = nm(2.3)
PIN_VIA4      = nm(2.85)


@dataclass
class MimUnit:
    name:   str
    index:  int
    met3:   object    # bottom plate
    capm:   object
    plate:  object    # top plate, met4 over the capm
    strip:  object    # met4 over the bottom plate's via3 column
    origin: object    # centre of the met3 outline


def read_mim_unit(layout, folder, name):
    """The generator's MiM unit with its plates found on met3, capm and met4."""
    part = read_part(layout, folder, name, {"met3": 1, "capm": 1, "met4": 2})
    plate, strip = mim_plates(part)
    if strip.left < plate.right:
        raise LayoutError(f"{name}: the bottom plate's contact is not to the right of the top plate")
    met3 = part.shapes["met3"][0]
    return MimUnit(name, part.index, met3, part.shapes["capm"][0], plate, strip, met3.center())


def placed(unit, rotation, centre):
    """The transform that puts the unit's met3 centre at centre, turned by rotation times 90 degrees."""
    return db.Trans(rotation, False, centre.x, centre.y) * db.Trans(-unit.origin.x, -unit.origin.y)


def unit_pitch(unit):
    """(x, y) pitch on 0.1 um that keeps every unit's met3 1.34 um from its neighbours' capm."""
    needed_x, needed_y = 0, 0
    for first, second in itertools.product((0, 2), repeat=2):
        a = unit.capm.transformed(placed(unit, first, db.Point(0, 0)))
        a3 = unit.met3.transformed(placed(unit, first, db.Point(0, 0)))
        b = unit.capm.transformed(placed(unit, second, db.Point(0, 0)))
        b3 = unit.met3.transformed(placed(unit, second, db.Point(0, 0)))
        needed_x = max(needed_x, a3.right + CAPM_TO_MET3 - b.left, a.right + CAPM_TO_MET3 - b3.left)
        needed_y = max(needed_y, a3.top + CAPM_TO_MET3 - b.bottom, a.top + CAPM_TO_MET3 - b3.bottom)
    step = nm(0.1)
    return -(-needed_x // step) * step, -(-needed_y // step) * step


# ------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------

def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def via4_stack(point, net):
    """A via4 with its met4 and met5 pads."""
    return [("via4", square(point, VIA4), net), ("met4", square(point, VIA4_PAD), net),
            ("met5", square(point, VIA4_TOP), net)]


def via3_group(point, net):
    """Four via3 around a point with their met3 and met4 pads."""
    shapes = [("met3", square(point, VIA3_PAD), net), ("met4", square(point, VIA4_PAD), net)]
    for dx, dy in itertools.product((-nm(0.2), nm(0.2)), repeat=2):
        shapes.append(("via3", square(db.Point(point.x + dx, point.y + dy), VIA3), net))
    return shapes


def ring_tie(point, net, top):
    """Vias from a ring's met1 up to met3, or on to met4 where top is 'met4'."""
    shapes = [("via1", square(point, nm(0.15)), net), ("met2", square(point, nm(0.4)), net),
              ("via2", square(point, nm(0.2)), net), ("met3", square(point, nm(0.6)), net)]
    if top == "met4":
        shapes += [("via3", square(point, VIA3), net), ("met4", square(point, nm(0.6)), net)]
    return shapes


def turned(shapes):
    """Shapes turned by 180 degrees about the array centre, their nets exchanged."""
    turn = db.Trans(2, False, 0, 0)
    return [(layer, shape.transformed(turn), SWAP.get(net, net)) for layer, shape, net in shapes]


def mirrored(shapes):
    """Shapes mirrored about the array's vertical centre line, their nets exchanged."""
    mirror = db.Trans(db.Trans.M90)
    return [(layer, shape.transformed(mirror), SWAP.get(net, net)) for layer, shape, net in shapes]


# ------------------------------------------------------------------------
# Placed units
# ------------------------------------------------------------------------

@dataclass
class Site:
    column:   int
    row:      int
    device:   str
    trans:    object
    met3:     object
    capm:     object
    plate:    object
    strip:    object

    @property
    def top(self):
        return PLATES[self.device][0]

    @property
    def bottom(self):
        return PLATES[self.device][1]


class Array:
    """The units of a plan placed at their pitch, the array centre at the origin.

    Left of column 0 the bottom plates' contacts face the middle, and right of it they are
    turned with the array. Column 0 is turned below the centre row.
    """

    def __init__(self, plan, unit):
        self.plan, self.unit = plan, unit
        self.px, self.py = unit_pitch(unit)
        self.sites = {}
        k, rows = plan.columns, plan.rows
        for item in plan.units:
            column, row = item.column - k - 1, item.row - 1
            rotation = 0 if column < 0 or (column == 0 and 2 * row >= rows - 1) else 2
            trans = placed(unit, rotation, db.Point(column * self.px, (2 * row - (rows - 1)) * self.py // 2))
            self.sites[(column, row)] = Site(column, row, item.device, trans, unit.met3.transformed(trans),
                                             unit.capm.transformed(trans), unit.plate.transformed(trans),
                                             unit.strip.transformed(trans))

    def at(self, column, row):
        return self.sites.get((column, row))

    def column_sites(self, column):
        return [self.sites[(column, row)] for row in range(-1, self.plan.rows + 1)]

    def rows_of(self, device):
        return [row for row in range(self.plan.rows) if self.sites[(0, row)].device == device]

    @property
    def frame_top(self):
        """y of the top frame row's met3 edge."""
        return self.sites[(0, self.plan.rows)].met3.top

    @property
    def outer(self):
        """x of the right frame column's met3 edge."""
        return self.sites[(self.plan.columns + 1, 0)].met3.right


def unit_shapes(array):
    """The units' own plates with their nets, for the checks."""
    shapes = []
    for site in array.sites.values():
        shapes += [("met3", site.met3, site.bottom), ("met4", site.plate, site.top), ("met4", site.strip, site.bottom)]
    return shapes


def local_wiring(array):
    """Met3 and met4 between neighbouring units of one net, and each dummy's plates tied together."""
    shapes = []
    for site in array.sites.values():
        if site.device == DUMMY:
            plate, strip = site.plate, site.strip
            y = plate.center().y
            near, far = (plate.right, strip.left) if strip.left > plate.right else (strip.right, plate.left)
            shapes.append(("met4", box(near, y - TIE // 2, far, y + TIE // 2), "VSS"))

        for other in (array.at(site.column, site.row + 1), array.at(site.column + 1, site.row)):
            if other is None or other.bottom != site.bottom:
                continue
            if other.column != site.column:
                if site.device == DUMMY and other.device == DUMMY:
                    fill = box(site.met3.right, site.met3.bottom, other.met3.left, site.met3.top)
                    shapes.append(("met3", fill, "VSS"))
                continue
            shapes.append(("met3", box(site.met3.left, site.met3.top, site.met3.right, other.met3.bottom), site.bottom))
            if site.device != other.device or site.device == DUMMY:
                continue
            x = site.plate.center().x
            shapes.append(("met4", box(x - BRIDGE // 2, site.plate.top, x + BRIDGE // 2, other.plate.bottom), site.top))
            if site.strip.left == other.strip.left:
                shapes.append(("met4", box(site.strip.left, site.strip.top, site.strip.right, other.strip.bottom),
                               site.bottom))
    return shapes


# ------------------------------------------------------------------------
# Routing of the C1P side
# ------------------------------------------------------------------------
# Only the C1P side is drawn here. Its columns leave the array through the
# top frame row into two lanes, INP on met3 and OTAP on met5 over a VSS
# shield on met4, which turn down the left frame column. The C1N side is
# this drawing turned about the array centre: its columns leave at the
# bottom and its lines climb the right frame column, where OTAN and INN
# end as stubs above the leads to their pins.

@dataclass
class Channel:
    lane:     int   # y of the met3 lane's centre line
    top_lane: int   # y of the met5 lane's centre line
    shield:   object
    inner:    int   # x of the left inner line, INP
    outer:    int   # x of the left outer line, OTAP
    ring:     int   # x of the left ring side's centre line
    edge:     int   # y of the pin edge
    ring_top: int   # y of the ring's upper centre line


def channel_of(array):
    top = array.frame_top
    plate = array.at(-array.plan.columns - 1, 0).plate.center().x
    ring = -(array.outer + RING_CLEAR)
    shield = box(ring - nm(0.3), top + SHIELD_NEAR, -ring + nm(0.3), top + SHIELD_FAR)
    return Channel(top + LANE_CENTRE, top + (SHIELD_NEAR + SHIELD_FAR) // 2, shield, plate + LINE_OFFSET,
                   plate - LINE_OFFSET, ring, -top - LEAD_ROOM, top + SHIELD_FAR + RING_CLEAR)


def gap_pad(site, net, x=None):
    """Met4 from a top plate up into the gap above its capm, with a via4 there; returns (shapes, via centre).

    Magic's MiM contacts take no via on top, so the via4 stays off the capm.
    """
    point = db.Point(site.plate.center().x if x is None else x, site.capm.top + GAP_VIA)
    reach = box(point.x - VIA4_PAD // 2, site.plate.top, point.x + VIA4_PAD // 2, point.y + VIA4_PAD // 2)
    return [("met4", reach, net)] + via4_stack(point, net), point


def side_routing(array, channel):
    """Column exits, lanes, shield and side lines of the C1P side, and C2P joined to its neighbour column."""
    k = array.plan.columns
    shapes, lane_x, top_x = [], [], []

    # column exits through the top frame row
    for column in range(-k, k + 1):
        sites = [site for site in array.column_sites(column) if site.device == "C1P"]
        if not sites:
            continue
        last = max(sites, key=lambda site: site.row)
        pad, point = gap_pad(last, "OTAP")
        shapes += pad
        shapes.append(("met5", box(point.x - MET5_WIDTH // 2, point.y, point.x + MET5_WIDTH // 2, channel.top_lane),
                       "OTAP"))
        top_x.append(point.x)

        via = db.Point(last.strip.center().x, last.strip.top - VIA4_PAD // 2)
        lane = db.Point(via.x, channel.lane)
        shapes += via4_stack(via, "INP") + via3_group(lane, "INP") + via4_stack(lane, "INP")
        shapes.append(("met5", box(via.x - MET5_WIDTH // 2, via.y, via.x + MET5_WIDTH // 2, lane.y), "INP"))
        lane_x.append(via.x)

    # lanes and shield
    shapes.append(("met3", box(channel.inner - VIA3_PAD // 2, channel.lane - LANE // 2, max(lane_x) + VIA3_PAD // 2,
                               channel.lane + LANE // 2), "INP"))
    shapes.append(("met5", box(channel.outer - MET5_WIDTH // 2, channel.top_lane - MET5_WIDTH // 2,
                               max(top_x) + MET5_WIDTH // 2, channel.top_lane + MET5_WIDTH // 2), "OTAP"))
    shapes.append(("met4", channel.shield, "VSS"))
    for x in (channel.ring, -channel.ring):
        shapes += ring_tie(db.Point(x, channel.top_lane), "VSS", "met4")

    # side lines down to the turned lanes
    shapes.append(("met5", box(channel.outer - MET5_WIDTH // 2, -(channel.top_lane + MET5_WIDTH // 2),
                               channel.outer + MET5_WIDTH // 2, channel.top_lane + MET5_WIDTH // 2), "OTAP"))
    for y in (channel.lane, -channel.lane):
        shapes += via3_group(db.Point(channel.inner, y), "INP") + via4_stack(db.Point(channel.inner, y), "INP")
    shapes.append(("met5", box(channel.inner - MET5_WIDTH // 2, -channel.lane, channel.inner + MET5_WIDTH // 2,
                               channel.lane), "INP"))

    # frame ties to the left ring side
    for site in array.column_sites(-k - 1):
        y = site.met3.center().y
        shapes.append(("met3", box(channel.ring - nm(0.3), y - LANE // 2, site.met3.left, y + LANE // 2), "VSS"))
        shapes += ring_tie(db.Point(channel.ring, y), "VSS", "met3")

    # C2P joined to the C1P column on its left
    c2p = array.at(0, max(array.rows_of("C2P")))
    neighbour = array.at(-1, c2p.row)
    own, near = gap_pad(c2p, "OTAP", c2p.plate.left + VIA4_PAD // 2 + nm(0.1))
    other, far = gap_pad(neighbour, "OTAP")
    shapes += own + other
    shapes.append(("met5", box(far.x - VIA4_TOP // 2, near.y - MET5_WIDTH // 2, near.x + VIA4_TOP // 2,
                               near.y + MET5_WIDTH // 2), "OTAP"))
    return shapes


def leads(channel):
    """OTAP and INP from the left side lines down to their pins; mirrored, they are OTAN's and INN's."""
    edge = channel.edge
    via = db.Point(channel.outer, edge + PIN_VIA4)
    shapes = via4_stack(via, "OTAP")
    shapes.append(("met5", box(channel.outer - MET5_WIDTH // 2, via.y, channel.outer + MET5_WIDTH // 2,
                               -channel.top_lane), "OTAP"))

    # INP leaves its line at the turned INN lane, since OTAN's lane blocks met5 on the right
    shapes.append(("met3", box(channel.inner - LANE // 2, edge + PIN_VIA3 - nm(0.2), channel.inner + LANE // 2,
                               -channel.lane), "INP"))
    shapes.append(("via3", square(db.Point(channel.inner, edge + PIN_VIA3), VIA3), "INP"))
    return shapes, [("OTAP", channel.outer), ("INP", channel.inner)]


def out_route(array, channel):
    """OUT from the lowest C2N unit's bottom plate down the middle column and under the OTAN lane."""
    c2n = array.at(0, min(array.rows_of("C2N")))
    below = array.at(0, c2n.row - 1)
    via = db.Point(c2n.strip.center().x, c2n.strip.bottom + VIA4_PAD // 2)
    turn = below.plate.center().y
    bottom = -array.frame_top
    cross = db.Point(0, bottom - OUT_VIA4)
    shapes = via4_stack(via, "OUT") + via4_stack(cross, "OUT")

    # over the dummies below C2N, clear of the C1 columns on both sides
    shapes.append(("met5", box(via.x - MET5_WIDTH // 2, via.y, via.x + MET5_WIDTH // 2, turn - MET5_WIDTH // 2), "OUT"))
    shapes.append(("met5", box(via.x - MET5_WIDTH // 2, turn - MET5_WIDTH // 2, MET5_WIDTH // 2,
                               turn + MET5_WIDTH // 2), "OUT"))
    shapes.append(("met5", box(-MET5_WIDTH // 2, cross.y, MET5_WIDTH // 2, turn + MET5_WIDTH // 2), "OUT"))

    # over the INN lane on met4, under the shielded OTAN lane on met3
    shapes.append(("met4", box(-VIA4_PAD // 2, bottom - OUT_MET4_END, VIA4_PAD // 2, cross.y), "OUT"))
    shapes.append(("via3", square(db.Point(0, bottom - OUT_VIA3), VIA3), "OUT"))
    shapes.append(("met3", box(-LANE // 2, channel.edge + PIN_VIA3 - nm(0.2), LANE // 2, bottom - OUT_MET3_TOP), "OUT"))
    shapes.append(("via3", square(db.Point(0, channel.edge + PIN_VIA3), VIA3), "OUT"))
    return shapes, [("OUT", 0)]


def vss_pin(array, channel):
    x = -(array.px // 2)
    return ring_tie(db.Point(x, channel.edge + RING_TAP // 2 + IMPLANT_OVER), "VSS", "met4"), [("VSS", x)]


def pin_shapes(pins, edge):
    """A met4 pin for each (net, x), PIN_STUB long from the pin edge up; returns (shapes, labels)."""
    shapes, labels = [], []
    for net, x in pins:
        pin = box(x - PIN_WIDTH // 2, edge, x + PIN_WIDTH // 2, edge + PIN_STUB)
        shapes.append(("met4", pin, net))
        labels.append(("met4", net, pin.center(), pin))
    return shapes, labels


# ------------------------------------------------------------------------
# Checks of the drawn shapes
# ------------------------------------------------------------------------

def input_faults(shapes, split, outlines):
    """OTAP and OTAN must carry equal metal with equal neighbours on every layer, and OUT none beside them.

    Above y = split the OTAN metal must be exactly the OTAP metal turned about the array
    centre, and below it the OTAP metal mirrored about the centre line. OUT metal inside
    the C2N units' outlines is the plate of C2N itself.
    """
    turn, mirror = db.Trans(2, False, 0, 0), db.Trans(db.Trans.M90)
    faults = []
    for layer in ("met3", "via3", "met4", "via4", "met5"):
        regions = net_regions(shapes, layer)
        otap, otan = regions.get("OTAP", db.Region()), regions.get("OTAN", db.Region())
        if otap.area() != otan.area():
            faults.append(f"{layer}: OTAP has {otap.area() / 1e6:g} um2 but OTAN {otan.area() / 1e6:g} um2")
        frame = otap.bbox() + otan.bbox()
        above = db.Region(box(frame.left - 1, split, frame.right + 1, frame.top + 1))
        below = db.Region(box(frame.left - 1, frame.bottom - 1, frame.right + 1, split))
        if not (((otap & above).transformed(turn) ^ (otan & above)).is_empty()
                and ((otap & below).transformed(mirror) ^ (otan & below)).is_empty()):
            faults.append(f"{layer}: OTAN is not OTAP turned about the array centre and mirrored at the pins")
        if layer.startswith("via"):
            continue

        distance = MET5_BESIDE if layer == "met5" else BESIDE
        grown = {"OTAP": otap.sized(distance), "OTAN": otan.sized(distance)}
        for net, region in regions.items():
            if net in grown:
                continue
            if net == "OUT":
                outside = region - outlines
                faults += [f"{layer}: OUT runs beside {name}" for name in grown
                           if not (grown[name] & outside).is_empty()]
            twin = SWAP.get(net, net)
            near = (grown["OTAP"] & region).area()
            other = (grown["OTAN"] & regions.get(twin, db.Region())).area()
            if near != other:
                faults.append(f"{layer}: {net} lies beside OTAP over {near / 1e6:g} um2 but "
                              f"{twin} beside OTAN over {other / 1e6:g} um2")
    return faults


# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

def assemble(array):
    """Every shape of the cell with its net, the pin labels, the ring, and the split of the input check."""
    channel = channel_of(array)
    side = side_routing(array, channel)
    lead, pins = leads(channel)
    out, out_pins = out_route(array, channel)
    vss, vss_pins = vss_pin(array, channel)
    pins += [(SWAP[net], -x) for net, x in pins] + out_pins + vss_pins
    pin, labels = pin_shapes(pins, channel.edge)
    shapes = local_wiring(array) + side + turned(side) + lead + mirrored(lead) + out + vss + pin

    ring = Ring("p", "VSS", box(channel.ring, channel.edge + RING_TAP // 2 + IMPLANT_OVER, -channel.ring,
                                channel.ring_top))
    shapes += draw_ring(ring)
    return shapes, labels, ring, channel, -channel.top_lane - MET5_WIDTH // 2


def draw(capacitors, devices_dir, out):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = read_mim_unit(layout, devices_dir, unit_name(capacitors.model, capacitors.w_um, capacitors.l_um))
    overhead = (2 * (RING_CLEAR + nm(6.5)), 2 * LEAD_ROOM)
    plan = plan_units(capacitors.c1_units, capacitors.c2_units, unit_pitch(unit), overhead)
    array = Array(plan, unit)

    shapes, labels, ring, channel, split = assemble(array)
    outlines = db.Region([site.met3 for site in array.sites.values() if site.device == "C2N"])
    checked = shapes + unit_shapes(array)
    faults = spacing_faults(checked) + input_faults(checked, split, outlines)
    if faults:
        raise LayoutError("routing faults:\n  " + "\n  ".join(faults[:20]))

    # pin edge at y = 0
    shift = db.Trans(0, -channel.edge)
    top = layout.create_cell(TOP)
    for site in array.sites.values():
        top.insert(db.CellInstArray(unit.index, shift * site.trans))
    labels = [(layer, net, shift * centre, pin.transformed(shift)) for layer, net, centre, pin in labels]
    fill_cell(layout, top, [], [(layer, shape.transformed(shift), net) for layer, shape, net in shapes], labels)
    if top.bbox().bottom != 0:
        raise LayoutError(f"the cell reaches {top.dbbox().bottom:g} um below its pin edge")
    faults = pin_faults(layout, top, PORTS, edge="bottom")
    if faults:
        raise LayoutError("pin faults:\n  " + "\n  ".join(faults[:20]))
    write_layout(layout, out)
    return top.dbbox(), plan, sorted((centre.x / 1000, net) for _, net, centre, _ in labels)


def report(drawn):
    frame, plan, pins = drawn
    return (f"{frame.width():.2f} x {frame.height():.2f} um, {2 * plan.columns + 1} columns of {plan.rows} units; "
            "pins at x = " + ", ".join(f"{net} {x:g}" for x, net in pins) + " um")


def main(argv=None):
    return run_script("caps", "Place and route the input capacitor array from its sizes.", TOP, draw, argv,
                      read=read_capacitors, errors=(SizesError, KitError), report=report)


if __name__ == "__main__":
    sys.exit(main())
