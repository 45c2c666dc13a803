v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* bioamp.sym  symbol of the bioamp block
* ========================================================================
}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 80 0 120 0 {}
L 4 -20 -110 -20 -50 {}
L 4 -20 50 -20 110 {}
L 4 20 30 20 110 {}
L 4 -70 -40 -60 -40 {}
L 4 -65 -45 -65 -35 {}
L 4 -70 40 -60 40 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=VDD dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 17.5 107.5 22.5 112.5 {name=RST dir=in}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 30 -50 0 0 0.2 0.2 {}
T {VDD} -15 -105 0 0 0.15 0.15 {}
T {VSS} -15 95 0 0 0.15 0.15 {}
T {INP} -115 -55 0 0 0.15 0.15 {}
T {INN} -115 25 0 0 0.15 0.15 {}
T {OUT} 95 -15 0 0 0.15 0.15 {}
T {RST} 25 95 0 0 0.15 0.15 {}
