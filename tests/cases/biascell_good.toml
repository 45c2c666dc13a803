# ========================================================================
# biascell_good.toml  sky130 sizes with a constant-gm bias cell
# ========================================================================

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

# ------------------------------------------------------------------------
# Bias cell
# ------------------------------------------------------------------------

[bias_cell]
nmos_model          = "sky130_fd_pr__nfet_01v8"
nmos_w_um           = 4.0
nmos_l_um           = 8.0
ratio               = 8
resistor_model      = "sky130_fd_pr__res_xhigh_po_0p35"
resistor_l_um       = 40.0
startup_pmos_model  = "sky130_fd_pr__pfet_01v8"
startup_pmos_w_um   = 0.42
startup_pmos_l_um   = 20.0
startup_pmos_series = 4
startup_pull_w_um   = 1.0
startup_pull_l_um   = 1.0
startup_off_w_um    = 2.0
startup_off_l_um    = 1.0
