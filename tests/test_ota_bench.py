# ========================================================================
# test_ota_bench.py  tests of the OTA open-loop bench runner
# ========================================================================
import math
import subprocess
from pathlib import Path

import pytest

from cesta_noise import otabench
from cesta_noise.otabench import BenchError

ROOT = Path(__file__).resolve().parent.parent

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
        for quantity in ("gm", "gmbs", "gds"):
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
        otabench.pick_window([(0.3, 61.99, 0.85), (0.4, 20.0, 0.85)], 0.85)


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


def test_tt_bench_agrees_with_hand_check(tmp_path):
    subprocess.run(["make", "netlist", "KIT=sky130"], cwd=ROOT, check=True, capture_output=True)
    result = otabench.run(ROOT, tmp_path, ["tt"])["tt"]
    assert math.isfinite(result["a_ol_db"])
    assert abs(result["a_ol_db"] - result["hand_a_ol_db"]) <= 1.5
