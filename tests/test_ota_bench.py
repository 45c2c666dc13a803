# ========================================================================
# test_ota_bench.py  tests of the OTA open-loop bench runner
# ========================================================================
import math
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from cesta_noise import ngspice, otabench, sizes
from cesta_noise.otabench import BenchError

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "tests/cases/sizes_sizer_sky130.toml"

NMOS = "msky130_fd_pr__nfet_01v8"
UNITS = [f"m.xota.xm6.xu0_{k}.{NMOS}" for k in range(2)]
LEVELS = [0.0, 0.01, 0.02]

SCALARS = {
    "v_tail": "1.26", "v_x1": "0.87", "v_x2": "0.87", "v_y": "0.92", "v_out": "0.85",
    "i_vdd": "1.2e-06", "gm_pair": "4.4e-06", "i_tail": "4.9e-07", "i_branch_y": "2.4e-07",
    "i_branch_out": "2.4e-07", "i_bias": "2.5e-07", "a_ol_db": "67.2", "ugf_hz": "7.1e+04",
}


def bench_log(skip=None, garble=None, sweep=LEVELS):
    lines = [f"{name} = {garble[1] if garble and garble[0] == name else value}"
             for name, value in SCALARS.items() if name != skip]
    for path in UNITS:
        for quantity in otabench.UNIT_QUANTITIES:
            lines.append(f"@{path}[{quantity}] = 1e-06")
    lines += [f"sweep_point = {level} 67.0 0.85" for level in sweep]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------

def test_complete_log_is_read():
    figures, units, sweep = otabench.parse_output(bench_log(), UNITS, LEVELS)
    assert figures["a_ol_db"] == 67.2
    assert units[UNITS[1]]["gds"] == 1e-6
    assert sweep[2] == (0.02, 67.0, 0.85)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="ugf_hz"):
        otabench.parse_output(bench_log(skip="ugf_hz"), UNITS, LEVELS)


def test_missing_unit_quantity_fails():
    text = bench_log().replace(f"@{UNITS[1]}[gmbs] = 1e-06\n", "")
    with pytest.raises(BenchError, match="gmbs"):
        otabench.parse_output(text, UNITS, LEVELS)


@pytest.mark.parametrize("garbled", ["6.7e+0x1", "nan", ""])
def test_garbled_value_fails(garbled):
    with pytest.raises(BenchError, match="a_ol_db"):
        otabench.parse_output(bench_log(garble=("a_ol_db", garbled)), UNITS, LEVELS)


def test_short_sweep_fails():
    with pytest.raises(BenchError, match="2 points"):
        otabench.parse_output(bench_log(sweep=LEVELS[:2]), UNITS, LEVELS)


def test_garbled_sweep_point_fails():
    text = bench_log().replace("sweep_point = 0.01 67.0 0.85", "sweep_point = 0.01 67.0")
    with pytest.raises(BenchError, match="sweep point"):
        otabench.parse_output(text, UNITS, LEVELS)


# ------------------------------------------------------------------------
# Common-mode window
# ------------------------------------------------------------------------

SWEEP = [(0.30, 61.0, 0.85), (0.31, 62.0, 0.85), (0.32, 66.0, 0.85), (0.33, 67.0, 0.85),
         (0.34, 65.0, 0.85), (0.35, 61.99, 0.85), (0.36, 64.0, 0.85)]


@pytest.mark.parametrize("order", [1, -1])
def test_window_in_both_sweep_directions(order):
    assert otabench.pick_window(SWEEP[::order], 0.85, nominal=0.32) == (0.31, 0.34)


@pytest.mark.parametrize("order", [1, -1])
def test_window_follows_the_run_around_nominal(order):
    assert otabench.pick_window(SWEEP[::order], 0.85, nominal=0.36) == (0.36, 0.36)


def test_window_without_nominal_takes_longest_run():
    assert otabench.pick_window(SWEEP, 0.85, nominal=0.30) == (0.31, 0.34)


def test_window_drops_points_where_out_is_not_held():
    sweep = [(0.30, 66.0, 0.85), (0.31, 66.0, 0.861), (0.32, 66.0, 0.859)]
    assert otabench.pick_window(sweep, 0.85, nominal=0.30) == (0.30, 0.30)
    assert otabench.pick_window(sweep, 0.85, nominal=0.32) == (0.32, 0.32)


def test_window_without_passing_point_fails():
    with pytest.raises(BenchError, match="no VCM"):
        otabench.pick_window([(0.3, 61.99, 0.85), (0.4, 20.0, 0.85)], 0.85, 0.4)


