# ========================================================================
# test_layout_checks.py  spacing and input-symmetry checks of the layout
# ========================================================================
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout" / "sky130"))

from blocks import BESIDE, SPACING as RULES  # noqa: E402
from checks import input_faults, spacing_faults  # noqa: E402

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


# ------------------------------------------------------------------------
# Input nets
# ------------------------------------------------------------------------

def inputs(inn_width=1000, inp_width=1000):
    """INN left and INP right of the origin, each other's image turned about it."""
    return [("met2", db.Box(-5000 - inn_width, -500, -5000, 500), "INN"),
            ("met2", db.Box(5000, -500, 5000 + inp_width, 500), "INP")]


def test_mirrored_inputs_pass():
    assert input_faults(inputs(), db.Point(0, 0), True) == []


@pytest.mark.parametrize("widths", [(1000, 1200), (1200, 1000)])
def test_unequal_inputs_fail_in_both_orders(widths):
    faults = input_faults(inputs(*widths), db.Point(0, 0), False)
    assert any("INN has" in fault for fault in faults)


@pytest.mark.parametrize("net", ["OUT", "VDD"])
def test_output_or_supply_beside_an_input_fails(net):
    shapes = inputs() + [("met2", db.Box(-5000 - 1000, 500 + BESIDE - 5, -5000, 1500 + BESIDE), net)]
    assert any(f"{net} runs beside an input" in fault for fault in input_faults(shapes, db.Point(0, 0), True))


def test_output_just_beyond_the_neighbour_distance_passes():
    shapes = inputs() + [("met2", db.Box(-5000 - 1000, 500 + BESIDE + 5, -5000, 1500 + BESIDE), "OUT"),
                         ("met2", db.Box(5000, -1500 - BESIDE, 6000, -500 - BESIDE - 5), "OUT")]
    assert input_faults(shapes, db.Point(0, 0), False) == []
