# ========================================================================
# sizes.py  reads and checks a kit's sizes file
# ========================================================================
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kits import KitError, kit

ROLES = ("pair", "nmirror", "pmirror", "tail", "bias")

VCM_LEVEL_V     = 0.4
OUT_REST_SHARE  = 0.47


class SizesError(ValueError):
    """A sizes file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Device:
    role:     str
    model:    str
    w_um:     float
    l_um:     float
    parallel: int
    series:   int

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.parallel * self.series


@dataclass(frozen=True)
class Sizes:
    kit:          str
    origin:       str
    i_bias_a:     float
    devices:      dict
    path:         Path
    corner_bias:  dict
    out_rest_v:   float
    vcm_v:        float
    corner_vcm:   dict = None

    def i_ref_at(self, corner_name):
        """The bias cell's current at a corner, else the reference current at tt."""
        return self.corner_bias.get(corner_name, self.i_bias_a)

    def vcm_at(self, corner_name):
        """The common-mode level at a corner, else the level at tt."""
        return (self.corner_vcm or {}).get(corner_name, self.vcm_v)

    def check_corners(self, names):
        """Refuse a [bias.corner] table that gives no current for one of the named corners."""
        if not self.corner_bias:
            return
        missing = [name for name in names if name not in self.corner_bias]
        if missing:
            raise SizesError(f"{self.path} [bias.corner]: no current for corner {', '.join(missing)}")
        missing = [name for name in names if self.corner_vcm and name not in self.corner_vcm]
        if missing:
            raise SizesError(f"{self.path} [vcm.corner]: no level for corner {', '.join(missing)}")


def _number(table, key, where, integer=False):
    value = table.get(key)
    kind = int if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise SizesError(f"{where}: '{key}' must be a {'whole ' if integer else ''}number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizesError(f"{where}: '{key}' must be positive and finite, not {value!r}")
    return value


def _table(table, key, where):
    value = table.get(key, {})
    if not isinstance(value, dict):
        raise SizesError(f"{where}: '{key}' must be a table, not {value!r}")
    return value


def _optional(table, key, where, default):
    return default if key not in table else float(_number(table, key, where))


def load(path, expected=None):
    """The sizes of a file, or a SizesError that says what is wrong with it.

    With expected, a file written for another kit is refused too.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no sizes file (run the sizer or write the first sizes)") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML: {error}") from None

    kit_name = table.get("kit")
    if not isinstance(kit_name, str):
        raise SizesError(f"{path}: 'kit' must name the kit")
    kit(kit_name)
    if expected is not None and kit_name != expected:
        raise SizesError(f"{path} is for kit {kit_name}, not {expected}")
    origin = table.get("origin")
    if origin not in ("hand-picked", "sizer"):
        raise SizesError(f"{path}: 'origin' must be 'hand-picked' or 'sizer', not {origin!r}")
    bias = _table(table, "bias", str(path))
    i_bias = _number(bias, "i_ref_a", f"{path} [bias]")
    corner_table = _table(bias, "corner", f"{path} [bias]")
    corner_bias = {name: float(_number(corner_table, name, f"{path} [bias.corner]")) for name in corner_table}

    # output rest level and input common mode
    out_rest = _optional(_table(table, "output", str(path)), "rest_v", f"{path} [output]",
                         round(OUT_REST_SHARE * kit(kit_name).vdd, 2))
    vcm_table = _table(table, "vcm", str(path))
    vcm = _optional(vcm_table, "level_v", f"{path} [vcm]", VCM_LEVEL_V)
    levels = _table(vcm_table, "corner", f"{path} [vcm]")
    corner_vcm = {name: float(_number(levels, name, f"{path} [vcm.corner]")) for name in levels}

    devices = {}
    tables = table.get("device", {})
    for role in ROLES:
        where = f"{path} [device.{role}]"
        entry = tables.get(role)
        if not isinstance(entry, dict):
            raise SizesError(f"{where}: missing")
        model = entry.get("model")
        if not isinstance(model, str) or not model:
            raise SizesError(f"{where}: 'model' must name a device of the kit")
        devices[role] = Device(role, model, _number(entry, "w_um", where), _number(entry, "l_um", where),
                               _number(entry, "parallel", where, True), _number(entry, "series", where, True))
    unknown = sorted(set(tables) - set(ROLES))
    if unknown:
        raise SizesError(f"{path}: unknown device roles {', '.join(unknown)}")
    return Sizes(kit_name, origin, i_bias, devices, path, corner_bias, out_rest, vcm, corner_vcm)


# ------------------------------------------------------------------------
# Table of one drawn part
# ------------------------------------------------------------------------

def part_table(path, name, kit_name, part, error):
    """(the file's tables, its [name] table, where) of a sizes file drawn for kit_name, or error."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no sizes file") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML: {reason}") from None

    found = table.get("kit")
    if not isinstance(found, str):
        raise error(f"{path}: 'kit' must name the kit")
    try:
        kit(found)
    except KitError as reason:
        raise error(f"{path}: {reason}") from None
    if found != kit_name:
        raise error(f"{path} is for kit {found}: {part} is drawn for {kit_name} only")

    where = f"{path} [{name}]"
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise error(f"{where}: missing")
    return table, entry, where


def known_keys(entry, names, where, error):
    unknown = sorted(set(entry) - set(names))
    if unknown:
        raise error(f"{where}: unknown keys {', '.join(unknown)}")


def whole(value, key, least, where, error):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise error(f"{where}: '{key}' must be a whole number of at least {least}, not {value!r}")
    return value


def positive(value, key, where, error):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(f"{where}: '{key}' must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise error(f"{where}: '{key}' must be positive and finite, not {value!r}")
    return float(value)


def drawn_for(kit_name, drawn, part, error):
    """The kit's own name, or error where the kit is unknown or is not the one the part is drawn for."""
    try:
        name = kit(kit_name).name
    except KitError as reason:
        raise error(str(reason)) from None
    if name != drawn:
        raise error(f"{part} is drawn for {drawn} only, not {name}")
    return name
