* two OTA inputs with routing capacitance, written for the inputcap tests
.subckt bioamp VDD VSS INP INN OUT RST
X0 OTAP INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 OTAN INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 OTAP VSS 12.5f
C1 OTAN VSS 0.0105p
C2 OTAP OTAN 1.0f
C3 OUT VSS 40f
C4 OTAN
+ OUT 0.5f $ coupling to the output
.ends
