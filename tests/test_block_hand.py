# ========================================================================
# test_block_hand.py  the whole block against hand formulas at tt
# ========================================================================
import math
import tomllib
from pathlib import Path

import pytest

from cesta_noise import ngspice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/sky130/bioamp.spice"
SIZES = ROOT / "design/sky130/sizes.toml"
PAIR_UNITS = 12
MODEL = "sky130_fd_pr__pfet_01v8"


def deck(units):
    gm = " + ".join(f"@m.xdut.xota.xm2.xu{unit}.m{MODEL}[gm]" for unit in range(units))
    cgg = " + ".join(f"@m.xdut.xota.xm2.xu{unit}.m{MODEL}[cgg]" for unit in range(units))
    return f"""
.include {BLOCK}
vsup   vdd 0   {{vdd}}
vrst   rst 0   0
vecm   ecm 0   0
vip    inp ecm dc 0 ac 0.5
vin    inn ecm dc 0 ac 0.5 180
cload  out 0   {{cload}}
xdut   vdd 0 inp inn out rst bioamp
vunit  unit 0  dc 0 ac 1
xunit  unit 0  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
op
let gm1_s = {gm}
let cin_f = {cgg}
print gm1_s cin_f
ac lin 1 10 10
let c_unit_f = imag(-i(vunit)) / (2 * pi * 10)
let gain_10 = mag(v(out) / (v(inp) - v(inn)))
let a_ol_10 = mag(v(out) / (v(xdut.otap) - v(xdut.otan)))
print c_unit_f gain_10 a_ol_10
let edge_db = db(gain_10) - 3
set edge = $&edge_db
ac dec 50 100 100k
let adm_db = db(v(out) / (v(inp) - v(inn)))
meas ac f_high_hz when adm_db = $edge fall=last
.endc
"""


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    assert BLOCK.exists(), f"{BLOCK} is missing: run make netlist KIT=sky130 first"
    table = tomllib.loads(SIZES.read_text())
    units = table["device"]["pair"]["parallel"]
    assert units == PAIR_UNITS
    at = ngspice.corner("sky130", "tt")
    log = ngspice.run("sky130", at, deck(units), tmp_path_factory.mktemp("hand"), title="block hand check")
    figures = ngspice.values(log, ["gm1_s", "cin_f", "c_unit_f", "gain_10", "a_ol_10", "f_high_hz"])
    c1 = table["capacitors"]["c1_units"] * figures["c_unit_f"]
    c2 = table["capacitors"]["c2_units"] * figures["c_unit_f"]
    beta = c2 / (c1 + c2 + figures["cin_f"])
    return dict(figures, c1=c1, c2=c2, beta=beta, cload=at.params["cload"])


def test_gain_against_the_capacitor_ratio_and_loop_gain(found):
    hand = (found["c1"] / found["c2"]) / (1 + 1 / (found["a_ol_10"] * found["beta"]))
    assert found["gain_10"] == pytest.approx(hand, rel=0.01)


def test_f_high_against_beta_gm1_over_the_load(found):
    load = found["cload"] + found["c2"] * (1 - found["beta"])
    hand = found["beta"] * found["gm1_s"] / (2 * math.pi * load)
    # the mirror poles near f_high lift it above the one-pole figure; a factor of 2 either way fails
    assert 0.8 < found["f_high_hz"] / hand < 1.4
