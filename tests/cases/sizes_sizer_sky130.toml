# ========================================================================
# sizes_sizer_sky130.toml  sky130 sizes with every table the sizer writes
# ========================================================================

kit    = "sky130"
origin = "sizer"

# ------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------

[bias]
i_ref_a = 3.0e-07

[bias.corner]
tt      = 3.0e-07
ss_cold = 2.4e-07
sf_cold = 2.5e-07
ff_hot  = 3.6e-07
fs_hot  = 3.5e-07

[bias_cell]
resistor_l_um = 120.0
startup_a     = 2.0e-09

# ------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------

[output]
rest_v = 0.9

[vcm]
level_v = 0.45

# ------------------------------------------------------------------------
# Sizer records
# ------------------------------------------------------------------------

[capacitors]
c1_f = 2.0e-11
c2_f = 2.0e-13

[window.tt]
low_v  = 0.06
high_v = 1.07

[prediction.tt]
noise_uvrms = 4.3
gain_db     = 40.0

[targets]
noise_uvrms = 6.0

# ------------------------------------------------------------------------
# Device roles
# ------------------------------------------------------------------------

[device.pair]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 25.0
l_um     = 4.0
parallel = 8
series   = 1

[device.nmirror]
model    = "sky130_fd_pr__nfet_01v8"
w_um     = 4.0
l_um     = 20.0
parallel = 1
series   = 10

[device.pmirror]
model    = "sky130_fd_pr__pfet_01v8_lvt"
w_um     = 8.0
l_um     = 20.0
parallel = 1
series   = 6

[device.tail]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 8.0
l_um     = 8.0
parallel = 2
series   = 1

[device.bias]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 8.0
l_um     = 8.0
parallel = 1
series   = 1
