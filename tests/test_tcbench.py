# ========================================================================
# test_tcbench.py  resistor scaling of the TC bench
# ========================================================================
import math
from pathlib import Path

import pytest

from cesta_noise import ngspice, tcbench

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------

def lengths(text):
    return [float(match[1]) for match in tcbench.LENGTH.findall(text)]


def test_every_poly_body_is_scaled_and_nothing_else():
    text, count = tcbench.scale_resistors((CASES / "tc_netlist.spice").read_text(), 1.2)
    assert count == 2
    found = lengths(text)
    assert found[0] == pytest.approx(0.0592 + 1.2 * (123.56 - 0.0592), rel=1e-6)
    assert found[1] == pytest.approx(0.0592 + 1.2 * (589.72 - 0.0592), rel=1e-6)
    assert "w=4 l=8" in text


@pytest.mark.parametrize("factor", [0.8, 1.25])
def test_a_factor_on_either_side_of_one_moves_the_length_its_way(factor):
    text, _ = tcbench.scale_resistors("XU0 P N B sky130_fd_pr__res_xhigh_po_0p35 l=100\n", factor)
    assert (lengths(text)[0] > 100) == (factor > 1)


def test_a_netlist_without_poly_resistor_fails():
    with pytest.raises(tcbench.TcBenchError, match="no sky130_fd_pr__res_xhigh_po"):
        tcbench.scale_resistors("XU0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=8\n", 1.1)


def test_a_resistor_without_length_fails():
    with pytest.raises(tcbench.TcBenchError, match="0 l= values"):
        tcbench.scale_resistors("XU0 P N B sky130_fd_pr__res_xhigh_po_0p35 w=0.35\n", 1.1)


def test_a_resistor_shorter_than_its_heads_fails():
    with pytest.raises(tcbench.TcBenchError, match="no body"):
        tcbench.scaled_length(0.05, 1.1)


@pytest.mark.parametrize("factor", [0.0, -1.0, math.nan, 1])
def test_a_garbled_factor_fails(factor):
    with pytest.raises(tcbench.TcBenchError, match="factor"):
        tcbench.scale_resistors("XU0 P N B sky130_fd_pr__res_xhigh_po_0p35 l=100\n", factor)


def test_a_bench_without_control_block_fails():
    with pytest.raises(tcbench.TcBenchError, match="no .control"):
        tcbench.bench_body("* title\nXDUT a b bioamp\n.end\n")


def test_outside_signoff_the_bench_fails():
    with pytest.raises(tcbench.TcBenchError, match="SIGNOFF_HEADER"):
        tcbench.environment({"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "y", "SIGNOFF_CORNER": "tt"})


# ------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------

def test_scaled_resistor_draws_the_inverse_current(tmp_path):
    """One res_xhigh_po of the bias resistor's length, scaled by 1.18, against the unscaled one."""
    at = ngspice.corner("sky130", "ss_cold")
    plain = "XR a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=123.56\n"
    scaled, _ = tcbench.scale_resistors(plain, 1.18)
    currents = []
    for name, line in (("plain", plain), ("scaled", scaled)):
        body = f"va a 0 0.07\n{line}.control\nop\nlet i_a = -i(va)\nprint i_a\n.endc\n"
        log = ngspice.run("sky130", at, body, tmp_path / name, title="scaled resistor")
        currents.append(ngspice.values(log, ["i_a"])["i_a"])
    assert currents[0] / currents[1] == pytest.approx(1.18, rel=0.01)
