v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* vcm_generator.sch  VCM above VSS from the bias current, filtered
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {VCM = copy of the reference current through a resistor of the bias resistor's type} 40 -300 0 0 0.25 0.25 {}
T {the RST replica returns its current into VCM too} 40 -270 0 0 0.2 0.2 {}
N 120 -170 120 -80 {lab=VCM}
N 120 -80 120 -30 {lab=VCM}
N 120 -80 300 -80 {lab=VCM}
N 300 -80 300 -30 {lab=VCM}
N 300 30 300 70 {lab=VCMF}
N 300 70 480 70 {lab=VCMF}
N 480 70 480 90 {lab=VCMF}
N 300 70 300 100 {lab=VCMF}
N 120 30 120 190 {lab=VSS}
N 120 190 300 190 {lab=VSS}
N 300 160 300 190 {lab=VSS}
C {iopin.sym} -100 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -240 0 0 {name=p3 lab=VBP}
C {iopin.sym} -100 -210 0 0 {name=p4 lab=VCM}
C {iopin.sym} 300 100 1 0 {name=p5 lab=VCMF}
C {part_pmos.sym} 100 -200 2 1 {name=MCOPY role=vcm_copy spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 140 -200 0 1 {name=l3 lab=VDD}
C {part_res.sym} 120 0 0 0 {name=RV role=vcm_res spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 120 190 0 0 {name=l5 lab=VSS}
C {pseudo_resistor.sym} 300 0 0 0 {name=XPRF}
C {part_mim.sym} 480 120 0 0 {name=CF role=c_filter spiceprefix=X}
C {lab_pin.sym} 480 150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -80 0 0 {name=l7 lab=VCM}
