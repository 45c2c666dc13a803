v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* part_pmos.sym  sized PMOS part of the block
* ========================================================================
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist part_@role"
template="name=M1 role=bias_mirror spiceprefix=X"
}
V {}
S {}
E {}
L 4 20 -30 20 -15 {}
L 4 5 -15 20 -15 {}
L 4 5 -20 5 20 {}
L 4 -5 -20 -5 20 {}
L 4 -20 0 -5 0 {}
L 4 5 15 20 15 {}
L 4 20 15 20 30 {}
L 4 20 0 40 0 {}
L 4 5 0 20 0 {}
L 4 20 15 5 15 {}
L 4 5 15 10 10 {}
L 4 5 15 10 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=in}
T {@name} 25 -45 0 0 0.2 0.2 {}
T {@role} 25 -25 0 0 0.2 0.2 {}
T {pmos} -40 25 0 0 0.15 0.15 {}