def test_window_is_held_at_the_given_out_level():
    sweep = [(0.30, 66.0, 0.90), (0.31, 66.0, 0.85), (0.32, 66.0, 0.90)]
    assert otabench.pick_window(sweep, 0.90, nominal=0.32) == (0.32, 0.32)
    assert otabench.pick_window(sweep, 0.85, nominal=0.32) == (0.31, 0.31)


# ------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------

def test_stack_resistance_of_two_units():
    bottom = {"gm": 2e-6, "gmbs": 1e-6, "gds": 1e-5}
    top = {"gm": 3e-6, "gmbs": 1e-6, "gds": 1e-8}
    expected = 1e5 + 1e8 + 4e-6 * 1e8 * 1e5
    assert otabench.stack_resistance([bottom, top]) == pytest.approx(expected)


def test_stack_with_zero_conductance_fails():
    with pytest.raises(BenchError):
        otabench.stack_resistance([{"gm": 1e-6, "gmbs": 0.0, "gds": 0.0}])


def test_broken_series_string_fails():
    netlist = (".subckt bioamp_ota VDD VSS INP INN OUT VBP\nXM6 OUT X2 VSS VSS ota_nmirror\n.ends\n"
               ".subckt ota_nmirror D G S B\nXU0_0 D G n0_1 B nfet w=4 l=20\n"
               "XU0_1 n0_2 G S B nfet w=4 l=20\n.ends\n")
    with pytest.raises(BenchError, match="broken series string"):
        otabench.read_roles(netlist)


# ------------------------------------------------------------------------
# Noise groups
# ------------------------------------------------------------------------

PFET = "msky130_fd_pr__pfet_01v8"


def contribution(total, flicker, thermal):
    return {"total": total, "1overf": flicker, "id": thermal}


def made_up_devices():
    return {
        f"m.xota.xm1.xu0.{PFET}":   contribution(5.0, 4.0, 3.0),
        f"m.xota.xm2.xu0.{PFET}":   contribution(5.0, 4.0, 3.0),
        f"m.xota.xm3.xu0_0.{NMOS}": contribution(3.0, 2.0, 1.0),
        f"m.xota.xm8.xu0_0.{PFET}": contribution(2.0, 1.0, 1.0),
        f"m.xota.xm10.xu0.{PFET}":  contribution(1.0, 0.0, 1.0),
    }


