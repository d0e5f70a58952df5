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
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
B 5 -112.5 -42.5 -107.5 -37.5 {name=ibias dir=in}
B 5 107.5 -42.5 112.5 -37.5 {name=vbn dir=out}
B 5 107.5 -2.5 112.5 2.5 {name=vbp dir=out}
B 5 107.5 37.5 112.5 42.5 {name=vbpc dir=out}
P 4 5 -90 -70 90 -70 90 70 -90 70 -90 -70 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -67 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} 5 53 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
T {ibias} -85 -47 0 0 0.2 0.2 {}
L 4 90 -40 110 -40 {}
T {vbn} 85 -47 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
T {vbp} 85 -7 0 1 0.2 0.2 {}
L 4 90 40 110 40 {}
T {vbpc} 85 33 0 1 0.2 0.2 {}
T {@symname} -90 -120 0 0 0.3 0.3 {}
T {@name} 30 -100 0 0 0.2 0.2 {}
