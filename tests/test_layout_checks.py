# ========================================================================
# test_layout_checks.py  spacing, symmetry, well and pin checks of the layout
# ========================================================================
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout" / "sky130"))

from blocks import (BESIDE, PIN_CLEAR, PIN_LENGTH, PIN_PITCH, PIN_WIDTH, PLATE_SPACE, WELL_SPACE,  # noqa: E402
                    SPACING as RULES, fill_cell)
from checks import (mirror_about, mirror_faults, pin_faults, plate_faults, spacing_faults, turn_about,  # noqa: E402
                    well_faults)

SPACING = RULES["met1"]


def box(left, bottom, width=1000, height=1000):
    return db.Box(left, bottom, left + width, bottom + height)


# ------------------------------------------------------------------------
# Spacing between nets
# ------------------------------------------------------------------------

@pytest.mark.parametrize("gap, faults", [(SPACING - 5, 1), (SPACING, 0)])
def test_spacing_just_under_the_rule_is_found(gap, faults):
    shapes = [("met1", box(0, 0), "A"), ("met1", box(1000 + gap, 0), "B")]
    assert len(spacing_faults(shapes)) == faults


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_fault_in_both_orders(order):
    shapes = [("met1", box(0, 0), "A"), ("met1", box(1000 + SPACING - 5, 0), "B")][::order]
    assert len(spacing_faults(shapes)) == 1


def test_one_net_close_to_itself_is_no_fault():
    shapes = [("met1", box(0, 0), "A"), ("met1", box(1000 + SPACING - 5, 0), "A")]
    assert spacing_faults(shapes) == []


@pytest.mark.parametrize("gap, faults", [(RULES["met5"] - 5, 1), (RULES["met5"], 0)])
def test_met5_spacing_just_under_its_rule_is_found(gap, faults):
    shapes = [("met5", box(0, 0, 1600, 1600), "A"), ("met5", box(1600 + gap, 0, 1600, 1600), "B")]
    assert len(spacing_faults(shapes)) == faults


# ------------------------------------------------------------------------
# Input nets turned or mirrored
# ------------------------------------------------------------------------

CENTRE = turn_about(db.Point(0, 0))
INPUTS = ("INN", "INP")


def inputs(inn_width=1000, inp_width=1000):
    """INN left and INP right of the origin, each other's image turned about it."""
    return [("met2", db.Box(-5000 - inn_width, -500, -5000, 500), "INN"),
            ("met2", db.Box(5000, -500, 5000 + inp_width, 500), "INP")]


def input_faults(shapes, image=CENTRE):
    return mirror_faults(shapes, image, INPUTS, {"X1": "X2"}, ("OUT", "VDD"))


def test_turned_inputs_pass():
    assert input_faults(inputs()) == []
    assert input_faults(inputs(), mirror_about(0)) == []


def test_input_moved_just_off_its_image_fails():
    shapes = inputs()
    kind, shape, net = shapes[1]
    faults = input_faults(shapes[:1] + [(kind, shape.moved(5, 0), net)])
    assert faults == ["met2: INP is not INN turned about (0, 0) um"]
    faults = input_faults(shapes[:1] + [(kind, shape.moved(5, 0), net)], mirror_about(0))
    assert faults == ["met2: INP is not INN mirrored about x = 0 um"]


@pytest.mark.parametrize("widths", [(1000, 1200), (1200, 1000)])
def test_unequal_inputs_fail_in_both_orders(widths):
    faults = input_faults(inputs(*widths), None)
    assert any("INN has" in fault for fault in faults)


@pytest.mark.parametrize("net", ["OUT", "VDD"])
def test_output_or_supply_beside_an_input_fails(net):
    shapes = inputs() + [("met2", db.Box(-5000 - 1000, 500 + BESIDE - 5, -5000, 1500 + BESIDE), net)]
    assert any(f"{net} runs beside an input" in fault for fault in input_faults(shapes))


def test_output_just_beyond_the_neighbour_distance_passes():
    shapes = inputs() + [("met2", db.Box(-5000 - 1000, 500 + BESIDE + 5, -5000, 1500 + BESIDE), "OUT"),
                         ("met2", db.Box(5000, -1500 - BESIDE, 6000, -500 - BESIDE - 5), "OUT")]
    assert input_faults(shapes, None) == []


def test_neighbours_must_be_swapped_images():
    beside = [("met2", db.Box(-6000, 500 + BESIDE - 5, -5000, 1500), "X1"),
              ("met2", db.Box(5000, -1500, 6000, -500 - BESIDE + 5), "X2")]
    assert input_faults(inputs() + beside) == []
    faults = input_faults(inputs() + beside[:1] + [("met2", beside[1][1], "X1")])
    assert any("INN runs beside ['X1'] but INP beside ['X1']" in fault for fault in faults)


