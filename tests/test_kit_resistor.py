# ========================================================================
# test_kit_resistor.py  temperature coefficient of the bias resistor
# ========================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
TC1, TC2, TNOM = -1.47e-3, 2.7e-6, 25.0
TEMPERATURES = (-40, 27, 85)


def resistance(folder, temp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "r.sp").write_text(f"""xhigh_po over temperature
.lib {LIBRARY} tt
.temp {temp}
.option gmin=1e-20
v1 a 0 1
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
.control
op
print v(a)/(-i(v1))
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = re.findall(r"^v\(a\)/\(-i\(v1\)\)\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(values) == 1, done.stdout[-2000:]
    return float(values[0])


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
