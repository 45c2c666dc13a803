* two resistor parts of the bias cell and the VCM generator, as cesta_noise.netlist writes them
.subckt part_bias_res P N B
XU0 P N B sky130_fd_pr__res_xhigh_po_0p35 l=123.56
.ends

.subckt part_vcm_res P N B
XU0 P N B sky130_fd_pr__res_xhigh_po_0p35
+ l=589.72
.ends

.subckt part_bias_ndiode D G S B
XU0_0 D G S B sky130_fd_pr__nfet_01v8 w=4 l=8
.ends
