# ========================================================================
# test_sizer_dc.py  sizer of the DC path, VCM, shifter and RST
# ========================================================================
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import levelshifter, pseudoresistor, rstelement, sizer
from test_sizer import GOAL, good_case

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.toml"



# ------------------------------------------------------------------------
# Targets of the whole block
# ------------------------------------------------------------------------

def test_a_block_inside_every_target_has_no_miss():
    assert sizer.misses({"tt": good_case(), "ff_hot": good_case()}, GOAL, 7.0) == []


@pytest.mark.parametrize("changes, message", [
    ({"noise_block_uvrms": 5.401}, "block noise 5.401 uVrms at ff_hot over 5.400 uVrms"),
    ({"swing_margin_v": 0.0599}, "OUT's swing margin 0.060 V at ff_hot under 0.06 V"),
    ({"out_rest_v": 0.6999}, "OUT rests outside its band at ff_hot"),
    ({"out_rest_v": 0.9001}, "OUT rests outside its band at ff_hot"),
    ({"cmrr_db": 65.99}, "CMRR 66.0 dB at ff_hot under 66 dB"),
    ({"psrr_db": 65.99}, "PSRR 66.0 dB at ff_hot under 66 dB"),
    ({"f_low_hz": 1.701}, "f_low 1.701 Hz at ff_hot over 1.7 Hz"),
    ({"peak_db": 0.301}, "the slow loop peaks by 0.30 dB at ff_hot, over 0.3 dB"),
    ({"f_vcm_filter_hz": 1.001}, "the VCM filter's corner 1.001 Hz at ff_hot over 1.0 Hz"),
    ({"rst_r_on_ohm": 0.499e9}, "resistance 0.499 GOhm at ff_hot under 0.5 GOhm"),
    ({"rst_r_on_ohm": 3.001e9}, "resistance 3.001 GOhm at ff_hot over 3 GOhm"),
    ({"rst_q_inject_c": -1.701e-15}, "injects 1.701 fC at ff_hot, over 1.7 fC"),
    ({"rst_q_inject_c": 1.701e-15}, "injects 1.701 fC at ff_hot, over 1.7 fC"),
    ({"rst_g_off_share": 0.1001}, "conducts 0.100 of the pseudo-resistor at ff_hot, over 0.1"),
])
def test_a_case_just_past_each_block_target_is_a_miss(changes, message):
    found = sizer.misses({"tt": good_case(), "ff_hot": good_case(**changes)}, GOAL, 7.0)
    assert len(found) == 1 and message in found[0], found


def test_off_conductance_counts_at_the_off_corner_only():
    found = sizer.misses({"tt": good_case(rst_g_off_share=0.5), "ff_hot": good_case()}, GOAL, 7.0)
    assert found == []


def test_results_without_the_off_corner_fail():
    with pytest.raises(sizer.SizerError, match="off corner ff_hot"):
        sizer.misses({"tt": good_case(), "ss_cold": good_case()}, GOAL, 7.0)


@pytest.mark.parametrize("name", ["swing_margin_v", "out_rest_v", "cmrr_db", "peak_db", "rst_q_inject_c"])
def test_a_missing_block_figure_fails(name):
    broken = good_case()
    del broken[name]
    with pytest.raises(KeyError):
        sizer.misses({"ff_hot": good_case(), "tt": broken}, GOAL, 7.0)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_rst_resistance_picks_in_both_orders(order):
    values = {"tt": good_case(rst_r_on_ohm=0.4e9), "ff_hot": good_case(rst_r_on_ohm=3.5e9)}
    found = sizer.misses({name: values[name] for name in order}, GOAL, 7.0)
    assert any("0.400 GOhm at tt under" in line for line in found)
    assert any("3.500 GOhm at ff_hot over" in line for line in found)


# ------------------------------------------------------------------------
# Shift resistor and rest band
# ------------------------------------------------------------------------

class At:
    def __init__(self, name):
        self.name = name


def rest_case(low, high, vcm, vgs, v_resistor, shifter_l_um):
    result = good_case(out_band_low_v=low, out_band_high_v=high, vcm_v=vcm)
    entry = {"vgs_v": vgs, "v_resistor_v": v_resistor, "shifter_l_um": shifter_l_um}
    return result, entry


