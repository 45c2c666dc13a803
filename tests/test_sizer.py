# ========================================================================
# test_sizer.py  targets, worst-case picks and inputs of the sizer
# ========================================================================
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cesta_noise import cli, ngspice, sizer

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests/faults"


# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------

def test_targets_keep_ten_percent_on_each_binding_row():
    goal = sizer.targets(sizer.specification("sky130", ROOT))
    assert goal.current_a == pytest.approx(2.7e-6)
    assert goal.noise_block_uv == pytest.approx(5.4)
    assert (goal.cmrr_db, goal.psrr_db) == (pytest.approx(66.0), pytest.approx(66.0))
    assert goal.f_high_hz == pytest.approx(2200.0)
    assert (goal.gain_db, goal.gain_half_db) == (40.0, 0.7)


def test_specification_without_a_row_fails():
    with pytest.raises(sizer.SizerError, match="lacks a row"):
        sizer.targets({"gain": {"min": 39.0, "max": 41.0}})


GOAL = sizer.Targets(2.7e-6, 5.4, 2200.0, 40.0, 0.7, 66.0, 66.0)


def good_case(**changes):
    case = {"i_block_a": 2.0e-6, "noise_block_uvrms": 5.0, "f_high_hz": 2500.0, "gain_db": 40.0,
            "pair_flicker_share": 0.7, "window_low_v": 0.40, "window_high_v": 0.50, "y_margin_v": 0.1,
            "v_bias_resistor_v": 0.08, "vcm_v": 0.45, "a_ol_db": 64.0,
            "swing_margin_v": 0.10, "out_band_low_v": 0.70, "out_band_high_v": 0.90, "out_rest_v": 0.80,
            "cmrr_db": 70.0, "psrr_db": 70.0, "f_low_hz": 0.5, "peak_db": 0.1, "f_vcm_filter_hz": 0.05,
            "rst_r_on_ohm": 1.2e9, "rst_q_inject_c": -0.6e-15, "rst_g_off_s": 1e-16, "rst_g_off_share": 0.01}
    case.update(changes)
    return case


def test_a_design_inside_every_target_has_no_miss():
    assert sizer.misses({"tt": good_case(), "ff_hot": good_case()}, GOAL, 7.0) == []


@pytest.mark.parametrize("changes, quarter, message", [
    ({"i_block_a": 2.701e-6}, 7.0, "current 2.701 uA at ff_hot over 2.70 uA"),
    ({"f_high_hz": 2199.0}, 7.0, "f_high 2199 Hz at ff_hot under 2200 Hz"),
    ({"a_ol_db": 62.49}, 7.0, "A_OL 62.49 dB at ff_hot under 62.5 dB"),
    ({"gain_db": 40.71}, 7.0, "gain 40.71 dB at ff_hot outside 40 ± 0.7 dB"),
    ({"gain_db": 39.29}, 7.0, "gain 39.29 dB at ff_hot outside 40 ± 0.7 dB"),
    ({"pair_flicker_share": 0.599}, 7.0, "pair flicker share 59.9% at ff_hot"),
    ({"window_low_v": 0.501}, 7.0, "no VCM fits every window"),
    ({"vcm_v": 0.5001}, 7.0, "VCM lies outside the window at ff_hot"),
    ({"y_margin_v": -0.001}, 7.0, "leaves saturation at ff_hot"),
    ({}, 6.599, "a quarter-area pair gives 6.599 uVrms, under 6.6 uVrms"),
])
def test_a_case_just_past_each_target_is_a_miss(changes, quarter, message):
    found = sizer.misses({"tt": good_case(), "ff_hot": good_case(**changes)}, GOAL, quarter)
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_and_least_picks_in_both_orders(order):
    values = {"a": good_case(noise_block_uvrms=4.1, f_high_hz=2600.0), "b": good_case(noise_block_uvrms=4.7, f_high_hz=2300.0)}
    results = {name: values[name] for name in order}
    assert sizer.worst(results, "noise_block_uvrms") == ("b", 4.7)
    assert sizer.worst(results, "f_high_hz", largest=False) == ("b", 2300.0)
    assert sizer.worst(results, "noise_block_uvrms", largest=False) == ("a", 4.1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_common_window_in_both_orders(order):
    values = {"a": good_case(window_low_v=0.30, window_high_v=0.55), "b": good_case(window_low_v=0.42, window_high_v=0.60)}
    assert sizer.window({name: values[name] for name in order}) == (0.42, 0.55)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_vcm_ratio_range_in_both_orders(order):
    # a cold window of 0.05 to 0.35 V at 60 mV and a hot one of 0.40 to 0.76 V at 93 mV
    values = {"cold": good_case(window_low_v=0.05, window_high_v=0.35, v_bias_resistor_v=0.060),
              "hot": good_case(window_low_v=0.40, window_high_v=0.76, v_bias_resistor_v=0.093)}
    low, high = sizer.vcm_range({name: values[name] for name in order})
    assert low == pytest.approx(0.40 / 0.093) and high == pytest.approx(0.35 / 0.060)


# ------------------------------------------------------------------------
# Fit input
# ------------------------------------------------------------------------

CORNERS = [at.name for at in ngspice.corners("sky130", ROOT)]


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="no fit file"):
        sizer.fit_table(tmp_path / "fit.toml", "sky130", CORNERS)


