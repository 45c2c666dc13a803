# ========================================================================
# test_fit.py  noise constant fits and the ngspice runner
# ========================================================================
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import cli, fit, ngspice, sizes
from cesta_noise.sources import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent


def synthetic(amplitude=1e-22, alpha=0.9, white=2e-26, bump=None):
    f = np.logspace(-3, 8, 221)
    s = amplitude * f ** -alpha + white
    if bump is not None:
        s[bump[0]] *= bump[1]
    return f, s


# ------------------------------------------------------------------------
# Spectrum fit on made-up spectra
# ------------------------------------------------------------------------

def test_clean_spectrum_gives_back_its_constants():
    f, s = synthetic()
    gm, temp, cox, area = 2e-6, 300.0, 8e-3, 1e-10
    result = fit.fit_spectrum(f, s, gm, temp, cox, area)
    assert result.alpha == pytest.approx(0.9, rel=1e-6)
    assert result.gamma == pytest.approx(2e-26 / (4 * BOLTZMANN * temp * gm), rel=1e-4)
    assert result.k == pytest.approx(1e-22 / gm ** 2 * cox * area, rel=1e-4)
    assert result.residual < 1e-4
    assert result.decades == fit.WHITE_DECADES
    assert min(result.white_hz) >= result.corner_hz * 100


@pytest.mark.parametrize("residual", [0.0499, 0.05])
def test_residual_at_or_just_under_the_limit_passes(residual):
    assert fit.check_residual(residual) == residual


@pytest.mark.parametrize("residual", [0.0501, float("nan")])
def test_residual_just_over_the_limit_fails(residual):
    with pytest.raises(fit.FitError, match="over 5%"):
        fit.check_residual(residual)


@pytest.mark.parametrize("factor, fails", [(0.948, True), (0.954, False)])
def test_dip_in_the_flicker_region_sets_the_residual(factor, fails):
    f, s = synthetic(bump=(40, factor))
    result = fit.fit_spectrum(f, s, 2e-6, 300.0, 8e-3, 1e-10)
    assert result.residual == pytest.approx(1 / factor - 1, abs=0.002)
    if fails:
        with pytest.raises(fit.FitError):
            fit.check_residual(result.residual)
    else:
        fit.check_residual(result.residual)


def test_spectrum_without_flicker_region_fails():
    f = np.logspace(0, 6, 61)
    with pytest.raises(fit.FitError, match="flicker noise a hundred times"):
        fit.fit_spectrum(f, np.full_like(f, 1e-26), 1e-6, 300.0, 8e-3, 1e-10)


def test_spectrum_without_white_plateau_fails():
    f = np.logspace(-3, 4, 141)
    with pytest.raises(fit.FitError, match="white plateau|decades above"):
        fit.fit_spectrum(f, 1e-20 / f + 1e-26, 1e-6, 300.0, 8e-3, 1e-10)


@pytest.mark.parametrize("change", ["negative", "nan", "unsorted", "short"])
def test_garbled_spectrum_fails(change):
    f, s = synthetic()
    if change == "negative":
        s[5] = -s[5]
    elif change == "nan":
        s[5] = math.nan
    elif change == "unsorted":
        f[[3, 4]] = f[[4, 3]]
    else:
        f, s = f[:5], s[:5]
    with pytest.raises(fit.FitError):
        fit.fit_spectrum(f, s, 1e-6, 300.0, 8e-3, 1e-10)


def test_largest_and_smallest_residual_in_both_orders():
    small, large = {"residual": 0.001, "role": "a"}, {"residual": 0.03, "role": "b"}
    assert fit.extreme_residuals([small, large]) == (large, small)
    assert fit.extreme_residuals([large, small]) == (large, small)
    with pytest.raises(fit.FitError):
        fit.extreme_residuals([])


# ------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------

def test_truncated_data_file_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n1e-3 2e-11\n1e-2\n")
    with pytest.raises(ngspice.NgspiceError, match="line 3 has 1 fields"):
        ngspice.table(path, ["frequency", "onoise_spectrum"])


