# ========================================================================
# test_layout_caps.py  input capacitor array: sizes, matching and pins
# ========================================================================
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
DEVICES = ROOT / "build/sky130/devices"
SIZES = ROOT / "design/sky130/sizes.toml"
sys.path.insert(0, str(LAYOUT))

import caps  # noqa: E402
from placement import DUMMY, centroid_faults, neighbour_kind_faults, neighbour_kinds  # noqa: E402

PITCH = (13000, 11600)


def run_caps(sizes, tmp_path, devices=DEVICES):
    return subprocess.run([sys.executable, str(LAYOUT / "caps.py"), "--sizes", str(sizes), "--devices", str(devices),
                           "--out", str(tmp_path / "out.gds")], cwd=ROOT, capture_output=True, text=True, timeout=300)


def sizes_with(tmp_path, c1_units, c2_units):
    text = SIZES.read_text().replace("c1_units  = 107", f"c1_units  = {c1_units}")
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace("c2_units  = 1\n", f"c2_units  = {c2_units}\n"))
    return path


def moved(units, changes):
    """The units with the devices at some (row, column) places replaced."""
    return tuple(replace(unit, device=changes.get((unit.row, unit.column), unit.device)) for unit in units)


@pytest.fixture(scope="module")
def plan():
    return caps.plan_units(107, 1, PITCH)


@pytest.fixture(scope="module")
def drawn():
    cell = DEVICES / "cap_mim_m3_1_w10_l10.gds"
    assert cell.exists(), f"{cell} is missing: run make layout KIT=sky130 first"
    layout = db.Layout()
    unit = caps.read_mim_unit(layout, DEVICES, "cap_mim_m3_1_w10_l10")
    array = caps.Array(caps.plan_units(107, 1, caps.unit_pitch(unit)), unit)
    shapes, labels, _, channel, split = caps.assemble(array)
    outlines = db.Region([site.met3 for site in array.sites.values() if site.device == "C2N"])
    return shapes + caps.unit_shapes(array), labels, channel, split, outlines


# ------------------------------------------------------------------------
# Sizes files
# ------------------------------------------------------------------------

def test_counts_that_no_array_holds_fail_clearly(tmp_path):
    result = run_caps(sizes_with(tmp_path, 12, 1), tmp_path)
    assert result.returncode == 1
    assert "c1_units = 12" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "out.gds").exists()


# ------------------------------------------------------------------------
# Matching of the placement
# ------------------------------------------------------------------------

@pytest.mark.parametrize("c1_units, c2_units", [(107, 1), (64, 1), (30, 2)])
def test_centroids_coincide_and_c2_blocks_are_turned_images(c1_units, c2_units):
    units = caps.plan_units(c1_units, c2_units, PITCH).units
    assert sum(unit.device == "C1P" for unit in units) == c1_units
    assert sum(unit.device == "C2N" for unit in units) == c2_units
    assert caps.placement_faults(units) == []


def test_shifted_column_order_is_off_centre(plan):
    shifted = plan.pattern[1:] + plan.pattern[:1]
    units = caps.framed_units(plan.columns, plan.rows, shifted, plan.spares, 1)
    assert any("do not coincide" in fault for fault in centroid_faults(units, "C1P", "C1N"))


def test_moved_c2_block_is_caught(plan):
    at = {(unit.row, unit.column): unit.device for unit in plan.units}
    middle = plan.columns + 1
    row = next(row for (row, column), name in at.items() if name == "C2N")
    units = moved(plan.units, {(row, middle): DUMMY, (row - 1, middle): "C2N"})
    assert centroid_faults(plan.units, "C2P", "C2N", turned=True) == []
    assert any("not turned images" in fault for fault in centroid_faults(units, "C2P", "C2N", turned=True))


def test_c2_neighbours_are_of_the_same_kinds(plan):
    assert neighbour_kind_faults(plan.units, "C2P", "C2N") == []
    kinds = neighbour_kinds(plan.units, "C2P")
    assert (kinds["left"], kinds["right"]) == ({"C1P": 1}, {"C1N": 1})
    assert (kinds["above"], kinds["below"]) == ({DUMMY: 1}, {DUMMY: 1})


def test_c1_unit_above_c2p_is_caught(plan):
    row = next(unit.row for unit in plan.units if unit.device == "C2P")
    units = moved(plan.units, {(row + 1, plan.columns + 1): "C1P"})
    assert any(" above but C2N" in fault for fault in neighbour_kind_faults(units, "C2P", "C2N"))


# ------------------------------------------------------------------------
# Drawn inputs and pins
# ------------------------------------------------------------------------

def test_inputs_carry_equal_metal_and_neighbours(drawn):
    shapes, _, _, split, outlines = drawn
    assert caps.input_faults(shapes, split, outlines) == []


def test_moved_otan_metal_is_caught(drawn):
    shapes, _, _, split, outlines = drawn
    index = next(index for index, (layer, _, net) in enumerate(shapes) if layer == "met5" and net == "OTAN")
    layer, shape, net = shapes[index]
    nudged = shapes[:index] + [(layer, shape.moved(0, 100), net)] + shapes[index + 1:]
    assert any("OTAN is not OTAP turned" in fault for fault in caps.input_faults(nudged, split, outlines))


def test_pins_sit_on_the_bottom_edge_in_mirrored_pairs(tmp_path):
    assert (DEVICES / "cap_mim_m3_1_w10_l10.gds").exists(), "the MiM unit cell is missing: run make layout KIT=sky130 first"
    result = run_caps(SIZES, tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.cell(caps.TOP)
    pins = {shape.text_string: shape.text.x for shape in top.shapes(layout.layer(71, 5)).each()}
    assert sorted(pins) == sorted(caps.PORTS)
    assert pins["OTAP"] == -pins["OTAN"] and pins["INP"] == -pins["INN"]
    boxes = [shape.box for shape in top.shapes(layout.layer(71, 16)).each()]
    assert all(pin.bottom == top.bbox().bottom and pin.width() == 600 and pin.height() >= 1000 for pin in boxes)
