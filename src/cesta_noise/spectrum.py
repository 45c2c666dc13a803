# ========================================================================
# spectrum.py  shaping, power sums and band integration
# ========================================================================
import math
import warnings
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
# Each source is shaped by its own |H(f)|² and uncorrelated sources add in power ("Noise:
# Statistics, Spectra and Electronic Noise Sources", the LTI theorem and adding uncorrelated
# sources).

@dataclass(frozen=True)
class Source:
    """A noise source: its density S(f), its own transfer to the output, and the power of f
    that S(f) follows at both ends of the spectrum (0 for white, −α for flicker; None when
    the law is not known, which keeps the source away from 0 Hz and infinity)."""

    name:       str
    density:    object
    transfer:   Transfer = field(default_factory=Transfer)
    slope:      float = None
    correlated: tuple = ()

    def __post_init__(self):
        if self.correlated:
            raise NoiseError(f"source {self.name} is given as correlated with {', '.join(self.correlated)}: "
                             "correlated sources are out of scope and are never summed")
        if self.slope is not None and (isinstance(self.slope, bool) or not math.isfinite(self.slope)):
            raise NoiseError(f"source {self.name}: the density's slope must be a finite number, not {self.slope!r}")

    def at_output(self, f):
        f = np.asarray(f, dtype=float)
        return np.asarray(self.density(f), dtype=float) * self.transfer.magnitude_squared(f)

    def output_slopes(self):
        """The power of f that the output density follows toward 0 Hz and toward infinity."""
        at_zero = self.slope + 2 * sum(1 for zero in self.transfer.zeros if zero == 0)
        at_infinity = self.slope + 2 * (len(self.transfer.zeros) - len(self.transfer.poles))
        return at_zero, at_infinity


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

TOLERANCE = 1e-9
LIMIT     = 400


def _check_band(f1, f2):
    for value in (f1, f2):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise NoiseError(f"band edges must be numbers in Hz, not {value!r}")
    if f1 < 0 or math.isinf(f1):
        raise NoiseError(f"the lower band edge must be zero or positive and finite, not {f1!r}")
    if not f1 < f2:
        raise NoiseError(f"the band must have f1 < f2, not {f1!r} to {f2!r}")


def _check_convergence(source, f1, f2):
    if f1 > 0 and math.isfinite(f2):
        return
    if source.slope is None:
        edge = "0 Hz" if f1 == 0 else "infinity"
        raise NoiseError(f"source {source.name}: its density law is not known, so its band cannot reach {edge}")
    at_zero, at_infinity = source.output_slopes()
    if f1 == 0 and at_zero <= -1:
        raise NoiseError(f"source {source.name}: its band power does not converge, because its output density "
                         f"goes as f^{at_zero:g} toward 0 Hz (a band from 0 Hz needs a power above -1)")
    if math.isinf(f2) and at_infinity >= -1:
        raise NoiseError(f"source {source.name}: its band power does not converge, because its output density "
                         f"goes as f^{at_infinity:g} toward infinity (a band to infinity needs a power below -1)")


def _segment(source, low, high):
    """The integral over one segment, in a variable that does not depend on the frequency scale."""
    if low == 0:
        # below the first corner the density is a smooth power law, so a linear axis serves
        integrand, a, b = (lambda f: float(source.at_output(f))), 0.0, high
    elif math.isinf(high):
        # f = low/t maps the tail above the last corner onto 0 < t <= 1
        integrand, a, b = (lambda t: float(source.at_output(low / t)) * low / t ** 2), 0.0, 1.0
    else:
        integrand, a, b = (lambda u: float(source.at_output(low * math.exp(u))) * low * math.exp(u)), 0.0, math.log(high / low)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", integrate.IntegrationWarning)
        value, error = integrate.quad(integrand, a, b, epsabs=0, epsrel=TOLERANCE / 10, limit=LIMIT)
    if not math.isfinite(value) or not math.isfinite(error):
        raise NoiseError(f"source {source.name} does not integrate to a finite power from {low:g} to {high:g} Hz")
    if error > TOLERANCE * abs(value):
        raise NoiseError(f"source {source.name}: the band integral's error estimate from {low:g} to {high:g} Hz is "
                         f"{error / abs(value) if value else math.inf:.2e} of its value, over the tolerance {TOLERANCE:g}")
    return value


def band_power(source, f1, f2):
    """The integral of a source's output density from f1 to f2 (f2 may be infinite)."""
    _check_band(f1, f2)
    _check_convergence(source, f1, f2)
    edges = [f1] + [corner for corner in source.transfer.corners() if f1 < corner < f2] + [f2]
    return sum(_segment(source, low, high) for low, high in zip(edges, edges[1:]))


def band_powers(sources, f1, f2):
    """Each source's band power and their sum in power."""
    _names(sources)
    parts = {source.name: band_power(source, f1, f2) for source in sources}
    return parts, sum(parts.values())
