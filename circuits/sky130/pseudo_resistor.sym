v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* pseudo_resistor.sym  symbol of the pseudo-resistor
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
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 4 -6 -20 6 20 {}
L 4 -6 -8 6 8 {}
L 4 -6 8 6 -8 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {PR} 10 -5 0 0 0.2 0.2 {}
