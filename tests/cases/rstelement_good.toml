# ========================================================================
# rstelement_good.toml  sky130 sizes with the RST fast-settle element
# ========================================================================

kit    = "sky130"
origin = "hand-picked"

# ------------------------------------------------------------------------
# Bias and common-mode level
# ------------------------------------------------------------------------

[bias]
i_ref_a = 8.4e-08

[bias.corner]
tt      = 8.418635e-08
ss_cold = 5.690839e-08
sf_cold = 5.693245e-08
ff_hot  = 1.194571e-07
fs_hot  = 1.194382e-07

[vcm]
level_v = 0.4808

[vcm.corner]
tt      = 0.4808
ss_cold = 0.3738
sf_cold = 0.3739
ff_hot  = 0.5799
fs_hot  = 0.5798

# ------------------------------------------------------------------------
# Device roles
# ------------------------------------------------------------------------

[device.pair]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 10.0
l_um     = 4.0
parallel = 16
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
series   = 3

[device.tail]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 8.0
l_um     = 8.0
parallel = 8
series   = 1

[device.bias]
model    = "sky130_fd_pr__pfet_01v8"
w_um     = 8.0
l_um     = 8.0
parallel = 1
series   = 1

# ------------------------------------------------------------------------
# RST fast-settle element
# ------------------------------------------------------------------------

[rst_element]
model            = "sky130_fd_pr__nfet_01v8"
w_um             = 0.42
l_um             = 8.0
replica_parallel = 64
replica_ratio    = 0.015625
pass_n_w_um      = 0.42
pass_n_l_um      = 0.5
pass_p_w_um      = 0.42
pass_p_l_um      = 0.5
pull_w_um        = 0.42
pull_l_um        = 1.0
