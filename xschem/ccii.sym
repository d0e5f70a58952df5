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
B 5 -2.5 -192.5 2.5 -187.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
B 5 -112.5 -142.5 -107.5 -137.5 {name=y dir=in}
B 5 107.5 -142.5 112.5 -137.5 {name=xp dir=out}
B 5 107.5 -102.5 112.5 -97.5 {name=z dir=out}
B 5 107.5 -62.5 112.5 -57.5 {name=p2 dir=out}
B 5 107.5 -22.5 112.5 -17.5 {name=n1 dir=out}
B 5 -112.5 -102.5 -107.5 -97.5 {name=f dir=in}
B 5 -112.5 -62.5 -107.5 -57.5 {name=f1 dir=in}
B 5 -112.5 -22.5 -107.5 -17.5 {name=dn dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=dn1 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=vbn dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=vbp dir=in}
B 5 -112.5 137.5 -107.5 142.5 {name=vbpc dir=in}
P 4 5 -90 -170 90 -170 90 170 -90 170 -90 -170 {}
L 4 0 -190 0 -170 {}
T {vdd} 5 -167 0 0 0.2 0.2 {}
L 4 0 170 0 190 {}
T {vss} 5 153 0 0 0.2 0.2 {}
L 4 -110 -140 -90 -140 {}
T {y} -85 -147 0 0 0.2 0.2 {}
L 4 90 -140 110 -140 {}
T {xp} 85 -147 0 1 0.2 0.2 {}
L 4 90 -100 110 -100 {}
T {z} 85 -107 0 1 0.2 0.2 {}
L 4 90 -60 110 -60 {}
T {p2} 85 -67 0 1 0.2 0.2 {}
L 4 90 -20 110 -20 {}
T {n1} 85 -27 0 1 0.2 0.2 {}
L 4 -110 -100 -90 -100 {}
T {f} -85 -107 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
T {f1} -85 -67 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
T {dn} -85 -27 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {dn1} -85 13 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {vbn} -85 53 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
T {vbp} -85 93 0 0 0.2 0.2 {}
L 4 -110 140 -90 140 {}
T {vbpc} -85 133 0 0 0.2 0.2 {}
T {@symname} -90 -220 0 0 0.3 0.3 {}
T {@name} 30 -200 0 0 0.2 0.2 {}
