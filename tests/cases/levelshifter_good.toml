# ========================================================================
# levelshifter_good.toml  sky130 level shifter of the DC feedback
# ========================================================================

kit    = "sky130"
origin = "hand-picked"

# ------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------

[level_shifter]
follower_model = "sky130_fd_pr__nfet_01v8_lvt"
follower_w_um  = 16.0
follower_l_um  = 8.0
resistor_model = "sky130_fd_pr__res_xhigh_po_0p35"
resistor_l_um  = 116.15
sink_model     = "sky130_fd_pr__nfet_01v8"
sink_w_um      = 4.0
sink_l_um      = 8.0
sink_units     = 1
