# ========================================================================
# pseudoresistor.py  diode-connected PMOS pseudo-resistor on sky130
# ========================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

from . import ngspice
from . import sizes as sizes_file

KIT           = "sky130"
TABLE         = "pseudo_resistor"
PMOS_FAMILY   = "sky130_fd_pr__pfet_"
RUN_TIMEOUT_S = 120
BOLTZMANN     = 1.380649e-23

# sweep
SWEEP_SPAN_V  = 0.5
SWEEP_STEP_V  = 0.005
SMALL_V       = 0.005
LARGE_V       = (0.05, 0.1, 0.25, 0.5)
SWEEP_FILE    = "sweep.txt"

# ngspice resolves the element's current to about 1e-17 A, so a smaller fall along the sweep is not a fault.
SWEEP_SLACK   = 1e-3
SWEEP_FLOOR_A = 1e-16

# Points settled by stepping or by a pseudo-transient came out wrong by up to 1e-10 A on cold two-pair
# elements, about 1e4 times their current, so a run that needed either is refused.
FALLBACK      = re.compile(r"starting (?:dynamic gmin|true gmin|source) stepping|transient op started", re.I)


def _large_name(sign, volts):
    return f"g_{sign}{round(volts * 1000):03d}_s"


LARGE_FIGURES = tuple(_large_name(sign, volts) for volts in LARGE_V for sign in ("p", "m"))
SWEEP_FIGURES = ("g0_s",) + LARGE_FIGURES
SPLIT_FIGURES = ("g0_channel_s", "g0_junction_s")
FIGURES       = SWEEP_FIGURES + SPLIT_FIGURES
SWEEP_POINTS  = round(2 * SWEEP_SPAN_V / SWEEP_STEP_V) + 1


class PseudoResistorError(ValueError):
    """A pseudo-resistor that is missing, garbled, drawn for another kit or whose runs cannot be read."""


@dataclass(frozen=True)
class PseudoResistor:
    model: str
    w_um:  float
    l_um:  float
    pairs: int


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------

def _entry(table, key, where):
    if key not in table:
        raise PseudoResistorError(f"{where}: '{key}' is missing")
    value = table[key]

    if key == "model":
        if not isinstance(value, str) or not value.startswith(PMOS_FAMILY):
            raise PseudoResistorError(f"{where}: 'model' must be a {PMOS_FAMILY}* device, not {value!r}")
        return value

    if key == "pairs":
        return sizes_file.whole(value, key, 1, where, PseudoResistorError)
    return sizes_file.positive(value, key, where, PseudoResistorError)


def load(path):
    """The pseudo-resistor of a sizes file, or a PseudoResistorError."""
    _, entry, where = sizes_file.part_table(path, TABLE, KIT, "the pseudo-resistor", PseudoResistorError)
    names = [item.name for item in fields(PseudoResistor)]
    sizes_file.known_keys(entry, names, where, PseudoResistorError)
    return PseudoResistor(**{name: _entry(entry, name, where) for name in names})


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def subckt(element):
    """The element typed out as .subckt pseudo_resistor A B."""
    joints = ["A"] + [f"J_{pair}" for pair in range(1, element.pairs)] + ["B"]
    size = f"w={element.w_um:g} l={element.l_um:g}"

    lines = ["* back-to-back diode-connected PMOS pairs in series", ".subckt pseudo_resistor A B"]
    for pair in range(1, element.pairs + 1):
        left, middle, right = joints[pair - 1], f"X_{pair}", joints[pair]
        lines += [f"XMA_{pair} {middle} {middle} {left} {left} {element.model} {size}",
                  f"XMB_{pair} {middle} {middle} {right} {right} {element.model} {size}"]
    lines.append(".ends pseudo_resistor")
    return "\n".join(lines) + "\n"


def _sweep_index(volts):
    return round((volts + SWEEP_SPAN_V) / SWEEP_STEP_V)


def deck(element, common_v):
    """The deck body: B held at common_v, A swept around it, conductances printed."""
    if isinstance(common_v, bool) or not isinstance(common_v, (int, float)) or not math.isfinite(common_v):
        raise PseudoResistorError(f"the common level must be a finite number of volts, not {common_v!r}")

    above, below = _sweep_index(SMALL_V), _sweep_index(-SMALL_V)
    device = f"@m.xelement.xma_1.m{element.model.lower()}"
    devices = 2 * element.pairs

    lines = [subckt(element).rstrip(), "",
             "* common level and sweep source",
             f"vcommon b 0 {common_v:.6g}",
             "vab a b dc 0",
             "xelement a b pseudo_resistor"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "",
              "* sweep of A around B",
              f"dc vab {-SWEEP_SPAN_V:g} {SWEEP_SPAN_V:g} {SWEEP_STEP_V:g}",
              "let vab_v        = v(a) - v(b)",
              "let i_ab_a       = -i(vab)",
              f"wrdata {SWEEP_FILE} vab_v i_ab_a"]

    lines += ["", "* small-signal and large-signal conductance",
              f"let g0_s         = (i_ab_a[{above}] - i_ab_a[{below}]) / (vab_v[{above}] - vab_v[{below}])"]
    for volts in LARGE_V:
        for sign, index in (("p", _sweep_index(volts)), ("m", _sweep_index(-volts))):
            lines.append(f"let {_large_name(sign, volts):12} = i_ab_a[{index}] / vab_v[{index}]")
    lines += [f"print {name}" for name in SWEEP_FIGURES]

    # Every device of the element sits at zero bias here, so the first one stands for all of them.
    lines += ["", "* channel and junction parts at zero bias", "op",
              f"let g0_channel_s  = ({device}[gm] + {device}[gds]) / {devices}",
              f"let g0_junction_s = {device}[gbd] / {devices}"]
    lines += [f"print {name}" for name in SPLIT_FIGURES]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def _fallbacks(log, at, folder):
    """Refuse a run in which ngspice settled a point by stepping or by a pseudo-transient."""
    found = sorted({match.lower() for match in FALLBACK.findall(log)})
    if found:
        raise PseudoResistorError(f"ngspice did not settle every point at {at.name} directly: it used "
                                  f"{', '.join(found)} (log in {folder})")


