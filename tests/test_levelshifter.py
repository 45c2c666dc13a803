# ========================================================================
# test_levelshifter.py  level shifter: sizes, deck, hand model, OUT's rest
# ========================================================================
import math
import re
from dataclasses import fields, replace
from pathlib import Path

import pytest

from cesta_noise import levelshifter, ngspice, restband
from cesta_noise.levelshifter import LevelShifter, LevelShifterError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests/cases/levelshifter_good.toml"
SIZES = ROOT / "design/sky130/sizes.toml"
OTA = ROOT / "build/sky130/bioamp_ota.spice"
KEYS = [item.name for item in fields(LevelShifter)]

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def edited(tmp_path, old, new, source=GOOD):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_good_file_loads():
    shifter = levelshifter.load(GOOD)
    assert (shifter.follower_model, shifter.follower_w_um, shifter.follower_l_um) == \
        ("sky130_fd_pr__nfet_01v8_lvt", 16.0, 8.0)
    assert shifter.resistor_l_um == 116.15 and shifter.sink_units == 1


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    line = next(line for line in GOOD.read_text().split("\n") if line.startswith(key + " "))
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(LevelShifterError, match=rf"\[level_shifter\]: '{key}' is missing"):
        levelshifter.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("sink_units     = 1", "sink_units = 0", "'sink_units' must be a whole number of at least 1"),
    ("sink_units     = 1", "sink_units = 1.5", "'sink_units' must be a whole number"),
    ("follower_w_um  = 16.0", "follower_w_um = -16.0", "'follower_w_um' must be positive"),
    ("follower_l_um  = 8.0", "follower_l_um = nan", "'follower_l_um' must be positive and finite"),
    ("resistor_l_um  = 116.15", 'resistor_l_um = "116"', "'resistor_l_um' must be a number"),
    ("resistor_l_um  = 116.15", "resistor_l_um = true", "'resistor_l_um' must be a number"),
    ('follower_model = "sky130_fd_pr__nfet_01v8_lvt"', 'follower_model = "sky130_fd_pr__pfet_01v8"',
     "'follower_model' must be a sky130_fd_pr__nfet_01v8 device"),
    ('resistor_model = "sky130_fd_pr__res_xhigh_po_0p35"', 'resistor_model = "sky130_fd_pr__res_high_po_0p35"',
     "'resistor_model' must be a sky130_fd_pr__res_xhigh_po device"),
    ("[level_shifter]", "[level_shifters]", r"\[level_shifter\]: missing"),
    ("sink_units     = 1", "sink_units = 1\nsink_unit = 1", "unknown keys sink_unit"),
    ("sink_w_um      = 4.0", "sink_w_um = 4.0.0", "not valid TOML"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(LevelShifterError, match=message):
        levelshifter.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("name, message", [
    ("sg13g2", "is for kit sg13g2: the level shifter is drawn for sky130 only"),
    ("nokit", "unknown kit 'nokit'"),
])
def test_other_kit_fails(tmp_path, name, message):
    with pytest.raises(LevelShifterError, match=message):
        levelshifter.load(edited(tmp_path, 'kit    = "sky130"', f'kit    = "{name}"'))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LevelShifterError, match="no sizes file"):
        levelshifter.load(tmp_path / "none.toml")


# ------------------------------------------------------------------------
# Subcircuit and hand model
# ------------------------------------------------------------------------

@pytest.mark.parametrize("units", [1, 3])
def test_subcircuit_of_kit_devices(units):
    lines = levelshifter.subcircuit(replace(levelshifter.load(GOOD), sink_units=units))
    assert lines[0] == ".subckt level_shifter IN OUT VDD VSS VBN" and lines[-1] == ".ends level_shifter"
    elements = [line.split() for line in lines[1:-1] if line and not line.startswith("*")]
    assert all(words[0].startswith("X") and any(word.startswith("sky130_fd_pr__") for word in words)
               for words in elements)
    assert sum(words[0].startswith("XSINK_") for words in elements) == units
    assert not [words for words in elements if any(re.match(r"m\s*=", word, re.I) for word in words)]


