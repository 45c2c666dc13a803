# ========================================================================
# restband.py  OUT rest levels that keep an ECG input undistorted
# ========================================================================
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from . import sizes as sizes_file
from .kits import KitError, kit as find_kit

SIZES             = "design/{kit}/sizes.toml"
OTA               = "build/{kit}/bioamp_ota.spice"

SIGNAL_HZ         = 10.0
INPUT_PEAK_V      = 5e-3
THD_LIMIT         = 0.01
HARMONICS         = 10
REST_SLACK_V      = 5e-3
RUN_TIMEOUT_S     = 300

# The run starts from the operating point with the DC path's corner at 0.1 Hz. The sine's
# start-up term is then about 1% of the swing and nearly constant over the last period.
F_LOW_HZ          = 0.1
PERIODS           = 3
POINTS            = 400

# the own DFT and ngspice's fourier must agree within this share, or the run is refused
FOURIER_AGREEMENT = 0.05


class RestBandError(ValueError):
    """A rest band that cannot be measured from its inputs or runs."""


@dataclass(frozen=True)
class Bench:
    kit:      str
    corner:   ngspice.Corner
    i_ref_a:  float
    vcm_v:    float
    c1_f:     float
    c2_f:     float
    cload_f:  float
    gain_db:  float
    ota:      Path


@dataclass(frozen=True)
class Band:
    corner:   str
    thd:      dict
    low_v:    float = None
    high_v:   float = None
    best_v:   float = None
    best_thd: float = None
    runs:     dict = field(default_factory=dict)

    @property
    def found(self):
        return self.low_v is not None


# ------------------------------------------------------------------------
# Harmonic distortion
# ------------------------------------------------------------------------

def harmonics(time, signal, fundamental_hz, periods=1, count=HARMONICS):
    """Amplitudes of the first count harmonics over the last whole periods of a uniform record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise RestBandError("time and signal must be records of the same length")
    if not (math.isfinite(fundamental_hz) and fundamental_hz > 0) or periods < 1 or count < 2:
        raise RestBandError("harmonics need a positive fundamental, a whole period and two harmonics")

    step = np.diff(time)
    if step.size < 2 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise RestBandError("the record must be uniformly sampled in rising time")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise RestBandError(f"the record is {time[-1] - time[0]:.4g} s long, shorter than {periods} periods")

    # the end sample repeats the start of the window, so it is left out
    start = np.searchsorted(time, time[-1] - span - 1e-3 * step.mean())
    window_time, window = time[start:-1], signal[start:-1]
    samples = window.size
    if samples < 4 * count:
        raise RestBandError(f"{samples} samples cannot resolve {count} harmonics")
    return [float(abs(2 * np.mean(window * np.exp(-2j * np.pi * k * fundamental_hz * window_time))))
            for k in range(1, count + 1)]


def thd(amplitudes):
    """Total harmonic distortion as a share of the fundamental."""
    if len(amplitudes) < 2 or not amplitudes[0] > 0:
        raise RestBandError("THD needs a fundamental and at least one harmonic")
    return math.sqrt(sum(value ** 2 for value in amplitudes[1:])) / amplitudes[0]


def fourier_thd(log):
    """The THD share that ngspice's fourier command printed, exactly once."""
    lines = [line for line in log.split("\n") if "THD:" in line]
    if len(lines) != 1:
        raise RestBandError(f"ngspice printed THD {len(lines)} times, not once")
    try:
        value = float(lines[0].split("THD:")[1].split("%")[0])
    except (IndexError, ValueError):
        raise RestBandError(f"cannot read the THD in {lines[0].strip()!r}") from None
    return value / 100


# ------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------

