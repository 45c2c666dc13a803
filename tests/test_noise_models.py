# ========================================================================
# test_noise_models.py  noise sources, power sums and the calculator
# ========================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import cli, sources
from cesta_noise.sources import BOLTZMANN, ELECTRON, NoiseError
from cesta_noise.spectrum import Source, Transfer, band_power, band_powers, output_density

CASES = Path(__file__).resolve().parent / "cases"


def white(name, level, transfer=Transfer()):
    return Source(name, lambda f: np.full_like(np.asarray(f, dtype=float), level), transfer, slope=0.0)


# ------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------

def test_exact_si_constants():
    assert BOLTZMANN == 1.380649e-23
    assert ELECTRON == 1.602176634e-19


def test_resistor_of_one_kilohm_against_the_notes():
    density = math.sqrt(sources.resistor_voltage(1e3, 300.0))
    assert density == pytest.approx(4.0e-9, rel=0.02)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.0 * 1e3), rel=1e-12)


def test_norton_form_is_thevenin_over_r_squared():
    assert sources.resistor_current(2e3, 300.0) == pytest.approx(sources.resistor_voltage(2e3, 300.0) / 2e3 ** 2)


def test_channel_noise_is_thermal_noise_of_gamma_gm():
    assert sources.channel_current(5e-6, 0.55, 300.0) == pytest.approx(sources.resistor_current(1 / (0.55 * 5e-6), 300.0))


def test_flicker_with_alpha_one_reproduces_the_notes():
    f = np.array([1.0, 10.0, 100.0])
    expected = 1e-25 / (8e-3 * 10e-6 * 2e-6 * f)
    assert sources.flicker_voltage(1e-25, 8e-3, 10e-6, 2e-6, f) == pytest.approx(expected)


def test_shot_noise_of_a_diode_current():
    assert sources.shot_current(1e-3) == pytest.approx(2 * 1.602176634e-19 * 1e-3)
    assert sources.shot_current(-1e-3) == sources.shot_current(1e-3)


@pytest.mark.parametrize("call", [
    lambda: sources.resistor_voltage(-1e3, 300.0),
    lambda: sources.resistor_voltage(0.0, 300.0),
    lambda: sources.resistor_voltage(1e3, 0.0),
    lambda: sources.resistor_voltage(1e3, -300.0),
    lambda: sources.resistor_current(float("nan"), 300.0),
    lambda: sources.channel_current(1e-6, float("inf"), 300.0),
    lambda: sources.flicker_voltage(1e-25, 8e-3, 1e-6, 1e-6, 0.0),
    lambda: sources.shot_current(float("nan")),
])
def test_bad_source_values_fail(call):
    with pytest.raises(NoiseError):
        call()


# ------------------------------------------------------------------------
# Shaping, sums and integration
# ------------------------------------------------------------------------

@pytest.mark.parametrize("temp, resistance, capacitance", [(300.0, 1e3, 1e-9), (358.15, 2.2e6, 170e-15)])
def test_rc_low_pass_gives_kt_over_c(temp, resistance, capacitance):
    pole = 1 / (2 * math.pi * resistance * capacitance)
    source = white("r", sources.resistor_voltage(resistance, temp), Transfer(1.0, (pole,)))
    assert band_power(source, 0.0, math.inf) == pytest.approx(BOLTZMANN * temp / capacitance, rel=1e-6)


def test_divider_norton_and_thevenin_agree():
    r1, r2, temp = 10e3, 30e3, 300.0
    parallel = r1 * r2 / (r1 + r2)
    thevenin = [white("r1", sources.resistor_voltage(r1, temp), Transfer(r2 / (r1 + r2))),
                white("r2", sources.resistor_voltage(r2, temp), Transfer(r1 / (r1 + r2)))]
    norton = [white("r1", sources.resistor_current(r1, temp), Transfer(parallel)),
              white("r2", sources.resistor_current(r2, temp), Transfer(parallel))]
    expected = 4 * BOLTZMANN * temp * parallel
    assert output_density(thevenin, [1e3])[1][0] == pytest.approx(expected, rel=1e-12)
    assert output_density(norton, [1e3])[1][0] == pytest.approx(expected, rel=1e-12)


def test_uncorrelated_sum_is_the_same_in_both_orders():
    a = white("a", 1e-16, Transfer(2.0, (1e3,)))
    b = Source("b", lambda f: sources.flicker_voltage(3e-24, 8.4e-3, 25e-6, 4e-6, f), Transfer(0.5))
    forward = band_powers([a, b], 1.0, 1e4)
    backward = band_powers([b, a], 1.0, 1e4)
    assert forward[1] == pytest.approx(backward[1], rel=1e-12)
    assert forward[1] == pytest.approx(forward[0]["a"] + forward[0]["b"], rel=1e-12)
    assert forward[0]["a"] != pytest.approx(forward[0]["b"], rel=0.1)


def test_flicker_band_power_is_logarithmic():
    k, cox, w, l = 3e-24, 8.4e-3, 25e-6, 4e-6
    source = Source("f", lambda f: sources.flicker_voltage(k, cox, w, l, f))
    assert band_power(source, 1.0, 1e3) == pytest.approx(k / (cox * w * l) * math.log(1e3), rel=1e-9)