@pytest.mark.parametrize("text, message", [
    (" frequency onoise_spectrum\n1e-3 2e-1x\n", "not a number"),
    (" frequency onoise_spectrum\n1e-3 nan\n", "onoise_spectrum is nan"),
    (" frequency onoise\n1e-3 2e-11\n", "no vector onoise_spectrum"),
    (" frequency onoise_spectrum\n", "no data rows"),
])
def test_garbled_data_file_fails(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.table(path, ["frequency", "onoise_spectrum"])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no data file"):
        ngspice.table(tmp_path / "none.txt", ["frequency"])


@pytest.mark.parametrize("log, message", [
    ("id_a = 2.5e-07\n", "vgs_v 0 times"),
    ("id_a = 2.5e-07\nvgs_v = 0.8x\n", "not a number"),
    ("id_a = 2.5e-07\nid_a = 2.5e-07\nvgs_v = 0.8\n", "id_a 2 times"),
])
def test_printed_values_must_each_appear_once(log, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.values(log, ["id_a", "vgs_v"])


def test_failed_run_is_an_error(tmp_path):
    at = ngspice.corner("sky130", "tt")
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        ngspice.run("sky130", at, "x1 a b no_such_subcircuit\n.op", tmp_path / "run")


def test_unknown_kit_fails_and_names_the_known_kits(capsys):
    assert cli.main(["fit", "--kit", "nokit"]) == 2
    assert "known kits are sg13g2, sky130" in capsys.readouterr().err


def test_runner_states_the_configuration_gmin():
    for kit_name in ("sky130", "sg13g2"):
        assert "gmin=1e-20" in ngspice.options(kit_name)


# ------------------------------------------------------------------------
# Committed fits
# ------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_fit_covers_every_role_and_corner(kit_name):
    text = (ROOT / f"design/{kit_name}/fit.toml").read_text()
    assert text.startswith(f"# Generated by `cesta-noise fit --kit {kit_name}`")
    table = tomllib.loads(text)
    pairs = {(entry["role"], entry["corner"]) for entry in table["fit"]}
    assert pairs == {(role, at.name) for role in sizes.ROLES for at in ngspice.corners(kit_name)}
    assert all(entry["residual"] <= fit.RESIDUAL_LIMIT for entry in table["fit"])
    assert all(entry["cox_file"].startswith("$PDK_ROOT/") and entry["cox_parameter"] for entry in table["fit"])


BUILD_FIELDS = ("model", "unit_w_um", "unit_l_um", "parallel", "series", "total_w_um", "total_l_um")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_fit_records_how_each_role_is_built(kit_name):
    table = tomllib.loads((ROOT / f"design/{kit_name}/fit.toml").read_text())
    root = str(ngspice.pdk_root())
    assert table["model_libraries"] == [str(path).replace(root, "$PDK_ROOT", 1)
                                        for path in ngspice.model_libraries(kit_name)]
    assert all(Path(name.replace("$PDK_ROOT", root)).is_file() for name in table["model_libraries"])
    for entry in table["fit"]:
        assert all(name in entry for name in BUILD_FIELDS)
        assert "w_um" not in entry and "l_um" not in entry
        assert isinstance(entry["parallel"], int) and isinstance(entry["series"], int)
        assert entry["total_w_um"] == pytest.approx(entry["unit_w_um"] * entry["parallel"], rel=1e-6)
        assert entry["total_l_um"] == pytest.approx(entry["unit_l_um"] * entry["series"], rel=1e-6)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_device_rebuilt_from_the_committed_fit_matches_the_sizes(kit_name):
    table = tomllib.loads((ROOT / f"design/{kit_name}/fit.toml").read_text())
    loaded = sizes.load(ROOT / table["sizes"], kit_name)
    for entry in table["fit"]:
        rebuilt = sizes.Device(entry["role"], entry["model"], entry["unit_w_um"], entry["unit_l_um"],
                               entry["parallel"], entry["series"])
        assert rebuilt == loaded.devices[entry["role"]]
        assert rebuilt.area_um2 == pytest.approx(loaded.devices[entry["role"]].area_um2, rel=1e-12)
        assert rebuilt.area_um2 == pytest.approx(entry["total_w_um"] * entry["total_l_um"], rel=1e-6)


def test_sky130_mirror_stack_is_recorded_as_its_units():
    table = tomllib.loads((ROOT / "design/sky130/fit.toml").read_text())
    entry = next(entry for entry in table["fit"] if entry["role"] == "nmirror")
    assert (entry["unit_w_um"], entry["unit_l_um"], entry["parallel"], entry["series"]) == (4.0, 20.0, 1, 10)
    assert (entry["total_w_um"], entry["total_l_um"]) == (4.0, 200.0)


# ------------------------------------------------------------------------
# One role fitted from a made-up ngspice run
# ------------------------------------------------------------------------

def faked_run(amplitude, alpha, white, gm, calls):
    def run(kit_name, at, body, folder, title="", timeout=600, root=None):
        calls.append(root)
        f = np.logspace(-3, 8, 221)
        onoise = np.sqrt(amplitude * f ** -alpha + white)
        rows = [" frequency onoise_spectrum inoise_spectrum"]
        rows += [f" {x:.10e} {y:.10e} {y / gm:.10e}" for x, y in zip(f, onoise)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "spectrum.txt").write_text("\n".join(rows) + "\n")
        current = float(re.search(r"abs\(i\(vd\)\) > (\S+)", body)[1])
        return f"id_a = {current:.10e}\nig_a = 1e-15\nvgs_v = 0.8\nvds_v = 0.3\n"
    return run


def test_fit_role_records_the_units_and_takes_the_device_area(tmp_path, monkeypatch):
    calls = []
    amplitude, alpha, white, gm = 1e-22, 0.9, 2e-26, 4e-6
    monkeypatch.setattr(ngspice, "run", faked_run(amplitude, alpha, white, gm, calls))
    loaded = sizes.load(ROOT / "design/sky130/sizes.toml")
    at = ngspice.corner("sky130", "tt", ROOT)
    device = loaded.devices["nmirror"]
    cox = fit.oxide("sky130", device.model).cox

    entry = fit.fit_role("sky130", loaded, "nmirror", at, tmp_path / "a", ROOT)
    assert calls == [ROOT]
    assert {name: entry[name] for name in BUILD_FIELDS} == {
        "model": device.model, "unit_w_um": 4.0, "unit_l_um": 20.0, "parallel": 1, "series": 10,
        "total_w_um": 4.0, "total_l_um": 200.0}
    assert entry["k_v2f"] == pytest.approx(amplitude / gm ** 2 * cox * device.area_um2 * 1e-12, rel=1e-3)

    monkeypatch.setattr(sizes.Device, "area_um2", property(lambda self: 1234.0))
    entry = fit.fit_role("sky130", loaded, "nmirror", at, tmp_path / "b", ROOT)
    assert entry["k_v2f"] == pytest.approx(amplitude / gm ** 2 * cox * 1234.0e-12, rel=1e-3)


# ------------------------------------------------------------------------
# Second simulation: the same device at twice the area
# ------------------------------------------------------------------------

def test_fitted_constants_predict_a_device_of_twice_the_area(tmp_path):
    table = tomllib.loads((ROOT / "design/sky130/fit.toml").read_text())
    fitted = next(entry for entry in table["fit"] if entry["role"] == "bias" and entry["corner"] == "tt")
    loaded = sizes.load(ROOT / "design/sky130/sizes.toml")
    device = loaded.devices["bias"]
    wider = sizes.Device("bias", device.model, device.w_um * 2, device.l_um, device.parallel, device.series)
    at = ngspice.corner("sky130", "tt")

    log = ngspice.run("sky130", at, fit.deck("sky130", wider, 2 * loaded.i_bias_a, None, at), tmp_path / "wide")
    assert ngspice.values(log, ["id_a"])["id_a"] == pytest.approx(2 * loaded.i_bias_a, rel=1e-3)
    data = ngspice.table(tmp_path / "wide/spectrum.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    f = np.array(data["frequency"])
    s_id = np.array(data["onoise_spectrum"]) ** 2
    gm = data["onoise_spectrum"][0] / data["inoise_spectrum"][0]

    area = wider.area_um2 * 1e-12
    flicker = gm ** 2 * fitted["k_v2f"] / (fitted["cox_f_m2"] * area * f ** fitted["alpha"])
    white = 4 * BOLTZMANN * (at.temp + 273.15) * fitted["gamma"] * gm
    low = f <= 0.1
    plateau = (f >= 1e5) & (f <= 1e6)
    assert np.all(np.abs(flicker[low] / s_id[low] - 1) < 0.10)
    assert np.all(np.abs(white / s_id[plateau] - 1) < 0.10)
