v {xschem version=3.4.5 file_version=1.2
* ========================================================================
* part_mim.sym  sized MiM capacitor part, top plate on P
* ========================================================================
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist part_@role"
template="name=C1 role=c1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 -15 -12 -9 -12 {}
L 4 -12 -15 -12 -9 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=N dir=inout}
T {@name} 18 -25 0 0 0.2 0.2 {}
T {@role} 18 -5 0 0 0.2 0.2 {}
T {MiM} 18 10 0 0 0.15 0.15 {}
