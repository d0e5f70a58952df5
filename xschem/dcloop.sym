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
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 107.5 -22.5 112.5 -17.5 {name=in dir=inout}
B 5 -112.5 -22.5 -107.5 -17.5 {name=z dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=tout dir=in}
B 5 107.5 17.5 112.5 22.5 {name=vbn dir=in}
P 4 5 -90 -50 90 -50 90 50 -90 50 -90 -50 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} 5 33 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
T {z} -85 -27 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {tout} -85 13 0 0 0.2 0.2 {}
L 4 90 -20 110 -20 {}
T {in} 85 -27 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {vbn} 85 13 0 1 0.2 0.2 {}
T {@symname} -90 -100 0 0 0.3 0.3 {}
T {@name} 30 -80 0 0 0.2 0.2 {}