def bench(kit_name, corner, root=None):
    """The corner's closed-loop bench figures from the project's sizes file."""
    try:
        kit_name = find_kit(kit_name).name
    except KitError as error:
        raise RestBandError(str(error)) from None
    folder = ngspice.project(kit_name, root)
    at = corner if isinstance(corner, ngspice.Corner) else ngspice.corner(kit_name, corner, root)

    path = folder / SIZES.format(kit=kit_name)
    try:
        loaded = sizes_file.load(path, kit_name)
        predicted = tomllib.loads(path.read_text())["prediction"][at.name]
        c1, c2, gain = (float(predicted[key]) for key in ("c1_f", "c2_f", "gain_db"))
    except sizes_file.SizesError as error:
        raise RestBandError(str(error)) from None
    except (KeyError, TypeError, ValueError):
        raise RestBandError(f"{path}: [prediction.{at.name}] gives no c1_f, c2_f and gain_db") from None
    if not all(math.isfinite(value) and value > 0 for value in (c1, c2, gain)):
        raise RestBandError(f"{path}: [prediction.{at.name}] c1_f, c2_f and gain_db must be positive and finite")
    if at.name not in loaded.corner_bias or at.name not in (loaded.corner_vcm or {}):
        raise RestBandError(f"{path}: no reference current or VCM for corner {at.name}")
    if "cload" not in at.params:
        raise RestBandError(f"the specification gives no cload at {at.name}")

    ota = folder / OTA.format(kit=kit_name)
    if not ota.is_file():
        raise RestBandError(f"{ota} is missing: run make netlist KIT={kit_name}")
    return Bench(kit_name, at, loaded.i_ref_at(at.name), loaded.vcm_at(at.name), c1, c2,
                 float(at.params["cload"]), gain, ota)


def deck(setup, rest_v):
    """The deck body: closed loop with ideal C1, C2 and an ideal shift that rests OUT at rest_v."""
    r_dc = 1 / (2 * math.pi * F_LOW_HZ * setup.c2_f)
    period = 1 / SIGNAL_HZ
    step = period / POINTS
    half = INPUT_PEAK_V / 2
    lines = [
        f".include {setup.ota}",
        "",
        "* supply, reference current and common mode",
        f"vsup   vdd 0  {setup.corner.vdd:g}",
        f"iref   vbp 0  {setup.i_ref_a:.6e}",
        f"vcm    cm  0  {setup.vcm_v:.6g}",
        "",
        "* differential ECG tone",
        f"vip    sp  cm dc 0 sin(0 {half:g} {SIGNAL_HZ:g})",
        f"vin    sn  cm dc 0 sin(0 {-half:g} {SIGNAL_HZ:g})",
        "",
        "* capacitive feedback",
        f"c1p    sp  inp {setup.c1_f:.6e}",
        f"c1n    sn  inn {setup.c1_f:.6e}",
        f"c2p    inp 0   {setup.c2_f:.6e}",
        f"c2n    inn out {setup.c2_f:.6e}",
        f"cload  out 0   {setup.cload_f:g}",
        "",
        "* DC path with an ideal level shift",
        f"rp     inp cm  {r_dc:.6e}",
        f"bshift fb  0   v = v(out) - {rest_v:.6g} + {setup.vcm_v:.6g}",
        f"rn     inn fb  {r_dc:.6e}",
        "",
        "xota vdd 0 inp inn out vbp bioamp_ota",
        "",
        ".control",
        "op",
        "let out_rest = v(out)",
        "print out_rest",
        f"tran {step:g} {PERIODS * period:g} 0 {step:g}",
        f"fourier {SIGNAL_HZ:g} v(out)",
        "linearize v(out)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata out.txt v(out)",
        ".endc"]
    return "\n".join(lines) + "\n"


def measure(setup, rest_v, folder, root=None):
    """THD of OUT for one rest level, from the own DFT and from ngspice's fourier."""
    folder = Path(folder)
    log = ngspice.run(setup.kit, setup.corner, deck(setup, rest_v), folder, title="rest band",
                      timeout=RUN_TIMEOUT_S, root=root)
    out_rest = ngspice.values(log, ["out_rest"])["out_rest"]
    if abs(out_rest - rest_v) > REST_SLACK_V:
        raise RestBandError(f"OUT rests at {out_rest:.4f} V, not {rest_v:.4f} V, at {setup.corner.name} "
                            f"(log in {folder})")

    record = ngspice.table(folder / "out.txt", ["time", "v(out)"])
    amplitudes = harmonics(record["time"], record["v(out)"], SIGNAL_HZ)
    own, reference = thd(amplitudes), fourier_thd(log)
    if abs(own - reference) > FOURIER_AGREEMENT * max(own, reference):
        raise RestBandError(f"THD {own:.4%} against ngspice's {reference:.4%} at {setup.corner.name}, "
                            f"{rest_v:.3f} V (log in {folder})")
    return {"rest_v": rest_v, "out_rest_v": out_rest, "fundamental_v": amplitudes[0],
            "thd": own, "thd_fourier": reference}


