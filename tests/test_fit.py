# ========================================================================
# test_fit.py  noise constant fits and the ngspice runner
# ========================================================================
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cesta_noise import cli, fit, netlist, ngspice, sizes
from cesta_noise.sources import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
SIZER = ROOT / "tests/cases/sizes_sizer_sky130.toml"
OUTPUT_KEYS = ("vds_out_v", "id_out_a", "gout_s")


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
    device = sizes.load(ROOT / "design/sky130/sizes.toml").devices["nmirror"]
    assert device.series > 1
    for entry in (entry for entry in table["fit"] if entry["role"] == "nmirror"):
        assert (entry["unit_w_um"], entry["unit_l_um"], entry["parallel"], entry["series"]) == \
            (device.w_um, device.l_um, device.parallel, device.series)
        assert (entry["total_w_um"], entry["total_l_um"]) == pytest.approx(
            (device.w_um * device.parallel, device.l_um * device.series))


# ------------------------------------------------------------------------
# One role fitted from a made-up ngspice run
# ------------------------------------------------------------------------

def faked_run(amplitude, alpha, white, gm, calls, printed=None):
    """A stand-in for ngspice.run; printed overrides the printed figures, None leaves one out."""
    def run(kit_name, at, body, folder, title="", timeout=600, root=None):
        calls.append(root)
        f = np.logspace(-3, 8, 221)
        onoise = np.sqrt(amplitude * f ** -alpha + white)
        rows = [" frequency onoise_spectrum inoise_spectrum"]
        rows += [f" {x:.10e} {y:.10e} {y / gm:.10e}" for x, y in zip(f, onoise)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "spectrum.txt").write_text("\n".join(rows) + "\n")
        current = float(re.search(r"abs\(i\(vd\)\) > (\S+)", body)[1])
        figures = {"id_a": f"{current:.10e}", "ig_a": "1e-15", "vgs_v": "0.8", "vds_v": "0.3", "cgg_f": "2e-12"}
        if "dc vd" in body:
            figures.update(out_points="3", id_out_a=f"{current:.10e}", vds_out_v="0.9", gout_s="1e-9")
        figures.update(printed or {})
        return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)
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
        "model": device.model, "unit_w_um": device.w_um, "unit_l_um": device.l_um, "parallel": device.parallel,
        "series": device.series, "total_w_um": device.w_um * device.parallel,
        "total_l_um": device.l_um * device.series}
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


# ------------------------------------------------------------------------
# Corner currents, gate capacitance and output conductance
# ------------------------------------------------------------------------

def test_role_currents_follow_the_reference_current_at_each_corner():
    loaded = sizes.load(SIZER)
    expected = {"ss_cold": 2.4e-7, "ff_hot": 3.6e-7, "no_such_corner": 3.0e-7}
    for name, reference in expected.items():
        assert fit.role_current(loaded, "bias", name) == reference
        assert fit.role_current(loaded, "tail", name) == pytest.approx(2 * reference)
        for role in ("pair", "nmirror", "pmirror"):
            assert fit.role_current(loaded, role, name) == pytest.approx(reference)


def test_role_currents_without_a_corner_table_are_those_of_the_reference_current():
    loaded = sizes.load(ROOT / "design/sg13g2/sizes.toml")
    ratio = loaded.devices["tail"].parallel / loaded.devices["bias"].parallel
    for at in ngspice.corners("sg13g2", ROOT):
        assert fit.role_current(loaded, "tail", at.name) == pytest.approx(ratio * loaded.i_bias_a)
        assert fit.role_current(loaded, "bias", at.name) == loaded.i_bias_a


def fake_fit(tmp_path, monkeypatch, role, name="ss_cold", loaded=None, printed=None):
    bodies = []

    def run(kit_name, at, body, folder, title="", timeout=600, root=None):
        bodies.append(body)
        return faked_run(1e-22, 0.9, 2e-26, 4e-6, [], printed)(kit_name, at, body, folder, title, timeout, root)

    monkeypatch.setattr(ngspice, "run", run)
    at = ngspice.corner("sky130", name, ROOT)
    entry = fit.fit_role("sky130", loaded or sizes.load(SIZER), role, at, tmp_path / role, ROOT)
    return entry, bodies[0]


