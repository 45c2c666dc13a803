# ========================================================================
# test_layout_rst.py  the RST cell's floor plan and its sizes file
# ========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
DEVICES = ROOT / "build" / "sky130" / "devices"
SIZES = ROOT / "design" / "sky130" / "sizes.toml"
sys.path.insert(0, str(LAYOUT))

import rst  # noqa: E402
from blocks import LayoutError  # noqa: E402
from checks import mirror_about, mirror_faults, pin_faults  # noqa: E402
from cesta_noise.sizes import load  # noqa: E402


def run_script(sizes, out):
    return subprocess.run([sys.executable, str(LAYOUT / "rst.py"), "--sizes", str(sizes), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def need_units():
    unit = DEVICES / "nfet_01v8_w0p42_l8.gds"
    assert unit.exists(), f"{unit} is missing: run make layout KIT=sky130 first"


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

def test_script_writes_the_cell(tmp_path):
    need_units()
    out = tmp_path / "bioamp_rst.gds"
    result = run_script(SIZES, out)
    assert result.returncode == 0, result.stderr
    assert out.exists()


def test_every_port_is_a_pin_on_the_upper_edge():
    need_units()
    layout, cell = rst.drawn(load(SIZES), DEVICES)
    assert pin_faults(layout, cell, rst.PORTS) == []


def test_input_wiring_is_mirrored_about_the_element_axis():
    need_units()
    shapes = rst.planned(load(SIZES), DEVICES)[2]
    assert mirror_faults(shapes, mirror_about(0), ("OTAN", "OTAP")) == []


def test_a_switch_turned_away_from_the_element_is_caught(monkeypatch):
    need_units()
    row = tuple((name, 2 if name == "MSWP" else turn) for name, turn in rst.ELEMENT_ROW)
    monkeypatch.setattr(rst, "ELEMENT_ROW", row)
    shapes = rst.planned(load(SIZES), DEVICES)[2]
    faults = mirror_faults(shapes, mirror_about(0), ("OTAN", "OTAP"))
    assert any("OTAP is not OTAN mirrored" in fault for fault in faults)
    with pytest.raises(LayoutError, match="OTAP is not OTAN mirrored"):
        rst.drawn(load(SIZES), DEVICES)


def test_a_pin_short_of_the_edge_is_caught():
    need_units()
    layout, cell = rst.drawn(load(SIZES), DEVICES)
    pins = cell.shapes(layout.layer(71, 16))
    shape = next(iter(pins.each()))
    pins.replace(shape, shape.box.moved(0, -500))
    assert any("on the top edge" in fault for fault in pin_faults(layout, cell, rst.PORTS))
