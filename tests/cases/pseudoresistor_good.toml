# ========================================================================
# pseudoresistor_good.toml  sky130 pseudo-resistor of one 1/1 um pair
# ========================================================================

kit    = "sky130"
origin = "hand-picked"

# ------------------------------------------------------------------------
# Pseudo-resistor
# ------------------------------------------------------------------------

[pseudo_resistor]
model = "sky130_fd_pr__pfet_01v8"
w_um  = 1.0
l_um  = 1.0
pairs = 1

# ------------------------------------------------------------------------
# Common levels of the element's runs
# ------------------------------------------------------------------------
# VCM of the OTA-core sizing at each corner, kept fixed so that the element's
# runs do not move when the sizer renews design/sky130/sizes.toml

[vcm.corner]
tt      = 0.4808
ss_cold = 0.3738
sf_cold = 0.3739
ff_hot  = 0.5799
fs_hot  = 0.5798
