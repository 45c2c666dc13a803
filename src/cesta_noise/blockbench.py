# ========================================================================
# blockbench.py  closed-loop common-mode bench of the bioamp block
# ========================================================================
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import block, ngspice, otabench, pseudoresistor
from . import sizes as sizes_file

KIT            = "sky130"
SIZES          = "design/sky130/sizes.toml"
OTA            = "build/sky130/bioamp_ota.spice"
RUN_TIMEOUT_S  = 300
LINE_HZ        = block.LINE_HZ

# mismatch placed on the non-inverting input
DELTA_C_F      = 10e-15
SPREAD         = 0.1

# ideal DC feedback: a copy of OUT shifted down to VCM, then low-passed
LOWPASS_OHM    = 1e9
LOWPASS_HZ     = 1.0

FIGURES        = ("out_rest", "cin_f", "c_unit_f", "a_dm", "a_cm")


class BlockBenchError(ValueError):
    """A block bench that cannot be built from its inputs or whose runs cannot be read."""


@dataclass(frozen=True)
class Setup:
    corner:     ngspice.Corner
    i_ref_a:    float
    vcm_v:      float
    rest_v:     float
    cap_model:  str
    unit_w_um:  float
    unit_l_um:  float
    c1_units:   int
    c2_units:   int
    element:    pseudoresistor.PseudoResistor
    ota:        Path
    pair_paths: tuple


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

def _capacitors(table, path):
    where = f"{path} [capacitors]"
    entry = table.get("capacitors")
    if not isinstance(entry, dict):
        raise BlockBenchError(f"{where}: missing")
    for key in ("model", "unit_w_um", "unit_l_um", "c1_units", "c2_units"):
        if key not in entry:
            raise BlockBenchError(f"{where}: '{key}' is missing")
    if not isinstance(entry["model"], str) or not entry["model"]:
        raise BlockBenchError(f"{where}: 'model' must name a capacitor of the kit, not {entry['model']!r}")
    for key in ("unit_w_um", "unit_l_um"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BlockBenchError(f"{where}: '{key}' must be positive and finite, not {value!r}")
    for key in ("c1_units", "c2_units"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], int) or entry[key] < 1:
            raise BlockBenchError(f"{where}: '{key}' must be a whole number of at least 1, not {entry[key]!r}")
    return entry


def _element(path):
    """The sized pseudo-resistor."""
    try:
        return pseudoresistor.load(path)
    except pseudoresistor.PseudoResistorError as error:
        raise BlockBenchError(str(error)) from None


def setup(corner, root=None):
    """The corner's bench inputs from the project's sizes file and OTA netlist."""
    try:
        folder = ngspice.project(KIT, root)
    except ngspice.NgspiceError as error:
        raise BlockBenchError(str(error)) from None
    at = corner if isinstance(corner, ngspice.Corner) else ngspice.corner(KIT, corner, folder)

    path = folder / SIZES
    try:
        loaded = sizes_file.load(path, KIT)
    except sizes_file.SizesError as error:
        raise BlockBenchError(str(error)) from None
    table = tomllib.loads(path.read_text())
    if at.name not in loaded.corner_bias:
        raise BlockBenchError(f"{path} [bias.corner]: no reference current for corner {at.name}")
    if at.name not in (loaded.corner_vcm or {}):
        raise BlockBenchError(f"{path} [vcm.corner]: no common-mode level for corner {at.name}")
    if "cload" not in at.params:
        raise BlockBenchError(f"the specification gives no cload at {at.name}")
    capacitors = _capacitors(table, path)

    ota = folder / OTA
    if not ota.is_file():
        raise BlockBenchError(f"{ota} is missing: run make netlist KIT={KIT}")
    try:
        roles = otabench.read_roles(ota.read_text())
    except otabench.BenchError as error:
        raise BlockBenchError(f"{ota}: {error}") from None
    pair = roles["xm2"]

    return Setup(at, loaded.i_ref_at(at.name), loaded.vcm_at(at.name), loaded.out_rest_v,
                 capacitors["model"], float(capacitors["unit_w_um"]), float(capacitors["unit_l_um"]),
                 capacitors["c1_units"], capacitors["c2_units"], _element(path), ota,
                 tuple(pair.path(unit) for unit in pair.units()))


# ------------------------------------------------------------------------
# Pseudo-resistor conductance
# ------------------------------------------------------------------------

def conductance(setup, vcm_v, folder, root=None):
    """The element's small-signal conductance g0 at zero bias, both ends at vcm_v."""
    folder = Path(folder)
    log = ngspice.run(KIT, setup.corner, pseudoresistor.deck(setup.element, vcm_v), folder,
                      title="pseudo-resistor sweep", timeout=RUN_TIMEOUT_S, root=root)
    if pseudoresistor.FALLBACK.search(log):
        raise BlockBenchError(f"ngspice did not settle the pseudo-resistor sweep directly (log in {folder})")
    g0 = ngspice.values(log, ["g0_s"])["g0_s"]
    if not g0 > 0:
        raise BlockBenchError(f"the pseudo-resistor shows g0 = {g0:.4g} S (log in {folder})")
    return g0


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# The kit's mult scales only the MiM's mismatch, not its capacitance, so units are repeated.
def _units(prefix, plus, minus, count, setup):
    size = f"w={setup.unit_w_um:g} l={setup.unit_l_um:g}"
    return [f"{prefix}_{unit} {plus} {minus} {setup.cap_model} {size}" for unit in range(1, count + 1)]


