# ========================================================================
# test_layout_prs.py  floor plan of the pseudo-resistor block
# ========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
DEVICES = ROOT / "build" / "sky130" / "devices"
SIZES = ROOT / "design" / "sky130" / "sizes.toml"
sys.path.insert(0, str(LAYOUT))

import prs  # noqa: E402
from checks import mirror_about, mirror_faults, well_faults  # noqa: E402


def run_script(tmp_path, sizes=SIZES, devices=DEVICES):
    out = tmp_path / "bioamp_prs.gds"
    result = subprocess.run([sys.executable, str(LAYOUT / "prs.py"), "--sizes", str(sizes), "--devices", str(devices),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, out


@pytest.fixture(scope="module")
def plan():
    parts = prs.read_parts(SIZES)
    layout = db.Layout()
    layout.dbu = 0.001
    for part in (parts.cap, (parts.element.model, parts.element.w_um, parts.element.l_um)):
        path = DEVICES / f"{prs.unit_name(*part)}.gds"
        assert path.exists(), f"{path} is missing: run make layout KIT=sky130 first"
    return prs.floorplan(parts, *prs.read_cells(layout, DEVICES, parts))


# ------------------------------------------------------------------------
# Sizes files and unit cells
# ------------------------------------------------------------------------


def test_missing_unit_cell_is_a_layout_fault(tmp_path):
    result, out = run_script(tmp_path, devices=tmp_path)
    assert result.returncode == 1
    assert "no unit cell" in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


# ------------------------------------------------------------------------
# Inputs mirrored about the centre line
# ------------------------------------------------------------------------

def test_inputs_are_mirror_images(plan):
    centre = plan.outline.center().x
    assert centre == 0
    assert plan.pins["OTAP"] == -plan.pins["OTAN"] != 0
    assert prs.input_faults(plan.checked) == []
    assert mirror_faults(plan.checked, mirror_about(centre), prs.INPUTS, prs.MIRRORED, prs.QUIET) == []


def moved_net(shapes, net, dx):
    return [(kind, shape.moved(dx, 0) if owner == net else shape, owner) for kind, shape, owner in shapes]


def test_input_moved_off_the_mirror_is_caught(plan):
    faults = prs.input_faults(moved_net(plan.checked, "OTAN", 5))
    assert any("OTAN is not OTAP mirrored" in fault for fault in faults)


def test_extra_metal_on_one_input_is_caught(plan):
    spur = db.Box(plan.pins["OTAN"], 0, plan.pins["OTAN"] + 600, 400).moved(0, plan.outline.top - 3000)
    faults = prs.input_faults(plan.checked + [("met4", spur, "OTAN")])
    assert any(fault.startswith("met4: OTAP has") for fault in faults)


def test_neighbour_of_one_input_only_is_caught(plan):
    x = plan.pins["OTAP"] + 300 + 500
    wire = ("met4", db.Box(x, plan.outline.top - 3000, x + 300, plan.outline.top - 2500), "SH")
    faults = prs.input_faults(plan.checked + [wire])
    assert any("OTAP runs beside" in fault for fault in faults)


def test_supply_beside_an_input_is_caught(plan):
    x = plan.pins["OTAN"] + 300 + 500
    wires = [("met4", db.Box(sign * x - 150, plan.outline.top - 3000, sign * x + 150, plan.outline.top - 2500), "VDD")
             for sign in (-1, 1)]
    assert any("VDD runs beside an input" in fault for fault in prs.input_faults(plan.checked + wires))


# ------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------

def test_cell_has_its_pins_on_the_upper_edge(tmp_path, plan):
    result, out = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(prs.TOP)
    box = top.bbox()
    texts = {shape.text.string: shape.text.x for shape in top.shapes(layout.layer(71, 5)).each() if shape.is_text()}
    pins = [shape.box for shape in top.shapes(layout.layer(71, 16)).each()]
    assert sorted(texts) == sorted(prs.PORTS)
    assert all(pin.top == box.top and pin.width() == 600 and pin.height() >= 1000 for pin in pins)
    assert texts["OTAP"] + texts["OTAN"] == box.left + box.right
    assert well_faults(plan.wells) == []
