# ========================================================================
# amplifier.py  closed-loop model of the capacitive-feedback amplifier
# ========================================================================
import math
from dataclasses import dataclass

import numpy as np

from . import sources
from .sources import BOLTZMANN, NoiseError
from .spectrum import Source, band_power

NOISE_BAND_HZ = (1.0, 1000.0)


class ModelError(ValueError):
    """A figure that the amplifier model cannot give from its inputs."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# ------------------------------------------------------------------------
# Feedback network
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Feedback:
    """C1 into the OTA input, C2 with its DC element across it, C_in of the input pair."""

    c1:     float
    c2:     float
    cin:    float
    f_low:  float

    def __post_init__(self):
        for name in ("c1", "c2", "f_low"):
            _positive(getattr(self, name), name)
        if isinstance(self.cin, bool) or not math.isfinite(self.cin) or self.cin < 0:
            raise ModelError(f"cin must be zero or positive, not {self.cin!r}")

    @property
    def total(self):
        return self.c1 + self.c2 + self.cin

    @property
    def beta(self):
        return self.c2 / self.total

    @property
    def resistance(self):
        return 1 / (2 * math.pi * self.f_low * self.c2)

    def a_dm(self, f, f_high=math.inf):
        """Differential gain (C1/C2)·high-pass at f_low·low-pass at f_high."""
        s = 1j * np.asarray(f, dtype=float)
        high = 1.0 if math.isinf(f_high) else 1 / (1 + s / f_high)
        return self.c1 / self.c2 * (s / self.f_low) / (1 + s / self.f_low) * high

    def noise_gain(self, f, f_high=math.inf):
        """OTA input noise to OUT: (1 + jf/f_T)/(1 + jf/f_low), with f_T = f_low·C2/C_T, so C_T/C2 in band."""
        s = 1j * np.asarray(f, dtype=float)
        high = 1.0 if math.isinf(f_high) else 1 / (1 + s / f_high)
        corner = self.f_low * self.c2 / self.total
        return (1 + s / corner) / (1 + s / self.f_low) * high

    def refer_output(self, f, s_out, f_high=math.inf):
        """An OUT density referred to the input by |A_dm(f)|² at each frequency."""
        return np.asarray(s_out, dtype=float) / np.abs(self.a_dm(f, f_high)) ** 2

    def refer_ota(self, f, s_ota):
        """The OTA's own input density referred to the block's input, |NG(f)/A_dm(f)|²·S."""
        return np.asarray(s_ota, dtype=float) * np.abs(self.noise_gain(f) / self.a_dm(f)) ** 2

    def closed_loop_gain(self, a_ol):
        return self.c1 / self.c2 / (1 + 1 / (_positive(a_ol, "A_OL") * self.beta))

    def f_high(self, gm, cload):
        """β·gm/(2π·C_L,eff) with C_L,eff = cload + C2·(1 − β)."""
        return self.beta * _positive(gm, "gm") / (2 * math.pi * (_positive(cload, "cload") + self.c2 * (1 - self.beta)))


# ------------------------------------------------------------------------
# OTA core noise
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Role:
    """Fitted noise constants of one device at its operating point."""

    gm:      float
    gamma:   float
    k:       float
    alpha:   float
    cox:     float
    area_m2: float
    id:      float = 0.0

    def drain_density(self, f, temp_k):
        """S_id = 4kT·γ·gm + gm²·K/(Cox·W·L·f^α) in A²/Hz."""
        thermal = sources.channel_current(self.gm, self.gamma, temp_k)
        flicker = self.gm ** 2 * sources.flicker_voltage(self.k, self.cox, self.area_m2, 1.0, f, self.alpha)
        return thermal, flicker


# Devices of each group, each reaching OUT with a current gain of one.
GROUP_COUNTS = {"pair": 2, "nmirror": 4, "pmirror": 2}


def core_input_density(f, roles, temp_k, pair_shot=False):
    """{group: (thermal, flicker)} of the OTA core's input-referred density in V²/Hz.

    With pair_shot the pair's channel noise is taken as 2q·I_D a device, its weak-inversion value.
    """
    f = np.asarray(f, dtype=float)
    gm1 = roles["pair"].gm
    parts = {}
    for group, count in GROUP_COUNTS.items():
        role = roles[group]
        thermal, flicker = role.drain_density(f, temp_k)
        if group == "pair" and pair_shot:
            thermal = sources.shot_current(role.id)
        parts[group] = (count * np.full_like(f, thermal) / gm1 ** 2, count * flicker / gm1 ** 2)
    return parts


def band_noise(feedback, roles, temp_k, band=NOISE_BAND_HZ, pair_shot=False):
    """Each group's input-referred band power of the closed loop (V²), referred by |A_dm(f)|²."""
    powers = {}
    for group in GROUP_COUNTS:
        def density(f, group=group):
            thermal, flicker = core_input_density(f, roles, temp_k, pair_shot)[group]
            return feedback.refer_ota(f, thermal + flicker)
        powers[group] = band_power(Source(group, density), *band)
    return powers


def open_loop_noise(roles, temp_k, band=NOISE_BAND_HZ):
    """The OTA core's own input-referred band power (V²), without the feedback network."""
    def density(f):
        return sum(thermal + flicker for thermal, flicker in core_input_density(f, roles, temp_k).values())
    return band_power(Source("core", density), *band)


def flicker_power(feedback, roles, temp_k, band=NOISE_BAND_HZ):
    """Each group's flicker band power alone, for the pair's share of the flicker."""
    powers = {}
    for group in GROUP_COUNTS:
        def density(f, group=group):
            return feedback.refer_ota(f, core_input_density(f, roles, temp_k)[group][1])
        powers[group] = band_power(Source(group, density), *band)
    return powers


GRID_HZ = np.logspace(0.0, 3.0, 601)


def grid_noise(feedback, roles, temp_k, pair_shot=False):
    """band_noise and flicker_power on a fixed log grid, for the sizer's search.

    The trapezoid rule in log frequency at 200 points a decade stays within about 1e-5 of
    the adaptive integral for these smooth densities; final figures use band_noise.
    """
    log_f = np.log(GRID_HZ)
    factor = feedback.refer_ota(GRID_HZ, np.ones_like(GRID_HZ)) * GRID_HZ
    totals, flickers = {}, {}
    for group, (thermal, flicker) in core_input_density(GRID_HZ, roles, temp_k, pair_shot).items():
        totals[group] = float(np.trapezoid((thermal + flicker) * factor, log_f))
        flickers[group] = float(np.trapezoid(flicker * factor, log_f))
    return totals, flickers


def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / sources.ELECTRON