def test_zero_at_origin_makes_a_high_pass():
    source = white("hp", 1.0, Transfer(1 / 10.0, (10.0,), (0.0,)))
    assert source.at_output(np.array([1e6]))[0] == pytest.approx(1.0, rel=1e-9)
    assert source.at_output(np.array([0.1]))[0] == pytest.approx(1e-4, rel=1e-3)


def test_correlated_sources_are_refused():
    with pytest.raises(NoiseError, match="correlated sources are out of scope"):
        Source("a", lambda f: f, correlated=("b",))


@pytest.mark.parametrize("f1, f2", [(1e3, 1e3), (1e3, 10.0), (float("nan"), 1e3), (-1.0, 1e3), (math.inf, math.inf)])
def test_bad_band_fails(f1, f2):
    with pytest.raises(NoiseError):
        band_power(white("a", 1.0), f1, f2)


def test_band_of_an_unknown_density_law_from_zero_fails():
    with pytest.raises(NoiseError, match="source f: its density law is not known, so its band cannot reach 0 Hz"):
        band_power(Source("f", lambda f: 1 / f), 0.0, 1e3)


@pytest.mark.parametrize("transfer", [
    lambda: Transfer(1.0, (0.0,)),
    lambda: Transfer(1.0, (-5.0,)),
    lambda: Transfer(float("nan")),
    lambda: Transfer(1.0, (), (float("inf"),)),
])
def test_bad_transfer_fails(transfer):
    with pytest.raises(NoiseError):
        transfer()


# ------------------------------------------------------------------------
# Band integration at any frequency scale
# ------------------------------------------------------------------------

RC_POLES_HZ = [10.0 ** exponent for exponent in range(-3, 13)]


@pytest.mark.parametrize("pole", RC_POLES_HZ)
def test_rc_low_pass_gives_kt_over_c_at_any_pole(pole):
    temp, resistance = 300.0, 1e3
    capacitance = 1 / (2 * math.pi * resistance * pole)
    source = white("r", sources.resistor_voltage(resistance, temp), Transfer(1.0, (pole,)))
    assert band_power(source, 0.0, math.inf) == pytest.approx(BOLTZMANN * temp / capacitance, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1e3, 1e4), (2e7, 3e9), (1e-2, 5e11)])
def test_two_pole_low_pass_against_its_closed_form(low, high):
    level = 3e-17
    source = white("lp", level, Transfer(2.0, (low, high)))
    expected = 4.0 * level * (math.pi / 2) * low * high / (low + high)
    assert band_power(source, 0.0, math.inf) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.5, 5e3), (1e6, 1e10), (1e-3, 1e12)])
def test_band_pass_against_its_closed_form(low, high):
    # |H|² = g²·f²/((1 + (f/low)²)(1 + (f/high)²)), whose integral is (π/2)·low²·high²/(low + high)
    level, gain = 2e-16, 1 / low
    source = white("bp", level, Transfer(gain, (low, high), (0.0,)))
    expected = level * gain ** 2 * (math.pi / 2) * low ** 2 * high ** 2 / (low + high)
    assert band_power(source, 0.0, math.inf) == pytest.approx(expected, rel=1e-6)
    assert band_power(source, 1e-9 * low, math.inf) == pytest.approx(expected, rel=1e-6)


def test_finite_band_above_a_high_pole_against_its_closed_form():
    pole, level = 1e9, 1e-18
    source = white("r", level, Transfer(1.0, (pole,)))
    expected = level * pole * (math.atan(1e11 / pole) - math.atan(1e8 / pole))
    assert band_power(source, 1e8, 1e11) == pytest.approx(expected, rel=1e-9)


def test_integration_error_over_its_tolerance_fails():
    # a ripple far finer than any corner leaves the integrator's error estimate high
    ripple = Source("ripple", lambda f: 1.0 + np.sin(1e3 * np.asarray(f)) ** 2, slope=0.0)
    with pytest.raises(NoiseError, match="ripple: the band integral's error estimate .* over the tolerance 1e-09"):
        band_power(ripple, 1.0, 1e5)


# ------------------------------------------------------------------------
# Divergent bands
# ------------------------------------------------------------------------

@pytest.mark.parametrize("source, f1", [
    (Source("f", lambda f: sources.flicker_voltage(3e-24, 8e-3, 25e-6, 4e-6, f), slope=-1.0), 1.0),
    (Source("f", lambda f: sources.flicker_voltage(3e-24, 8e-3, 25e-6, 4e-6, f, 0.8), slope=-0.8), 1.0),
    (white("w", 1e-17), 1.0),
    (white("w", 1e-17), 0.0),
    (white("w", 1e-17, Transfer(1.0, (1e3,), (10.0,))), 1.0),
])
def test_band_power_to_infinity_that_does_not_converge_is_refused(source, f1):
    with pytest.raises(NoiseError, match=f"source {source.name}: its band power does not converge"):
        band_power(source, f1, math.inf)


