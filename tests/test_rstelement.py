# ========================================================================
# test_rstelement.py  RST fast-settle element: sizes, deck, runs, targets
# ========================================================================
import math
import re
from dataclasses import fields, replace
from pathlib import Path

import pytest

from cesta_noise import ngspice, rstelement
from cesta_noise.rstelement import RstElement, RstElementError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests/cases/rstelement_good.toml"
KEYS = [item.name for item in fields(RstElement) if item.name not in rstelement.LEVELS]

PSEUDO_S     = 1.4e-13
PROBE_OHM    = 1e14

# cgdo of the nfet_01v8 card at tt
OVERLAP_F_M  = 2.449068e-10


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "rstelement_case.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def corner_figures(**values):
    base = {"r_on_ohm": 1.2e9, "g_off_s": 1e-17, "q_inject_c": -0.5e-15}
    return {**base, **values}


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_good_file_loads():
    element = rstelement.load(GOOD)
    assert (element.model, element.w_um, element.l_um) == ("sky130_fd_pr__nfet_01v8", 0.42, 8.0)
    assert element.replica_parallel == 64 and element.replica_ratio == 1 / 64
    assert element.corner_ref_a["ss_cold"] == 5.690839e-08
    assert element.corner_vcm_v["ff_hot"] == 0.5799


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    table = GOOD.read_text().split("[rst_element]")[1]
    line = next(line for line in table.split("\n") if line.startswith(key + " "))
    path = edited(tmp_path, "\n" + line + "\n", "\n")
    with pytest.raises(RstElementError, match=rf"{re.escape(str(path))} \[rst_element\]: '{key}' is missing"):
        rstelement.load(path)