def test_garbled_fit_file_fails(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text('kit = "sky130"\n[[fit]\nrole = "pair"\n')
    with pytest.raises(sizer.SizerError, match="not valid TOML"):
        sizer.fit_table(path, "sky130", CORNERS)


def test_fit_file_of_another_kit_fails(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text((ROOT / "design/sg13g2/fit.toml").read_text())
    with pytest.raises(sizer.SizerError, match="is for kit 'sg13g2', not sky130"):
        sizer.fit_table(path, "sky130", CORNERS)


def test_fit_file_without_a_role_or_with_a_bad_value_fails(tmp_path):
    text = (ROOT / "design/sky130/fit.toml").read_text()
    entries = tomllib.loads(text)["fit"]
    with pytest.raises(sizer.SizerError, match="has no fit of pair at tt"):
        sizer.index_fits(entries[1:], CORNERS)
    entries[0] = dict(entries[0], gm_s="4.5u")
    with pytest.raises(sizer.SizerError, match="'gm_s' is missing or not a number"):
        sizer.index_fits(entries, CORNERS)


def test_committed_fit_file_is_read():
    found = sizer.fit_table(ROOT / "design/sky130/fit.toml", "sky130", CORNERS)
    assert len(found) == 25


# ------------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------------

def test_size_with_an_unknown_kit_names_the_known_kits(capsys):
    assert cli.main(["size", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit': the known kits are sg13g2, sky130" in capsys.readouterr().err


def test_size_of_sg13g2_is_refused_in_this_release(tmp_path):
    with pytest.raises(sizer.SizerError, match="sky130 block only"):
        sizer.size("sg13g2", ROOT, tmp_path)


# ------------------------------------------------------------------------
# Alternation that never settles
# ------------------------------------------------------------------------

DRIVER = """
import sys
from pathlib import Path
from cesta_noise import sizer

print("module", sizer.__file__)
sizer.settle_cell = lambda kit, design, work, jobs, root: (design, {})
sizer.settle_dc = lambda kit, design, runs, work, jobs, root: {}
sizer.with_copies = lambda design, dc: design
sizer.fit_design = lambda kit, design, work, jobs, root: []
sizer.index_fits = lambda entries, names, where="": {}
try:
    sizer.size("sky130", Path(sys.argv[1]), Path(sys.argv[2]))
except sizer.SizerError as error:
    print(error)
    sys.exit(3)
"""


def test_alternation_that_never_settles_fails_after_ten_rounds(tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src")
    patch = FAULTS / "sizer_never_settles.patch"
    assert patch.read_text().startswith("# Deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, timeout=60)

    done = subprocess.run([sys.executable, "-c", DRIVER, str(ROOT), str(tmp_path / "work")], capture_output=True,
                          text=True, timeout=120, env={"PYTHONPATH": str(tmp_path / "src"), "PATH": "/usr/bin:/bin",
                                                       "PDK_ROOT": str(ngspice.pdk_root())})
    assert done.returncode == 3, done.stdout + done.stderr
    assert f"module {tmp_path / 'src'}" in done.stdout
    assert "did not settle in 10 rounds: the last round moved pair.parallel by" in done.stdout