# ------------------------------------------------------------------------
# Wells and plates
# ------------------------------------------------------------------------

@pytest.mark.parametrize("gap, faults", [(WELL_SPACE - 5, 1), (WELL_SPACE, 0)])
def test_wells_just_under_their_spacing_are_found(gap, faults):
    wells = [(box(0, 0), "A"), (box(1000 + gap, 0), "B")]
    assert len(well_faults(wells)) == faults


def test_one_well_of_one_net_is_no_fault():
    assert well_faults([(box(0, 0), "A"), (box(1000, 0), "A")]) == []


@pytest.mark.parametrize("gap, faults", [(PLATE_SPACE - 5, 1), (PLATE_SPACE, 0)])
def test_met3_just_under_the_plate_spacing_is_found(gap, faults):
    plate = box(0, 0, 4000, 4000)
    shapes = [("met3", plate, "VSS"), ("met3", box(4000 + gap, 0), "FB")]
    assert len(plate_faults(shapes, plate, "VSS")) == faults


# ------------------------------------------------------------------------
# Pins of a drawn cell
# ------------------------------------------------------------------------

EDGE = 20000


def pinned(changes=(), extra=(), ports=("A", "B")):
    """A cell with a met4 trunk and a pin for each port on its upper edge at y = EDGE.

    changes maps a port to (dx of its pin's centre, its pin's width, its pin's top).
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pins")
    shapes, labels = [("met4", box(-5000, 0, 10000, 1000), None)] + list(extra), []
    for index, port in enumerate(ports):
        dx, width, top = dict(changes).get(port, (0, PIN_WIDTH, EDGE))
        x = index * PIN_PITCH + dx
        shapes.append(("met4", db.Box(x - PIN_WIDTH // 2, 0, x + PIN_WIDTH // 2, top), port))
        pin = db.Box(x - width // 2, top - PIN_LENGTH, x + width // 2, top)
        labels.append(("met4", port, pin.center(), pin))
    fill_cell(layout, cell, [], shapes, labels)
    return layout, cell


def test_pins_that_keep_the_contract_pass():
    assert pin_faults(*pinned(), ("A", "B")) == []


def test_pin_just_too_narrow_is_caught():
    faults = pin_faults(*pinned({"B": (0, PIN_WIDTH - 10, EDGE)}), ("A", "B"))
    assert faults and faults[0].startswith("B: the pin")


def test_pin_just_short_of_the_edge_is_caught():
    faults = pin_faults(*pinned({"B": (0, PIN_WIDTH, EDGE - 5)}), ("A", "B"))
    assert len(faults) == 1 and "on the top edge" in faults[0]


@pytest.mark.parametrize("dx, faults", [(-5, 1), (0, 0)])
def test_pins_just_closer_than_their_pitch_are_caught(dx, faults):
    found = pin_faults(*pinned({"B": (dx, PIN_WIDTH, EDGE)}), ("A", "B"))
    assert len(found) == faults and all("closer than" in fault for fault in found)


@pytest.mark.parametrize("layer, top, faults", [("met4", EDGE - PIN_CLEAR + 5, 1), ("met4", EDGE - PIN_CLEAR, 0),
                                                ("met5", EDGE - PIN_CLEAR + 5, 1)])
def test_metal_just_inside_the_clear_band_is_caught(layer, top, faults):
    stray = (layer, box(5000, top - 1000, 1000, 1000), "C")
    assert len(pin_faults(*pinned(extra=[stray]), ("A", "B"))) == faults


def test_port_without_a_pin_and_a_stray_label_are_caught():
    layout, cell = pinned(ports=("A", "C"))
    faults = pin_faults(layout, cell, ("A", "B"))
    assert "C: a label of no port" in faults and "B: 0 labels on met4" in faults


def test_pins_on_the_lower_edge():
    layout = db.Layout()
    cell = layout.create_cell("pins")
    shapes, labels = [("met4", box(-5000, 0, 10000, EDGE), None)], []
    for x, port in ((0, "A"), (PIN_PITCH, "B")):
        pin = db.Box(x - PIN_WIDTH // 2, -PIN_CLEAR - 500, x + PIN_WIDTH // 2, 0)
        shapes.append(("met4", pin, port))
        labels.append(("met4", port, pin.center(), pin))
    fill_cell(layout, cell, [], shapes, labels)
    assert pin_faults(layout, cell, ("A", "B"), edge="bottom") == []
    assert any("within 2 um of the top edge" in fault for fault in pin_faults(layout, cell, ("A", "B")))
