v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* part_res.sym  sized poly resistor part of the block
* ========================================================================
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist part_@role"
template="name=R1 role=bias_res spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 -20 7.5 -15 {}
L 4 7.5 -15 -7.5 -5 {}
L 4 -7.5 -5 7.5 5 {}
L 4 7.5 5 -7.5 15 {}
L 4 -7.5 15 0 20 {}
L 4 -20 0 -10 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=N dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=in}
T {@name} 12 -25 0 0 0.2 0.2 {}
T {@role} 12 -5 0 0 0.2 0.2 {}
T {xhigh_po} 12 10 0 0 0.15 0.15 {}