def test_mirror_entry_records_the_corner_current_and_the_output_point(tmp_path, monkeypatch):
    entry, body = fake_fit(tmp_path, monkeypatch, "nmirror")
    assert (entry["i_ref_a"], entry["i_role_a"]) == (2.4e-7, pytest.approx(2.4e-7))
    assert entry["cgg_f"] == 2e-12
    assert (entry["vds_out_v"], entry["gout_s"]) == (0.9, 1e-9)
    assert "dc vd 0.895000 0.905000 0.005000" in body
    assert "ac lin 1 10 10" in body


@pytest.mark.parametrize("role", ["pair", "tail", "bias"])
def test_other_roles_have_no_output_point(tmp_path, monkeypatch, role):
    entry, body = fake_fit(tmp_path, monkeypatch, role)
    assert "dc vd" not in body
    assert not any(key in entry for key in OUTPUT_KEYS)
    assert entry["cgg_f"] == 2e-12
    text = fit.document("sky130", "sizes.toml", [entry])
    assert "cgg_f" in text and not any(key in text for key in OUTPUT_KEYS)


@pytest.mark.parametrize("role, printed, error, message", [
    ("pair", {"cgg_f": None}, ngspice.NgspiceError, "cgg_f 0 times"),
    ("pair", {"cgg_f": "0"}, fit.FitError, "gate capacitance"),
    ("pair", {"cgg_f": "-2e-12"}, fit.FitError, "gate capacitance"),
    ("pair", {"cgg_f": "2e-1x"}, ngspice.NgspiceError, "not a number"),
    ("nmirror", {"gout_s": None}, ngspice.NgspiceError, "gout_s 0 times"),
    ("nmirror", {"gout_s": "0"}, fit.FitError, "not both positive"),
    ("nmirror", {"id_out_a": "-1e-7"}, fit.FitError, "not both positive"),
    ("pmirror", {"out_points": "2"}, fit.FitError, "three operating points"),
    ("pmirror", {"gout_s": "nan"}, ngspice.NgspiceError, "gout_s = nan"),
])
def test_missing_or_garbled_new_figure_fails(tmp_path, monkeypatch, role, printed, error, message):
    with pytest.raises(error, match=message):
        fake_fit(tmp_path, monkeypatch, role, printed=printed)


@pytest.mark.parametrize("role", ["nmirror", "pmirror"])
@pytest.mark.parametrize("below, fails", [(0.0, True), (0.001, False)])
def test_output_level_at_the_supply_fails(tmp_path, monkeypatch, role, below, fails):
    at = ngspice.corner("sky130", "ss_cold", ROOT)
    loaded = replace(sizes.load(SIZER), out_rest_v=at.vdd - below)
    if fails:
        with pytest.raises(fit.FitError, match="outside the 1.62 V supply"):
            fake_fit(tmp_path, monkeypatch, role, loaded=loaded)
    else:
        fake_fit(tmp_path, monkeypatch, role, loaded=loaded)


