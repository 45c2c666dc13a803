# ========================================================================
# test_kit_junction.py  the sky130 nfet junction leakage that sets the RST wells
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
