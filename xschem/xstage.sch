v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {xstage: X stage of the ccii with its replica fingers} 0 -330 0 0 0.5 0.5 {}
T {wells of M3, M4, M16 and M17 on x (body effect, no vdd well at x)} 0 -275 0 0 0.25 0.25 {}
T {about 34 uA a finger, sets rx} 235 -160 0 0 0.25 0.25 {}
T {replica finger, Ai' = 1/5} 535 -160 0 0 0.25 0.25 {}
T {about 34 uA a finger, sets rx} 275 145 0 0 0.25 0.25 {}
T {replica finger, Ai' = 1/5} 575 145 0 0 0.25 0.25 {}
T {vss is a port only, no device in this cell uses it} 20 262 0 0 0.25 0.25 {}
N 0 0 220 0 {lab=x}
N 220 0 260 0 {lab=x}
N 260 0 320 0 {lab=x}
N 320 0 360 0 {lab=x}
N 360 0 520 0 {lab=x}
N 520 0 560 0 {lab=x}
N 560 0 620 0 {lab=x}
N 620 0 660 0 {lab=x}
N 220 -70 220 0 {lab=x}
N 220 -100 320 -100 {lab=x}
N 320 -100 320 0 {lab=x}
N 520 -70 520 0 {lab=x}
N 520 -100 620 -100 {lab=x}
N 620 -100 620 0 {lab=x}
N 260 0 260 70 {lab=x}
N 260 100 360 100 {lab=x}
N 360 0 360 100 {lab=x}
N 560 0 560 70 {lab=x}
N 560 100 660 100 {lab=x}
N 660 0 660 100 {lab=x}
N 0 -100 180 -100 {lab=p2}
N 460 -100 480 -100 {lab=p2}
N 0 100 220 100 {lab=n1}
N 500 100 520 100 {lab=n1}
N 220 -130 220 -210 {lab=f}
N 220 -210 860 -210 {lab=f}
N 520 -130 520 -170 {lab=f1}
N 520 -170 860 -170 {lab=f1}
N 560 130 560 170 {lab=dn1}
N 560 170 860 170 {lab=dn1}
N 260 130 260 210 {lab=dn}
N 260 210 860 210 {lab=dn}
C {devices/iopin.sym} 0 270 2 0 {name=p1 lab=vss}
C {devices/iopin.sym} 0 0 2 0 {name=p2 lab=x}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=p2}
C {devices/ipin.sym} 0 100 0 0 {name=p4 lab=n1}
C {devices/opin.sym} 860 -210 0 0 {name=p5 lab=f}
C {devices/opin.sym} 860 -170 0 0 {name=p6 lab=f1}
C {devices/opin.sym} 860 210 0 0 {name=p7 lab=dn}
C {devices/opin.sym} 860 170 0 0 {name=p8 lab=dn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M3[3:0]
L=0.5
W=66
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=M16
L=0.5
W=66
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 100 0 0 {name=M4[3:0]
L=0.5
W=126
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 100 0 0 {name=M17
L=0.5
W=126
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l1 lab=p2}
C {devices/lab_pin.sym} 500 100 0 0 {name=l2 lab=n1}
