# ========================================================================
# test_prstudy.py  pseudo-resistor study: netlist rewrite and f_low
# ========================================================================
import math
from pathlib import Path

import pytest

from cesta_noise import prstudy, sizer
from cesta_noise.prstudy import StudyError

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / prstudy.NETLIST

# C1 and C2 of the block, in unit MiM capacitors of 10 x 10 um
C1_UNITS = 107
UNIT_UM  = 10.0

# The missing 4/5 of the series low-pass is 25 %, a factor of 2 is 100 %.
F_LOW_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def block_text():
    assert NETLIST.exists(), f"{NETLIST} is missing: run make netlist KIT=sky130 first"
    return NETLIST.read_text()


def split(text):
    """The netlist before, inside and after the pseudo_resistor subcircuit."""
    start = text.index(".subckt pseudo_resistor A B\n")
    end = text.index(".ends", start) + len(".ends")
    return text[:start], text[start:end], text[end:]


# ------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------

def test_rewrite_replaces_only_the_element(block_text):
    comment, parameters, study = prstudy.study_netlist(block_text, 1e-11).split("\n", 2)
    assert comment.startswith("* ")
    assert parameters == ".param g_pr=1e-11 pr_spread=0.1"

    before, body, after = split(block_text)
    study_before, study_body, study_after = split(study)
    assert "part_pr_unit" in body
    assert study_body == ".subckt pseudo_resistor A B\nR1 A B {1/g_pr}\n.ends"
    assert study_after.startswith("\n\n.subckt pseudo_resistor_spread A B\nR1 A B {1/(g_pr*(1+pr_spread))}\n.ends")
    assert study_after.endswith(after)
    assert study_before == before.replace("XPRP OTAP VCMF pseudo_resistor\n",
                                          "XPRP OTAP VCMF pseudo_resistor_spread\n")


def test_rewrite_keeps_every_other_placement(block_text):
    study = prstudy.study_netlist(block_text, 2e-12)
    for place in ("XPRN OTAN FB", "XLP1 FB SH", "XLP4 FB SH", "XPRF VCM VCMF"):
        assert f"\n{place} pseudo_resistor\n" in study
    assert study.count(" pseudo_resistor_spread\n") == 1
    assert "XPRP OTAP VCMF pseudo_resistor_spread\n" in study


def test_rewrite_without_the_element_fails(block_text):
    _, body, _ = split(block_text)
    with pytest.raises(StudyError, match="pseudo_resistor A B 0 times"):
        prstudy.study_netlist(block_text.replace(body, ""), 1e-11)


def test_rewrite_without_xprp_fails(block_text):
    with pytest.raises(StudyError, match="XPRP"):
        prstudy.study_netlist(block_text.replace("XPRP OTAP VCMF", "XPRQ OTAP VCMF"), 1e-11)


@pytest.mark.parametrize("g", ["1e-11x", "", None, "nan", float("inf"), 0.0, -1e-11])
def test_garbled_conductance_fails(block_text, g):
    with pytest.raises(StudyError, match="conductance"):
        prstudy.study_netlist(block_text, g)


def test_sweep_is_the_1_2_5_series():
    assert [float(f"{g:.0e}") for g in prstudy.SWEEP_S] == [1e-13, 2e-13, 5e-13, 1e-12, 2e-12, 5e-12,
                                                           1e-11, 2e-11, 5e-11, 1e-10]


def test_crossing_is_interpolated_in_log_g():
    rows = [{"g_S": None, "f_low_hz": 0.05}, {"g_S": 1e-12, "f_low_hz": 0.5}, {"g_S": 1e-11, "f_low_hz": 5.0}]
    state, g_s = prstudy.crossing(rows, "f_low_hz", "max", 1.0)
    assert state == "at" and g_s == pytest.approx(2e-12)
    assert prstudy.crossing(rows, "f_low_hz", "max", 10.0) == ("beyond", None)
    assert prstudy.crossing(rows, "f_low_hz", "max", 0.1) == ("below", None)


@pytest.mark.parametrize("log", ["vn_in_uvrms = 5.0\ngain_db = 40.0\n", "vn_in_uvrms = 5.0\ngain_db = 40.0\nf_low_hz = nan\n"])
def test_unreadable_figure_fails(monkeypatch, tmp_path, block_text, log):
    monkeypatch.setattr(prstudy.ngspice, "run", lambda *args, **kwargs: log)
    task = prstudy.tasks(block_text, [1e-11], tmp_path)[0]
    with pytest.raises(StudyError, match="f_low_hz"):
        prstudy.run_one(None, task)


def test_failed_run_fails(monkeypatch, tmp_path, block_text):
    def failed(*args, **kwargs):
        raise prstudy.ngspice.NgspiceError("ngspice failed: timestep too small")
    monkeypatch.setattr(prstudy.ngspice, "run", failed)
    with pytest.raises(StudyError, match="timestep too small"):
        prstudy.run_one(None, prstudy.tasks(block_text, [1e-11], tmp_path)[1])


def test_missing_netlist_fails(tmp_path, project_copy):
    with pytest.raises(StudyError, match="is missing"):
        prstudy.sweep([1e-11], tmp_path / "runs", root=project_copy(netlist=False))


# ------------------------------------------------------------------------
# f_low against the hand estimate, ngspice at ff_hot
# ------------------------------------------------------------------------

# In closed loop the inverting element's g reaches OUT through the level shifter (gain
# near 1) and the low-pass, whose four elements in series with it give (4/5)·g. The OTA's
# finite gain turns C2 into C2_eff = C1/A_mid, so f_low = (4/5)·g / (2π·C2_eff).
def test_f_low_against_hand_estimate(tmp_path):
    g_s = 1e-11
    row = prstudy.sweep([g_s], tmp_path, jobs=2, reference=False, root=ROOT)[0]

    c1 = C1_UNITS * sizer.mim_capacitance(UNIT_UM, UNIT_UM, "low")
    c2_eff = c1 / 10 ** (row["gain_db"] / 20)
    hand_hz = 0.8 * g_s / (2 * math.pi * c2_eff)
    assert row["f_low_hz"] == pytest.approx(hand_hz, rel=F_LOW_TOLERANCE)
