v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -112.5 -62.5 -107.5 -57.5 {name=x dir=inout}
B 5 -112.5 -22.5 -107.5 -17.5 {name=p2 dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=n1 dir=in}
B 5 107.5 -62.5 112.5 -57.5 {name=f dir=out}
B 5 107.5 -22.5 112.5 -17.5 {name=f1 dir=out}
B 5 107.5 17.5 112.5 22.5 {name=dn dir=out}
B 5 107.5 57.5 112.5 62.5 {name=dn1 dir=out}
P 4 5 -90 -90 90 -90 90 90 -90 90 -90 -90 {}
L 4 0 90 0 110 {}
T {vss} 5 73 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
T {x} -85 -67 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
T {p2} -85 -27 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {n1} -85 13 0 0 0.2 0.2 {}
L 4 90 -60 110 -60 {}
T {f} 85 -67 0 1 0.2 0.2 {}
L 4 90 -20 110 -20 {}
T {f1} 85 -27 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {dn} 85 13 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
T {dn1} 85 53 0 1 0.2 0.2 {}
T {@symname} -90 -140 0 0 0.3 0.3 {}
T {@name} 30 -120 0 0 0.2 0.2 {}
