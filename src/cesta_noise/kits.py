# ========================================================================
# kits.py  process kits known to the tool
# ========================================================================
from dataclasses import dataclass


class KitError(ValueError):
    """A kit name that the tool does not know."""


@dataclass(frozen=True)
class Kit:
    name:     str
    pdk:      str
    signoff:  str
    vdd:      float
    pmos:     str
    nmos:     str
    mim:      str
    length:   str


# ------------------------------------------------------------------------
# Known kits
# ------------------------------------------------------------------------

KITS = {
    "sky130": Kit(name="sky130", pdk="sky130A", signoff="sky130", vdd=1.8,
                  pmos="sky130_fd_pr__pfet_01v8", nmos="sky130_fd_pr__nfet_01v8",
                  mim="sky130_fd_pr__cap_mim_m3_1", length=""),
    "sg13g2": Kit(name="sg13g2", pdk="ihp-sg13g2", signoff="ihp-sg13g2", vdd=1.2,
                  pmos="sg13_lv_pmos", nmos="sg13_lv_nmos", mim="cap_cmim", length="u"),
}


def kit(name):
    """The kit of that name, or a KitError that names the known kits."""
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': the known kits are {known}") from None