def test_flicker_band_from_zero_does_not_converge():
    source = Source("f", lambda f: 1 / np.asarray(f), Transfer(1.0, (1e3,)), slope=-1.0)
    with pytest.raises(NoiseError, match="source f: its band power does not converge"):
        band_power(source, 0.0, 1e3)


def test_flicker_through_a_band_pass_converges_from_zero_to_infinity():
    # f^-1·f²/((1 + f²)(1 + f²/1e4)) integrates to ln(1e4)/(2·(1e4 − 1))·1e4 in closed form
    source = Source("f", lambda f: 1 / np.asarray(f), Transfer(1.0, (1.0, 100.0), (0.0,)), slope=-1.0)
    expected = 1e4 * math.log(1e4) / (2 * (1e4 - 1))
    assert band_power(source, 0.0, math.inf) == pytest.approx(expected, rel=1e-6)


def test_unknown_density_law_cannot_reach_infinity():
    with pytest.raises(NoiseError, match="source u: its density law is not known"):
        band_power(Source("u", lambda f: np.ones_like(np.asarray(f, dtype=float)), Transfer(1.0, (1e3,))), 1.0, math.inf)


@pytest.mark.parametrize("kind_lines", [
    'kind = "flicker"\nk_v2f = 3e-24\ncox_f_m2 = 8e-3\nw_m = 25e-6\nl_m = 4e-6',
    'kind = "resistor"\nresistance_ohm = 1e3',
])
def test_calculator_refuses_a_divergent_band_with_no_output(tmp_path, capsys, kind_lines):
    path = tmp_path / "case.toml"
    path.write_text(f'temperature_k = 300.0\nband_hz = [1.0, inf]\n[[source]]\nname = "d"\n{kind_lines}\n')
    assert cli.main(["noise", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "source d: its band power does not converge" in captured.err


# ------------------------------------------------------------------------
# Command-line calculator
# ------------------------------------------------------------------------

def values(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_documented_rc_case_gives_kt_over_c(capsys):
    assert cli.main(["noise", str(CASES / "rc_lowpass.toml")]) == 0
    printed = values(capsys.readouterr().out)
    assert printed["rms_total"] ** 2 == pytest.approx(BOLTZMANN * 300.0 / 1e-9, rel=1e-6)
    assert printed["density_r1_f1000"] == pytest.approx(4 * BOLTZMANN * 300.0 * 1e3 / (1 + (1e3 / 159154.94309189535) ** 2), rel=1e-8)
    assert printed["density_total_f159155"] == pytest.approx(printed["density_total_f1000"] / 2, rel=1e-4)


CASE = """temperature_k = 300.0
band_hz = [1.0, 1e3]
spot_hz = [10.0]
[[source]]
name = "r1"
kind = "resistor"
resistance_ohm = 1e3
"""


@pytest.mark.parametrize("old, new, message", [
    ("resistance_ohm = 1e3", "resistance_ohm = -1e3", "positive"),
    ("resistance_ohm = 1e3", "resistance_ohm = 0.0", "positive"),
    ("resistance_ohm = 1e3", "resistance_ohm = nan", "positive and finite"),
    ("temperature_k = 300.0", "temperature_k = 0.0", "temperature_k"),
    ("temperature_k = 300.0", "temperature_k = -10.0", "temperature_k"),
    ("band_hz = [1.0, 1e3]", "band_hz = [1e3, 1e3]", "f1 < f2"),
    ("band_hz = [1.0, 1e3]", "band_hz = [2e3, 1e3]", "f1 < f2"),
    ('kind = "resistor"', 'kind = "popcorn"', "unknown kind"),
    ('kind = "resistor"', 'kind = "resistor"\ncorrelated_with = "r2"', "correlated"),
    ("resistance_ohm = 1e3", "resistance = 1e3", "unknown keys"),
    ("spot_hz = [10.0]", "spot_hz = [nan]", "spot frequencies"),
    ("band_hz = [1.0, 1e3]", "band_hz = [1.0, 1e3", "not a valid TOML"),
])
def test_bad_case_fails_with_no_output(tmp_path, capsys, old, new, message):
    path = tmp_path / "case.toml"
    assert old in CASE
    path.write_text(CASE.replace(old, new))
    assert cli.main(["noise", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("text, message", [
    ("", "the case file has no temperature_k, band_hz, [[source]]"),
    ("temperature_k = 300.0\n", "the case file has no band_hz, [[source]]"),
    ("temperature_k = 300.0\nband_hz = [1.0, 1e3]\n", "the case file has no [[source]]"),
    ('band_hz = [1.0, 1e3]\n[[source]]\nname = "r"\nkind = "resistor"\nresistance_ohm = 1e3\n',
     "the case file has no temperature_k"),
])
def test_case_file_without_a_key_names_the_key(tmp_path, capsys, text, message):
    path = tmp_path / "case.toml"
    path.write_text(text)
    assert cli.main(["noise", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_case_file_fails(tmp_path, capsys):
    assert cli.main(["noise", str(tmp_path / "none.toml")]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "no such case file" in captured.err
