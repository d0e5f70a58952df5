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
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -112.5 -82.5 -107.5 -77.5 {name=x dir=in}
B 5 -112.5 -42.5 -107.5 -37.5 {name=y dir=in}
B 5 107.5 -82.5 112.5 -77.5 {name=xp dir=out}
B 5 107.5 -42.5 112.5 -37.5 {name=z dir=out}
B 5 -112.5 -2.5 -107.5 2.5 {name=vbn dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=vbp dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=vbpc dir=in}
P 4 5 -90 -110 90 -110 90 110 -90 110 -90 -110 {}
L 4 0 -130 0 -110 {}
T {vdd} 5 -107 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
T {vss} 5 93 0 0 0.2 0.2 {}
L 4 -110 -80 -90 -80 {}
T {x} -85 -87 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
T {y} -85 -47 0 0 0.2 0.2 {}
L 4 90 -80 110 -80 {}
T {xp} 85 -87 0 1 0.2 0.2 {}
L 4 90 -40 110 -40 {}
T {z} 85 -47 0 1 0.2 0.2 {}
L 4 -110 0 -90 0 {}
T {vbn} -85 -7 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {vbp} -85 33 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {vbpc} -85 73 0 0 0.2 0.2 {}
T {@symname} -90 -160 0 0 0.3 0.3 {}
T {@name} 30 -140 0 0 0.2 0.2 {}