def centred(order, cases):
    design = sizer.first_guess("sky130")
    design = replace(design, shifter=replace(design.shifter, resistor_l_um=50.0))
    results = {name: cases[name][0] for name in order}
    dc = {name: cases[name][1] for name in order}
    return sizer.centre_rest(design, results, {name: (At(name),) for name in order}, dc).resistor_l_um


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_shift_resistor_centres_the_common_range_in_both_orders(order):
    head = levelshifter.RESISTOR_HEAD_UM
    # 2 mV/um cold, 4 mV/um hot; cold allows 10 to 60 um of body, hot 5 to 40 um
    cases = {"cold": rest_case(0.70 + 0.020, 0.70 + 0.120, 0.40, 0.30, 0.002 * 50, 50 + head),
             "hot": rest_case(0.75 + 0.020, 0.75 + 0.160, 0.45, 0.30, 0.004 * 50, 50 + head)}
    assert centred(order, cases) == pytest.approx((10 + 40) / 2 + head, abs=0.01)


def test_shift_resistor_keeps_its_shortest_body_below_zero_drop():
    head = levelshifter.RESISTOR_HEAD_UM
    cases = {"cold": rest_case(0.60, 0.68, 0.40, 0.30, 0.1, 50 + head)}
    assert centred(("cold",), cases) == pytest.approx(sizer.SHIFT_BODY_MIN_UM + head, abs=0.01)


def test_shift_resistor_without_a_drop_fails():
    cases = {"cold": rest_case(0.70, 0.90, 0.40, 0.30, 0.0, 50.0)}
    with pytest.raises(sizer.SizerError, match="carries no drop"):
        centred(("cold",), cases)


# ------------------------------------------------------------------------
# Slow loop
# ------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.25, 1.0, 4.0, 30.0])
def test_slow_loop_peak_against_the_squared_magnitude(ratio):
    # |H|² = w²(w² + wp²)/((wl·wp − w²)² + w²·wp²) for H = s(s + wp)/(s² + s·wp + wl·wp)
    wl, wp = 1.0, ratio
    w = np.logspace(-4, 4, 400001)
    squared = w ** 2 * (w ** 2 + wp ** 2) / ((wl * wp - w ** 2) ** 2 + w ** 2 * wp ** 2)
    expected = 10 * math.log10(squared.max())
    assert sizer.slow_loop_peak_db(wl, wp) == pytest.approx(expected, abs=2e-3)


def test_slow_loop_peak_falls_as_the_lowpass_corner_rises():
    peaks = [sizer.slow_loop_peak_db(1.0, ratio) for ratio in (1.0, 4.0, 22.0, 100.0)]
    assert peaks == sorted(peaks, reverse=True) and peaks[0] > 1.0 and peaks[-1] < 0.1


# ------------------------------------------------------------------------
# RST replica
# ------------------------------------------------------------------------

TEMPS = {"ss_cold": -40.0, "tt": 27.0, "ff_hot": 85.0}


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_replica_units_centre_the_resistance_in_both_orders(order):
    currents = {"ss_cold": 57e-9, "ff_hot": 119e-9}
    count = sizer.rst_replica_units({name: currents[name] for name in order}, TEMPS)
    assert count == 64
    values = [rstelement.thermal_voltage(TEMPS[name]) * count / (sizer.RST_REPLICA_RATIO * current)
              for name, current in currents.items()]
    low, high = rstelement.R_ON_OHM
    assert low < min(values) and max(values) < high


def test_replica_units_follow_a_fourfold_current():
    currents = {"ss_cold": 4 * 57e-9, "ff_hot": 4 * 119e-9}
    assert sizer.rst_replica_units(currents, TEMPS) == 256


def test_replica_units_without_currents_fail():
    with pytest.raises(sizer.SizerError, match="reference current"):
        sizer.rst_replica_units({}, TEMPS)


def test_replica_feed_copies_the_ratio():
    feed = sizer.rst_feed(sizer.first_guess("sky130"))
    assert feed["ratio"] == pytest.approx(sizer.RST_REPLICA_RATIO, rel=1e-3)
    assert feed["series"] == sizer.RST_FEED_SERIES
    assert feed["model"] == "sky130_fd_pr__pfet_01v8"


def test_vcm_copy_is_one_bias_unit():
    design = sizer.first_guess("sky130")
    bias = design.devices["bias"]
    copy = sizer.vcm_copy(design)
    assert (copy["copy_w_um"], copy["copy_l_um"], copy["copy_model"]) == (bias.w_um, bias.l_um, bias.model)