def deck(setup, vcm_v, g0_s, delta_c=DELTA_C_F, spread=SPREAD):
    """The deck body: the closed-loop block, one AC run with a differential input and one with a common one.

    The mismatch is delta_c to VSS and a conductance spread·g0 to VCM, both on the non-inverting input.
    """
    lowpass_c = 1 / (2 * math.pi * LOWPASS_OHM * LOWPASS_HZ)
    lines = [f".include {setup.ota}", "", pseudoresistor.subckt(setup.element).rstrip(), "",
             "* supply, reference current into the core's bias diode, common mode",
             f"vsup   vdd 0  {setup.corner.vdd:g}",
             f"iref   vbp 0  {setup.i_ref_a:.6e}",
             f"vcm    cm  0  {vcm_v:.6g}",
             "",
             "* electrodes, differential first",
             "vip    sp  cm dc 0 ac 0.5 0",
             "vin    sn  cm dc 0 ac 0.5 180",
             "",
             "* C1 on each input"]
    lines += _units("xc1p", "sp", "inp", setup.c1_units, setup)
    lines += _units("xc1n", "sn", "inn", setup.c1_units, setup)
    lines += ["", "* C2 across the OTA and from INP to VSS"]
    lines += _units("xc2n", "out", "inn", setup.c2_units, setup)
    lines += _units("xc2p", "inp", "0", setup.c2_units, setup)
    lines += ["", "* DC path",
              "xrp    inp cm  pseudo_resistor",
              "xrn    inn fb  pseudo_resistor",
              f"bshift shift 0 v = v(out) - {setup.rest_v:.6g} + {vcm_v:.6g}",
              f"rlp    shift fb {LOWPASS_OHM:g}",
              f"clp    fb  0  {lowpass_c:.6e}"]
    mismatch = []
    if delta_c > 0:
        mismatch.append(f"cdelta  inp 0  {delta_c:g}")
    if spread > 0:
        mismatch.append(f"rspread inp cm {1 / (spread * g0_s):.6e}")
    if mismatch:
        lines += ["", "* input mismatch", *mismatch]
    lines += ["", "* load and core",
              f"cload  out 0  {setup.corner.params['cload']:g}",
              "xota   vdd 0 inp inn out vbp bioamp_ota",
              "",
              "* one capacitor unit for the bench's own C1 and C2",
              "vunit  unit 0 dc 0 ac 1"]
    lines += _units("xunit", "unit", "0", 1, setup)

    # C_in is the INP pair's cgg, as the sizer takes it.
    cgg = " + ".join(f"@{path}[cgg]" for path in setup.pair_paths)
    lines += ["", ".control", "op",
              "let out_rest = v(out)",
              f"let cin_f    = {cgg}",
              "print out_rest",
              "print cin_f",
              "",
              "* differential input",
              f"ac lin 1 {LINE_HZ:g} {LINE_HZ:g}",
              f"let c_unit_f = imag(-i(vunit)) / (2 * pi * {LINE_HZ:g})",
              "let a_dm     = mag(v(out) / (v(sp) - v(sn)))",
              "print c_unit_f",
              "print a_dm",
              "",
              "* common input",
              "alter vip acmag = 1",
              "alter vin acmag = 1",
              "alter vin acphase = 0",
              f"ac lin 1 {LINE_HZ:g} {LINE_HZ:g}",
              "let a_cm     = mag(v(out) / v(sp))",
              "print a_cm",
              ".endc"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def run(setup, vcm_v, folder, root=None, delta_c=DELTA_C_F, spread=SPREAD):
    """The bench's figures at one VCM: g0, OUT's rest, C_in, the unit capacitor, A_dm, A_cm and CMRR."""
    folder = Path(folder)
    g0 = conductance(setup, vcm_v, folder / "pseudo_resistor", root)
    log = ngspice.run(KIT, setup.corner, deck(setup, vcm_v, g0, delta_c, spread), folder / "block",
                      title="block common-mode bench", timeout=RUN_TIMEOUT_S, root=root)
    figures = ngspice.values(log, FIGURES)
    for name in ("cin_f", "c_unit_f", "a_dm", "a_cm"):
        if not figures[name] > 0:
            raise BlockBenchError(f"the bench gives {name} = {figures[name]:.4g} at {setup.corner.name}, "
                                  f"VCM {vcm_v:.3f} V (log in {folder / 'block'})")
    figures.update(vcm_v=vcm_v, g0_s=g0, cmrr_db=block.db(figures["a_dm"] / figures["a_cm"]))
    return figures


def capacitances(setup, figures):
    """The bench's own C2, C_T and f_low = g0/(2π·C2), from its unit capacitor, C_in and g0."""
    c2 = setup.c2_units * figures["c_unit_f"]
    c_total = setup.c1_units * figures["c_unit_f"] + c2 + figures["cin_f"]
    return {"c2_f": c2, "c_total_f": c_total, "f_low_hz": pseudoresistor.f_low_hz(figures["g0_s"], c2)}


def prediction(setup, figures, delta_c=DELTA_C_F, spread=SPREAD):
    """block.cmrr and its two terms with the bench's own C_T, f_low and mismatch, in dB."""
    found = capacitances(setup, figures)
    c_total, f_low = found["c_total_f"], found["f_low_hz"]
    gain_noise = c_total / found["c2_f"]
    return {"capacitive_db": block.db(block.cmrr_capacitive(c_total, delta_c)),
            "pseudo_resistor_db": block.db(block.cmrr_pseudo_resistor(f_low, spread, gain_noise)),
            "cmrr_db": block.db(block.cmrr(c_total, delta_c, f_low, spread, gain_noise))}