def _sweep_check(path, at):
    """Refuse a large-signal sweep whose current is not monotonic or has the wrong sign."""
    data = ngspice.table(path, ["vab_v", "i_ab_a"])
    volts, current = data["vab_v"], data["i_ab_a"]
    if len(volts) != SWEEP_POINTS:
        raise PseudoResistorError(f"{path}: the sweep at {at.name} has {len(volts)} points, not {SWEEP_POINTS}")

    for index in range(1, len(volts)):
        step = current[index] - current[index - 1]
        if step < -(SWEEP_SLACK * abs(current[index - 1]) + SWEEP_FLOOR_A):
            raise PseudoResistorError(f"{path}: the current at {at.name} falls from {current[index - 1]:.4g} A "
                                      f"to {current[index]:.4g} A between {volts[index - 1]:+.3f} V and "
                                      f"{volts[index]:+.3f} V")
    for volts_ab, current_ab in zip(volts, current):
        if abs(volts_ab) >= SMALL_V and volts_ab * current_ab <= 0:
            raise PseudoResistorError(f"{path}: the current at {at.name} is {current_ab:.4g} A "
                                      f"at {volts_ab:+.3f} V")


def _run_one(kit_name, element, common_v, at, folder, root):
    log = ngspice.run(kit_name, at, deck(element, common_v), folder, title="pseudo-resistor sweep",
                      timeout=RUN_TIMEOUT_S, root=root)
    _fallbacks(log, at, folder)
    _sweep_check(Path(folder) / SWEEP_FILE, at)

    figures = ngspice.values(log, FIGURES)
    negative = [name for name in SWEEP_FIGURES if figures[name] <= 0]
    if negative:
        raise PseudoResistorError(f"the element at {at.name} shows no positive conductance in "
                                  f"{', '.join(negative)} (log in {folder})")
    return figures


def _levels(common_v, corners):
    names = [at.name for at in corners]
    if not isinstance(common_v, dict):
        return {name: common_v for name in names}

    missing = [name for name in names if name not in common_v]
    unknown = sorted(set(common_v) - set(names))
    if missing:
        raise PseudoResistorError(f"the common level names no value for corner {', '.join(missing)}")
    if unknown:
        raise PseudoResistorError(f"the common level names unknown corner {', '.join(unknown)}")
    return common_v


def run(kit_name, element, common_v, work, jobs=2, root=None):
    """The element's figures at every corner of the specification, by corner name."""
    sizes_file.drawn_for(kit_name, KIT, "the pseudo-resistor", PseudoResistorError)
    work = Path(work)
    corners = ngspice.corners(kit_name, root)
    levels = _levels(common_v, corners)
    for at in corners:
        deck(element, levels[at.name])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {at.name: pool.submit(_run_one, kit_name, element, levels[at.name], at, work / at.name, root)
                   for at in corners}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------
# Low corner and noise
# ------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PseudoResistorError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise PseudoResistorError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def f_low_hz(g0, c2):
    """The low corner g0 / (2 pi C2) that the element sets with C2."""
    return _positive("g0", g0) / (2 * math.pi * _positive("c2", c2))


def noise_uvrms(temp_k, c2, c1, f_low, band=(1.0, 1000.0)):
    """The input-referred noise of one element over the band, in uVrms."""
    temp_k, c2, c1, f_low = (_positive(name, value) for name, value
                             in (("temp_k", temp_k), ("c2", c2), ("c1", c1), ("f_low", f_low)))
    try:
        low, high = band
    except (TypeError, ValueError):
        raise PseudoResistorError(f"the band must be a pair of frequencies, not {band!r}") from None
    low = _positive("the band's low edge", low)
    if isinstance(high, bool) or not isinstance(high, (int, float)) or math.isnan(high) or high <= low:
        raise PseudoResistorError(f"the band's high edge must lie above {low:g} Hz, not {high!r}")

    # 4kT G at the OTA input is divided by |2 pi f C1|^2 on its way to the block's input.
    conductance = 2 * math.pi * c2 * f_low
    density = 4 * BOLTZMANN * temp_k * conductance / (4 * math.pi ** 2 * c1 ** 2)
    return math.sqrt(density * (1 / low - 1 / high)) * 1e6
