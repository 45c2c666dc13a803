# ========================================================================
# test_noise_ngspice.py  calculator against ngspice on an RC deck
# ========================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cesta_noise import calculator

CASES = Path(__file__).resolve().parent / "cases"


def ngspice_figures(folder):
    shutil.copy(CASES / "rc_noise.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for name in ("onoise_total", "spot_hz", "spot_density"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert len(found) == 1, f"ngspice printed no single {name}"
        figures[name] = float(found[0])
    return figures


def test_calculator_matches_ngspice_noise_of_an_rc(tmp_path):
    simulated = ngspice_figures(tmp_path)
    printed = dict(line.split(" = ") for line in calculator.report(CASES / "rc_noise.toml"))
    assert simulated["spot_hz"] == pytest.approx(1e3)
    assert float(printed["density_total_f1000"]) == pytest.approx(simulated["spot_density"], rel=0.01)
    assert float(printed["rms_total"]) == pytest.approx(simulated["onoise_total"], rel=0.01)
