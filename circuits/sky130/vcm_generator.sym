v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* vcm_generator.sym  VCM generator and its filter, typed by box_symbols.sh
* ========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -20 -60 -20 -40 {}
B 5 -225e-1 -625e-1 -175e-1 -575e-1 {name=VDD dir=inout}
T {VDD} -28 -35 0 0 0.12 0.12 {}
L 4 -20 40 -20 60 {}
B 5 -225e-1 575e-1 -175e-1 625e-1 {name=VSS dir=inout}
T {VSS} -28 25 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
B 5 -825e-1 -225e-1 -775e-1 -175e-1 {name=VBP dir=inout}
T {VBP} -55 -28 0 0 0.12 0.12 {}
L 4 60 -20 80 -20 {}
B 5 775e-1 -225e-1 825e-1 -175e-1 {name=VCM dir=inout}
T {VCM} 35 -28 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 775e-1 175e-1 825e-1 225e-1 {name=VCMF dir=inout}
T {VCMF} 35 12 0 0 0.12 0.12 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 0 -60 0 0 0.2 0.2 {}
