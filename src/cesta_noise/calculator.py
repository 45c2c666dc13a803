# ========================================================================
# calculator.py  noise calculator of a case file
# ========================================================================
import math
import tomllib
from pathlib import Path

import numpy as np

from . import sources
from .sources import NoiseError
from .spectrum import Source, Transfer, band_powers, output_density

# ------------------------------------------------------------------------
# Source kinds and their parameters
# ------------------------------------------------------------------------

KINDS = {
    "resistor":         (("resistance_ohm",), ()),
    "resistor_current": (("resistance_ohm",), ()),
    "channel":          (("gm_s", "gamma"), ()),
    "flicker":          (("k_v2f", "cox_f_m2", "w_m", "l_m"), ("alpha",)),
    "shot":             (("current_a",), ()),
}


def _density(kind, values, temp):
    if kind == "resistor":
        level = sources.resistor_voltage(values["resistance_ohm"], temp)
    elif kind == "resistor_current":
        level = sources.resistor_current(values["resistance_ohm"], temp)
    elif kind == "channel":
        level = sources.channel_current(values["gm_s"], values["gamma"], temp)
    elif kind == "shot":
        level = sources.shot_current(values["current_a"])
    else:
        return sources.flicker_density(values["k_v2f"], values["cox_f_m2"], values["w_m"], values["l_m"],
                                       values.get("alpha", 1.0))
    return lambda f: np.full_like(np.asarray(f, dtype=float), level)


def _transfer(table, where):
    if table is None:
        return Transfer()
    if not isinstance(table, dict):
        raise NoiseError(f"{where}: 'transfer' must be a table")
    unknown = sorted(set(table) - {"gain", "poles_hz", "zeros_hz"})
    if unknown:
        raise NoiseError(f"{where}: unknown transfer keys {', '.join(unknown)}")
    poles, zeros = table.get("poles_hz", []), table.get("zeros_hz", [])
    if not isinstance(poles, list) or not isinstance(zeros, list):
        raise NoiseError(f"{where}: poles_hz and zeros_hz must be lists of frequencies")
    try:
        return Transfer(table.get("gain", 1.0), tuple(poles), tuple(zeros))
    except NoiseError as error:
        raise NoiseError(f"{where}: {error}") from None


def source(entry, temp, index):
    """A Source from one [[source]] table of a case file."""
    where = f"source {index + 1}"
    if not isinstance(entry, dict):
        raise NoiseError(f"{where}: must be a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise NoiseError(f"{where}: 'name' must be a plain identifier, not {name!r}")
    where = f"source {name}"
    if "correlated_with" in entry:
        raise NoiseError(f"{where}: correlated sources are out of scope and are never summed")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise NoiseError(f"{where}: unknown kind {kind!r}; the kinds are {', '.join(KINDS)}")
    needed, optional = KINDS[kind]
    unknown = sorted(set(entry) - {"name", "kind", "transfer", *needed, *optional})
    if unknown:
        raise NoiseError(f"{where}: unknown keys {', '.join(unknown)} for kind {kind}")
    missing = [key for key in needed if key not in entry]
    if missing:
        raise NoiseError(f"{where}: kind {kind} needs {', '.join(missing)}")
    try:
        density = _density(kind, entry, temp)
    except NoiseError as error:
        raise NoiseError(f"{where}: {error}") from None
    slope = -float(entry.get("alpha", 1.0)) if kind == "flicker" else 0.0
    return Source(name, density, _transfer(entry.get("transfer"), where), slope=slope)


# ------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------

def load(path):
    """Temperature, band, spot frequencies and sources of a case file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise NoiseError(f"{path}: no such case file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: not a valid TOML case file: {error}") from None

    unknown = sorted(set(table) - {"temperature_k", "band_hz", "spot_hz", "source"})
    if unknown:
        raise NoiseError(f"{path}: unknown keys {', '.join(unknown)}")
    missing = [key for key in ("temperature_k", "band_hz", "source") if key not in table]
    if missing:
        keys = ", ".join("[[source]]" if key == "source" else key for key in missing)
        raise NoiseError(f"{path}: the case file has no {keys}")
    temp = table.get("temperature_k")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp) or temp <= 0:
        raise NoiseError(f"{path}: temperature_k must be positive and finite, not {temp!r}")
    band = table.get("band_hz")
    if not isinstance(band, list) or len(band) != 2:
        raise NoiseError(f"{path}: band_hz must be [f1, f2]")
    spots = table.get("spot_hz", [])
    if not isinstance(spots, list) or any(isinstance(f, bool) or not isinstance(f, (int, float)) for f in spots):
        raise NoiseError(f"{path}: spot_hz must be a list of frequencies")
    entries = table.get("source")
    if not isinstance(entries, list) or not entries:
        raise NoiseError(f"{path}: no [[source]] is given")
    return float(temp), tuple(band), [float(f) for f in spots], [source(entry, temp, i) for i, entry in enumerate(entries)]


def _frequency_name(f):
    return f"{f:g}".replace(".", "p").replace("+", "").replace("-", "m")


def report(path):
    """The calculator's lines, all computed before any is returned."""
    _, (f1, f2), spots, found = load(path)
    lines = []
    if spots:
        parts, total = output_density(found, spots)
        for i, f in enumerate(spots):
            for name, values in parts.items():
                lines.append(f"density_{name}_f{_frequency_name(f)} = {values[i]:.9e}")
            lines.append(f"density_total_f{_frequency_name(f)} = {total[i]:.9e}")
    powers, total_power = band_powers(found, f1, f2)
    for name, power in powers.items():
        lines.append(f"rms_{name} = {math.sqrt(power):.9e}")
    lines.append(f"rms_total = {math.sqrt(total_power):.9e}")
    return lines