def test_hand_model_ratios():
    design = levelshifter.design("sky130", ROOT)
    shifter = replace(levelshifter.load(GOOD), resistor_l_um=design.cell.resistor_l_um)
    assert levelshifter.resistor_ratio(shifter, design.cell) == pytest.approx(1.0)
    doubled = replace(shifter, resistor_l_um=2 * shifter.resistor_l_um - levelshifter.RESISTOR_HEAD_UM,
                      sink_units=3)
    assert levelshifter.resistor_ratio(doubled, design.cell) == pytest.approx(2.0)
    assert levelshifter.predicted_drop(doubled, design.cell, 0.07) == pytest.approx(0.42)
    with pytest.raises(LevelShifterError, match="not of the bias resistor's type"):
        levelshifter.resistor_ratio(replace(shifter, resistor_model="sky130_fd_pr__res_xhigh_po_0p69"),
                                    design.cell)


# ------------------------------------------------------------------------
# OUT's rest from a sweep
# ------------------------------------------------------------------------

SWEEP_IN = [0.60 + 0.005 * k for k in range(121)]
SWEEP_OUT = [level - 0.4 for level in SWEEP_IN]


def test_solve_a_linear_shift():
    assert levelshifter.solve(SWEEP_IN, SWEEP_OUT, 0.48) == pytest.approx(0.88)
    assert levelshifter.solve(SWEEP_IN, SWEEP_OUT, 0.20) == pytest.approx(0.60)


@pytest.mark.parametrize("vcm", [0.1999, 0.8001])
def test_solve_just_past_each_end_fails(vcm):
    with pytest.raises(LevelShifterError, match="outside the output's sweep"):
        levelshifter.solve(SWEEP_IN, SWEEP_OUT, vcm)


@pytest.mark.parametrize("sweep_in, sweep_out, message", [
    (SWEEP_IN, SWEEP_OUT[:-1], "two or more points"),
    (SWEEP_IN, SWEEP_OUT[:60] + [SWEEP_OUT[58]] + SWEEP_OUT[61:], "does not rise"),
    ([0.8], [0.4], "two or more points"),
])
def test_solve_garbled_sweep_fails(sweep_in, sweep_out, message):
    with pytest.raises(LevelShifterError, match=message):
        levelshifter.solve(sweep_in, sweep_out, 0.48)


# ------------------------------------------------------------------------
# Runs at every corner
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return levelshifter.run("sky130", levelshifter.load(GOOD), tmp_path_factory.mktemp("levelshifter"), jobs=3,
                            root=ROOT)


@pytest.fixture(scope="module")
def rests(tmp_path_factory):
    return levelshifter.rest("sky130", levelshifter.load(GOOD), tmp_path_factory.mktemp("levelshifter_rest"),
                             jobs=3, root=ROOT)


def test_drop_and_current_against_the_hand_model(figures):
    shifter = levelshifter.load(GOOD)
    design = levelshifter.design("sky130", ROOT)
    assert sorted(figures) == sorted(at.name for at in ngspice.corners("sky130", ROOT))
    for name, found in figures.items():
        drop = levelshifter.predicted_drop(shifter, design.cell, design.v_bias_resistor[name])
        current = design.i_ref[name] * levelshifter.copy_ratio(shifter, design.cell)
        assert found["v_resistor"] == pytest.approx(drop, rel=0.03), name
        assert found["i_vdd"] == pytest.approx(current, rel=0.03), name
        assert found["shift"] == pytest.approx(found["vgs"] + found["v_resistor"], abs=1e-9), name
        assert found["v_in"] == pytest.approx(design.rest_v)


