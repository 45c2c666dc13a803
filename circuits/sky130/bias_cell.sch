v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bias_cell.sch  constant-gm bias cell with poly resistor and start-up
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {the OTA core's bias diode closes the loop on VBP} 40 -340 0 0 0.25 0.25 {}
T {start-up: the stack pulls ST up while VBN is low, and MOFF releases it} 520 -340 0 0 0.2 0.2 {}
N 120 -170 120 -130 {lab=VBN}
N 120 -130 120 -30 {lab=VBN}
N 120 -130 60 -130 {lab=VBN}
N 60 -130 60 0 {lab=VBN}
N 60 0 80 0 {lab=VBN}
N 60 0 60 60 {lab=VBN}
N 60 60 260 60 {lab=VBN}
N 260 60 260 0 {lab=VBN}
N 260 0 280 0 {lab=VBN}
N 320 30 320 90 {lab=NS}
N 320 150 320 190 {lab=VSS}
N 120 30 120 190 {lab=VSS}
N 120 190 320 190 {lab=VSS}
C {iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -240 0 0 {name=p3 lab=VBP}
C {iopin.sym} -100 -210 0 0 {name=p4 lab=VBN}
C {part_pmos.sym} 100 -200 2 1 {name=MMIR role=bias_mirror spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 140 -200 0 1 {name=l3 lab=VDD}
C {part_nmos.sym} 100 0 0 0 {name=MND role=bias_ndiode spiceprefix=X}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=VSS}
C {part_nmos.sym} 300 0 0 0 {name=MRAT role=bias_ratio spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=VSS}
C {part_res.sym} 320 120 0 0 {name=RB role=bias_res spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 190 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 120 -130 0 1 {name=l9 lab=VBN}
C {part_pmos.sym} 600 -200 2 1 {name=MST role=startup spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 640 -200 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l13 lab=ST}
C {part_nmos.sym} 600 0 0 0 {name=MOFF role=startup_off spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=ST}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l17 lab=VSS}
C {part_nmos.sym} 800 0 0 0 {name=MPULL role=startup_pull spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=ST}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 840 0 0 1 {name=l21 lab=VSS}
