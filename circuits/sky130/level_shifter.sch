v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* level_shifter.sch  follower and PTAT drop below OUT
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {follower bulk on its source, in its own p-well} 40 -260 0 0 0.2 0.2 {}
N 60 0 80 0 {lab=IN}
N 120 30 120 60 {lab=S}
N 140 0 160 0 {lab=S}
N 160 0 160 60 {lab=S}
N 160 60 120 60 {lab=S}
N 120 60 120 90 {lab=S}
N 120 150 120 210 {lab=OUT}
N 120 210 260 210 {lab=OUT}
N 120 210 120 240 {lab=OUT}
N 120 300 120 340 {lab=VSS}
C {iopin.sym} -100 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -180 0 0 {name=p3 lab=VBN}
C {ipin.sym} 60 0 0 0 {name=p4 lab=IN}
C {opin.sym} 260 210 0 0 {name=p5 lab=OUT}
C {part_nmos.sym} 100 0 0 0 {name=MFOL role=shift_follower spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {part_res.sym} 120 120 0 0 {name=RS role=shift_res spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l2 lab=VSS}
C {part_nmos.sym} 100 270 0 0 {name=MSINK role=shift_sink spiceprefix=X}
C {lab_pin.sym} 80 270 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 140 270 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 340 0 0 {name=l5 lab=VSS}
