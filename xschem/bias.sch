v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: bias lines from the 20 uA reference} 0 -390 0 0 0.5 0.5 {}
T {C3, C4: vbp and vbpc must track vdd to 0.2% at 10 MHz} 0 -330 0 0 0.25 0.25 {}
T {20 uA at 2.5 uA/um,
NMOS unit} 40 140 0 0 0.25 0.25 {}
T {Rf: about 23 kohm,
with C1 filters vbn} 400 -10 0 0 0.25 0.25 {}
T {C1: 5.4 pF,
vbn to vss} 585 150 0 0 0.25 0.25 {}
T {PMOS unit,
W=32 for 20 uA} 845 -175 0 0 0.25 0.25 {}
T {one NMOS unit,
20 uA} 845 105 0 0 0.25 0.25 {}
T {C3: 10.8 pF,
vbp to vdd} 560 25 0 0 0.25 0.25 {}
T {6 times unit density,
cascode gate} 1205 -175 0 0 0.25 0.25 {}
T {one NMOS unit,
20 uA} 1205 105 0 0 0.25 0.25 {}
T {C4: 10.8 pF,
vbpc to vdd} 920 25 0 0 0.25 0.25 {}
N 0 -250 1195 -250 {lab=vdd}
N 0 220 1195 220 {lab=vss}
N 0 40 220 40 {lab=ibias}
N 220 40 280 40 {lab=ibias}
N 280 40 480 40 {lab=ibias}
N 280 40 280 90 {lab=ibias}
N 220 40 220 120 {lab=ibias}
N 220 120 240 120 {lab=ibias}
N 280 150 280 220 {lab=vss}
N 280 120 375 120 {lab=vss}
N 375 120 375 220 {lab=vss}
N 500 70 520 70 {lab=vss}
N 480 100 480 120 {lab=vbn}
N 480 120 480 130 {lab=vbn}
N 480 120 700 120 {lab=vbn}
N 480 190 480 220 {lab=vss}
N 740 -250 740 -190 {lab=vdd}
N 740 -160 835 -160 {lab=vdd}
N 835 -250 835 -160 {lab=vdd}
N 700 -160 680 -160 {lab=vbp}
N 680 -160 680 -100 {lab=vbp}
N 680 -100 740 -100 {lab=vbp}
N 740 -130 740 -100 {lab=vbp}
N 740 -100 740 -20 {lab=vbp}
N 740 -20 740 10 {lab=vbp}
N 740 10 740 90 {lab=vbp}
N 740 -20 790 -20 {lab=vbp}
N 640 -250 640 -50 {lab=vdd}
N 640 10 740 10 {lab=vbp}
N 740 150 740 220 {lab=vss}
N 740 120 835 120 {lab=vss}
N 835 120 835 220 {lab=vss}
N 1100 -250 1100 -190 {lab=vdd}
N 1100 -160 1195 -160 {lab=vdd}
N 1195 -250 1195 -160 {lab=vdd}
N 1060 -160 1040 -160 {lab=vbpc}
N 1040 -160 1040 -100 {lab=vbpc}
N 1040 -100 1100 -100 {lab=vbpc}
N 1100 -130 1100 -100 {lab=vbpc}
N 1100 -100 1100 -20 {lab=vbpc}
N 1100 -20 1100 10 {lab=vbpc}
N 1100 10 1100 90 {lab=vbpc}
N 1100 -20 1340 -20 {lab=vbpc}
N 1000 -250 1000 -50 {lab=vdd}
N 1000 10 1100 10 {lab=vbpc}
N 1040 120 1060 120 {lab=vbn}
N 1100 150 1100 220 {lab=vss}
N 1100 120 1195 120 {lab=vss}
N 1195 120 1195 220 {lab=vss}
C {devices/iopin.sym} 0 -250 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 220 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 1340 -100 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 1340 -60 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} 1340 -20 0 0 {name=p6 lab=vbpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 120 0 0 {name=Mn0
L=1
W=8
nf=1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 480 70 2 0 {name=Rf
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -160 0 0 {name=Mp1
L=1
W=32
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 120 0 0 {name=Mn1
L=1
W=8
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -160 0 0 {name=Mp2
L=1
W=5
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 120 0 0 {name=Mn2
L=1
W=8
nf=1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -20 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -20 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 2 0 {name=l1 lab=vss}
C {devices/lab_wire.sym} 620 120 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 790 -20 2 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 1040 120 0 0 {name=l4 lab=vbn}
