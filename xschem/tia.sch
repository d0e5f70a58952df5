v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tia: shunt-feedback transimpedance stage} 60 -340 0 0 0.5 0.5 {}
T {0.5 mA, 25 PMOS units} 700 -175 0 0 0.25 0.25 {}
T {cascode keeps vdd
ripple off out} 700 -15 0 0 0.25 0.25 {}
T {20 uA/um, a low Vgs keeps
the dark output down} 700 145 0 0 0.25 0.25 {}
T {Rf: about 15 kohm, centres
80 dBohm over the corners} 100 180 0 0 0.25 0.25 {}
T {Cf: about 69 fF,
damps the loop} 340 180 0 0 0.25 0.25 {}
T {wire load} 428 -78 0 1 0.2 0.2 {}
N 60 -260 680 -260 {lab=vdd}
N 560 -260 560 -190 {lab=vdd}
N 560 -160 680 -160 {lab=vdd}
N 680 -260 680 -160 {lab=vdd}
N 560 0 680 0 {lab=vdd}
N 680 -160 680 0 {lab=vdd}
N 60 -160 520 -160 {lab=vbp}
N 560 -130 560 -100 {lab=s}
N 560 -100 560 -30 {lab=s}
N 440 -100 560 -100 {lab=s}
N 440 -40 440 -20 {lab=vss}
N 60 0 520 0 {lab=vbpc}
N 560 30 560 60 {lab=out}
N 560 60 560 100 {lab=out}
N 560 100 560 130 {lab=out}
N 160 60 380 60 {lab=out}
N 380 60 560 60 {lab=out}
N 160 60 160 80 {lab=out}
N 380 60 380 80 {lab=out}
N 560 100 860 100 {lab=out}
N 60 160 160 160 {lab=in}
N 160 160 380 160 {lab=in}
N 380 160 520 160 {lab=in}
N 160 140 160 160 {lab=in}
N 380 140 380 160 {lab=in}
N 120 110 140 110 {lab=vss}
N 560 160 680 160 {lab=vss}
N 680 160 680 260 {lab=vss}
N 560 190 560 260 {lab=vss}
N 60 260 680 260 {lab=vss}
C {devices/iopin.sym} 60 -260 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 260 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 60 160 0 0 {name=p3 lab=in}
C {devices/opin.sym} 860 100 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 60 -160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 60 0 0 0 {name=p6 lab=vbpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -160 0 0 {name=Ml
L=1
W=800
nf=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 0 {name=Mc
L=0.35
W=400
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 160 0 0 {name=Mt
L=0.5
W=25
nf=2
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
C {sky130_fd_pr/res_high_po_1p41.sym} 160 110 0 0 {name=Rf
L=63.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 110 2 1 {name=Cf model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {devices/capa.sym} 440 -70 0 0 {name=Cw_s
m=1
value=5f}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 120 110 0 0 {name=l2 lab=vss}
C {devices/lab_wire.sym} 510 -100 0 0 {name=l3 lab=s}