def test_copy_deck_refuses_a_bias_pmos_of_several_units():
    design = sizer.first_guess("sky130")
    bias = design.devices["bias"]
    design = replace(design, devices={**design.devices, "bias": sizer.with_count(bias, parallel=2)})
    with pytest.raises(sizer.SizerError, match="one unit"):
        sizer.copy_deck(design, 82e-9, 0.375)


def test_measured_copies_set_the_vcm_share_and_the_feed():
    design = sizer.first_guess("sky130")
    dc = {"tt": {"vcm_copy": 1.03, "feed_ratio": 0.06}}
    found = sizer.with_copies(design, dc)
    assert found.vcm_share == pytest.approx(1.09)
    assert found.feed_ratio == pytest.approx(0.06)
    assert sizer.rst_feed(found)["ratio"] == pytest.approx(0.06)


# ------------------------------------------------------------------------
# Alternation that returns
# ------------------------------------------------------------------------

def test_a_return_to_an_earlier_design_is_found():
    first = sizer.first_guess("sky130")
    pair = first.devices["pair"]
    second = replace(first, devices={**first.devices, "pair": sizer.with_count(pair, parallel=pair.parallel + 4)})
    held = [(first, None), (second, None)]
    assert sizer.returning(held, first) == 0
    assert sizer.returning(held, replace(first, c1_units=first.c1_units + 5)) is None
    assert sizer.returning(held[:1], first) is None


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_committed_sizes_hold_every_dc_path_table():
    table = tomllib.loads(SIZES.read_text())
    for name in ("pseudo_resistor", "vcm_generator", "lowpass", "level_shifter", "rst_element", "rst_feed",
                 "rst_switch", "rst_inverter"):
        assert name in table, name
    for case, prediction in table["prediction"].items():
        for name in ("f_low_hz", "noise_block_uvrms", "cmrr_db", "psrr_db", "out_rest_v", "out_band_low_v",
                     "out_band_high_v", "rst_r_on_ohm", "rst_q_inject_c", "i_block_a"):
            assert isinstance(prediction.get(name), float), (case, name)


@pytest.mark.parametrize("module, table, key, value, error", [
    (levelshifter, "level_shifter", "resistor_l_um", '"long"', levelshifter.LevelShifterError),
    (rstelement, "rst_element", "replica_parallel", "6.5", rstelement.RstElementError),
    (pseudoresistor, "pseudo_resistor", "pairs", "-1", pseudoresistor.PseudoResistorError),
])
def test_a_garbled_section_of_the_committed_sizes_fails(tmp_path, module, table, key, value, error):
    lines = SIZES.read_text().splitlines()
    start = lines.index(f"[{table}]")
    for index in range(start + 1, len(lines)):
        if lines[index].split("=")[0].strip() == key:
            lines[index] = f"{key} = {value}"
            break
    else:
        pytest.fail(f"no {key} in [{table}]")
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    module.load(SIZES)
    with pytest.raises(error):
        module.load(path)


def cycle_of(order, broken, monkeypatch):
    first = sizer.first_guess("sky130")
    pair = first.devices["pair"]
    designs = {"large": replace(first, devices={**first.devices, "pair": sizer.with_count(pair, parallel=16)}),
               "small": replace(first, devices={**first.devices, "pair": sizer.with_count(pair, parallel=8)})}
    names = {id(design): name for name, design in designs.items()}
    monkeypatch.setattr(sizer, "case_currents", lambda runs, tc, corners: {})
    monkeypatch.setattr(sizer, "standing",
                        lambda design, fitted, fits, cases, dc, goal: (broken[(names[id(design)], fits)], False, 5.0))
    cycle = [(designs[name], (None, f"fit of {name}", None), {}) for name in order]
    return names[id(sizer.cycle_choice(cycle, GOAL, {}, []))]


@pytest.mark.parametrize("order", [("large", "small"), ("small", "large")])
def test_cycle_choice_holds_each_design_to_every_fit_of_the_cycle(order, monkeypatch):
    # the small design meets its own fit but breaks a target under the large one's
    broken = {("large", "fit of large"): 0, ("large", "fit of small"): 0,
              ("small", "fit of small"): 0, ("small", "fit of large"): 1}
    assert cycle_of(order, broken, monkeypatch) == "large"


@pytest.mark.parametrize("order", [("large", "small"), ("small", "large")])
def test_cycle_choice_takes_the_smaller_of_two_clean_designs(order, monkeypatch):
    broken = {(name, f"fit of {other}"): 0 for name in ("large", "small") for other in ("large", "small")}
    assert cycle_of(order, broken, monkeypatch) == "small"
