v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp_ota.sch  current-mirror OTA core of bioamp on sky130
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {PMOS input pair in weak inversion with bulk on its source, mirror ratio 1, sizes from design/sky130/sizes.toml} 80 -560 0 0 0.3 0.3 {}
T {bias: VBP sinks the reference current} 40 -480 0 0 0.2 0.2 {}
C {iopin.sym} -120 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -100 -390 0 0 {name=p4 lab=INN}
C {opin.sym} -140 -360 0 0 {name=p5 lab=OUT}
C {iopin.sym} -120 -330 0 0 {name=p6 lab=VBP}
C {role_pmos.sym} 100 -400 2 1 {name=M10 role=bias spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -370 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 80 -400 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 140 -400 0 1 {name=l4 lab=VDD}
C {role_pmos.sym} 300 -400 2 1 {name=M9 role=tail spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -370 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 280 -400 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=VDD}
C {role_pmos.sym} 200 -200 2 1 {name=M1 role=pair spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=X1}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 240 -200 0 1 {name=l12 lab=TAIL}
C {role_pmos.sym} 400 -200 2 1 {name=M2 role=pair spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 420 -170 0 0 {name=l14 lab=X2}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 440 -200 0 1 {name=l16 lab=TAIL}
C {role_pmos.sym} 700 -400 2 1 {name=M7 role=pmirror spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 720 -370 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 680 -400 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 740 -400 0 1 {name=l20 lab=VDD}
C {role_pmos.sym} 900 -400 2 1 {name=M8 role=pmirror spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 920 -370 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 880 -400 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 940 -400 0 1 {name=l24 lab=VDD}
C {role_nmos.sym} 200 0 0 0 {name=M3 role=nmirror spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 240 0 0 1 {name=l28 lab=VSS}
C {role_nmos.sym} 400 0 0 0 {name=M4 role=nmirror spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 420 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 440 0 0 1 {name=l32 lab=VSS}
C {role_nmos.sym} 700 0 0 0 {name=M5 role=nmirror spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 720 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 740 0 0 1 {name=l36 lab=VSS}
C {role_nmos.sym} 900 0 0 0 {name=M6 role=nmirror spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 940 0 0 1 {name=l40 lab=VSS}
