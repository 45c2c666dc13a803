v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* pseudo_resistor.sch  back-to-back diode-connected PMOS pseudo-resistor
* ========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {each device's bulk on its outer node} 180 -40 0 0 0.2 0.2 {}
N 120 -60 120 -30 {lab=A}
N 140 0 140 -30 {lab=A}
N 140 -30 120 -30 {lab=A}
N 120 30 80 30 {lab=M}
N 80 30 80 0 {lab=M}
N 120 30 120 90 {lab=M}
N 80 30 80 120 {lab=M}
N 140 120 140 150 {lab=B}
N 140 150 120 150 {lab=B}
N 120 150 120 180 {lab=B}
C {iopin.sym} 120 -60 3 0 {name=p1 lab=A}
C {iopin.sym} 120 180 1 0 {name=p2 lab=B}
C {part_pmos.sym} 100 0 2 1 {name=MA role=pr_unit spiceprefix=X}
C {part_pmos.sym} 100 120 0 0 {name=MB role=pr_unit spiceprefix=X}
