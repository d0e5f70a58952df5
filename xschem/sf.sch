v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sf: PMOS output follower} 80 -280 0 0 0.5 0.5 {}
T {0.35 mA in two,
L 1.5 for low gds} 400 -110 0 0 0.25 0.25 {}
T {2 uA/um, n-well on out} 400 75 0 0 0.25 0.25 {}
T {Rg: about 2.6 kohm, cancels the
negative input resistance of Ms} 20 -60 0 0 0.25 0.25 {}
T {wire load} 30 125 0 0 0.2 0.2 {}
N 80 -180 380 -180 {lab=vdd}
N 260 -180 260 -120 {lab=vdd}
N 260 -90 380 -90 {lab=vdd}
N 380 -180 380 -90 {lab=vdd}
N 80 -90 220 -90 {lab=vbp}
N 260 -60 260 0 {lab=out}
N 260 0 260 60 {lab=out}
N 260 0 560 0 {lab=out}
N 260 90 380 90 {lab=out}
N 380 0 380 90 {lab=out}
N 80 30 150 30 {lab=in}
N 150 90 220 90 {lab=g}
N 110 90 150 90 {lab=g}
N 260 120 260 180 {lab=vss}
N 80 180 260 180 {lab=vss}
C {devices/iopin.sym} 80 -180 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 180 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 80 30 0 0 {name=p3 lab=in}
C {devices/opin.sym} 560 0 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 80 -90 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -90 0 0 {name=Mb[1:0]
L=1.5
W=480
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 90 0 0 {name=Ms
L=0.35
W=200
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
C {sky130_fd_pr/res_high_po_1p41.sym} 150 60 2 0 {name=Rg
L=10
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 170 60 2 0 {name=l1 lab=vss}
C {devices/capa.sym} 110 120 0 0 {name=Cw_g
m=1
value=5f}
C {devices/lab_pin.sym} 110 150 0 0 {name=l2 lab=vss}
C {devices/lab_wire.sym} 190 90 0 0 {name=l3 lab=g}
