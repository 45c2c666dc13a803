# ========================================================================
# test_block.py  whole-block CMRR, PSRR and VCM generator against hand figures
# ========================================================================
import math

import pytest

from cesta_noise import block


def test_capacitive_cmrr_of_the_plan():
    # 20 fF on 22 pF is C_T/ΔC = 1100, 60.8 dB, against the 59.1 dB that the plan's probe found
    assert block.db(block.cmrr_capacitive(22e-12, 20e-15)) == pytest.approx(60.83, abs=0.01)
    assert block.db(block.cmrr_capacitive(22e-12, 10e-15)) == pytest.approx(66.85, abs=0.01)


def test_pseudo_resistor_cmrr_is_line_frequency_over_its_corner_spread_times_the_noise_gain():
    assert block.cmrr_pseudo_resistor(0.15, 0.1, 107.0) == pytest.approx(50 / 0.015 * 107.0)


def test_pseudo_resistor_cmrr_against_the_conductance_by_hand():
    # Δg = 0.1·1.5e-13 S against ω·C_T = 2π·50 Hz·22 pF gives 4.61e5
    c2, c_total, g = 0.206e-12, 22e-12, 1.5e-13
    f_low = g / (2 * math.pi * c2)
    assert block.cmrr_pseudo_resistor(f_low, 0.1, c_total / c2) == pytest.approx(
        2 * math.pi * 50 * c_total / (0.1 * g), rel=1e-9)


def test_cmrr_terms_add_in_quadrature():
    # C_T = 23.5 pF with ΔC = 10 fF gives 2350; f_low 15 Hz with a 10% spread and a noise gain of 1 gives 33.3
    total = block.cmrr(23.5e-12, 10e-15, 15.0, 0.1, 1.0)
    assert total == pytest.approx(1 / math.hypot(1 / 2350, 1 / (50 / 1.5)), rel=1e-6)
    assert block.db(total) < block.db(50 / 1.5)
    assert block.cmrr(23.5e-12, 10e-15, 15.0, 0.1, 1.0) > 1 / (1 / 2350 + 1 / (50 / 1.5))


def test_psrr_mirror_is_near_the_open_loop_gain():
    a_dm, beta, gm1, gout = 106.0, 1 / 108.0, 5.9e-6, 3.2e-9
    assert block.psrr_mirror(a_dm, beta, gm1, gout) == pytest.approx(106 / 108 * 5.9e-6 / 3.2e-9)


def test_psrr_of_an_unfiltered_vcm_that_follows_vdd_is_the_plans_formula():
    # a VCM that follows VDD fully gives 20·log10(100·50 Hz/f_low) with A_dm = 100
    assert block.db(block.psrr_vcm(100.0, 5.0, 1.0, 1e12)) == pytest.approx(20 * math.log10(100 * 50 / 5.0), abs=1e-6)


def test_vcm_filter_adds_its_own_attenuation():
    plain = block.psrr_vcm(106.0, 0.15, 0.01, 1e12)
    filtered = block.psrr_vcm(106.0, 0.15, 0.01, 0.5)
    assert filtered / plain == pytest.approx(math.hypot(50.0, 0.5) / 0.5, rel=1e-6)


@pytest.mark.parametrize("paths", [(1000.0, 4000.0), (4000.0, 1000.0)])
def test_psrr_paths_add_as_errors_in_both_orders(paths):
    assert block.psrr(*paths) == pytest.approx(800.0)


def test_vcm_resistor_scales_with_the_ratio_and_the_copy():
    # ratio 6.668 of a 116.15 um bias resistor with half the reference current
    length = block.vcm_resistor_length(6.668, 116.15, 0.5)
    assert (length - 0.0592) == pytest.approx(2 * 6.668 * (116.15 - 0.0592))


def test_filter_corner_hand_figure():
    assert block.filter_corner(1.4e-13, 1e-12) == pytest.approx(1.4e-13 / (2 * math.pi * 1e-12))


@pytest.mark.parametrize("call", [
    lambda: block.cmrr_capacitive(22e-12, 0.0),
    lambda: block.cmrr_pseudo_resistor(float("nan"), 0.1, 107.0),
    lambda: block.cmrr_pseudo_resistor(0.15, 0.1, 0.0),
    lambda: block.psrr_mirror(106.0, 1 / 108, 5e-6, -1e-9),
    lambda: block.psrr(),
    lambda: block.vcm_resistor_length(6.6, 116.0, "half"),
])
def test_bad_inputs_fail(call):
    with pytest.raises(block.BlockError):
        call()