@pytest.mark.parametrize("old, new, message", [
    ('model            = "sky130_fd_pr__nfet_01v8"', 'model = "sky130_fd_pr__pfet_01v8"', "'model' must be one of"),
    ("replica_parallel = 64",       "replica_parallel = 0",       "'replica_parallel' must be a whole number"),
    ("replica_parallel = 64",       "replica_parallel = 6.4",     "'replica_parallel' must be a whole number"),
    ("replica_ratio    = 0.015625", "replica_ratio = 1.01",       "'replica_ratio' is a share"),
    ("replica_ratio    = 0.015625", "replica_ratio = 0",          "'replica_ratio' must be positive"),
    ("w_um             = 0.42",     'w_um = "0.42"',              "'w_um' must be a number"),
    ("l_um             = 8.0",      "l_um = nan",                 "'l_um' must be positive and finite"),
    ("pull_l_um        = 1.0",      "pull_l_um = true",           "'pull_l_um' must be a number"),
    ("[rst_element]",               "[rst_elements]",             r"\[rst_element\]: missing"),
    ("pull_l_um        = 1.0",      "pull_l_um = 1.0\npul_l_um = 1.0", "unknown keys pul_l_um"),
    ("l_um             = 8.0",      "l_um = 8.0.0",               "not valid TOML"),
    ("[bias.corner]",               "[bias.corners]",             r"no \[bias.corner\] currents"),
    ("[vcm.corner]",                "[vcm.corners]",              r"no \[vcm.corner\] levels"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(RstElementError, match=message):
        rstelement.load(edited(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RstElementError, match="no sizes file"):
        rstelement.load(tmp_path / "absent.toml")


def test_sg13g2_file_fails(tmp_path):
    with pytest.raises(RstElementError, match="is for kit sg13g2: the RST element is drawn for sky130 only"):
        rstelement.load(edited(tmp_path, 'kit    = "sky130"', 'kit    = "sg13g2"'))


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(RstElementError, match="unknown kit 'nokit'"):
        rstelement.load(edited(tmp_path, 'kit    = "sky130"', 'kit    = "nokit"'))


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

@pytest.mark.parametrize("parallel", [64, 5])
def test_subcircuit_repeats_the_replica(parallel):
    element = replace(rstelement.load(GOOD), replica_parallel=parallel)
    text = rstelement.subcircuit(element)
    instances = [line.split() for line in text.split("\n") if line[:1] == "X"]

    assert text.split("\n")[0] == ".subckt rst_element A B RST RSTB VDD VSS IREP VCM"
    assert sum(words[1:5] == ["IREP", "IREP", "VCM", "VCM"] for words in instances) == parallel
    assert [words[1:5] for words in instances if words[0] == "XR"] == [["A", "gate", "B", "VCM"]]
    assert not [words for words in instances if any(re.match(r"m\s*=", word, re.I) for word in words)]
    assert not re.search(r"^[VIRCE]", text, re.M | re.I)


def test_deck_sets_the_corner_levels():
    element = rstelement.load(GOOD)
    text = rstelement.deck(element, "ss_cold")
    assert "vcm     vcm  0 0.3738\n" in text
    assert f"irep_on      vdd  g_on {5.690839e-08 / 64:.6g}\n" in text
    assert "dc va 0.3688 0.3788 0.01\n" in text
    assert "rprobe" not in text
    assert "rprobe       va b_off 1e+14" in rstelement.deck(element, "ss_cold", off_probe_ohm=PROBE_OHM)


def test_deck_without_corner_levels_fails():
    element = rstelement.load(GOOD)
    short = replace(element, corner_vcm_v={name: level for name, level in element.corner_vcm_v.items()
                                           if name != "fs_hot"})
    with pytest.raises(RstElementError, match=r"no \[vcm.corner\] entry for corner fs_hot"):
        rstelement.deck(short, "fs_hot")
    with pytest.raises(RstElementError, match=r"no \[vcm.corner\] entry for corner fs_hot"):
        rstelement.run("sky130", short, "unused", root=ROOT)


@pytest.mark.parametrize("kit_name, message", [("sg13g2", "drawn for sky130 only"), ("nokit", "unknown kit")])
def test_run_refuses_another_kit(kit_name, message):
    with pytest.raises(RstElementError, match=message):
        rstelement.run(kit_name, rstelement.load(GOOD), "unused", root=ROOT)


# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"r_on_ohm": 0.5e9},     []),
    ({"r_on_ohm": 0.499e9},   ["r_on_ohm"]),
    ({"r_on_ohm": 3.0e9},     []),
    ({"r_on_ohm": 3.01e9},    ["r_on_ohm"]),
    ({"q_inject_c": 1.69e-15},  []),
    ({"q_inject_c": 1.71e-15},  ["q_inject_c"]),
    ({"q_inject_c": -1.71e-15}, ["q_inject_c"]),
    ({"g_off_s": 1.39e-14},   []),
    ({"g_off_s": 1.41e-14},   ["g_off_s"]),
])
def test_targets_just_past_each_limit(values, expected):
    figures = {"tt": corner_figures(), "ff_hot": corner_figures(**values)}
    found = rstelement.misses(figures, ["tt", "ff_hot"], PSEUDO_S)
    assert [line.split()[1] for line in found] == expected
    assert all(line.startswith("ff_hot: ") for line in found)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_targets_name_the_failing_corner_in_either_order(order):
    figures = {"tt": corner_figures(), "ss_cold": corner_figures(r_on_ohm=3.2e9),
               "ff_hot": corner_figures(r_on_ohm=0.45e9)}
    found = rstelement.misses(figures, list(order), PSEUDO_S)
    assert sorted(line.split(":")[0] for line in found) == ["ff_hot", "ss_cold"]


def test_off_conductance_counts_at_the_off_corner_only():
    figures = {"tt": corner_figures(g_off_s=1e-12), "ff_hot": corner_figures()}
    assert rstelement.misses(figures, ["tt", "ff_hot"], PSEUDO_S) == []
    assert rstelement.misses(figures, ["tt", "ff_hot"], PSEUDO_S, off_corner="tt") != []
    assert rstelement.misses(figures, ["tt", "ff_hot"], 0.9e-16) != []


@pytest.mark.parametrize("figures, corners, pseudo_s, message", [
    ({"tt": corner_figures()},                        ["tt", "ff_hot"], PSEUDO_S, "no figures for corner ff_hot"),
    ({"ff_hot": corner_figures(r_on_ohm=None)},       ["ff_hot"],       PSEUDO_S, "r_on_ohm is None"),
    ({"ff_hot": corner_figures(q_inject_c=math.nan)}, ["ff_hot"],       PSEUDO_S, "q_inject_c is nan"),
    ({"ff_hot": corner_figures(g_off_s="0")},         ["ff_hot"],       PSEUDO_S, "g_off_s is '0'"),
    ({"ff_hot": corner_figures()},                    ["ff_hot"],       0.0,      "must be positive"),
    ({"ff_hot": corner_figures()},                    ["ff_hot"],       math.inf, "must be positive"),
    ({"ff_hot": corner_figures()},                    [],               PSEUDO_S, "no corner to check"),
    ({"tt": corner_figures()},                        ["tt"],           PSEUDO_S, "ff_hot is not among tt"),
    (None,                                            ["ff_hot"],       PSEUDO_S, "no figures for corner ff_hot"),
])
def test_missing_or_garbled_figures_fail(figures, corners, pseudo_s, message):
    with pytest.raises(RstElementError, match=message):
        rstelement.misses(figures, corners, pseudo_s)


def test_prediction_catches_a_factor_of_two():
    element = rstelement.load(GOOD)
    predicted = rstelement.predicted_r_ohm(element, 1.0e-9, 27.0)
    assert predicted == pytest.approx(64 * 0.0258649 / 1.0e-9, rel=1e-4)

    figures = {name: {"r_on_ohm": predicted * factor, "i_replica_a": 1.0e-9, "temp_c": 27.0}
               for name, factor in (("near", 1.14), ("low", 0.86), ("double", 2.0), ("half", 0.5))}
    assert rstelement.prediction_misses(element, figures, ["near", "low"]) == []
    assert len(rstelement.prediction_misses(element, figures, ["double", "near", "half"])) == 2
    with pytest.raises(RstElementError, match="i_replica_a is None"):
        rstelement.prediction_misses(element, {"tt": {"r_on_ohm": 1e9, "temp_c": 27.0}}, ["tt"])
    with pytest.raises(RstElementError, match="replica current must be positive"):
        rstelement.predicted_r_ohm(element, -1e-9, 27.0)


# ------------------------------------------------------------------------
# Runs at every corner
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    element = rstelement.load(GOOD)
    return rstelement.run("sky130", element, tmp_path_factory.mktemp("rstelement"), jobs=3, root=ROOT)


def test_element_meets_its_targets(figures):
    names = [at.name for at in ngspice.corners("sky130", ROOT)]
    assert sorted(figures) == sorted(names)
    assert rstelement.misses(figures, names, PSEUDO_S) == []

    for name, found in figures.items():
        assert found["i_replica_a"] == pytest.approx(found["i_rep_a"], rel=0.01), name
        assert abs(found["v_gate_off_v"]) < 1e-3, name
        assert found["v_gate_on_v"] < ngspice.corner("sky130", name, ROOT).vdd - 0.5, name


def test_resistance_against_u_t_over_i_f(figures):
    element = rstelement.load(GOOD)
    assert rstelement.prediction_misses(element, figures, ["ss_cold", "ff_hot"]) == []

    for name, found in figures.items():
        assert found["r_on_ac_ohm"] == pytest.approx(found["r_on_ohm"], rel=0.03), name


def test_charge_against_terminal_charge_and_overlap(figures):
    element = rstelement.load(GOOD)
    for name in ("tt", "ff_hot"):
        found = figures[name]
        overlap = OVERLAP_F_M * element.w_um * 1e-6 * found["v_gate_on_v"]
        assert found["q_inject_c"] == pytest.approx(found["q_static_c"] - overlap, rel=0.10), name


def test_off_bench_reads_a_probe_at_the_limit(tmp_path):
    element = rstelement.load(GOOD)
    found = rstelement.run_corner("sky130", element, "ff_hot", tmp_path, off_probe_ohm=PROBE_OHM, root=ROOT)
    assert found["g_off_s"] == pytest.approx(1 / PROBE_OHM, rel=0.02)
    assert found["g_off_ac_s"] == pytest.approx(1 / PROBE_OHM, rel=0.02)


def test_run_without_a_model_bin_fails(tmp_path):
    element = replace(rstelement.load(GOOD), l_um=50.0)
    with pytest.raises(ngspice.NgspiceError):
        rstelement.run_corner("sky130", element, "tt", tmp_path, root=ROOT)
