# ========================================================================
# sources.py  noise sources of the reference notes
# ========================================================================
import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON  = 1.602176634e-19


class NoiseError(ValueError):
    """An input that no noise source can be computed from."""


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} must be positive and finite, not {value!r}")
    return number


def _frequency(f):
    values = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise NoiseError("frequencies must be positive and finite")
    return values


# ------------------------------------------------------------------------
# Thermal kernel
# ------------------------------------------------------------------------
# Resistor noise follows "Noise: Statistics, Spectra and Electronic Noise Sources", Thermal
# Noise Models, and channel noise "Analog IC Design, Chapter 2", Channel Thermal Noise.

def thermal_current(conductance, temp):
    """4kTG in A²/Hz, the one thermal kernel of every source below."""
    return 4 * BOLTZMANN * _positive(temp, "temperature") * _positive(conductance, "conductance")


def resistor_current(resistance, temp):
    """Norton form 4kT/R in A²/Hz."""
    return thermal_current(1 / _positive(resistance, "resistance"), temp)


def resistor_voltage(resistance, temp):
    """Thevenin form 4kTR in V²/Hz: the Norton current through R."""
    resistance = _positive(resistance, "resistance")
    return resistor_current(resistance, temp) * resistance ** 2


def channel_current(gm, gamma, temp):
    """MOS channel noise 4kT·γ·gm in A²/Hz, the thermal noise of a conductance γ·gm."""
    return thermal_current(_positive(gamma, "gamma") * _positive(gm, "gm"), temp)


# ------------------------------------------------------------------------
# Flicker and shot
# ------------------------------------------------------------------------
# Flicker noise follows "Analog IC Design, Chapter 2", Flicker Noise, and shot noise
# "Lecture 8: Noise", 3) Shot noise.

def flicker_density(k, cox, w, l, alpha=1.0):
    """The density f -> K/(Cox·W·L·f^α) in V²/Hz, its parameters checked once."""
    scale = _positive(k, "K") / (_positive(cox, "Cox") * _positive(w, "W") * _positive(l, "L"))
    alpha = _positive(alpha, "alpha")
    return lambda f: scale / _frequency(f) ** alpha


def flicker_voltage(k, cox, w, l, f, alpha=1.0):
    """Gate-referred flicker noise K/(Cox·W·L·f^α) in V²/Hz."""
    return flicker_density(k, cox, w, l, alpha)(f)


def shot_current(current):
    """Shot noise 2qI in A²/Hz of a DC current of either sign."""
    try:
        number = float(current)
    except (TypeError, ValueError):
        raise NoiseError(f"current must be a number, not {current!r}") from None
    if not math.isfinite(number) or number == 0:
        raise NoiseError(f"current must be non-zero and finite, not {current!r}")
    return 2 * ELECTRON * abs(number)
