# ========================================================================
# test_kit_resistor.py  temperature coefficient of the bias resistor
# ========================================================================
from dataclasses import replace

import pytest

from cesta_noise import ngspice

TC1, TC2, TNOM = -1.47e-3, 2.7e-6, 25.0
TEMPERATURES = (-40, 27, 85)


def resistance(folder, temp):
    at = replace(ngspice.corner("sky130", "tt"), name=f"tt_{temp}", temp=float(temp))
    body = """v1 a 0 1
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
.control
op
let r_ohm = v(a)/(-i(v1))
print r_ohm
.endc"""
    log = ngspice.run("sky130", at, body, folder, title="xhigh_po over temperature", timeout=120)
    return ngspice.values(log, ["r_ohm"])["r_ohm"]


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    root = tmp_path_factory.mktemp("xhigh_po")
    return {temp: resistance(root / f"t{temp}", temp) for temp in TEMPERATURES}


def test_resistor_simulates(resistances):
    assert all(300e3 < value < 450e3 for value in resistances.values())


# Listed miss cesta:miss:xhigh_po_flat_tc: ngspice keeps the kit resistor flat.
@pytest.mark.xfail(strict=True, reason="listed miss cesta:miss:xhigh_po_flat_tc")
@pytest.mark.parametrize("temp", [-40, 85])
def test_resistor_follows_its_temperature_coefficients(resistances, temp):
    def ratio(t):
        return 1 + TC1 * (t - TNOM) + TC2 * (t - TNOM) ** 2

    expected = resistances[27] * ratio(temp) / ratio(27)
    assert resistances[temp] == pytest.approx(expected, rel=0.02)