def test_weak_inversion_slope_against_a_second_run(figures, tmp_path):
    shifter = levelshifter.load(GOOD)
    design = levelshifter.design("sky130", ROOT)
    at = ngspice.corner("sky130", "tt", ROOT)
    single = figures["tt"]
    double = levelshifter._run_one("sky130", shifter, design.cell, at, 2 * design.i_ref["tt"], design.rest_v, tmp_path,
                                   ROOT)

    # ΔVgs = n·U_T·ln 2, with n = I/(gm·U_T) taken at both currents
    thermal = BOLTZMANN * (273.15 + at.temp) / CHARGE
    slope = sum(run["i_vdd"] / run["gm_follower"] for run in (single, double)) / 2
    assert double["vgs"] - single["vgs"] == pytest.approx(slope * math.log(2), rel=0.05)
    assert 1.2 < slope / thermal < 1.8
    assert double["v_resistor"] == pytest.approx(2 * single["v_resistor"], rel=0.02)


def test_rest_meets_vcm_at_every_corner(rests):
    for name, found in rests.items():
        assert found["v_out"] == pytest.approx(found["vcm_v"], abs=levelshifter.REST_AGREEMENT_V), name
        assert found["out_rest_v"] == pytest.approx(found["vcm_v"] + found["shift_v"], abs=2e-3), name


def test_unknown_kit_and_missing_corner_fail(tmp_path):
    shifter = levelshifter.load(GOOD)
    with pytest.raises(LevelShifterError, match="unknown kit 'nokit'"):
        levelshifter.run("nokit", shifter, tmp_path, root=ROOT)
    text = SIZES.read_text()
    start = text.index("[bias.corner]")
    line = re.search(r"^fs_hot\s*=.*\n", text[start:], re.M)
    sizes = edited(tmp_path, text[start:start + line.end()], text[start:start + line.start()], source=SIZES)
    with pytest.raises(LevelShifterError, match="no reference current for corner fs_hot"):
        levelshifter.run("sky130", shifter, tmp_path, root=ROOT, sizes_path=sizes)


# ------------------------------------------------------------------------
# Closed loop with the shifter in the DC feedback
# ------------------------------------------------------------------------

def closed_loop_deck(shifter, setup, cell):
    r_dc = 1 / (2 * math.pi * restband.F_LOW_HZ * setup.c2_f)
    return "\n".join(levelshifter.subcircuit(shifter) + [
        f".include {setup.ota}",
        f"vsup  vdd 0   {setup.corner.vdd:g}",
        f"iref  vbp 0   {setup.i_ref_a:.6e}",
        f"ibias 0   vbn {setup.i_ref_a:.6e}",
        f"xdiode vbn vbn 0 0 {cell.nmos_model} w={cell.nmos_w_um:g} l={cell.nmos_l_um:g}",
        f"vcm   cm  0   {setup.vcm_v:.6g}",
        f"c1p   cm  inp {setup.c1_f:.6e}",
        f"c1n   cm  inn {setup.c1_f:.6e}",
        f"c2p   inp 0   {setup.c2_f:.6e}",
        f"c2n   inn out {setup.c2_f:.6e}",
        f"rp    inp cm  {r_dc:.6e}",
        "rlp   out lp  1e12",
        "clp   lp  0   10p",
        "xls   lp  fb  vdd 0 vbn level_shifter",
        f"rn    inn fb  {r_dc:.6e}",
        "xota vdd 0 inp inn out vbp bioamp_ota",
        ".control", "op", "let out_rest = v(out)", "print out_rest", ".endc"])


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_closed_loop_rest_against_the_solver(rests, tmp_path, corner):
    assert OTA.exists(), f"{OTA} is missing: run make netlist KIT=sky130 first"
    setup = restband.bench("sky130", corner, ROOT)
    design = levelshifter.design("sky130", ROOT)
    log = ngspice.run("sky130", setup.corner, closed_loop_deck(levelshifter.load(GOOD), setup, design.cell),
                      tmp_path, title="closed loop with level shifter", root=ROOT)
    assert ngspice.values(log, ["out_rest"])["out_rest"] == pytest.approx(rests[corner]["out_rest_v"], abs=1e-3)