# ------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------

def _levels(rest_levels):
    levels = sorted({round(float(level), 6) for level in rest_levels})
    if not levels:
        raise RestBandError("no rest level is given")
    if any(not math.isfinite(level) or level <= 0 for level in levels):
        raise RestBandError(f"rest levels must be positive and finite, not {rest_levels!r}")
    return levels


def _edges(corner, thd_by_level):
    """Lowest and highest passing level, refused where a failing level lies between them."""
    passing = [level for level, value in sorted(thd_by_level.items()) if value <= THD_LIMIT]
    if not passing:
        return None, None
    low, high = passing[0], passing[-1]
    inside = [level for level in thd_by_level if low < level < high and thd_by_level[level] > THD_LIMIT]
    if inside:
        raise RestBandError(f"THD at {corner} passes at {low:.3f} and {high:.3f} V but fails at "
                            f"{', '.join(f'{level:.3f}' for level in sorted(inside))} V between them")
    return low, high


def band(kit_name, corner, rest_levels, work, jobs=2, root=None, refine_v=None):
    """THD against rest level at a corner, and the band of levels with THD within the limit.

    With refine_v, each edge found on the grid is bisected against its failing neighbour
    until the two lie within refine_v.
    """
    if refine_v is not None and not (isinstance(refine_v, (int, float)) and math.isfinite(refine_v)
                                     and refine_v > 0):
        raise RestBandError(f"the bisection step must be positive and finite, not {refine_v!r}")
    setup = bench(kit_name, corner, root)
    levels = _levels(rest_levels)
    work = Path(work)

    def folder(level):
        return work / setup.corner.name / f"rest_{level * 1000:.1f}mV"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {level: pool.submit(measure, setup, level, folder(level), root) for level in levels}
        runs = {level: future.result() for level, future in futures.items()}
    low, high = _edges(setup.corner.name, {level: run["thd"] for level, run in runs.items()})

    # bisection of each edge against its failing neighbour on the grid
    def bisect(inside, outside):
        while abs(outside - inside) > refine_v * (1 + 1e-6):
            middle = round((inside + outside) / 2, 6)
            runs[middle] = measure(setup, middle, folder(middle), root)
            if runs[middle]["thd"] <= THD_LIMIT:
                inside = middle
            else:
                outside = middle

    if refine_v is not None and low is not None:
        pairs = [(low, max((level for level in levels if level < low), default=None)),
                 (high, min((level for level in levels if level > high), default=None))]
        with ThreadPoolExecutor(max_workers=2) as pool:
            edges = [pool.submit(bisect, inside, outside) for inside, outside in pairs if outside is not None]
            for edge in edges:
                edge.result()

    thd_by_level = {level: run["thd"] for level, run in runs.items()}
    low, high = _edges(setup.corner.name, thd_by_level)

    best = min(thd_by_level, key=thd_by_level.get)
    return Band(setup.corner.name, dict(sorted(thd_by_level.items())), low, high, best, thd_by_level[best],
                dict(sorted(runs.items())))


def common(bands):
    """The levels shared by every band: the greatest low edge and the least high edge."""
    bands = list(bands)
    if not bands:
        raise RestBandError("no band is given")
    missing = [item.corner for item in bands if not item.found]
    if missing:
        return None
    low = max(item.low_v for item in bands)
    high = min(item.high_v for item in bands)
    return (low, high) if low <= high else None


def margin(item, level):
    """The distance from level to the nearer edge of a band, negative outside it."""
    if not item.found:
        raise RestBandError(f"the band at {item.corner} holds no level within {THD_LIMIT:.0%} THD")
    return min(level - item.low_v, item.high_v - level)
