# ========================================================================
# test_amplifier.py  closed-loop model against hand calculations
# ========================================================================
import math

import numpy as np
import pytest

from cesta_noise import amplifier, sources
from cesta_noise.spectrum import Source, band_power
from cesta_noise.sources import BOLTZMANN

TEMP_K = 358.15


def loop(f_low=1.0, cin=0.0):
    return amplifier.Feedback(c1=20e-12, c2=0.2e-12, cin=cin, f_low=f_low)


# ------------------------------------------------------------------------
# Referral by |A_dm(f)|²
# ------------------------------------------------------------------------

def test_pseudo_resistor_noise_referred_at_a_high_f_low_against_the_hand_figure():
    # 4kT/R at the OTA input gives 4kTR/(1 + (f/f_low)²) at OUT and 4kT/(R·(2πf·C1)²) at the input
    network = loop(f_low=50.0)
    r = network.resistance
    f = np.array([1.0, 10.0, 100.0, 1000.0])
    s_out = 4 * BOLTZMANN * TEMP_K * r / (1 + (f / 50.0) ** 2)
    referred = network.refer_output(f, s_out)
    hand = 4 * BOLTZMANN * TEMP_K / (r * (2 * math.pi * f * 20e-12) ** 2)
    assert referred == pytest.approx(hand, rel=1e-9)

    # dividing by the peak gain instead gives 1 + (f_low/f)² times less, 26 times at 10 Hz
    by_peak = s_out / (20e-12 / 0.2e-12) ** 2
    assert referred[1] / by_peak[1] == pytest.approx(1 + (50.0 / 10.0) ** 2, rel=1e-9)


def test_pseudo_resistor_band_noise_against_its_closed_form():
    network = loop(f_low=50.0)
    r = network.resistance
    level = 4 * BOLTZMANN * TEMP_K / (r * (2 * math.pi * 20e-12) ** 2)
    source = Source("pr", lambda f: network.refer_output(f, 4 * BOLTZMANN * TEMP_K * r / (1 + (np.asarray(f) / 50.0) ** 2)))
    assert band_power(source, 1.0, 1000.0) == pytest.approx(level * (1 - 1 / 1000.0), rel=1e-7)


def test_ota_noise_is_referred_by_the_capacitor_ratio_in_band():
    network = loop(f_low=1.0, cin=3e-12)
    factor = network.refer_ota(np.array([100.0]), np.array([1.0]))[0]
    corner = 1.0 * 0.2e-12 / network.total
    assert factor == pytest.approx((network.total / 20e-12) ** 2 * (1 + (corner / 100.0) ** 2), rel=1e-9)
    assert factor == pytest.approx(((20e-12 + 0.2e-12 + 3e-12) / 20e-12) ** 2, rel=1e-6)


# ------------------------------------------------------------------------
# Gain and bandwidth
# ------------------------------------------------------------------------

def test_closed_loop_gain_includes_the_loop_gain():
    network = loop(cin=3.4e-12)
    beta = 0.2e-12 / (20e-12 + 0.2e-12 + 3.4e-12)
    a_ol = 10 ** (57.8 / 20)
    assert network.closed_loop_gain(a_ol) == pytest.approx(100 / (1 + 1 / (a_ol * beta)), rel=1e-12)
    assert 20 * math.log10(network.closed_loop_gain(a_ol)) < 39.0


def test_f_high_with_the_effective_load():
    network = loop(cin=3e-12)
    beta = network.beta
    expected = beta * 4e-6 / (2 * math.pi * (2e-12 + 0.2e-12 * (1 - beta)))
    assert network.f_high(4e-6, 2e-12) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("values", [
    dict(c1=0.0, c2=0.2e-12, cin=0.0, f_low=1.0),
    dict(c1=20e-12, c2=-0.2e-12, cin=0.0, f_low=1.0),
    dict(c1=20e-12, c2=0.2e-12, cin=-1e-12, f_low=1.0),
    dict(c1=20e-12, c2=0.2e-12, cin=0.0, f_low=float("nan")),
])
def test_bad_feedback_values_fail(values):
    with pytest.raises(amplifier.ModelError):
        amplifier.Feedback(**values)


# ------------------------------------------------------------------------
# Core noise
# ------------------------------------------------------------------------

def roles(pair_gm=4.5e-6):
    pair = amplifier.Role(pair_gm, 0.43, 3.15e-24, 1.0, 8.16e-3, 800e-12, 0.25e-6)
    nmirror = amplifier.Role(1.46e-6, 0.83, 2.93e-24, 0.84, 8.16e-3, 800e-12, 0.25e-6)
    pmirror = amplifier.Role(1.32e-6, 0.67, 3.26e-25, 0.88, 8.16e-3, 960e-12, 0.25e-6)
    return {"pair": pair, "nmirror": nmirror, "pmirror": pmirror}


def test_core_density_against_the_hand_sum_at_ten_hertz():
    kt4 = 4 * BOLTZMANN * 300.0
    r = roles()
    parts = amplifier.core_input_density(np.array([10.0]), r, 300.0)
    pair = 2 * (kt4 * 0.43 / 4.5e-6 + 3.15e-24 / (8.16e-3 * 800e-12 * 10.0))
    nmirror = 4 * (kt4 * 0.83 * 1.46e-6 + 1.46e-6 ** 2 * 2.93e-24 / (8.16e-3 * 800e-12 * 10.0 ** 0.84)) / 4.5e-6 ** 2
    assert sum(parts["pair"])[0] == pytest.approx(pair, rel=1e-9)
    assert sum(parts["nmirror"])[0] == pytest.approx(nmirror, rel=1e-9)


def test_pair_shot_noise_replaces_the_channel_noise():
    r = roles()
    parts = amplifier.core_input_density(np.array([100.0]), r, 300.0, pair_shot=True)
    assert parts["pair"][0][0] == pytest.approx(2 * sources.shot_current(0.25e-6) / 4.5e-6 ** 2, rel=1e-12)


def test_grid_integral_agrees_with_the_adaptive_one():
    network = loop(cin=3e-12)
    exact = amplifier.band_noise(network, roles(), 300.0)
    quick, _ = amplifier.grid_noise(network, roles(), 300.0)
    for group in exact:
        assert quick[group] == pytest.approx(exact[group], rel=1e-4)
