# ========================================================================
# test_block_ngspice.py  block CMRR and rest band at fs_hot against ngspice
# ========================================================================
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cesta_noise import block, blockbench, netlist, ngspice, restband, sizer, sizes

ROOT   = Path(__file__).resolve().parent.parent
SIZES  = ROOT / "design/sky130/sizes.toml"
FIT    = ROOT / "design/sky130/fit.toml"
OTA    = ROOT / "build/sky130/bioamp_ota.spice"
CORNER = "fs_hot"
JOBS   = 2

# common-mode bench
LOW_VCM_V         = 0.30
REST_SLACK_V      = 0.02
OWN_MARGIN_DB     = 20.0
WIDE_SPREAD       = 10.0

# A doubled ΔC lowers the figure by 6 dB, three times this tolerance.
CMRR_TOLERANCE_DB = 2.0

# rest band
BAND_KEYS         = ("out_band_low_v", "out_band_high_v", "out_rest_v")
INSIDE_EDGE_V     = 0.04
OUTSIDE_EDGE_V    = 0.06

@pytest.fixture(scope="module")
def bench():
    assert OTA.exists(), f"{OTA} is missing: run make netlist KIT=sky130 first"
    loaded = sizes.load(SIZES, "sky130")
    text = OTA.read_text()
    stale = [role for role in sizes.ROLES if netlist.role_subckt(loaded.devices[role]) not in text]
    assert not stale, f"{OTA} is not netlisted from {SIZES} ({', '.join(stale)}): run make netlist KIT=sky130"
    return blockbench.setup(CORNER, ROOT)


# ------------------------------------------------------------------------
# Common-mode rejection at 50 Hz
# ------------------------------------------------------------------------

def cases(bench):
    delta_c, spread = blockbench.DELTA_C_F, blockbench.SPREAD
    return {
        "sized":       (bench.vcm_v, delta_c,     spread),
        "low":         (LOW_VCM_V,   delta_c,     spread),
        "matched":     (bench.vcm_v, 0.0,         0.0),
        "low_matched": (LOW_VCM_V,   0.0,         0.0),
        "capacitive":  (bench.vcm_v, delta_c,     0.0),
        "doubled":     (bench.vcm_v, 2 * delta_c, 0.0),
        "wide_spread": (bench.vcm_v, 0.0,         WIDE_SPREAD),
    }


@pytest.fixture(scope="module")
def common_mode(bench, tmp_path_factory):
    work = tmp_path_factory.mktemp("block_cmrr")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(blockbench.run, bench, vcm, work / name, ROOT, delta_c, spread)
                   for name, (vcm, delta_c, spread) in cases(bench).items()}
        return {name: future.result() for name, future in futures.items()}


def test_out_rests_at_the_sized_level(bench, common_mode):
    for name, run in common_mode.items():
        assert run["out_rest"] == pytest.approx(bench.rest_v, abs=REST_SLACK_V), name


@pytest.mark.parametrize("case", [
    pytest.param("sized", id="sized_vcm"),
    pytest.param("low", id="vcm_0.30"),
])
def test_cmrr_against_block_cmrr(bench, common_mode, case):
    run = common_mode[case]
    predicted = blockbench.prediction(bench, run)["cmrr_db"]
    assert abs(run["cmrr_db"] - predicted) <= CMRR_TOLERANCE_DB, \
        f"CMRR at VCM {run['vcm_v']:.3f} V: {run['cmrr_db']:.2f} dB against {predicted:.2f} dB"


def test_capacitive_term_against_the_bench(bench, common_mode):
    run = common_mode["capacitive"]
    predicted = blockbench.prediction(bench, run)["capacitive_db"]
    assert abs(run["cmrr_db"] - predicted) <= CMRR_TOLERANCE_DB, \
        f"CMRR with ΔC alone: {run['cmrr_db']:.2f} dB against C_T/ΔC {predicted:.2f} dB"


def test_doubled_delta_c_leaves_the_tolerance(common_mode):
    drop = common_mode["capacitive"]["cmrr_db"] - common_mode["doubled"]["cmrr_db"]
    assert drop == pytest.approx(20 * math.log10(2), abs=0.5)
    assert drop > 2 * CMRR_TOLERANCE_DB


def test_pseudo_resistor_leak_goes_with_c_total(bench, common_mode):
    # A spread of 10·g0 lifts the leak some 25 dB over the OTA's own, so that it can be read alone.
    run = common_mode["wide_spread"]
    c_total = blockbench.capacitances(bench, run)["c_total_f"]
    leak_db = block.db(2 * math.pi * blockbench.LINE_HZ * c_total / (WIDE_SPREAD * run["g0_s"]))
    predicted = blockbench.prediction(bench, run, delta_c=1e-30, spread=WIDE_SPREAD)["pseudo_resistor_db"]
    assert predicted == pytest.approx(leak_db, abs=0.01)
    assert abs(run["cmrr_db"] - leak_db) <= CMRR_TOLERANCE_DB, \
        f"CMRR with a spread of {WIDE_SPREAD:g}·g0: {run['cmrr_db']:.2f} dB against {leak_db:.2f} dB"


@pytest.mark.parametrize("matched", ["matched", "low_matched"])
def test_ota_rejection_clears_the_prediction(bench, common_mode, matched):
    # the prediction leaves out the OTA's own rejection, which must lie far above it inside the window
    predicted = blockbench.prediction(bench, common_mode["sized"])["cmrr_db"]
    assert common_mode[matched]["cmrr_db"] >= predicted + OWN_MARGIN_DB


# ------------------------------------------------------------------------
# Rest band under the ECG tone
# ------------------------------------------------------------------------

def predicted_band():
    """The sizer's band edges and rest of OUT at fs_hot."""
    predicted = tomllib.loads(SIZES.read_text()).get("prediction", {}).get(CORNER)
    assert isinstance(predicted, dict), f"{SIZES} has no [prediction.{CORNER}]"
    missing = [key for key in BAND_KEYS if not isinstance(predicted.get(key), float)]
    assert not missing, f"{SIZES} [prediction.{CORNER}] lacks {', '.join(missing)}"
    return {key: predicted[key] for key in BAND_KEYS}


@pytest.fixture(scope="module")
def rest_band(tmp_path_factory):
    assert OTA.exists(), f"{OTA} is missing: run make netlist KIT=sky130 first"
    band = predicted_band()
    levels = {"rest": band["out_rest_v"],
              "inside": band["out_band_high_v"] - INSIDE_EDGE_V,
              "outside": band["out_band_high_v"] + OUTSIDE_EDGE_V}
    closed_loop = restband.bench("sky130", CORNER, ROOT)
    work = tmp_path_factory.mktemp("block_rest_band")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(restband.measure, closed_loop, level, work / name, ROOT)
                   for name, level in levels.items()}
        return {name: future.result() for name, future in futures.items()}


def test_thd_at_the_predicted_rest(rest_band):
    run = rest_band["rest"]
    assert run["thd"] < restband.THD_LIMIT, f"THD {run['thd']:.3%} with OUT at {run['rest_v']:.3f} V"


def test_thd_inside_the_predicted_high_edge(rest_band):
    run = rest_band["inside"]
    assert run["thd"] < restband.THD_LIMIT, f"THD {run['thd']:.3%} with OUT at {run['rest_v']:.3f} V"


def test_thd_outside_the_predicted_high_edge(rest_band):
    inside, outside = rest_band["inside"], rest_band["outside"]
    assert outside["thd"] > restband.THD_LIMIT, f"THD {outside['thd']:.3%} with OUT at {outside['rest_v']:.3f} V"
    assert outside["thd"] > inside["thd"]
