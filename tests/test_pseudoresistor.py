# ========================================================================
# test_pseudoresistor.py  pseudo-resistor: sizes, deck, runs, noise
# ========================================================================
import math
import re
import tomllib
from dataclasses import fields, replace
from pathlib import Path

import pytest

from cesta_noise import ngspice, pseudoresistor
from cesta_noise.pseudoresistor import PseudoResistor, PseudoResistorError

ROOT  = Path(__file__).resolve().parent.parent
GOOD  = ROOT / "tests/cases/pseudoresistor_good.toml"
KEYS  = [item.name for item in fields(PseudoResistor)]

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# BSIM4 takes a junction of zero area and perimeter as 1e-14 A, and njs is the kit's pfet_01v8 value.
ZERO_AREA_IS_A = 1e-14
NJS            = 1.3632

C1_F = 21.9e-12
C2_F = 0.206e-12


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "pseudoresistor_case.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def vcm():
    return tomllib.loads(GOOD.read_text())["vcm"]["corner"]


def kelvin(corner):
    return 273.15 + ngspice.corner("sky130", corner, ROOT).temp


def junction_g0(corner, pairs=1):
    thermal = BOLTZMANN * kelvin(corner) / CHARGE
    return ZERO_AREA_IS_A / (NJS * thermal) / (2 * pairs)


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def test_good_file_loads():
    element = pseudoresistor.load(GOOD)
    assert element == PseudoResistor("sky130_fd_pr__pfet_01v8", 1.0, 1.0, 1)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(tmp_path, key):
    line = next(line for line in GOOD.read_text().split("\n") if line.startswith(key + " "))
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(PseudoResistorError,
                       match=rf"{re.escape(str(path))} \[pseudo_resistor\]: '{key}' is missing"):
        pseudoresistor.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("pairs = 1",   "pairs = 0",      "'pairs' must be a whole number of at least 1"),
    ("pairs = 1",   "pairs = 1.5",    "'pairs' must be a whole number"),
    ("pairs = 1",   "pairs = true",   "'pairs' must be a whole number"),
    ("w_um  = 1.0", "w_um  = 0.0",    "'w_um' must be positive"),
    ("w_um  = 1.0", "w_um  = -1.0",   "'w_um' must be positive"),
    ("l_um  = 1.0", "l_um  = inf",    "'l_um' must be positive and finite"),
    ("l_um  = 1.0", 'l_um  = "1.0"',  "'l_um' must be a number"),
    ('model = "sky130_fd_pr__pfet_01v8"', 'model = "sky130_fd_pr__nfet_01v8"',
     r"'model' must be a sky130_fd_pr__pfet_\* device"),
    ('model = "sky130_fd_pr__pfet_01v8"', "model = 3", "'model' must be a sky130_fd_pr__pfet_"),
    ("pairs = 1",   "pairs = 1\npair = 1", "unknown keys pair"),
    ("[pseudo_resistor]", "[pseudo_resistors]", r"\[pseudo_resistor\]: missing"),
    ("w_um  = 1.0", "w_um  = 1.0.0",  "not valid TOML"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(PseudoResistorError, match=message):
        pseudoresistor.load(edited(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PseudoResistorError, match="no sizes file"):
        pseudoresistor.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, message", [
    ('kit    = "sky130"', 'kit    = "sg13g2"', "is for kit sg13g2: the pseudo-resistor is drawn for sky130 only"),
    ('kit    = "sky130"', 'kit    = "nokit"',  "unknown kit 'nokit'"),
    ('kit    = "sky130"\n', "",                "'kit' must name the kit"),
])
def test_wrong_kit_fails(tmp_path, old, new, message):
    with pytest.raises(PseudoResistorError, match=message):
        pseudoresistor.load(edited(tmp_path, old, new))


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [1, 3])
def test_subckt_chains_the_pairs(pairs):
    element = replace(pseudoresistor.load(GOOD), pairs=pairs)
    lines = pseudoresistor.subckt(element).strip().split("\n")
    body = lines[lines.index(".subckt pseudo_resistor A B") + 1:lines.index(".ends pseudo_resistor")]
    instances = [line.split() for line in body]

    assert len(instances) == 2 * pairs
    assert all(words[0][0] == "X" and words[5] == element.model for words in instances)
    assert not [words for words in instances if any(re.match(r"m\s*=", word, re.I) for word in words)]

    # each pair: drain and gate on its middle node, source and bulk on its own terminal
    node = "A"
    for pair in range(pairs):
        left, right = instances[2 * pair], instances[2 * pair + 1]
        assert left[1] == left[2] == right[1] == right[2]
        assert left[3] == left[4] == node
        assert right[3] == right[4] != node
        node = right[3]
    assert node == "B"


