# ========================================================================
# test_layout_shifter.py  the level shifter's floor plan and its sizes file
# ========================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
DEVICES = ROOT / "build" / "sky130" / "devices"
SIZES = ROOT / "design" / "sky130" / "sizes.toml"
sys.path.insert(0, str(LAYOUT))

import shifter  # noqa: E402
from checks import pin_faults  # noqa: E402
from cesta_noise.sizes import load  # noqa: E402
from units import part_cells  # noqa: E402


def run_script(sizes, out):
    return subprocess.run([sys.executable, str(LAYOUT / "shifter.py"), "--sizes", str(sizes), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def need_units():
    for part in ("shift_follower", "shift_res", "shift_sink"):
        unit = DEVICES / f"{part_cells(load(SIZES))[part]}.gds"
        assert unit.exists(), f"{unit} is missing: run make layout KIT=sky130 first"


# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------

def test_script_writes_the_cell_with_its_pins_on_the_upper_edge(tmp_path):
    need_units()
    out = tmp_path / "bioamp_shift.gds"
    result = run_script(SIZES, out)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    assert pin_faults(layout, layout.cell(shifter.TOP), shifter.PORTS) == []


def drawn_with_names():
    names = part_cells(load(SIZES))
    layout, cell = shifter.drawn(load(SIZES), DEVICES)
    return layout, cell, names["shift_sink"], names["shift_res"]


def test_sink_and_resistor_lie_like_the_bias_cell():
    need_units()
    layout, cell, sink, resistor = drawn_with_names()
    assert shifter.orientation_faults(layout, cell, sink, resistor) == []


def test_an_upright_sink_or_a_resistor_on_its_side_is_caught():
    need_units()
    layout, cell, sink, resistor = drawn_with_names()
    for name in (sink, resistor):
        instance = next(one for one in cell.each_inst() if layout.cell(one.cell_index).name == name)
        trans = instance.trans
        instance.trans = db.Trans((trans.rot + 1) % 4, False, trans.disp)
        faults = shifter.orientation_faults(layout, cell, sink, resistor)
        assert len(faults) == 1 and ("sink" if name == sink else "resistor") in faults[0]
        instance.trans = trans
