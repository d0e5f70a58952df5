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
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
B 5 -112.5 -122.5 -107.5 -117.5 {name=y dir=in}
B 5 107.5 -122.5 112.5 -117.5 {name=xp dir=out}
B 5 107.5 -82.5 112.5 -77.5 {name=z dir=out}
B 5 107.5 -42.5 112.5 -37.5 {name=p2 dir=out}
B 5 107.5 -2.5 112.5 2.5 {name=n1 dir=out}
B 5 -112.5 -82.5 -107.5 -77.5 {name=f dir=in}
B 5 -112.5 -42.5 -107.5 -37.5 {name=f1 dir=in}
B 5 -112.5 -2.5 -107.5 2.5 {name=dn dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=dn1 dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=vbn dir=in}
B 5 -112.5 117.5 -107.5 122.5 {name=vbp dir=in}
P 4 5 -90 -150 90 -150 90 150 -90 150 -90 -150 {}
L 4 0 -170 0 -150 {}
T {vdd} 5 -147 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
T {vss} 5 133 0 0 0.2 0.2 {}
L 4 -110 -120 -90 -120 {}
T {y} -85 -127 0 0 0.2 0.2 {}
L 4 90 -120 110 -120 {}
T {xp} 85 -127 0 1 0.2 0.2 {}
L 4 90 -80 110 -80 {}
T {z} 85 -87 0 1 0.2 0.2 {}
L 4 90 -40 110 -40 {}
T {p2} 85 -47 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
T {n1} 85 -7 0 1 0.2 0.2 {}
L 4 -110 -80 -90 -80 {}
T {f} -85 -87 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
T {f1} -85 -47 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
T {dn} -85 -7 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {dn1} -85 33 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {vbn} -85 73 0 0 0.2 0.2 {}
L 4 -110 120 -90 120 {}
T {vbp} -85 113 0 0 0.2 0.2 {}
T {@symname} -90 -200 0 0 0.3 0.3 {}
T {@name} 30 -180 0 0 0.2 0.2 {}
