# ========================================================================
# sizes_hand_sky130.toml  hand-picked first sizes of the sky130 OTA core
# ========================================================================
# The sizes before the sizer, kept as a fixed input of the tests.

kit    = "sky130"
origin = "hand-picked"

# ------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------

[bias]
i_ref_a = 0.25e-6

# ------------------------------------------------------------------------
# Device roles
# ------------------------------------------------------------------------
# Each role is `parallel` strings of `series` equal units.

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
