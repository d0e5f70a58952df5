v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rcomp: Rcomp with its range switch} 0 -390 0 0 0.5 0.5 {}
T {Rs: about 410 ohm, range S
at about 130 ohm, under
3.5% overshoot} 330 -165 0 0 0.25 0.25 {}
T {Rl: about 186 ohm,
longest leg under 3.5%
overshoot, range L} 780 -165 0 0 0.25 0.25 {}
T {under 10% of the Rs leg
at ss_cold} 255 35 0 0 0.25 0.25 {}
T {narrow, its n-well on
vdd faces vref} 515 35 0 0 0.25 0.25 {}
T {drives the PMOS switch} 1125 -135 0 0 0.25 0.25 {}
T {drives the PMOS switch} 1125 100 0 0 0.25 0.25 {}
T {wire load} 150 -78 0 1 0.2 0.2 {}
T {wire load} 1150 12 0 1 0.2 0.2 {}
N 0 -300 1115 -300 {lab=vdd}
N 0 180 1115 180 {lab=vss}
N 0 -220 240 -220 {lab=top}
N 240 -220 700 -220 {lab=top}
N 240 -220 240 -170 {lab=top}
N 700 -220 700 -170 {lab=top}
N 260 -140 280 -140 {lab=vss}
N 720 -140 760 -140 {lab=vss}
N 760 -140 760 180 {lab=vss}
N 240 -110 240 -100 {lab=m}
N 240 -100 240 -60 {lab=m}
N 240 -60 240 -30 {lab=m}
N 160 -100 240 -100 {lab=m}
N 160 -40 160 -20 {lab=vss}
N 240 -60 500 -60 {lab=m}
N 500 -60 500 -30 {lab=m}
N 0 0 200 0 {lab=range_s}
N 240 0 340 0 {lab=vss}
N 440 0 460 0 {lab=rb}
N 500 0 600 0 {lab=vdd}
N 240 30 240 80 {lab=ref}
N 500 30 500 80 {lab=ref}
N 0 80 240 80 {lab=ref}
N 240 80 500 80 {lab=ref}
N 500 80 700 80 {lab=ref}
N 700 -110 700 80 {lab=ref}
N 1020 -300 1020 -150 {lab=vdd}
N 1020 -120 1115 -120 {lab=vdd}
N 1115 -300 1115 -120 {lab=vdd}
N 980 -120 960 -120 {lab=range_s}
N 960 -120 960 -10 {lab=range_s}
N 960 -10 960 100 {lab=range_s}
N 960 100 980 100 {lab=range_s}
N 920 -10 960 -10 {lab=range_s}
N 1020 -90 1020 -10 {lab=rb}
N 1020 -10 1020 70 {lab=rb}
N 1020 -10 1160 -10 {lab=rb}
N 1160 50 1160 60 {lab=vss}
N 1020 130 1020 180 {lab=vss}
N 1020 100 1115 100 {lab=vss}
N 1115 100 1115 180 {lab=vss}
C {devices/iopin.sym} 0 -300 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 180 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=top}
C {devices/ipin.sym} 0 80 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} 0 0 0 0 {name=p5 lab=range_s}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -140 2 0 {name=Rl
L=2.0
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 -140 2 0 {name=Rs
L=6
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=Mn
L=0.15
W=240
nf=24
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 2 1 {name=Mp
L=0.35
W=80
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=Mi2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=Mi1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 160 -70 0 0 {name=Cw_m
m=1
value=10f}
C {devices/capa.sym} 1160 20 0 0 {name=Cw_rb
m=1
value=5f}
C {devices/lab_pin.sym} 280 -140 2 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 340 0 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l3 lab=rb}
C {devices/lab_pin.sym} 600 0 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 160 -20 0 0 {name=l5 lab=vss}
C {devices/lab_wire.sym} 380 -60 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 920 -10 0 0 {name=l7 lab=range_s}
C {devices/lab_wire.sym} 1080 -10 0 0 {name=l8 lab=rb}
C {devices/lab_pin.sym} 1160 60 0 0 {name=l9 lab=vss}
