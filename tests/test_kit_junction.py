# ========================================================================
# test_kit_junction.py  sky130 junction leakage behind the RST wells and pseudo-resistors
# ========================================================================
import pytest

from cesta_noise import ngspice

DECK = """
vd   d  0 0.37
vs   s  0 0.37
vg   g  0 0
x1   d  g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
vd2  d2 0 0.37
vs2  s2 0 0.37
x2   d2 g s2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
vd3  d3 0 0.37
vs3  s3 0 0.37
vb3  b3 0 0.37
x3   d3 g s3 b3 sky130_fd_pr__nfet_01v8 w=0.42 l=8
.control
op
let leak_long  = -i(vd)
let leak_short = -i(vd2)
let leak_well  = abs(i(vd3))
print leak_long leak_short leak_well
.endc
"""


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_a_junction_to_vss_leaks_ten_femtoamperes_at_every_corner(tmp_path, corner):
    """Drain and source at 0.37 V with the gate at VSS: each junction to a VSS bulk passes the kit's flat
    saturation current, while the same device with its bulk on its terminals passes none."""
    at = ngspice.corner("sky130", corner)
    found = ngspice.values(ngspice.run("sky130", at, DECK, tmp_path, title="junction leakage"),
                           ["leak_long", "leak_short", "leak_well"])
    assert found["leak_long"] == pytest.approx(1e-14, rel=0.05)
    assert found["leak_short"] == pytest.approx(1e-14, rel=0.05)
    assert found["leak_well"] < 1e-17


PSEUDO_RESISTOR = """
va  a  0 0.374
vb  b  0 0.384
xa  n1 n1 a a sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb  n1 n1 b b sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
va2 a2 0 0.374
vb2 b2 0 0.384
xa2 n2 n2 a2 a2 sky130_fd_pr__pfet_01v8 w=1 l=1
xb2 n2 n2 b2 b2 sky130_fd_pr__pfet_01v8 w=1 l=1
.control
op
let g_drawn = abs(i(vb)) / 0.01
let g_bare  = abs(i(vb2)) / 0.01
print g_drawn g_bare
.endc
"""


def test_drawn_junctions_give_the_pseudo_resistor_a_tenth_of_its_schematic_conductance(tmp_path):
    """10 mV across one pseudo-resistor at tt: with the areas that Magic extracts it conducts about
    1.3e-14 S, and without areas, as the schematic netlist gives it, about 1.4e-13 S."""
    at = ngspice.corner("sky130", "tt")
    found = ngspice.values(ngspice.run("sky130", at, PSEUDO_RESISTOR, tmp_path, title="pseudo-resistor junctions"),
                           ["g_drawn", "g_bare"])
    assert found["g_drawn"] == pytest.approx(1.32e-14, rel=0.1)
    assert found["g_bare"] == pytest.approx(1.42e-13, rel=0.1)
