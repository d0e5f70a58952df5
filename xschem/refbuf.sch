v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref buffer on the ccii Y window} 40 -800 0 0 0.5 0.5 {}
T {window replicas} 120 -700 0 0 0.3 0.3 {}
T {Ma and Mb copy the top and the bottom of the Y window.} 120 -665 0 0 0.2 0.2 {}
T {shift by one Vgs of Mf1} 1020 -700 0 0 0.3 0.3 {}
T {RC filter} 1260 -700 0 0 0.3 0.3 {}
T {Two sections, 360 kHz at -3 dB, filter the target noise.} 1260 -665 0 0 0.2 0.2 {}
T {top of the window,
one Vsg below vdd} 235 -480 0 0 0.2 0.2 {}
T {one NMOS unit, 20 uA} 235 -50 0 0 0.2 0.2 {}
T {one PMOS unit, 20 uA} 475 -480 0 0 0.2 0.2 {}
T {bottom of the window} 475 -50 0 0 0.2 0.2 {}
T {wire load} 295 -228 0 0 0.15 0.15 {}
T {wire load} 575 -88 0 0 0.15 0.15 {}
T {Ra and Rb put yt a little
above the middle of the window} 800 -300 0 0 0.2 0.2 {}
T {10 pF, pole near 2 MHz
on the vdd share of yt} 895 -165 0 0 0.2 0.2 {}
T {10 uA, charges the
filter at power-up} 1155 -480 0 0 0.2 0.2 {}
T {1.1 uA/um, a little
denser than Mf1,
own p-well on yt} 1155 -280 0 0 0.2 0.2 {}
T {takes the 10 uA
of Mr back} 1155 -50 0 0 0.2 0.2 {}
T {wire load} 1075 -188 0 0 0.15 0.15 {}
T {about 67 kohm} 1250 -345 0 0 0.2 0.2 {}
T {about 48 kohm} 1590 -345 0 0 0.2 0.2 {}
T {about 1.5 pF} 1410 -315 0 0 0.2 0.2 {}
T {about 3.5 pF, holds gf
against Mf1} 1750 -315 0 0 0.2 0.2 {}
T {wire load} 1205 -338 0 0 0.15 0.15 {}
T {wire load} 1535 -338 0 0 0.15 0.15 {}
T {wire load} 1875 -338 0 0 0.15 0.15 {}
T {folded follower} 1940 -700 0 0 0.3 0.3 {}
T {Mpc folds the current of Mf1 into e, where Mdd sets the gain.} 1940 -665 0 0 0.2 0.2 {}
T {about 340 uA at L 2,
low gds against ripple} 2075 -480 0 0 0.2 0.2 {}
T {1 uA/um, wide for gm
and noise, own p-well
on vref} 2075 -280 0 0 0.2 0.2 {}
T {wire load} 2135 -338 0 0 0.15 0.15 {}
T {50 uA, wide for a low
Vsg at ss_cold,
own n-well on d} 2355 -280 0 0 0.2 0.2 {}
T {wire load} 2715 -138 0 0 0.15 0.15 {}
T {two NMOS units, 40 uA,
leaves Mdd 7 uA} 2355 -50 0 0 0.2 0.2 {}
T {1/33 of Mf2, sets
the loop gain} 2635 -50 0 0 0.2 0.2 {}
T {shunt device, narrow
so e stays fast} 2915 -50 0 0 0.2 0.2 {}
T {108 pF, with Cm the
dominant pole} 3095 -135 0 0 0.2 0.2 {}
T {MOS capacitor under Cr,
about 380 pF, keeps the
loop crossing near 40 MHz} 3325 -110 0 0 0.2 0.2 {}
N 40 -600 220 -600 {}
N 220 -600 460 -600 {}
N 460 -600 1140 -600 {}
N 1140 -600 2040 -600 {}
N 40 10 220 10 {}
N 220 10 460 10 {}
N 460 10 1140 10 {}
N 1140 10 2040 10 {}
N 220 -600 220 -540 {}
N 220 -510 230 -510 {}
N 230 -540 230 -510 {}
N 220 -540 230 -540 {}
N 460 -600 460 -540 {}
N 460 -510 470 -510 {}
N 470 -540 470 -510 {}
N 460 -540 470 -540 {}
N 220 -50 220 10 {}
N 220 -80 230 -80 {}
N 230 -80 230 -50 {}
N 220 -50 230 -50 {}
N 460 -50 460 10 {}
N 460 -80 470 -80 {}
N 470 -80 470 -50 {}
N 460 -50 470 -50 {}
N 160 -510 180 -510 {}
N 160 -510 160 -440 {}
N 160 -440 220 -440 {}
N 220 -480 220 -440 {}
N 220 -440 220 -300 {}
N 220 -300 220 -110 {}
N 100 -80 180 -80 {}
N 220 -300 280 -300 {}
N 280 -300 340 -300 {}
N 370 -510 420 -510 {}
N 460 -480 460 -160 {}
N 460 -160 460 -130 {}
N 460 -130 460 -110 {}
N 400 -80 420 -80 {}
N 400 -130 400 -80 {}
N 400 -130 460 -130 {}
N 640 -330 660 -330 {}
N 640 -190 660 -190 {}
N 680 -400 680 -360 {}
N 620 -400 680 -400 {}
N 680 -300 680 -260 {}
N 680 -260 680 -220 {}
N 460 -160 560 -160 {}
N 560 -160 680 -160 {}
N 880 -200 880 -180 {}
N 1140 -600 1140 -540 {}
N 1140 -510 1150 -510 {}
N 1150 -540 1150 -510 {}
N 1140 -540 1150 -540 {}
N 1070 -510 1100 -510 {}
N 1140 -480 1140 -410 {}
N 1140 -410 1140 -370 {}
N 1140 -370 1140 -340 {}
N 1080 -310 1100 -310 {}
N 1080 -370 1080 -310 {}
N 1080 -370 1140 -370 {}
N 1140 -310 1150 -310 {}
N 1150 -310 1150 -280 {}
N 1140 -280 1150 -280 {}
N 1140 -280 1140 -260 {}
N 1140 -260 1140 -110 {}
N 1070 -80 1100 -80 {}
N 1140 -80 1150 -80 {}
N 1150 -80 1150 -50 {}
N 1140 -50 1150 -50 {}
N 1140 -50 1140 10 {}
N 680 -260 880 -260 {}
N 880 -260 1060 -260 {}
N 1060 -260 1140 -260 {}
N 1290 -390 1290 -370 {}
N 1630 -390 1630 -370 {}
N 1400 -350 1400 -330 {}
N 1740 -350 1740 -330 {}
N 1140 -410 1190 -410 {}
N 1190 -410 1260 -410 {}
N 1320 -410 1400 -410 {}
N 1400 -410 1520 -410 {}
N 1520 -410 1600 -410 {}
N 1660 -410 1740 -410 {}
N 1740 -410 1860 -410 {}
N 2040 -600 2040 -540 {}
N 2040 -510 2050 -510 {}
N 2050 -540 2050 -510 {}
N 2040 -540 2050 -540 {}
N 1970 -510 2020 -510 {}
N 2040 -480 2040 -410 {}
N 2040 -410 2040 -340 {}
N 1970 -310 2020 -310 {}
N 2040 -310 2050 -310 {}
N 2050 -310 2050 -280 {}
N 2040 -280 2050 -280 {}
N 2040 -280 2040 -240 {}
N 2040 -410 2120 -410 {}
N 2120 -410 2320 -410 {}
N 2320 -410 2320 -340 {}
N 2320 -310 2330 -310 {}
N 2330 -340 2330 -310 {}
N 2320 -340 2330 -340 {}
N 2250 -310 2300 -310 {}
N 2320 -280 2320 -210 {}
N 2320 -210 2320 -110 {}
N 2320 -210 2600 -210 {}
N 2600 -210 2700 -210 {}
N 2700 -210 2800 -210 {}
N 2250 -80 2300 -80 {}
N 2320 -80 2330 -80 {}
N 2330 -80 2330 -50 {}
N 2320 -50 2330 -50 {}
N 2320 -50 2320 10 {}
N 2600 -110 2600 -130 {}
N 2600 -130 2600 -210 {}
N 2540 -80 2580 -80 {}
N 2540 -130 2540 -80 {}
N 2540 -130 2600 -130 {}
N 2600 -80 2610 -80 {}
N 2610 -80 2610 -50 {}
N 2600 -50 2610 -50 {}
N 2600 -50 2600 10 {}
N 2800 -210 2800 -80 {}
N 2800 -80 2860 -80 {}
N 2880 -80 2890 -80 {}
N 2890 -80 2890 -50 {}
N 2880 -50 2890 -50 {}
N 2880 -50 2880 10 {}
N 2880 -110 2880 -250 {}
N 2880 -250 3080 -250 {}
N 3080 -250 3260 -250 {}
N 3260 -250 3380 -250 {}
N 3080 -190 3080 10 {}
N 3260 -250 3260 -160 {}
N 3300 -190 3310 -190 {}
N 3310 -190 3310 -160 {}
N 3310 -160 3310 -130 {}
N 3300 -130 3310 -130 {}
N 3300 -160 3310 -160 {}
N 3300 -130 3300 10 {}
N 2040 10 2320 10 {}
N 2320 10 2600 10 {}
N 2600 10 2880 10 {}
N 2880 10 3080 10 {}
N 3080 10 3300 10 {}
C {devices/iopin.sym} 40 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 10 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 100 -80 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 370 -510 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -510 0 0 {name=Ma
L=0.5
W=17.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -80 0 0 {name=Mak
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -510 0 0 {name=Mbs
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -80 0 0 {name=Mb
L=0.35
W=6.25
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
C {sky130_fd_pr/res_high_po_1p41.sym} 680 -330 2 1 {name=Ra
L=68
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 -190 2 1 {name=Rb
L=92
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -230 0 0 {name=C0 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -510 0 0 {name=Mrs
L=1
W=16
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -310 0 0 {name=Mr
L=0.35
W=9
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -80 0 0 {name=Mrk
L=1
W=4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1290 -410 1 1 {name=R1
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -380 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1630 -410 1 1 {name=R2
L=43
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -380 0 0 {name=C2 model=cap_mim_m3_1 W=41.5 L=41.5 MF=1 spiceprefix=X}
C {devices/capa.sym} 280 -270 0 0 {name=Cw_ya
m=1
value=10f}
C {devices/capa.sym} 560 -130 0 0 {name=Cw_yb
m=1
value=10f}
C {devices/capa.sym} 1060 -230 0 0 {name=Cw_yt
m=1
value=10f}
C {devices/capa.sym} 1190 -380 0 0 {name=Cw_gt
m=1
value=10f}
C {devices/capa.sym} 1520 -380 0 0 {name=Cw_g1
m=1
value=5f}
C {devices/capa.sym} 1860 -380 0 0 {name=Cw_gf
m=1
value=10f}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l1 lab=ya}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 640 -190 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l5 lab=ya}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1070 -510 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 1070 -80 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1290 -370 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1630 -370 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1190 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1860 -350 0 1 {name=l17 lab=vss}
C {devices/lab_wire.sym} 520 -160 0 0 {name=l27 lab=yb}
C {devices/lab_wire.sym} 730 -260 0 0 {name=l28 lab=yt}
C {devices/lab_wire.sym} 1170 -410 0 0 {name=l29 lab=gt}
C {devices/lab_wire.sym} 1460 -410 0 0 {name=l30 lab=g1}
C {devices/lab_wire.sym} 1800 -410 0 0 {name=l31 lab=gf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -510 0 0 {name=Mfs
L=2
W=1200
nf=12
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
C {devices/lab_pin.sym} 1970 -510 0 0 {name=l18 lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -310 0 0 {name=Mf1
L=0.35
W=300
nf=6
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
C {devices/lab_pin.sym} 1970 -310 0 0 {name=l19 lab=gf}
C {devices/lab_pin.sym} 2040 -240 0 1 {name=l20 lab=vref}
C {devices/lab_wire.sym} 2090 -410 0 0 {name=l32 lab=d}
C {devices/capa.sym} 2120 -380 0 0 {name=Cw_d
m=1
value=20f}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -310 0 0 {name=Mpc
L=0.35
W=50
nf=2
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
C {devices/lab_pin.sym} 2250 -310 0 0 {name=l22 lab=yt}
C {devices/lab_wire.sym} 2380 -210 0 0 {name=l33 lab=e}
C {devices/capa.sym} 2700 -180 0 0 {name=Cw_e
m=1
value=10f}
C {devices/lab_pin.sym} 2700 -150 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -80 0 0 {name=Mdk
L=1
W=16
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
C {devices/lab_pin.sym} 2250 -80 0 0 {name=l24 lab=vbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -80 0 0 {name=Mdd
L=0.35
W=0.6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 -80 0 0 {name=Mf2
L=0.35
W=20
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 -220 0 0 {name=Cr model=cap_mim_m3_1 W=30 L=30 MF=60 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 -160 0 0 {name=Cm
L=5
W=10000
nf=200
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
C {devices/opin.sym} 3380 -250 0 0 {name=p3 lab=vref}
