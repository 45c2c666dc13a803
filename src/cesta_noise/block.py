# ========================================================================
# block.py  whole-block figures: CMRR, PSRR and VCM generator
# ========================================================================
import math

LINE_HZ = 50.0


class BlockError(ValueError):
    """A whole-block figure that cannot be given from its inputs."""


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BlockError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def db(ratio):
    return 20 * math.log10(_positive(ratio, "the ratio"))


# ------------------------------------------------------------------------
# Common-mode rejection
# ------------------------------------------------------------------------
# With the non-inverting C2 returned to VSS, a common-mode input reaches the two OTA inputs
# through unequal capacitive dividers, and the difference is amplified like a signal.

def cmrr_capacitive(c_total, delta_c):
    """C_T/ΔC, where ΔC is the difference of the total capacitance on the two OTA inputs."""
    return _positive(c_total, "C_T") / _positive(delta_c, "ΔC")


def cmrr_pseudo_resistor(f_low, spread, gain_noise, f=LINE_HZ):
    """(f/(f_low·spread))·C_T/C2: the pseudo-resistors' conductance difference over ω·C_T.

    With the loop holding the inverting input on the non-inverting one, a common-mode
    input leaves spread·g/(jω·C_T) of itself at the input, and g = 2π·f_low·C2, so the
    noise gain C_T/C2 multiplies the ratio of the two frequencies.
    """
    return (_positive(f, "f") / (_positive(f_low, "f_low") * _positive(spread, "the spread"))
            * _positive(gain_noise, "C_T/C2"))


def cmrr(c_total, delta_c, f_low, spread, gain_noise, f=LINE_HZ):
    """Both terms in quadrature: the capacitive error is in phase with the input, the conductive one at 90°."""
    return 1 / math.hypot(1 / cmrr_capacitive(c_total, delta_c),
                          1 / cmrr_pseudo_resistor(f_low, spread, gain_noise, f))


# ------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------

def psrr_mirror(a_dm, beta, gm1, gout):
    """A_dm·β·gm1/(gds5 + gds8): the mirror's output conductances turn VDD into output current."""
    return _positive(a_dm, "A_dm") * _positive(beta, "β") * _positive(gm1, "gm1") / _positive(gout, "gds5 + gds8")


def psrr_vcm(a_dm, f_low, sensitivity, filter_hz, f=LINE_HZ):
    """A VDD ripple on VCM, filtered to VSS at filter_hz, reaches OUT as sensitivity·f_low/f.

    The non-inverting input follows VCM through its pseudo-resistor with the corner
    f_low·C2/C_T, and the noise gain C_T/C2 brings it to OUT, so f_low/f of VCM's ripple
    reaches OUT; the filter takes a further filter_hz/f off.
    """
    f = _positive(f, "f")
    leak = _positive(sensitivity, "the sensitivity") * _positive(f_low, "f_low") / f
    leak *= _positive(filter_hz, "the filter corner") / math.hypot(f, filter_hz)
    return _positive(a_dm, "A_dm") / leak


def psrr(*paths):
    """The paths' errors added, the worst case of their signs."""
    if not paths:
        raise BlockError("no PSRR path is given")
    return 1 / sum(1 / _positive(path, "a path's PSRR") for path in paths)


# ------------------------------------------------------------------------
# VCM generator
# ------------------------------------------------------------------------

def vcm_resistor_length(ratio, bias_length_um, copy_ratio, head_um=0.0592):
    """The resistor of the VCM generator, of the bias resistor's type and width.

    VCM = I_copy·R_vcm with I_copy = copy_ratio·V_R/R_bias, so R_vcm = ratio·R_bias/copy_ratio;
    the body goes as L − 0.0592 um, so the lengths scale after that offset.
    """
    body = _positive(ratio, "the VCM ratio") / _positive(copy_ratio, "the copy ratio")
    return body * (_positive(bias_length_um, "the bias resistor's length") - head_um) + head_um


def filter_corner(g, c):
    """The VCM filter's corner g/(2πC)."""
    return _positive(g, "the filter's conductance") / (2 * math.pi * _positive(c, "the filter's capacitance"))
