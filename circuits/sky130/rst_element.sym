v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* rst_element.sym  RST fast-settle element, typed by box_symbols.sh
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
L 4 40 40 40 60 {}
B 5 375e-1 575e-1 425e-1 625e-1 {name=VSS dir=inout}
T {VSS} 32 25 0 0 0.12 0.12 {}
L 4 20 -60 20 -40 {}
B 5 175e-1 -625e-1 225e-1 -575e-1 {name=VBP dir=inout}
T {VBP} 12 -35 0 0 0.12 0.12 {}
L 4 0 40 0 60 {}
B 5 -25e-1 575e-1 25e-1 625e-1 {name=VCM dir=inout}
T {VCM} -8 25 0 0 0.12 0.12 {}
L 4 -40 40 -40 60 {}
B 5 -425e-1 575e-1 -375e-1 625e-1 {name=RST dir=in}
T {RST} -48 25 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
B 5 -825e-1 -25e-1 -775e-1 25e-1 {name=A dir=inout}
T {A} -55 -8 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 775e-1 -25e-1 825e-1 25e-1 {name=B dir=inout}
T {B} 35 -8 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -825e-1 175e-1 -775e-1 225e-1 {name=A2 dir=inout}
T {A2} -55 12 0 0 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 775e-1 175e-1 825e-1 225e-1 {name=B2 dir=inout}
T {B2} 35 12 0 0 0.12 0.12 {}
L 4 40 -60 40 -40 {}
B 5 375e-1 -625e-1 425e-1 -575e-1 {name=GATE dir=inout}
T {GATE} 32 -35 0 0 0.12 0.12 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 0 -60 0 0 0.2 0.2 {}
