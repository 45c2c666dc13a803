# ========================================================================
# test_sizer_dc_ngspice.py  sized DC path against ngspice runs
# ========================================================================
import tomllib
from pathlib import Path

import pytest

from cesta_noise import levelshifter, ngspice, rstelement

ROOT  = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"
JOBS  = 2

# OUT's rest: the sizer takes V_gs at its own rest guess and scales the drop linearly
REST_TOLERANCE_V = 0.010


def predicted(corner, name):
    table = tomllib.loads(SIZES.read_text())
    value = table.get("prediction", {}).get(corner, {}).get(name)
    assert isinstance(value, float), f"{SIZES} gives no {name} in [prediction.{corner}]"
    return value


# ------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rests(tmp_path_factory):
    shifter = levelshifter.load(SIZES)
    return levelshifter.rest("sky130", shifter, tmp_path_factory.mktemp("sized_shifter"), jobs=JOBS, root=ROOT)


def test_out_rest_of_the_sized_shifter_at_every_corner(rests):
    names = [at.name for at in ngspice.corners("sky130", ROOT)]
    assert sorted(rests) == sorted(names)
    for name in names:
        assert rests[name]["out_rest_v"] == pytest.approx(predicted(name, "out_rest_v"), abs=REST_TOLERANCE_V), name


def test_out_rest_lies_inside_the_predicted_band(rests):
    for name, found in rests.items():
        assert predicted(name, "out_band_low_v") <= found["out_rest_v"] <= predicted(name, "out_band_high_v"), name


# ------------------------------------------------------------------------
# RST element
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def element_runs(tmp_path_factory):
    element = rstelement.load(SIZES)
    work = tmp_path_factory.mktemp("sized_rst")
    return element, {name: rstelement.run_corner("sky130", element, name, work / name, root=ROOT)
                     for name in ("ss_cold", "ff_hot")}


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_rst_resistance_against_u_t_over_i_f(element_runs, corner):
    element, runs = element_runs
    found = runs[corner]
    assert rstelement.prediction_misses(element, runs, [corner]) == []
    assert found["r_on_ohm"] == pytest.approx(predicted(corner, "rst_r_on_hand_ohm"),
                                              rel=rstelement.PREDICTION_TOL)
    assert found["r_on_ohm"] == pytest.approx(predicted(corner, "rst_r_on_ohm"), rel=1e-3)
    low, high = rstelement.R_ON_OHM
    assert low <= found["r_on_ohm"] <= high


def test_rst_charge_is_the_sized_figure(element_runs):
    _, runs = element_runs
    for corner, found in runs.items():
        assert found["q_inject_c"] == pytest.approx(predicted(corner, "rst_q_inject_c"), rel=1e-3, abs=1e-18)
        assert abs(found["q_inject_c"]) <= rstelement.Q_LIMIT_C