@pytest.mark.parametrize("level", ["0.48", math.nan, True])
def test_garbled_common_level_fails(level):
    with pytest.raises(PseudoResistorError, match="common level must be a finite number"):
        pseudoresistor.deck(pseudoresistor.load(GOOD), level)


def test_deck_reads_five_millivolts_either_side():
    text = pseudoresistor.deck(pseudoresistor.load(GOOD), 0.48)
    assert "dc vab -0.5 0.5 0.005" in text
    assert "(i_ab_a[101] - i_ab_a[99]) / (vab_v[101] - vab_v[99])" in text
    assert "let g_p500_s     = i_ab_a[200] / vab_v[200]" in text
    assert "let g_m050_s     = i_ab_a[90] / vab_v[90]" in text


# ------------------------------------------------------------------------
# Run checks with a stand-in simulator
# ------------------------------------------------------------------------

SWEEP_V = [round(-0.5 + 0.005 * index, 3) for index in range(201)]


def linear_currents():
    return [1e-13 * value for value in SWEEP_V]


def fake_simulator(monkeypatch, currents=None, log_extra="", drop=None, printed=None):
    """ngspice.run replaced by a linear 1e-13 S element with its sweep file and printed figures."""
    currents = currents or linear_currents()

    def run(kit_name, at, body, folder, title="", timeout=0, root=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        rows = [f"{value:.6e} {value:.6e} {current:.6e}" for value, current in zip(SWEEP_V, currents)]
        (folder / "sweep.txt").write_text("v-sweep vab_v i_ab_a\n" + "\n".join(rows) + "\n")
        figures = {name: 1e-13 for name in pseudoresistor.FIGURES}
        figures["g0_s"] = (currents[101] - currents[99]) / 0.01
        figures.update(printed or {})
        return "\n".join(f"{name} = {value:.6e}" for name, value in figures.items() if name != drop) + log_extra

    monkeypatch.setattr(pseudoresistor.ngspice, "run", run)


def test_clean_sweep_passes(tmp_path, monkeypatch):
    fake_simulator(monkeypatch)
    figures = pseudoresistor.run("sky130", pseudoresistor.load(GOOD), 0.48, tmp_path, root=ROOT)
    assert sorted(figures) == sorted(at.name for at in ngspice.corners("sky130", ROOT))
    assert figures["tt"]["g0_s"] == pytest.approx(1e-13, rel=1e-6)


@pytest.mark.parametrize("fall, passes", [(1.0e-16, True), (1.2e-16, False)])
def test_falling_current_at_the_limit(tmp_path, monkeypatch, fall, passes):
    currents = [min(current, 1e-14) for current in linear_currents()]
    currents[160] = 1e-14 - fall
    fake_simulator(monkeypatch, currents)

    element = pseudoresistor.load(GOOD)
    if passes:
        pseudoresistor.run("sky130", element, 0.48, tmp_path, root=ROOT)
    else:
        with pytest.raises(PseudoResistorError, match=r"falls from 1e-14 A .* between \+0\.295 V and \+0\.300 V"):
            pseudoresistor.run("sky130", element, 0.48, tmp_path, root=ROOT)


@pytest.mark.parametrize("index, current, passes", [(100, -1e-17, True), (101, 0.0, False), (99, 1e-20, False)])
def test_current_sign(tmp_path, monkeypatch, index, current, passes):
    currents = linear_currents()
    currents[index] = current
    fake_simulator(monkeypatch, currents)

    element = pseudoresistor.load(GOOD)
    if passes:
        pseudoresistor.run("sky130", element, 0.48, tmp_path, root=ROOT)
    else:
        with pytest.raises(PseudoResistorError, match="the current at tt is"):
            pseudoresistor.run("sky130", element, 0.48, tmp_path, root=ROOT)


@pytest.mark.parametrize("log_extra, drop, error, message", [
    ("\nNote: Starting dynamic gmin stepping", None, PseudoResistorError, "did not settle every point at tt"),
    ("\nNote: Transient op started",           None, PseudoResistorError, "transient op started"),
    ("",                                       "g_m250_s", ngspice.NgspiceError, "printed g_m250_s 0 times"),
])
def test_unsettled_or_short_log_fails(tmp_path, monkeypatch, log_extra, drop, error, message):
    fake_simulator(monkeypatch, log_extra=log_extra, drop=drop)
    with pytest.raises(error, match=message):
        pseudoresistor.run("sky130", pseudoresistor.load(GOOD), 0.48, tmp_path, root=ROOT)


def drop_last_row(path):
    path.write_text("\n".join(path.read_text().split("\n")[:-2]) + "\n")


def garble_a_row(path):
    path.write_text(path.read_text().replace("1.000000e-14", "1.0e-14x", 1))


@pytest.mark.parametrize("edit, error, message", [
    (drop_last_row,              PseudoResistorError,  "has 200 points, not 201"),
    (garble_a_row,               ngspice.NgspiceError, r"line 82: '-1.0e-14x' is not a number"),
    (lambda path: path.unlink(), ngspice.NgspiceError, "ngspice wrote no data file"),
])
def test_short_garbled_or_missing_sweep_fails(tmp_path, monkeypatch, edit, error, message):
    fake_simulator(monkeypatch)
    simulate = pseudoresistor.ngspice.run

    def edited_run(kit_name, at, body, folder, **options):
        log = simulate(kit_name, at, body, folder, **options)
        edit(Path(folder) / "sweep.txt")
        return log

    monkeypatch.setattr(pseudoresistor.ngspice, "run", edited_run)
    with pytest.raises(error, match=message):
        pseudoresistor.run("sky130", pseudoresistor.load(GOOD), 0.48, tmp_path, root=ROOT)


@pytest.mark.parametrize("name, value", [("g0_s", -1e-13), ("g_m500_s", 0.0)])
def test_negative_conductance_fails(tmp_path, monkeypatch, name, value):
    fake_simulator(monkeypatch, printed={name: value})
    with pytest.raises(PseudoResistorError, match=f"no positive conductance in {name}"):
        pseudoresistor.run("sky130", pseudoresistor.load(GOOD), 0.48, tmp_path, root=ROOT)


@pytest.mark.parametrize("levels, message", [
    ({"tt": 0.48}, "no value for corner ss_cold"),
    (dict(vcm(), typical=0.48), "unknown corner typical"),
])
def test_common_levels_must_match_the_corners(tmp_path, levels, message):
    with pytest.raises(PseudoResistorError, match=message):
        pseudoresistor.run("sky130", pseudoresistor.load(GOOD), levels, tmp_path, root=ROOT)


@pytest.mark.parametrize("kit_name, message", [("sg13g2", "drawn for sky130 only"), ("nokit", "unknown kit 'nokit'")])
def test_wrong_kit_run_fails(tmp_path, kit_name, message):
    with pytest.raises(PseudoResistorError, match=message):
        pseudoresistor.run(kit_name, pseudoresistor.load(GOOD), 0.48, tmp_path, root=ROOT)


# ------------------------------------------------------------------------
# Runs at every corner
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    return pseudoresistor.run("sky130", pseudoresistor.load(GOOD), vcm(), tmp_path_factory.mktemp("plan"),
                              jobs=3, root=ROOT)


@pytest.fixture(scope="module")
def geometries(tmp_path_factory):
    element = pseudoresistor.load(GOOD)
    found = {}
    for w_um, l_um in ((0.42, 1.0), (2.0, 1.0), (1.0, 2.0)):
        folder = tmp_path_factory.mktemp(f"w{w_um:g}_l{l_um:g}")
        found[w_um, l_um] = pseudoresistor.run("sky130", replace(element, w_um=w_um, l_um=l_um), vcm(), folder,
                                               jobs=3, root=ROOT)
    return found


def test_plan_figures(plan):
    assert sorted(plan) == sorted(at.name for at in ngspice.corners("sky130", ROOT))
    assert plan["tt"]["g0_s"] == pytest.approx(1.4e-13, rel=0.05)
    assert plan["ff_hot"]["g0_s"] == pytest.approx(1.5e-13, rel=0.05)


def test_junction_part_meets_the_zero_area_diode(plan):
    for corner, figures in plan.items():
        assert figures["g0_junction_s"] == pytest.approx(junction_g0(corner), rel=0.01), corner
        split = figures["g0_junction_s"] + figures["g0_channel_s"]
        assert figures["g0_s"] == pytest.approx(split, rel=0.02), corner


@pytest.mark.parametrize("corner", ["ss_cold", "sf_cold"])
def test_cold_curve_is_two_diodes_back_to_back(plan, corner):
    # one junction forward and one reversed in series: I = Is tanh(V / 2nVt)
    figures = plan[corner]
    thermal = NJS * BOLTZMANN * kelvin(corner) / CHARGE
    assert figures["g0_channel_s"] < 1e-6 * figures["g0_s"]
    for volts in (0.05, 0.1, 0.25):
        expected = ZERO_AREA_IS_A * math.tanh(volts / (2 * thermal)) / volts
        name = f"{round(volts * 1000):03d}"
        assert figures[f"g_p{name}_s"] == pytest.approx(expected, rel=0.01), name
        assert figures[f"g_m{name}_s"] == pytest.approx(expected, rel=0.01), name


def test_sweep_is_symmetric(plan):
    for corner, figures in plan.items():
        for name in pseudoresistor.LARGE_FIGURES[::2]:
            assert figures[name] == pytest.approx(figures[name.replace("_p", "_m")], rel=0.01), (corner, name)


def test_junction_part_ignores_the_geometry(plan, geometries):
    for size, found in geometries.items():
        for corner, figures in found.items():
            assert figures["g0_junction_s"] == pytest.approx(plan[corner]["g0_junction_s"], rel=0.005), (size, corner)
            if corner in ("tt", "ss_cold", "sf_cold"):
                assert figures["g0_s"] == pytest.approx(plan[corner]["g0_s"], rel=0.02), (size, corner)


def test_two_pairs_halve_g0(plan, tmp_path):
    element = replace(pseudoresistor.load(GOOD), pairs=2)
    for corner in ("tt", "ff_hot"):
        at = ngspice.corner("sky130", corner, ROOT)
        log = ngspice.run("sky130", at, pseudoresistor.deck(element, vcm()[corner]), tmp_path / corner, root=ROOT)
        assert not pseudoresistor.FALLBACK.search(log)
        figures = ngspice.values(log, ["g0_s", "g0_junction_s"])
        assert figures["g0_junction_s"] == pytest.approx(junction_g0(corner, pairs=2), rel=0.01)
        assert figures["g0_s"] == pytest.approx(plan[corner]["g0_s"] / 2, rel=0.03)


def test_two_pairs_do_not_settle_when_cold(tmp_path):
    element = replace(pseudoresistor.load(GOOD), pairs=2)
    with pytest.raises(PseudoResistorError, match=r"did not settle every point at s[sf]_cold directly"):
        pseudoresistor.run("sky130", element, vcm(), tmp_path, jobs=3, root=ROOT)


def test_device_without_a_bin_fails(tmp_path):
    element = replace(pseudoresistor.load(GOOD), w_um=0.42, l_um=50.0)
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        pseudoresistor.run("sky130", element, 0.48, tmp_path, jobs=3, root=ROOT)


# ------------------------------------------------------------------------
# Low corner and noise by hand
# ------------------------------------------------------------------------

def test_f_low_by_hand():
    assert pseudoresistor.f_low_hz(1.4164e-13, C2_F) == pytest.approx(0.109432, rel=1e-4)


@pytest.mark.parametrize("g0, c2", [(0.0, C2_F), (-1e-13, C2_F), (1e-13, math.nan), (1e-13, "0.2p")])
def test_garbled_f_low_fails(g0, c2):
    with pytest.raises(PseudoResistorError, match="must be"):
        pseudoresistor.f_low_hz(g0, c2)


@pytest.mark.parametrize("f_low, both_sides_uvrms", [(1.0, 1.9), (5.0, 4.3)])
def test_noise_by_hand(f_low, both_sides_uvrms):
    one = pseudoresistor.noise_uvrms(273.15 + 85, 170e-15, 17e-12, f_low)
    assert math.sqrt(2) * one == pytest.approx(both_sides_uvrms, rel=0.05)


def test_open_band_meets_the_closed_form():
    temp_k, c2, c1, f_low = 300.15, C2_F, C1_F, 0.11
    closed = math.sqrt(2 / math.pi * BOLTZMANN * temp_k * c2 * f_low / c1 ** 2) * 1e6
    assert pseudoresistor.noise_uvrms(temp_k, c2, c1, f_low, band=(1.0, math.inf)) == pytest.approx(closed, rel=1e-12)
    assert pseudoresistor.noise_uvrms(temp_k, c2, c1, f_low) == pytest.approx(closed * math.sqrt(0.999), rel=1e-12)


@pytest.mark.parametrize("arguments, band, message", [
    ((300.0, C2_F, C1_F, 1.0), (1000.0, 1000.0),  "high edge must lie above 1000 Hz"),
    ((300.0, C2_F, C1_F, 1.0), (1000.0, 1.0),     "high edge must lie above 1000 Hz"),
    ((300.0, C2_F, C1_F, 1.0), (0.0, 1000.0),     "low edge must be positive"),
    ((300.0, C2_F, C1_F, 1.0), (1.0, math.nan),   "high edge must lie above"),
    ((300.0, C2_F, C1_F, 1.0), 1000.0,            "band must be a pair"),
    ((300.0, C2_F, 0.0, 1.0),  (1.0, 1000.0),     "c1 must be positive"),
    ((-1.0, C2_F, C1_F, 1.0),  (1.0, 1000.0),     "temp_k must be positive"),
    ((300.0, C2_F, C1_F, "1"), (1.0, 1000.0),     "f_low must be a number"),
])
def test_garbled_noise_input_fails(arguments, band, message):
    with pytest.raises(PseudoResistorError, match=message):
        pseudoresistor.noise_uvrms(*arguments, band=band)


def test_band_just_above_its_low_edge_passes():
    assert pseudoresistor.noise_uvrms(300.0, C2_F, C1_F, 1.0, band=(1.0, 1.000001)) > 0


# ------------------------------------------------------------------------
# Noise against ngspice
# ------------------------------------------------------------------------

NOISE_SWEEP = "dec 50 1 1000"


def band_power(frequency, density):
    """The integral of density^2 over the band, trapezoids in log f."""
    total = 0.0
    for index in range(1, len(frequency)):
        low = density[index - 1] ** 2 * frequency[index - 1]
        high = density[index] ** 2 * frequency[index]
        total += 0.5 * (low + high) * math.log(frequency[index] / frequency[index - 1])
    return total


def element_noise(element, level, folder):
    body = pseudoresistor.subckt(element) + f"""
* current noise of the element alone
vcommon b 0 {level}
iin 0 a dc 0 ac 1
xelement a b pseudo_resistor

.control
set wr_singlescale
set wr_vecnames
noise v(a) iin {NOISE_SWEEP}
setplot noise1
wrdata element_noise.txt inoise_spectrum
.endc
"""
    ngspice.run("sky130", ngspice.corner("sky130", "tt", ROOT), body, folder, root=ROOT)
    return ngspice.table(Path(folder) / "element_noise.txt", ["frequency", "inoise_spectrum"])


def bench_noise(feedback, level, folder):
    body = feedback + f"""
* capacitive-feedback stage around an ideal op-amp
vin  in  0 dc 0 ac 1
vref ref 0 {level}
c1   in  n {C1_F}
c2   n   out {C2_F}
eamp out 0 ref n 1e6

.control
set wr_singlescale
set wr_vecnames
noise v(out) vin {NOISE_SWEEP}
setplot noise1
wrdata bench_noise.txt inoise_spectrum onoise_spectrum
ac {NOISE_SWEEP}
let gain = abs(v(out))
wrdata bench_gain.txt gain
.endc
"""
    ngspice.run("sky130", ngspice.corner("sky130", "tt", ROOT), body, folder, root=ROOT)
    noise = ngspice.table(Path(folder) / "bench_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    gain = ngspice.table(Path(folder) / "bench_gain.txt", ["frequency", "gain"])
    assert gain["frequency"] == pytest.approx(noise["frequency"], rel=1e-9)

    # ngspice's own input-referred density is the output density over the gain
    referred = [output / magnitude for output, magnitude in zip(noise["onoise_spectrum"], gain["gain"])]
    assert referred == pytest.approx(noise["inoise_spectrum"], rel=1e-3)
    assert gain["gain"][-1] == pytest.approx(C1_F / C2_F, rel=0.01)
    return noise["frequency"], referred


@pytest.fixture(scope="module")
def noise(plan, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    element = pseudoresistor.load(GOOD)
    level = vcm()["tt"]
    g0 = plan["tt"]["g0_s"]

    alone = element_noise(element, level, folder / "alone")
    resistor = bench_noise(f"rfeedback n out {1 / g0:.6e}\n", level, folder / "resistor")
    kit = bench_noise(pseudoresistor.subckt(element) + "xelement n out pseudo_resistor\n", level, folder / "element")
    return {"g0": g0, "alone": alone, "resistor": resistor, "element": kit}


def test_bench_with_a_resistor_meets_the_formula(noise):
    f_low = pseudoresistor.f_low_hz(noise["g0"], C2_F)
    formula = pseudoresistor.noise_uvrms(kelvin("tt"), C2_F, C1_F, f_low)
    found = math.sqrt(band_power(*noise["resistor"])) * 1e6
    assert found == pytest.approx(formula, rel=0.10)


def test_bench_with_the_element_follows_its_own_noise(noise):
    alone = noise["alone"]
    referred = [density / (2 * math.pi * frequency * C1_F)
                for frequency, density in zip(alone["frequency"], alone["inoise_spectrum"])]
    expected = band_power(alone["frequency"], referred)
    assert band_power(*noise["element"]) == pytest.approx(expected, rel=0.10)


def test_element_noise_is_far_below_its_thermal_noise(noise):
    # BSIM4 gives its junctions no noise source, and the junctions set g0.
    alone = noise["alone"]
    index = min(range(len(alone["frequency"])), key=lambda step: abs(alone["frequency"][step] - 10.0))
    assert alone["frequency"][index] == pytest.approx(10.0, rel=1e-6)
    at_10_hz = alone["inoise_spectrum"][index]
    ratio = at_10_hz ** 2 / (4 * BOLTZMANN * kelvin("tt") * noise["g0"])
    assert 0 < ratio < 1e-6

    f_low = pseudoresistor.f_low_hz(noise["g0"], C2_F)
    formula = pseudoresistor.noise_uvrms(kelvin("tt"), C2_F, C1_F, f_low)
    assert math.sqrt(band_power(*noise["element"])) * 1e6 < 1e-2 * formula
