v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* rst_element.sch  fast-settle element, its replica and gate switches
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {while RST is high the element's gate is the replica's gate, so it conducts as one replica unit} 40 -380 0 0 0.25 0.25 {}
T {with RST low its gate is pulled to VSS; GATE also drives the RST switches of the block} 40 -350 0 0 0.2 0.2 {}
T {MR2 does the same across the low-pass of the DC feedback} 40 -320 0 0 0.2 0.2 {}
T {element and replica bulks on VCM in an isolated p-well, so that no junction leaks from the inputs} 40 -290 0 0 0.2 0.2 {}
N 120 -170 120 -110 {lab=IREP}
N 120 -110 120 -30 {lab=IREP}
N 120 -110 60 -110 {lab=IREP}
N 60 -110 60 0 {lab=IREP}
N 60 0 80 0 {lab=IREP}
N 120 -110 320 -110 {lab=IREP}
N 320 -110 320 -30 {lab=IREP}
N 320 -110 520 -110 {lab=IREP}
N 520 -110 520 -60 {lab=IREP}
N 320 30 320 60 {lab=GATE}
N 320 60 520 60 {lab=GATE}
N 520 0 520 60 {lab=GATE}
N 320 60 320 160 {lab=GATE}
N 320 160 680 160 {lab=GATE}
N 680 160 680 120 {lab=GATE}
N 320 160 320 240 {lab=GATE}
N 320 240 280 240 {lab=GATE}
N 680 160 680 260 {lab=GATE}
C {iopin.sym} -120 -320 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -290 0 0 {name=p2 lab=VSS}
C {iopin.sym} -120 -260 0 0 {name=p3 lab=VBP}
C {iopin.sym} -120 -230 0 0 {name=p4 lab=VCM}
C {ipin.sym} -100 -200 0 0 {name=p5 lab=RST}
C {iopin.sym} 700 60 0 1 {name=p6 lab=A}
C {iopin.sym} 700 180 0 1 {name=p7 lab=B}
C {part_pmos.sym} 100 -200 2 1 {name=MFEED role=rst_feed spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 140 -200 0 1 {name=l3 lab=VDD}
C {part_nmos.sym} 100 0 0 0 {name=MQ role=rst_replica spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=VCM}
C {lab_pin.sym} 140 0 0 1 {name=l5 lab=VCM}
C {part_nmos.sym} 300 0 0 0 {name=MPN role=rst_pass_n spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=VSS}
C {part_pmos.sym} 500 -30 2 1 {name=MPP role=rst_pass_p spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l8 lab=RSTB}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {part_nmos.sym} 300 270 0 0 {name=MPULL role=rst_pull spiceprefix=X}
C {lab_pin.sym} 320 240 0 1 {name=l10 lab=GATE}
C {lab_pin.sym} 280 270 0 0 {name=l11 lab=RSTB}
C {lab_pin.sym} 320 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 340 270 0 1 {name=l13 lab=VSS}
C {part_nmos.sym} 660 120 0 1 {name=MR role=rst_element spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l14 lab=A}
C {lab_pin.sym} 640 150 0 0 {name=l15 lab=B}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=VCM}
C {part_pmos.sym} 900 -200 2 1 {name=MINVP role=rst_inv_p spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 940 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l20 lab=RSTB}
C {part_nmos.sym} 900 0 0 0 {name=MINVN role=rst_inv_n spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=RSTB}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 700 60 0 0 {name=l25 lab=A}
C {lab_pin.sym} 700 180 0 0 {name=l26 lab=B}
C {part_nmos.sym} 660 260 0 1 {name=MR2 role=rst_element spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l27 lab=A2}
C {lab_pin.sym} 640 290 0 0 {name=l28 lab=B2}
C {lab_pin.sym} 620 260 0 0 {name=l29 lab=VCM}
C {iopin.sym} 700 320 0 1 {name=p8 lab=A2}
C {iopin.sym} 700 350 0 1 {name=p9 lab=B2}
C {iopin.sym} 700 380 0 1 {name=p10 lab=GATE}
C {lab_pin.sym} 700 380 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 700 320 0 0 {name=l30 lab=A2}
C {lab_pin.sym} 700 350 0 0 {name=l31 lab=B2}
