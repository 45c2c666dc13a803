# ========================================================================
# test_noise_ngspice.py  calculator against ngspice on an RC deck
# ========================================================================
import shutil
from pathlib import Path

import pytest

from cesta_noise import calculator, ngspice

CASES = Path(__file__).resolve().parent / "cases"


def ngspice_figures(folder):
    shutil.copy(CASES / "rc_noise.sp", folder)
    log = ngspice.execute(None, folder, "rc_noise.sp", timeout=120)
    return ngspice.values(log, ["onoise_total", "spot_hz", "spot_density"])


def test_calculator_matches_ngspice_noise_of_an_rc(tmp_path):
    simulated = ngspice_figures(tmp_path)
    printed = dict(line.split(" = ") for line in calculator.report(CASES / "rc_noise.toml"))
    assert simulated["spot_hz"] == pytest.approx(1e3)
    assert float(printed["density_total_f1000"]) == pytest.approx(simulated["spot_density"], rel=0.01)
    assert float(printed["rms_total"]) == pytest.approx(simulated["onoise_total"], rel=0.01)
