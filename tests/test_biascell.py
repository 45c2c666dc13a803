# ========================================================================
# test_biascell.py  constant-gm bias cell: sizes, deck, runs, resistor
# ========================================================================
import math
import re
import shutil
from dataclasses import fields, replace
from pathlib import Path

import pytest

from cesta_noise import biascell, ngspice
from cesta_noise.biascell import BiasCell, BiasCellError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests/cases/biascell_good.toml"
KEYS = [item.name for item in fields(BiasCell)]

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "biascell_case.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_good_file_loads():
    cell, bias_device = biascell.load(GOOD)
    assert cell.ratio == 8 and cell.startup_pmos_series == 4
    assert cell.resistor_l_um == 40.0
    assert (bias_device.model, bias_device.w_um, bias_device.l_um) == ("sky130_fd_pr__pfet_01v8", 8.0, 8.0)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    line = next(line for line in GOOD.read_text().split("\n") if line.startswith(key + " "))
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(BiasCellError, match=rf"{re.escape(str(path))} \[bias_cell\]: '{key}' is missing"):
        biascell.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("ratio               = 8",   "ratio = 2.5",        "'ratio' must be a whole number"),
    ("ratio               = 8",   "ratio = 1",          "'ratio' must be a whole number of at least 2"),
    ("nmos_w_um           = 4.0", "nmos_w_um = -4.0",   "'nmos_w_um' must be positive"),
    ("nmos_w_um           = 4.0", "nmos_w_um = inf",    "'nmos_w_um' must be positive and finite"),
    ("resistor_l_um       = 40.0", 'resistor_l_um = "40"', "'resistor_l_um' must be a number"),
    ('resistor_model      = "sky130_fd_pr__res_xhigh_po_0p35"', 'resistor_model = "sky130_fd_pr__res_high_po"',
     "'resistor_model' must be a sky130_fd_pr__res_xhigh_po resistor"),
    ("startup_pmos_series = 4",   "startup_pmos_series = true", "'startup_pmos_series' must be a whole number"),
    ("[bias_cell]",               "[bias_cells]",       r"\[bias_cell\]: missing"),
    ("ratio               = 8",   "ratio = 8\nrattio = 8", "unknown keys rattio"),
    ("w_um     = 25.0",           "w_um     = 25.0.0",  "not valid TOML"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(BiasCellError, match=message):
        biascell.load(edited(tmp_path, old, new))


def test_sg13g2_file_fails(tmp_path):
    with pytest.raises(BiasCellError, match="is for kit sg13g2: the bias cell is drawn for sky130 only"):
        biascell.load(edited(tmp_path, 'kit    = "sky130"', 'kit    = "sg13g2"'))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(BiasCellError, match="unknown kit 'nokit'"):
        biascell.load(edited(tmp_path, 'kit    = "sky130"', 'kit    = "nokit"'))


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [8, 5])
def test_deck_repeats_the_ratio_branch(ratio):
    cell, bias_device = biascell.load(GOOD)
    bias_device = replace(bias_device, parallel=2, series=3)
    text = biascell.deck(replace(cell, ratio=ratio), bias_device)
    instances = [line.split() for line in text.split("\n") if line[:1] in ("X", "x")]

    assert sum(words[1:4] == ["VBP", "VBN", "ns"] for words in instances) == ratio
    assert sum(words[0].startswith("XDIODE_") for words in instances) == 6
    assert not [words for words in instances if any(re.match(r"m\s*=", word, re.I) for word in words)]


# ------------------------------------------------------------------------
# Runs at every corner
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    cell, bias_device = biascell.load(GOOD)
    return biascell.run("sky130", cell, bias_device, tmp_path_factory.mktemp("biascell"), jobs=3, root=ROOT)


def test_cell_starts_and_meets_the_hand_figure(figures):
    cell, _ = biascell.load(GOOD)
    assert sorted(figures) == sorted(at.name for at in ngspice.corners("sky130", ROOT))
    for name, found in figures.items():
        assert 0.15e-6 < found["i_ref_a"] < 0.5e-6, name
        assert found["i_ref_a"] > 50e-9, name

    tt = figures["tt"]
    thermal = BOLTZMANN * (273.15 + ngspice.corner("sky130", "tt", ROOT).temp) / CHARGE
    resistance = tt["v_ns"] / tt["i_ref_a"]
    slope = tt["i_ref_a"] * resistance / (thermal * math.log(cell.ratio))
    assert 1.2 < slope < 1.6


# ------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------

@pytest.mark.parametrize("corner, tc1, factor", [
    ("ss_cold", -2.62e-3, 1 + -2.62e-3 * -65 + 2.7e-6 * 65**2),
    ("ff_hot",  -2.32e-3, 1 + -2.32e-3 * 60 + 2.7e-6 * 60**2),
])
def test_resistor_tc_factor(corner, tc1, factor):
    found = biascell.resistor_tc_factor("sky130", corner, root=ROOT)
    assert found.tc1 == pytest.approx(tc1, rel=1e-9)
    assert (found.tc2, found.tnom) == (2.7e-6, 25.0)
    assert found.factor == pytest.approx(factor, rel=1e-9)
    assert (found.factor > 1) == (corner == "ss_cold")
    assert biascell.tc_current(0.3e-6, found.factor) == pytest.approx(0.3e-6 / factor)


@pytest.mark.parametrize("name, pattern, message", [
    ("models_resistors.spice", r"^\.model resbody r .*\n", "0 .model resbody r lines"),
    ("parameters_res_high.spice", r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs .*\n", "set 0 times"),
])
def test_garbled_model_file_fails(tmp_path, monkeypatch, name, pattern, message):
    combined = "sky130A/libs.tech/combined"
    shutil.copytree(ngspice.pdk_root() / combined, tmp_path / combined, symlinks=True)
    path = tmp_path / combined / "continuous" / name
    text, count = re.subn(pattern, "", path.read_text(), count=1, flags=re.M)
    assert count == 1
    path.write_text(text)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BiasCellError, match=message):
        biascell.resistor_tc_factor("sky130", "ss_cold", root=ROOT)


def test_solve_resistor_meets_the_target(tmp_path):
    cell, bias_device = biascell.load(GOOD)
    solved = biascell.solve_resistor("sky130", cell, bias_device, 0.30e-6, work=tmp_path, root=ROOT)
    last = sorted(tmp_path.iterdir(), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))[-1]
    current = ngspice.values((last / "deck.log").read_text(), ["i_ref_a"])["i_ref_a"]
    assert current == pytest.approx(0.30e-6, rel=0.005)
    assert solved.resistor_l_um < cell.resistor_l_um


def test_solve_resistor_refuses_a_long_resistor(tmp_path):
    cell, bias_device = biascell.load(GOOD)
    with pytest.raises(BiasCellError, match="outside 1 to 500 um"):
        biascell.solve_resistor("sky130", cell, bias_device, 0.01e-6, work=tmp_path, root=ROOT)