def test_group_shares_of_made_up_devices():
    devices = made_up_devices()
    total = math.sqrt(25 + 25 + 9 + 4 + 1)
    figures = otabench.group_noise(devices, total, expected=list(devices))
    assert figures["share_pair_flicker"] == pytest.approx(32 / 64)
    assert figures["share_pair_thermal"] == pytest.approx(18 / 64)
    assert figures["share_nmirror_flicker"] == pytest.approx(4 / 64)
    assert figures["share_pmirror_thermal"] == pytest.approx(1 / 64)
    assert figures["share_tail_bias_flicker"] == 0.0
    assert figures["pair_flicker_fraction"] == pytest.approx(32 / 37)
    assert figures["group_power_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["largest_noise_group"] == "pair"


@pytest.mark.parametrize("path", [f"m.xota.xm11.xu0.{PFET}", "r.xbias.r1", f"m.xdut.xm1.xu0.{PFET}"])
def test_device_outside_every_group_fails(path):
    devices = made_up_devices()
    devices[path] = contribution(1.0, 0.5, 0.5)
    with pytest.raises(BenchError, match="fits no device group"):
        otabench.group_noise(devices, 10.0)


@pytest.mark.parametrize("part", ["total", "1overf", "id"])
def test_missing_contribution_vector_fails(part):
    devices = made_up_devices()
    del devices[f"m.xota.xm3.xu0_0.{NMOS}"][part]
    with pytest.raises(BenchError, match="missing"):
        otabench.group_noise(devices, 10.0)


def test_missing_expected_device_fails():
    devices = made_up_devices()
    expected = [*devices, f"m.xota.xm9.xu1.{PFET}"]
    with pytest.raises(BenchError, match="xm9"):
        otabench.group_noise(devices, 10.0, expected=expected)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_group_in_both_orders(order):
    devices = {f"m.xota.xm5.xu0_0.{NMOS}": contribution(3.0, 2.0, 2.0),
               f"m.xota.xm7.xu0_0.{PFET}": contribution(2.9, 2.0, 2.0)}
    devices = dict(list(devices.items())[::order])
    assert otabench.group_noise(devices, 5.0)["largest_noise_group"] == "nmirror"


NOISE_LOG = f"""inoise_total = 4.3e-06
onoise_total = 5.0e-03
onoise_total.m.xota.xm1.xu0.{PFET} = 3.0e-03
onoise_total.m.xota.xm1.xu0.{PFET}.1overf = 2.8e-03
onoise_total.m.xota.xm1.xu0.{PFET}.id = 1.0e-03
onoise_total.m.xota.xm1.xu0.{PFET}.rbpb = 1.0e-07
"""


def test_contributions_are_read():
    total, devices = otabench.parse_contributions(NOISE_LOG)
    assert total == 5e-3
    assert devices[f"m.xota.xm1.xu0.{PFET}"] == {"total": 3e-3, "1overf": 2.8e-3, "id": 1e-3,
                                                  "rbpb": 1e-7}


def test_missing_total_output_noise_fails():
    with pytest.raises(BenchError, match="onoise_total"):
        otabench.parse_contributions(NOISE_LOG.replace("onoise_total = 5.0e-03\n", ""))


def test_garbled_contribution_fails():
    with pytest.raises(BenchError, match="1overf"):
        otabench.parse_contributions(NOISE_LOG.replace("2.8e-03", "2.8e-0x"))


# ------------------------------------------------------------------------
# Input-referred noise
# ------------------------------------------------------------------------

def decade_grid(per_decade=20, low=1.0, decades=3):
    return [low * 10 ** (k / per_decade) for k in range(per_decade * decades + 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_flat_and_flicker_densities_integrate_to_closed_form(order):
    grid = decade_grid()[::order]
    flat = otabench.integrate_density([(f, 4e-16) for f in grid])
    flicker = otabench.integrate_density([(f, 1e-12 / f) for f in grid])
    assert flat == pytest.approx(4e-16 * 999.0, rel=1e-3)
    assert flicker == pytest.approx(1e-12 * math.log(1000.0), rel=1e-3)


def test_zero_density_fails():
    with pytest.raises(BenchError, match="cannot be integrated"):
        otabench.integrate_density([(1.0, 1e-16), (2.0, 0.0)])


def test_input_noise_divides_by_the_gain_at_each_frequency():
    grid = decade_grid()
    ac_points = [(f, 20 * math.log10(1000.0 / f), -90.0) for f in decade_grid(10, 0.1, 5)]
    noise_points = [(f, 1e-6 * 1000.0 / f, 0.0) for f in grid]
    figures = otabench.input_noise(noise_points, ac_points)
    assert figures["noise_in_uvrms"] == pytest.approx(1e-6 * math.sqrt(999.0) * 1e6, rel=1e-3)
    assert figures["noise_in_1hz_nv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["noise_in_1000hz_nv"] == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize("grid", [decade_grid(20)[:-1], decade_grid(20, 1.01),
                                  [10 ** (3 * k / 59) for k in range(60)]])
def test_noise_run_outside_the_band_or_too_coarse_fails(grid):
    with pytest.raises(BenchError, match="noise run"):
        otabench.check_band(grid)


def test_noise_run_at_the_point_limit_passes():
    otabench.check_band(decade_grid(20))


@pytest.mark.parametrize("value, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_agreement_just_inside_and_past_the_limit(value, passes):
    if passes:
        otabench.check_agreement(value, 1.0, 0.02, "made-up")
    else:
        with pytest.raises(BenchError, match="made-up"):
            otabench.check_agreement(value, 1.0, 0.02, "made-up")


def test_garbled_noise_point_fails():
    with pytest.raises(BenchError, match="noise_point"):
        otabench.parse_points("noise_point = 1 2e-6\n", "noise_point", 3)


def test_missing_noise_points_fail():
    with pytest.raises(BenchError, match="no noise_point"):
        otabench.parse_points("ac_point = 1 60 0\n", "noise_point", 3)


# ------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------

def two_pole_points(sign=0.0, gain=2000.0, dominant=150.0, second=20e3):
    points = []
    for f in decade_grid(50, 0.1, 8):
        response = gain / ((1 + 1j * f / dominant) * (1 + 1j * f / second))
        phase = math.degrees(math.atan(f / dominant) + math.atan(f / second))
        points.append((f, 20 * math.log10(abs(response)), sign - phase))
    return points


def exact_crossing(level_db, gain=2000.0, dominant=150.0, second=20e3):
    low, high = 1.0, 1e7
    for _ in range(200):
        f = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, f / dominant) / math.hypot(1, f / second)
        low, high = (f, high) if 20 * math.log10(magnitude) > level_db else (low, f)
    return f, 180.0 - math.degrees(math.atan(f / dominant) + math.atan(f / second))


@pytest.mark.parametrize("sign", [0.0, 180.0, -180.0])
@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_of_a_two_pole_response(sign, order):
    figures = otabench.loop_figures(two_pole_points(sign)[::order])
    for level, f_key, pm_key in ((40.0, "f_40db_hz", "pm_40db_deg"), (0.0, "f_unity_hz", "pm_unity_deg")):
        frequency, margin = exact_crossing(level)
        assert figures[f_key] == pytest.approx(frequency, rel=2e-3)
        assert figures[pm_key] == pytest.approx(margin, abs=0.2)
    assert figures["f_phase_135_hz"] == pytest.approx(20e3, rel=0.02)


def test_low_frequency_phase_far_from_either_sign_fails():
    with pytest.raises(BenchError, match="low-frequency phase"):
        otabench.loop_figures(two_pole_points(sign=90.0))


def test_gain_below_the_loop_gain_fails():
    with pytest.raises(BenchError, match="below 40 dB"):
        otabench.loop_figures(two_pole_points(gain=99.0))


# ------------------------------------------------------------------------
# Mirror pole estimate
# ------------------------------------------------------------------------

def test_diode_conductance_of_one_unit():
    unit = {"gm": 2e-6, "gmbs": 5e-7, "gds": 1e-8}
    assert otabench.diode_conductance([unit]) == pytest.approx(2.01e-6)


def test_diode_conductance_of_two_units():
    bottom = {"gm": 1e-6, "gmbs": 2e-7, "gds": 3e-6}
    top = {"gm": 2e-6, "gmbs": 4e-7, "gds": 1e-8}
    # i = gm1 + gds1 n = gm2 (1 - n) - gmbs2 n + gds2 (1 - n), with n the middle node
    middle = (top["gm"] + top["gds"] - bottom["gm"]) / (bottom["gds"] + top["gm"] + top["gmbs"] + top["gds"])
    expected = bottom["gm"] + bottom["gds"] * middle
    assert otabench.diode_conductance([bottom, top]) == pytest.approx(expected)


def test_single_mirror_pole_gives_its_own_phase_point():
    assert otabench.mirror_phase_point(1e4, 1e4, 1e12) == pytest.approx(1e4, rel=1e-3)


# ------------------------------------------------------------------------
# Notes on the corners
# ------------------------------------------------------------------------

def noisy(rms, fraction=0.7):
    return {"noise_in_uvrms": rms, "pair_flicker_fraction": fraction}


@pytest.mark.parametrize("order", [1, -1])
def test_noisiest_corner_is_named_in_both_orders(order):
    budget = otabench.OTA_NOISE_UVRMS
    results = dict(list({"tt": noisy(budget - 0.01), "ff_hot": noisy(budget + 0.01)}.items())[::order])
    notes = otabench.noise_notes(results)
    assert len(notes) == 1 and "ff_hot" in notes[0]


def test_corners_inside_every_limit_give_no_note():
    assert otabench.noise_notes({"tt": noisy(otabench.OTA_NOISE_UVRMS - 0.01, 0.60)}) == []


def test_pair_flicker_share_just_below_the_limit_is_named():
    notes = otabench.noise_notes({"tt": noisy(4.0), "ss_cold": noisy(4.0, 0.599)})
    assert len(notes) == 1 and "ss_cold" in notes[0]


# ------------------------------------------------------------------------
# Corner conditions from the sizes
# ------------------------------------------------------------------------

CORNERS = ngspice.corners("sky130", ROOT)


def short_sizes(tmp_path, corner="ff_hot"):
    path = tmp_path / "sizes.toml"
    text = SIZER.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{corner} "))
    path.write_text(text.replace(line + "\n", ""))
    return path


def test_conditions_without_new_tables_are_those_of_before():
    conditions = otabench.corner_conditions(sizes.load(ROOT / "tests/cases/sizes_hand_sky130.toml"), CORNERS)
    assert conditions == {at.name: {"iref": 2.5e-7, "vcm": 0.4, "vout_op": 0.85} for at in CORNERS}


def test_conditions_follow_the_bias_cell_at_each_corner():
    conditions = otabench.corner_conditions(sizes.load(SIZER), CORNERS)
    assert {name: value["iref"] for name, value in conditions.items()} == {
        "tt": 3.0e-7, "ss_cold": 2.4e-7, "sf_cold": 2.5e-7, "ff_hot": 3.6e-7, "fs_hot": 3.5e-7}
    assert all((value["vcm"], value["vout_op"]) == (0.45, 0.9) for value in conditions.values())


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_corner_table_short_of_a_corner_is_refused(tmp_path, corner):
    loaded = sizes.load(short_sizes(tmp_path, corner))
    with pytest.raises(BenchError, match=rf"no current for corner {corner}$"):
        otabench.corner_conditions(loaded, CORNERS)
    others = [at for at in CORNERS if at.name != corner]
    assert set(otabench.corner_conditions(loaded, others)) == {at.name for at in others}


def test_bench_refuses_a_sizes_file_short_of_a_corner_before_it_runs(tmp_path):
    out = tmp_path / "bench"
    with pytest.raises(BenchError, match="no current for corner sf_cold"):
        otabench.run(ROOT, out, sizes_path=short_sizes(tmp_path, "sf_cold"))
    assert not out.exists()


@pytest.mark.parametrize("name", ["vcm", "vout_op"])
@pytest.mark.parametrize("below, fails", [(0.0, True), (-0.01, True), (0.001, False)])
def test_level_at_or_above_the_supply_is_refused(name, below, fails):
    at = ngspice.corner("sky130", "ss_cold", ROOT)
    field = {"vcm": "vcm_v", "vout_op": "out_rest_v"}[name]
    loaded = replace(sizes.load(SIZER), **{field: at.vdd - below})
    if fails:
        with pytest.raises(BenchError, match=rf"corner ss_cold: {name} = .* not below the 1.62 V supply"):
            otabench.corner_conditions(loaded, [at])
    else:
        assert otabench.corner_conditions(loaded, [at])["ss_cold"][name] == at.vdd - below


def test_corner_deck_sets_the_conditions():
    lines = [".subckt bioamp_ota VDD VSS INP INN OUT VBP", *(f"XM{k} a b c d ota_unit" for k in range(1, 11)),
             ".ends", ".subckt ota_unit D G S B", "XU0 D G S B nfet w=1 l=1", ".ends"]
    roles = otabench.read_roles("\n".join(lines))
    at = ngspice.corner("sky130", "ss_cold", ROOT)
    text = otabench.corner_deck(at, "gmin=1e-20", {"iref": 2.4e-7, "vcm": 0.45, "vout_op": 0.9}, roles)
    assert ".param vdd=1.62 iref=2.4e-07 cload=2e-12" in text.splitlines()
    assert ".param vcm=0.45 vout_op=0.9" in text.splitlines()


@pytest.mark.parametrize("line", [".param vcm=0.4 vout_op=0.85", ".PARAM vout_op = 0.85", ".param x=1 iref=1e-7"])
def test_bench_that_sets_a_corner_parameter_itself_is_refused(line):
    with pytest.raises(BenchError, match="which corner.spice sets per corner"):
        otabench.check_bench_params(f"VCM CM GND dc {{vcm}}\n{line}\n.include corner.spice\n")


def test_bench_that_only_uses_the_corner_parameters_passes():
    otabench.check_bench_params("VCM CM GND dc {vcm}\nVOUTREF OREF GND dc {vout_op}\n.param vcmx=1\n")


# ------------------------------------------------------------------------
# Bench at tt
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_result(tmp_path_factory):
    subprocess.run(["make", "netlist", "KIT=sky130"], cwd=ROOT, check=True, capture_output=True)
    return otabench.run(ROOT, tmp_path_factory.mktemp("ota_bench"), ["tt"])["tt"]


def test_tt_bench_agrees_with_hand_check(tt_result):
    assert math.isfinite(tt_result["a_ol_db"])
    assert abs(tt_result["a_ol_db"] - tt_result["hand_a_ol_db"]) <= 1.5


def test_tt_bench_records_its_conditions(tt_result):
    loaded = sizes.load(ROOT / "design/sky130/sizes.toml")
    iref, vcm = loaded.i_ref_at("tt"), loaded.vcm_at("tt")
    assert (tt_result["iref"], tt_result["vcm"], tt_result["vout_op"]) == (iref, vcm, loaded.out_rest_v)
    assert tt_result["i_bias"] == pytest.approx(iref, rel=1e-3)
    assert abs(tt_result["v_out"] - loaded.out_rest_v) <= otabench.OUT_HELD_V


def test_tt_noise_is_held_by_the_pair_and_by_ngspice(tt_result):
    assert tt_result["pair_flicker_fraction"] >= 0.60
    assert abs(tt_result["noise_in_uvrms"] / tt_result["noise_in_ngspice_uvrms"] - 1) <= 0.02
    assert abs(tt_result["group_power_error"]) <= 0.01
    assert 60.0 <= tt_result["pm_40db_deg"] <= 90.0
