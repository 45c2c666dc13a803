# ========================================================================
# test_restband.py  rest band of OUT under a 5 mV ECG tone
# ========================================================================
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import ngspice, restband
from cesta_noise.restband import Band, RestBandError

ROOT = Path(__file__).resolve().parent.parent
OTA = ROOT / "build/sky130/bioamp_ota.spice"


def tone(amplitudes, phases=None, offset=0.0, periods=3, points=400, hz=10.0):
    time = np.arange(periods * points + 1) / (points * hz)
    phases = phases or [0.0] * len(amplitudes)
    signal = offset + sum(value * np.sin(2 * np.pi * (k + 1) * hz * time + phase)
                          for k, (value, phase) in enumerate(zip(amplitudes, phases)))
    return time, signal


# ------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------

def test_thd_of_a_known_tone():
    time, signal = tone([0.5, 0.005, 0.0025], phases=[0.3, 1.1, -0.7], offset=0.85)
    amplitudes = restband.harmonics(time, signal, 10.0)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-9)
    assert amplitudes[1:3] == pytest.approx([0.005, 0.0025], rel=1e-6)
    assert restband.thd(amplitudes) == pytest.approx(math.sqrt(0.01 ** 2 + 0.005 ** 2), rel=1e-6)


@pytest.mark.parametrize("cut, message", [
    (lambda time, signal: (time[:300], signal[:300]), "shorter than 1 periods"),
    (lambda time, signal: (np.delete(time, 5), np.delete(signal, 5)), "uniformly sampled"),
    (lambda time, signal: (time, signal[:-1]), "the same length"),
])
def test_bad_record_fails(cut, message):
    with pytest.raises(RestBandError, match=message):
        restband.harmonics(*cut(*tone([0.5, 0.005])), 10.0)


@pytest.mark.parametrize("log, message", [
    ("  No. Harmonics: 10, THD: 1.08355 %, Gridsize: 200\n", None),
    ("no fourier output\n", "THD 0 times"),
    ("THD: 1.0 %\nTHD: 2.0 %\n", "THD 2 times"),
    ("  No. Harmonics: 10, THD: nan-ish %\n", "cannot read the THD"),
])
def test_fourier_line(log, message):
    if message is None:
        assert restband.fourier_thd(log) == pytest.approx(0.0108355)
    else:
        with pytest.raises(RestBandError, match=message):
            restband.fourier_thd(log)


# ------------------------------------------------------------------------
# Band edges, common band and margin
# ------------------------------------------------------------------------

def test_edges_just_past_each_limit():
    thd = {0.70: 0.010001, 0.72: 0.010000, 0.80: 0.004, 0.86: 0.009999, 0.88: 0.010001}
    assert restband._edges("tt", thd) == (0.72, 0.86)
    assert restband._edges("tt", {0.80: 0.0111, 0.82: 0.0105}) == (None, None)


def test_edges_with_a_failing_level_inside_fail():
    with pytest.raises(RestBandError, match="fails at 0.800 V between them"):
        restband._edges("tt", {0.76: 0.009, 0.80: 0.011, 0.84: 0.009})


@pytest.mark.parametrize("first, second, expected", [
    ((0.740, 0.855), (0.855, 0.930), (0.855, 0.855)),
    ((0.700, 0.900), (0.750, 0.850), (0.750, 0.850)),
    ((0.740, 0.800), (0.855, 0.930), None),
])
def test_common_band_in_both_orders(first, second, expected):
    bands = [Band("a", {}, *first), Band("b", {}, *second)]
    assert restband.common(bands) == expected
    assert restband.common(bands[::-1]) == expected


def test_common_band_without_a_band_at_one_corner():
    bands = [Band("tt", {}, 0.855, 0.93), Band("ff_hot", {0.99: 0.011})]
    assert restband.common(bands) is None
    assert restband.common(bands[::-1]) is None
    with pytest.raises(RestBandError, match="no band is given"):
        restband.common([])


def test_margin():
    item = Band("ss_cold", {}, 0.74, 0.855)
    assert restband.margin(item, 0.838) == pytest.approx(0.017)
    assert restband.margin(item, 0.735) == pytest.approx(-0.005)
    with pytest.raises(RestBandError, match="holds no level within 1% THD"):
        restband.margin(Band("fs_hot", {1.0: 0.013}), 0.99)


# ------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(RestBandError, match="unknown kit 'nokit'"):
        restband.bench("nokit", "tt", ROOT)


@pytest.mark.parametrize("level", [[], [0.8, float("nan")], [-0.1]])
def test_bad_rest_levels_fail(level):
    with pytest.raises(RestBandError, match="rest level"):
        restband._levels(level)


def test_bad_bisection_step_fails(tmp_path):
    with pytest.raises(RestBandError, match="bisection step must be positive"):
        restband.band("sky130", "tt", [0.9], tmp_path, refine_v=0.0, root=ROOT)


def test_missing_netlist_fails(project_copy):
    with pytest.raises(RestBandError, match="bioamp_ota.spice is missing"):
        restband.bench("sky130", "tt", project_copy(netlist=False))


def test_sizes_without_predictions_fail(project_copy):
    text = (ROOT / "design/sky130/sizes.toml").read_text().replace("[prediction.ss_cold]", "[guess.ss_cold]")
    with pytest.raises(RestBandError, match=r"\[prediction.ss_cold\] gives no c1_f"):
        restband.bench("sky130", "ss_cold", project_copy(text))


def test_missing_include_fails_the_run(tmp_path):
    setup = replace(restband.bench("sky130", "tt", ROOT), ota=tmp_path / "missing.spice")
    with pytest.raises(ngspice.NgspiceError):
        restband.measure(setup, 0.9, tmp_path / "run", ROOT)


# ------------------------------------------------------------------------
# Closed loop at ss_cold
# ------------------------------------------------------------------------

INSIDE, BELOW, ABOVE = 0.80, 0.62, 0.94


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    assert OTA.exists(), f"{OTA} is missing: run make netlist KIT=sky130 first"
    return restband.band("sky130", "ss_cold", [ABOVE, INSIDE, BELOW], tmp_path_factory.mktemp("restband"),
                         jobs=3, root=ROOT)


def test_band_holds_the_inside_level_only(cold):
    assert (cold.low_v, cold.high_v) == (INSIDE, INSIDE)
    assert cold.thd[INSIDE] < 0.7 * restband.THD_LIMIT
    assert cold.thd[BELOW] > restband.THD_LIMIT and cold.thd[ABOVE] > restband.THD_LIMIT
    assert cold.best_v == INSIDE


def test_run_against_fourier_and_the_closed_loop_gain(cold):
    setup = restband.bench("sky130", "ss_cold", ROOT)
    expected = restband.INPUT_PEAK_V * 10 ** (setup.gain_db / 20)
    for level, run in cold.runs.items():
        assert run["thd"] == pytest.approx(run["thd_fourier"], rel=0.01), level
        assert run["out_rest_v"] == pytest.approx(level, abs=1e-3)
    assert cold.runs[INSIDE]["fundamental_v"] == pytest.approx(expected, rel=0.02)
