# ========================================================================
# test_layout_bias.py  floor plan of the bias block and its inputs
# ========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
sys.path.insert(0, str(LAYOUT))

import bias  # noqa: E402
from blocks import UnitCell, place_row, row_order  # noqa: E402
from placement import DUMMY, centroid_faults, neighbour_faults  # noqa: E402


def run_bias(sizes, tmp_path, devices=ROOT / "build/sky130/devices"):
    return subprocess.run([sys.executable, str(LAYOUT / "bias.py"), "--sizes", str(sizes), "--devices", str(devices),
                           "--out", str(tmp_path / "out.gds")], cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------
# Sizes files
# ------------------------------------------------------------------------

def test_sizes_without_the_bias_cell_table_fail_clearly(tmp_path):
    text = (ROOT / "design/sky130/sizes.toml").read_text()
    cut = tmp_path / "cut.toml"
    cut.write_text(text.replace("[bias_cell]", "[bias_cell_gone]"))
    result = run_bias(cut, tmp_path)
    assert result.returncode == 2
    assert "[bias_cell]" in result.stderr and "missing" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_unit_cells_are_a_layout_fault(tmp_path):
    result = run_bias(ROOT / "design/sky130/sizes.toml", tmp_path, tmp_path / "no_devices")
    assert result.returncode == 1
    assert "no unit cell" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out.gds").exists()


# ------------------------------------------------------------------------
# Ratio row
# ------------------------------------------------------------------------

def unit_cell(width_um, height_um):
    """A stand-in for a unit cell read from GDS: an outline with strips at its sides and ends."""
    w, h = int(width_um * 1000) // 2, int(height_um * 1000) // 2
    return UnitCell("unit", 0, db.Box(-w, -h, w, h), db.Box(-w, -h + 300, -w + 200, h - 300),
                    db.Box(w - 200, -h + 300, w, h - 300), db.Box(-w + 300, h - 200, w - 300, h),
                    db.Box(-w + 300, -h, w - 300, -h + 200))


@pytest.fixture
def ratio_row():
    """The NMOS ratio row as the floor plan builds it, placed, from stand-in unit cells."""
    cells = {part: unit_cell(8.8, 4.9) for part in ("bias_ndiode", "bias_ratio")}
    cells |= {part: unit_cell(1.8, 2.9) for part in ("startup_off", "startup_pull")}
    cells |= {part: unit_cell(8.9, 9.0) for part in ("bias_mirror", "vcm_copy")}
    cells |= {part: unit_cell(8.9, 2.0) for part in ("rst_feed",)}
    cells |= {part: unit_cell(20.9, 1.4) for part in ("startup",)}
    counts = {"bias_mirror": (1, 1), "vcm_copy": (1, 1), "rst_feed": (1, 8), "startup": (1, 4),
              "bias_ndiode": (1, 1), "bias_ratio": (8, 1), "startup_off": (1, 1), "startup_pull": (1, 1)}
    nmos = {block.name: block for block in bias.mos_blocks(counts, cells)}["nmos"]
    row = nmos.items[0]
    place_row(row, 0)
    return row


def test_diode_sits_at_the_ratio_centroid_between_dummies(ratio_row):
    order = [slot.device for slot in ratio_row.slots]
    assert order.count("MRAT") == 8 and order.count("MND") == 1
    assert order[1] == DUMMY and order[-2] == DUMMY
    assert centroid_faults(row_order(ratio_row.slots), "MND", "MRAT") == []
    assert neighbour_faults(row_order(ratio_row.slots), ("MND", "MRAT")) == []


def test_diode_moved_off_the_centroid_is_caught(ratio_row):
    slots = ratio_row.slots
    diode = next(index for index, slot in enumerate(slots) if slot.device == "MND")
    slots[diode], slots[diode - 1] = slots[diode - 1], slots[diode]
    place_row(ratio_row, 0)
    faults = centroid_faults(row_order(slots), "MND", "MRAT")
    assert len(faults) == 1 and "do not coincide" in faults[0]


def test_ratio_unit_without_a_dummy_beside_it_is_caught(ratio_row):
    ratio_row.slots = [slot for slot in ratio_row.slots if slot.device != DUMMY]
    place_row(ratio_row, 0)
    faults = neighbour_faults(row_order(ratio_row.slots), ("MND", "MRAT"))
    assert len(faults) == 2 and all("MRAT" in fault for fault in faults)


# ------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------

def test_every_port_is_a_met4_pin_on_the_top_edge(tmp_path):
    devices = ROOT / "build/sky130/devices"
    assert (devices / "cap_mim_m3_1_w10_l10.gds").exists(), "the unit cells are not drawn: run make layout KIT=sky130 first"
    result = run_bias(ROOT / "design/sky130/sizes.toml", tmp_path)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.cell(bias.TOP)
    edge = top.bbox().top
    pins = {}
    for shape in top.shapes(layout.layer(71, 5)).each():
        pins[shape.text.string] = shape.text.trans.disp.x
    assert sorted(pins) == sorted(bias.PORTS)
    xs = sorted(pins.values())
    assert all(b - a >= 2000 for a, b in zip(xs, xs[1:]))
    for shape in top.shapes(layout.layer(71, 16)).each():
        box = shape.bbox()
        assert box.top == edge and box.width() == 600 and box.height() >= 1000