def test_corner_table_short_of_a_corner_is_refused_before_any_run(tmp_path, monkeypatch):
    path = tmp_path / "sizes.toml"
    path.write_text(SIZER.read_text().replace("sf_cold = 2.5e-07\n", ""))
    runs = []
    monkeypatch.setattr(fit, "fit_role", lambda *args: runs.append(args))
    with pytest.raises(sizes.SizesError, match="no current for corner sf_cold"):
        fit.fit_kit("sky130", path, tmp_path / "work", 1, ROOT)
    assert runs == []


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_committed_fit_records_the_currents_cgg_and_the_mirror_outputs(kit_name):
    table = tomllib.loads((ROOT / f"design/{kit_name}/fit.toml").read_text())
    loaded = sizes.load(ROOT / table["sizes"], kit_name)
    vdd = {at.name: at.vdd for at in ngspice.corners(kit_name, ROOT)}
    for entry in table["fit"]:
        role, name = entry["role"], entry["corner"]
        assert entry["i_ref_a"] == pytest.approx(loaded.i_ref_at(name), rel=1e-6)
        assert entry["i_role_a"] == pytest.approx(fit.role_current(loaded, role, name), rel=1e-6)
        assert abs(entry["id_a"] / entry["i_role_a"] - 1) <= 1e-3
        assert entry["cgg_f"] > 0
        if role in fit.MIRROR_ROLES:
            level = loaded.out_rest_v if role == "nmirror" else vdd[name] - loaded.out_rest_v
            assert entry["vds_out_v"] == pytest.approx(level, abs=1e-6)
            assert entry["gout_s"] > 0 and entry["id_out_a"] > 0
        else:
            assert not any(key in entry for key in OUTPUT_KEYS)


# ------------------------------------------------------------------------
# Second figures for Cgg and gout on sky130 at tt
# ------------------------------------------------------------------------

def held_deck(loaded, role, entry, at, drain, control):
    """The role alone at the fit's gate voltage, for a second ngspice run."""
    device = loaded.devices[role]
    pmos = fit.is_pmos(device.model)
    rail, sign = (at.vdd, -1.0) if pmos else (0.0, 1.0)
    return "\n".join([netlist.role_subckt(device),
                      f"vsrc s 0 dc {rail:g}",
                      f"vg   g 0 dc {rail + sign * entry['vgs_v']:.10g}",
                      drain,
                      f"xdut d g s s ota_{role}",
                      ".control", *control, ".endc"])


def test_pair_cgg_agrees_with_the_model_capacitances_of_its_units(tmp_path):
    loaded = sizes.load(ROOT / "design/sky130/sizes.toml")
    at = ngspice.corner("sky130", "tt", ROOT)
    entry = fit.fit_role("sky130", loaded, "pair", at, tmp_path / "fit", ROOT)

    # @m[cgg] leaves out the gate overlap capacitances, so cgso and cgdo are added for each unit.
    device = loaded.devices["pair"]
    units = [f"@m.xdut.xu{k}.m{device.model}" for k in range(device.parallel)]
    terms = [f"{unit}[{name}]" for unit in units for name in ("cgg", "cgso", "cgdo")]
    body = held_deck(loaded, "pair", entry, at, f"vd   d 0 dc {at.vdd - fit.ROLE_VDS['pair']:g}",
                     ["op", f"let cgg_model = {' + '.join(terms)}", "print cgg_model"])
    log = ngspice.run("sky130", at, body, tmp_path / "model", root=ROOT)
    model = ngspice.values(log, ["cgg_model"])["cgg_model"]
    assert entry["cgg_f"] == pytest.approx(model, rel=0.01)

    # Weak inversion puts Cgg between 0.3 and 1 times Cox·W·L.
    full = entry["cox_f_m2"] * device.area_um2 * 1e-12
    assert 0.3 * full < entry["cgg_f"] < full


def test_nmirror_gout_agrees_with_the_drain_admittance(tmp_path):
    loaded = sizes.load(ROOT / "design/sky130/sizes.toml")
    at = ngspice.corner("sky130", "tt", ROOT)
    entry = fit.fit_role("sky130", loaded, "nmirror", at, tmp_path / "fit", ROOT)
    assert entry["vds_out_v"] == pytest.approx(loaded.out_rest_v, abs=1e-9)

    body = held_deck(loaded, "nmirror", entry, at, f"vd   d 0 dc {loaded.out_rest_v:g} ac 1",
                     ["ac lin 1 1 1", "let gout_ac = real(-i(vd))", "print gout_ac"])
    log = ngspice.run("sky130", at, body, tmp_path / "ac", root=ROOT)
    assert entry["gout_s"] == pytest.approx(ngspice.values(log, ["gout_ac"])["gout_ac"], rel=0.01)
