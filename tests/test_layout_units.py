# ========================================================================
# test_layout_units.py  unit cells of the roles and parts
# ========================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cesta_noise import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "sky130"
SIZES = ROOT / "design/sky130/sizes.toml"
BLOCK = ROOT / "build/sky130/bioamp.spice"
sys.path.insert(0, str(LAYOUT))

import units  # noqa: E402


def listed(loaded):
    """{cell: words of its line} of the unit list."""
    return {line.split()[0]: line.split() for line in units.unit_list(loaded).splitlines()}


def run_units(path, tmp_path):
    command = [sys.executable, str(LAYOUT / "units.py"), "--sizes", str(path), "--out", str(tmp_path / "out")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------
# Unit list
# ------------------------------------------------------------------------

def test_unit_list_names_every_part_of_the_block():
    assert BLOCK.exists(), f"{BLOCK} is missing: run make netlist KIT=sky130 first"
    text = BLOCK.read_text()
    loaded = sizes.load(SIZES, "sky130")
    cells, lines = units.part_cells(loaded), listed(loaded)

    for part in netlist.used_parts(text):
        body = re.search(rf"^\.subckt part_{part} .*?^\.ends", text, re.S | re.M)[0].splitlines()[1:-1]
        words = body[0].split()
        values = dict(word.split("=") for word in words if "=" in word)
        line = lines[cells[part]]
        assert line[1] == next(word for word in reversed(words) if "=" not in word), part
        if "w" in values:
            assert [float(line[2]), float(line[3])] == [float(values["w"]), float(values["l"])], part
        else:
            fingers = int(line[line.index("nx") + 1])
            assert units.snake_length(fingers, float(line[3])) == pytest.approx(float(values["l"]), rel=0.01), part


def test_roles_keep_their_cells_and_lines():
    loaded = sizes.load(SIZES, "sky130")
    first = units.unit_list(loaded).splitlines()[:len(set(units.unit_cells(loaded).values()))]
    for role in sizes.ROLES:
        device = loaded.devices[role]
        assert f"{units.cell_name(device)} {device.model} {device.w_um:g} {device.l_um:g}" in first


def test_parts_of_one_device_share_a_cell():
    cells = units.part_cells(sizes.load(SIZES, "sky130"))
    assert cells["rst_replica"] == cells["rst_element"] == "nfet_01v8_w0p42_l8"
    assert cells["c1"] == cells["c_filter"] == "cap_mim_m3_1_w10_l10"


@pytest.mark.parametrize("length_um", [123.56, 197.45, 589.72])
def test_resistor_folds_are_square_and_keep_the_length(length_um):
    fingers, finger_um = units.fold(length_um, 0.35)
    across, height = units.resistor_outline(fingers, finger_um, 0.35)
    assert fingers % 2 == 0 and height <= units.TALLEST_UM
    assert 0.75 < height / across < 1.33
    assert units.snake_length(fingers, finger_um) == pytest.approx(length_um, rel=0.001)


# ------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^(resistor_l_um\s*=).*$", r'\1 "long"', text, count=1), "resistor_l_um"),
    (lambda text: text.replace("[rst_inverter]", "[rst_inverter_old]"), r"\[rst_inverter\]: missing"),
    (lambda text: text.replace('kit    = "sky130"', 'kit    = "nokit"'), "unknown kit 'nokit'"),
])
def test_garbled_sizes_file_fails(change, message, tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text(change(SIZES.read_text()))
    result = run_units(garbled, tmp_path)
    assert result.returncode == 2
    assert re.search(message, result.stderr) and "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


@pytest.mark.parametrize("line, message", [
    ("cell sky130_fd_pr__nfet_01v8 1", "bad line"),
    ("cell sky130_fd_pr__nfet_01v8 wide 1", "bad size"),
    ("cell sky130_fd_pr__nokit 1 1", "no Magic generator for sky130_fd_pr__nokit"),
    ("cell sky130_fd_pr__nfet_01v8 1 1 colour red", "has no parameter colour"),
])
def test_devices_script_refuses_a_bad_line(line, message, tmp_path):
    assert shutil.which("magic") and MAGICRC.exists(), "the test needs Magic and the sky130A kit"
    (tmp_path / "units.txt").write_text(line + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(LAYOUT / "devices.tcl")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "UNITS": "units.txt", "DEVICES": str(tmp_path / "devices")})
    assert result.returncode != 0
    assert message in result.stderr
    assert not list((tmp_path / "devices").glob("*.gds"))
