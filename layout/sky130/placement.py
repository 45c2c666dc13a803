# ========================================================================
# placement.py  unit orders and matching checks, without geometry
# ========================================================================
from collections import Counter
from dataclasses import dataclass

DUMMY = "dummy"


@dataclass(frozen=True)
class Unit:
    row:    int
    column: int
    device: str


class PlacementError(ValueError):
    """A unit count that no matched placement can hold."""


# ------------------------------------------------------------------------
# Two-dimensional common centroid
# ------------------------------------------------------------------------

def common_centroid(n_a, n_b, rows=2, names=("A", "B")):
    """Units of two devices in rows of ABBA and BAAB, with both centroids at the array centre.

    Row r and row rows-1-r are swapped copies of each other, and every row holds as many
    units of one device as of the other, so the centroids coincide in x and in y.
    """
    if n_a != n_b:
        raise PlacementError(f"a common-centroid pair needs equal unit counts, not {n_a} and {n_b}")
    if rows < 2 or rows % 2:
        raise PlacementError(f"a common-centroid pair needs an even number of rows, not {rows}")
    if (n_a + n_b) % rows or (n_a + n_b) // rows % 2:
        raise PlacementError(f"{n_a} units a side do not fill {rows} rows of even length")

    first, second = names
    columns = (n_a + n_b) // rows
    pattern = [first if k % 4 in (0, 3) else second for k in range(columns)]
    swapped = [second if name == first else first for name in pattern]
    units = []
    for row in range(rows):
        lower = row if row < rows // 2 else rows - 1 - row
        line = pattern if (lower % 2 == 0) == (row < rows // 2) else swapped
        units += [Unit(row, column, name) for column, name in enumerate(line)]
    return units


def with_dummies(units):
    """The array framed by one dummy unit on every edge, corners included."""
    rows = 1 + max(unit.row for unit in units)
    columns = 1 + max(unit.column for unit in units)
    framed = [Unit(unit.row + 1, unit.column + 1, unit.device) for unit in units]
    for row in range(rows + 2):
        for column in range(columns + 2):
            if row in (0, rows + 1) or column in (0, columns + 1):
                framed.append(Unit(row, column, DUMMY))
    return sorted(framed, key=lambda unit: (unit.row, unit.column))


# ------------------------------------------------------------------------
# One-dimensional interleaving
# ------------------------------------------------------------------------

def interleave(counts):
    """A row of device names, filled from both ends inwards, so each centroid sits mid-row.

    counts maps device name to unit count. Each round lays a pair of units of every device
    that has two left, in alternating order; odd units meet in the middle.
    """
    if any(count < 1 for count in counts.values()):
        raise PlacementError(f"every device needs at least one unit: {counts}")
    total = sum(counts.values())
    left, right, remaining = [], [], dict(counts)
    order = list(counts)
    while any(count >= 2 for count in remaining.values()):
        for name in order:
            if remaining[name] >= 2:
                left.append(name)
                right.append(name)
                remaining[name] -= 2
        order.reverse()
    middle = [name for name in counts if remaining[name] == 1]
    row = left + middle + right[::-1]
    assert len(row) == total
    return row


def row_units(names, dummies=1):
    """A single row of units with dummies at both ends."""
    line = [DUMMY] * dummies + list(names) + [DUMMY] * dummies
    return [Unit(0, column, name) for column, name in enumerate(line)]


# ------------------------------------------------------------------------
# Centroid and neighbour checks
# ------------------------------------------------------------------------

def centroids(units):
    """{device: (column, row)} mean position of each device's units, dummies left out."""
    sums = {}
    for unit in units:
        if unit.device == DUMMY:
            continue
        count, x, y = sums.get(unit.device, (0, 0.0, 0.0))
        sums[unit.device] = (count + 1, x + unit.column, y + unit.row)
    return {device: (x / count, y / count) for device, (count, x, y) in sums.items()}


def centroid_offset(units, a, b):
    """Distance, in unit pitches, between the centroids of devices a and b."""
    found = centroids(units)
    for name in (a, b):
        if name not in found:
            raise PlacementError(f"no unit of {name} in the placement")
    (xa, ya), (xb, yb) = found[a], found[b]
    return ((xa - xb) ** 2 + (ya - yb) ** 2) ** 0.5


def turned_image(units, a, b):
    """True when turning the array by 180 degrees about its centre exchanges a and b."""
    rows = 1 + max(unit.row for unit in units)
    columns = 1 + max(unit.column for unit in units)
    swap = {a: b, b: a}
    at = {(unit.row, unit.column): unit.device for unit in units}
    return all(at.get((rows - 1 - row, columns - 1 - column)) == swap.get(device, device)
               for (row, column), device in at.items())


def off_centre(units, a, b, tolerance=1e-9):
    """True when the centroids of a and b do not coincide."""
    return centroid_offset(units, a, b) > tolerance


def centroid_faults(units, a, b, turned=False):
    """a and b must share their centroid; where turned, their centroids must be images turned about the array centre."""
    found = centroids(units)
    missing = [name for name in (a, b) if name not in found]
    if missing:
        return [f"no unit of {', '.join(missing)} in the placement"]
    if not turned:
        off = off_centre(units, a, b)
        return [f"the centroids of {a} {found[a]} and {b} {found[b]} do not coincide"] if off else []
    rows = 1 + max(unit.row for unit in units)
    columns = 1 + max(unit.column for unit in units)
    (xa, ya), (xb, yb) = found[a], found[b]
    if abs(xa + xb - (columns - 1)) > 1e-9 or abs(ya + yb - (rows - 1)) > 1e-9:
        return [f"the centroids of {a} {found[a]} and {b} {found[b]} are not turned images"]
    return []


def neighbour_faults(units, devices):
    """Every unit of devices must have a unit of them or a dummy on both sides in its row."""
    at = {(unit.row, unit.column): unit.device for unit in units}
    matched = set(devices) | {DUMMY}
    return [f"the unit of {device} at row {row}, column {column} lacks a matched neighbour"
            for (row, column), device in sorted(at.items()) if device in devices
            and not {at.get((row, column - 1)), at.get((row, column + 1))} <= matched]


def neighbour_kinds(units, device):
    """{side: Counter of the devices beside the device's units}, the device itself counted as 'self'."""
    at = {(unit.row, unit.column): unit.device for unit in units}
    sides = {"left": (0, -1), "right": (0, 1), "below": (-1, 0), "above": (1, 0)}
    kinds = {side: Counter() for side in sides}
    for (row, column), name in at.items():
        if name != device:
            continue
        for side, (down, across) in sides.items():
            other = at.get((row + down, column + across), "edge")
            kinds[side]["self" if other == device else other] += 1
    return kinds


def neighbour_kind_faults(units, a, b):
    """a and b must have neighbours of the same kinds on every side, and neither may touch the other."""
    kinds = {name: neighbour_kinds(units, name) for name in (a, b)}
    where = {"left": "on its left", "right": "on its right", "below": "below", "above": "above"}
    faults = [f"{a} has {dict(kinds[a][side])} {where[side]} but {b} has {dict(kinds[b][side])}"
              for side in kinds[a] if kinds[a][side] != kinds[b][side]]
    for name, other in ((a, b), (b, a)):
        if any(counter[other] for counter in kinds[name].values()):
            faults.append(f"{name} lies next to {other}")
    return faults
