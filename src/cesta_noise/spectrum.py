# ========================================================================
# spectrum.py  shaping, power sums and band integration
# ========================================================================
"""Output noise of uncorrelated sources.

Each source is shaped by its own |H(f)|² ("Noise: Statistics, Spectra and Electronic
Noise Sources", the LTI theorem S_y(f) = S_x(f)|H(f)|²), and uncorrelated sources add in
power (same notes, adding uncorrelated sources).
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import integrate

from .sources import NoiseError


# ------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Transfer:
    """H(f) = gain · Π z(f) / Π (1 + jf/fp), with z(f) = 1 + jf/fz, or jf for fz = 0."""

    gain:  float = 1.0
    poles: tuple = ()
    zeros: tuple = ()

    def __post_init__(self):
        if not isinstance(self.gain, (int, float)) or isinstance(self.gain, bool) or not math.isfinite(self.gain):
            raise NoiseError(f"transfer gain must be a finite number, not {self.gain!r}")
        for name, values, least in (("pole", self.poles, "positive"), ("zero", self.zeros, "zero or positive")):
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise NoiseError(f"a {name} must be a finite frequency in Hz, not {value!r}")
                if value < 0 or (name == "pole" and value == 0):
                    raise NoiseError(f"a {name} must be {least}, not {value!r} Hz")

    def magnitude_squared(self, f):
        f = np.asarray(f, dtype=float)
        result = np.full_like(f, float(self.gain) ** 2)
        for zero in self.zeros:
            result = result * (f ** 2 if zero == 0 else 1 + (f / zero) ** 2)
        for pole in self.poles:
            result = result / (1 + (f / pole) ** 2)
        return result

    def corners(self):
        return sorted({float(value) for value in (*self.poles, *self.zeros) if value > 0})


# ------------------------------------------------------------------------
# Sources at the output
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Source:
    """A noise source: its density S(f) and its own transfer to the output."""

    name:       str
    density:    object
    transfer:   Transfer = field(default_factory=Transfer)
    white:      bool = False
    correlated: tuple = ()

    def __post_init__(self):
        if self.correlated:
            raise NoiseError(f"source {self.name} is given as correlated with {', '.join(self.correlated)}: "
                             "correlated sources are out of scope and are never summed")

    def at_output(self, f):
        f = np.asarray(f, dtype=float)
        return np.asarray(self.density(f), dtype=float) * self.transfer.magnitude_squared(f)


def _names(sources):
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise NoiseError("two sources share a name")
    if not names:
        raise NoiseError("no noise source is given")
    return names


def output_density(sources, f):
    """Each source's output density and their sum in power, at the frequencies f."""
    _names(sources)
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise NoiseError("spot frequencies must be positive and finite")
    parts = {source.name: source.at_output(f) for source in sources}
    return parts, sum(parts.values())


# ------------------------------------------------------------------------
# Band integration
# ------------------------------------------------------------------------

def _check_band(f1, f2):
    for value in (f1, f2):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise NoiseError(f"band edges must be numbers in Hz, not {value!r}")
    if f1 < 0 or math.isinf(f1):
        raise NoiseError(f"the lower band edge must be zero or positive and finite, not {f1!r}")
    if not f1 < f2:
        raise NoiseError(f"the band must have f1 < f2, not {f1!r} to {f2!r}")


def band_power(source, f1, f2):
    """The integral of a source's output density from f1 to f2 (f2 may be infinite)."""
    _check_band(f1, f2)
    if f1 == 0 and not source.white:
        raise NoiseError(f"source {source.name} is not white, so its band cannot start at 0 Hz")

    edges = [f1] + [corner for corner in source.transfer.corners() if f1 < corner < f2] + [f2]
    total = 0.0
    for low, high in zip(edges, edges[1:]):
        if low == 0 or math.isinf(high):
            value, _ = integrate.quad(lambda f: float(source.at_output(f)), low, high,
                                      epsabs=0, epsrel=1e-11, limit=400)
        else:
            value, _ = integrate.quad(lambda u: float(source.at_output(math.exp(u))) * math.exp(u),
                                      math.log(low), math.log(high), epsabs=0, epsrel=1e-11, limit=400)
        if not math.isfinite(value):
            raise NoiseError(f"source {source.name} does not integrate to a finite power over the band")
        total += value
    return total


def band_powers(sources, f1, f2):
    """Each source's band power and their sum in power."""
    _names(sources)
    parts = {source.name: band_power(source, f1, f2) for source in sources}
    return parts, sum(parts.values())
