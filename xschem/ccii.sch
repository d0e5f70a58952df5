v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ccii: class-AB translinear CCII around the xstage core, replica output X'} 40 -880 0 0 0.6 0.6 {}
T {input branch} 140 -780 0 0 0.4 0.4 {}
T {two gate drops and two sources, so the Y window stays open at 1.71 V} 140 -745 0 0 0.25 0.25 {}
T {fold of the M3 side} 720 -780 0 0 0.4 0.4 {}
T {f sits one Vsg above y and follows it, not vdd} 720 -745 0 0 0.25 0.25 {}
T {fold return} 1700 -780 0 0 0.4 0.4 {}
T {rg follows y as f does, so the return
ripple cancels most of the fold's} 1700 -745 0 0 0.25 0.25 {}
T {NMOS mirrors} 1000 -225 0 0 0.4 0.4 {}
T {no output cascode, z is the virtual ground of the TIA} 1000 -185 0 0 0.25 0.25 {}
T {X' mirrors} 2300 -225 0 0 0.4 0.4 {}
T {one finger of each Z mirror, into the Rcomp node} 2300 -185 0 0 0.25 0.25 {}
T {8 PMOS units at L 2,
no cascode} 235 -530 0 0 0.2 0.2 {}
T {wire load} 335 -408 0 0 0.15 0.15 {}
T {weak inversion, gm
keeps vdd off p2} 235 -330 0 0 0.2 0.2 {}
T {gate on p2 shields
M1 from vdd} 495 -450 0 0 0.2 0.2 {}
T {wire load} 595 -338 0 0 0.15 0.15 {}
T {1.5 uA/um,
own p-well on n1} 495 -300 0 0 0.2 0.2 {}
T {wire load} 595 -128 0 0 0.15 0.15 {}
T {150 uA, 8 NMOS units} 495 -70 0 0 0.2 0.2 {}
T {1.5 times the M3 finger,
no cascode} 835 -530 0 0 0.2 0.2 {}
T {wire load} 915 -418 0 0 0.15 0.15 {}
T {common gate on y,
own n-well} 835 -330 0 0 0.2 0.2 {}
T {wire load} 915 -108 0 0 0.15 0.15 {}
T {fold mirror input,
high Vov for noise} 805 30 0 1 0.2 0.2 {}
T {fold mirror output
to z} 1115 30 0 0 0.2 0.2 {}
T {dn low enough for
M4 at ss_hot} 1345 30 0 1 0.2 0.2 {}
T {wire load} 1245 -28 0 0 0.15 0.15 {}
T {M4 mirror output to z,
trimmed for its higher Vds} 1655 30 0 0 0.2 0.2 {}
T {matches Mfs} 1655 -530 0 0 0.2 0.2 {}
T {wire load} 1735 -418 0 0 0.15 0.15 {}
T {as Mfg, keeps z
light for the TIA} 1655 -330 0 0 0.2 0.2 {}
T {replica finger of the fold} 2805 -530 0 1 0.2 0.2 {}
T {wire load} 2725 -418 0 1 0.15 0.15 {}
T {replica finger of the fold} 2805 -330 0 1 0.2 0.2 {}
T {wire load} 2725 -108 0 1 0.15 0.15 {}
T {matches Mfd} 2835 30 0 0 0.2 0.2 {}
T {matches Mfo} 2525 30 0 1 0.2 0.2 {}
T {matches Mnd} 2295 30 0 0 0.2 0.2 {}
T {wire load} 2395 -28 0 1 0.15 0.15 {}
T {matches Mno} 1985 30 0 1 0.2 0.2 {}
T {matches Mfs1} 1985 -530 0 1 0.2 0.2 {}
T {wire load} 1905 -418 0 1 0.15 0.15 {}
T {narrow, its Vds
is its own Vsg} 1985 -330 0 1 0.2 0.2 {}
N 60 -660 220 -660 {lab=vdd}
N 220 -660 480 -660 {lab=vdd}
N 480 -660 820 -660 {lab=vdd}
N 820 -660 1640 -660 {lab=vdd}
N 1640 -660 2000 -660 {lab=vdd}
N 2000 -660 2820 -660 {lab=vdd}
N 60 110 480 110 {lab=vss}
N 480 110 820 110 {lab=vss}
N 820 110 1100 110 {lab=vss}
N 1100 110 1360 110 {lab=vss}
N 1360 110 1640 110 {lab=vss}
N 1640 110 2000 110 {lab=vss}
N 2000 110 2280 110 {lab=vss}
N 2280 110 2540 110 {lab=vss}
N 2540 110 2820 110 {lab=vss}
N 40 -250 180 -250 {lab=y}
N 180 -250 440 -250 {lab=y}
N 440 -250 780 -250 {lab=y}
N 780 -250 1600 -250 {lab=y}
N 1600 -250 2040 -250 {lab=y}
N 2040 -250 2860 -250 {lab=y}
N 220 -660 220 -590 {lab=vdd}
N 220 -560 230 -560 {lab=vdd}
N 230 -590 230 -560 {lab=vdd}
N 220 -590 230 -590 {lab=vdd}
N 150 -560 180 -560 {lab=vbp}
N 220 -530 220 -480 {lab=p2}
N 220 -480 220 -390 {lab=p2}
N 100 -480 220 -480 {lab=p2}
N 220 -480 320 -480 {lab=p2}
N 320 -480 440 -480 {lab=p2}
N 220 -360 230 -360 {lab=p2}
N 230 -390 230 -360 {lab=p2}
N 220 -390 230 -390 {lab=p2}
N 180 -360 180 -250 {lab=y}
N 220 -330 220 -300 {lab=vss}
N 480 -660 480 -510 {lab=vdd}
N 480 -480 590 -480 {lab=vss}
N 480 -450 480 -410 {lab=d1}
N 480 -410 480 -360 {lab=d1}
N 480 -410 580 -410 {lab=d1}
N 440 -330 440 -250 {lab=y}
N 480 -330 490 -330 {lab=n1}
N 490 -330 490 -300 {lab=n1}
N 480 -300 490 -300 {lab=n1}
N 480 -300 480 -200 {lab=n1}
N 480 -200 480 -130 {lab=n1}
N 480 -200 580 -200 {lab=n1}
N 580 -200 640 -200 {lab=n1}
N 410 -100 440 -100 {lab=vbn}
N 480 -100 490 -100 {lab=vss}
N 490 -100 490 -70 {lab=vss}
N 480 -70 490 -70 {lab=vss}
N 480 -70 480 110 {lab=vss}
N 820 -660 820 -590 {lab=vdd}
N 820 -560 830 -560 {lab=vdd}
N 830 -590 830 -560 {lab=vdd}
N 820 -590 830 -590 {lab=vdd}
N 750 -560 780 -560 {lab=vbp}
N 820 -530 820 -490 {lab=f}
N 820 -490 820 -440 {lab=f}
N 820 -440 820 -390 {lab=f}
N 700 -440 820 -440 {lab=f}
N 820 -490 900 -490 {lab=f}
N 820 -360 830 -360 {lab=f}
N 830 -390 830 -360 {lab=f}
N 820 -390 830 -390 {lab=f}
N 780 -360 780 -250 {lab=y}
N 820 -330 820 -180 {lab=df}
N 820 -180 820 -50 {lab=df}
N 820 -50 820 -30 {lab=df}
N 820 -180 900 -180 {lab=df}
N 820 -50 880 -50 {lab=df}
N 880 -50 880 0 {lab=df}
N 860 0 880 0 {lab=df}
N 880 0 1060 0 {lab=df}
N 810 0 820 0 {lab=vss}
N 810 0 810 30 {lab=vss}
N 810 30 820 30 {lab=vss}
N 820 30 820 110 {lab=vss}
N 1100 -130 1100 -30 {lab=z}
N 1100 -130 1640 -130 {lab=z}
N 1100 0 1110 0 {lab=vss}
N 1110 0 1110 30 {lab=vss}
N 1100 30 1110 30 {lab=vss}
N 1100 30 1100 110 {lab=vss}
N 1160 -100 1230 -100 {lab=dn}
N 1230 -100 1360 -100 {lab=dn}
N 1360 -100 1360 -50 {lab=dn}
N 1360 -50 1360 -30 {lab=dn}
N 1360 -50 1420 -50 {lab=dn}
N 1420 -50 1420 0 {lab=dn}
N 1400 0 1420 0 {lab=dn}
N 1420 0 1600 0 {lab=dn}
N 1350 0 1360 0 {lab=vss}
N 1350 0 1350 30 {lab=vss}
N 1350 30 1360 30 {lab=vss}
N 1360 30 1360 110 {lab=vss}
N 1640 0 1650 0 {lab=vss}
N 1650 0 1650 30 {lab=vss}
N 1640 30 1650 30 {lab=vss}
N 1640 30 1640 110 {lab=vss}
N 1640 -660 1640 -590 {lab=vdd}
N 1640 -560 1650 -560 {lab=vdd}
N 1650 -590 1650 -560 {lab=vdd}
N 1640 -590 1650 -590 {lab=vdd}
N 1570 -560 1600 -560 {lab=vbp}
N 1640 -530 1640 -490 {lab=rg}
N 1640 -490 1640 -390 {lab=rg}
N 1640 -490 1720 -490 {lab=rg}
N 1640 -360 1650 -360 {lab=rg}
N 1650 -390 1650 -360 {lab=rg}
N 1640 -390 1650 -390 {lab=rg}
N 1600 -360 1600 -250 {lab=y}
N 1640 -330 1640 -200 {lab=z}
N 1640 -200 1640 -130 {lab=z}
N 1640 -130 1640 -30 {lab=z}
N 1520 -200 1640 -200 {lab=z}
N 2820 -660 2820 -590 {lab=vdd}
N 2810 -560 2820 -560 {lab=vdd}
N 2810 -590 2810 -560 {lab=vdd}
N 2810 -590 2820 -590 {lab=vdd}
N 2860 -560 2890 -560 {lab=vbp}
N 2820 -530 2820 -490 {lab=f1}
N 2820 -490 2820 -440 {lab=f1}
N 2820 -440 2820 -390 {lab=f1}
N 2820 -440 2940 -440 {lab=f1}
N 2740 -490 2820 -490 {lab=f1}
N 2810 -360 2820 -360 {lab=f1}
N 2810 -390 2810 -360 {lab=f1}
N 2810 -390 2820 -390 {lab=f1}
N 2860 -360 2860 -250 {lab=y}
N 2820 -330 2820 -180 {lab=df1}
N 2820 -180 2820 -50 {lab=df1}
N 2820 -50 2820 -30 {lab=df1}
N 2740 -180 2820 -180 {lab=df1}
N 2760 -50 2820 -50 {lab=df1}
N 2760 -50 2760 0 {lab=df1}
N 2760 0 2780 0 {lab=df1}
N 2580 0 2760 0 {lab=df1}
N 2820 0 2830 0 {lab=vss}
N 2830 0 2830 30 {lab=vss}
N 2820 30 2830 30 {lab=vss}
N 2820 30 2820 110 {lab=vss}
N 2540 -130 2540 -30 {lab=xp}
N 2000 -130 2540 -130 {lab=xp}
N 2530 0 2540 0 {lab=vss}
N 2530 0 2530 30 {lab=vss}
N 2530 30 2540 30 {lab=vss}
N 2540 30 2540 110 {lab=vss}
N 2410 -100 2480 -100 {lab=dn1}
N 2280 -100 2410 -100 {lab=dn1}
N 2280 -100 2280 -50 {lab=dn1}
N 2280 -50 2280 -30 {lab=dn1}
N 2220 -50 2280 -50 {lab=dn1}
N 2220 -50 2220 0 {lab=dn1}
N 2220 0 2240 0 {lab=dn1}
N 2040 0 2220 0 {lab=dn1}
N 2280 0 2290 0 {lab=vss}
N 2290 0 2290 30 {lab=vss}
N 2280 30 2290 30 {lab=vss}
N 2280 30 2280 110 {lab=vss}
N 1990 0 2000 0 {lab=vss}
N 1990 0 1990 30 {lab=vss}
N 1990 30 2000 30 {lab=vss}
N 2000 30 2000 110 {lab=vss}
N 2000 -660 2000 -590 {lab=vdd}
N 1990 -560 2000 -560 {lab=vdd}
N 1990 -590 1990 -560 {lab=vdd}
N 1990 -590 2000 -590 {lab=vdd}
N 2040 -560 2070 -560 {lab=vbp}
N 2000 -530 2000 -490 {lab=rg1}
N 2000 -490 2000 -390 {lab=rg1}
N 1920 -490 2000 -490 {lab=rg1}
N 1990 -360 2000 -360 {lab=rg1}
N 1990 -390 1990 -360 {lab=rg1}
N 1990 -390 2000 -390 {lab=rg1}
N 2040 -360 2040 -250 {lab=y}
N 2000 -330 2000 -200 {lab=xp}
N 2000 -200 2000 -130 {lab=xp}
N 2000 -130 2000 -30 {lab=xp}
N 2000 -200 2120 -200 {lab=xp}
C {devices/iopin.sym} 60 -660 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 110 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -250 0 0 {name=p3 lab=y}
C {devices/opin.sym} 2120 -200 0 0 {name=p4 lab=xp}
C {devices/opin.sym} 1520 -200 0 1 {name=p5 lab=z}
C {devices/opin.sym} 100 -480 0 1 {name=p6 lab=p2}
C {devices/opin.sym} 640 -200 0 0 {name=p7 lab=n1}
C {devices/ipin.sym} 700 -440 0 0 {name=p8 lab=f}
C {devices/ipin.sym} 2940 -440 0 1 {name=p9 lab=f1}
C {devices/ipin.sym} 1160 -100 0 0 {name=p10 lab=dn}
C {devices/ipin.sym} 2480 -100 0 1 {name=p11 lab=dn1}
C {devices/ipin.sym} 410 -100 0 0 {name=p12 lab=vbn}
C {devices/ipin.sym} 150 -560 0 0 {name=p13 lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -560 0 0 {name=Ms2
L=2
W=512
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=M2
L=0.5
W=560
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -480 0 0 {name=Mc1
L=0.35
W=250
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -330 0 0 {name=M1
L=0.35
W=100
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -100 0 0 {name=Ms1
L=1
W=64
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=Mfs[3:0]
L=2
W=176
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -360 0 0 {name=Mfg[3:0]
L=0.35
W=60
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -560 0 1 {name=Mfs1
L=2
W=176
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -360 0 1 {name=Mfg1
L=0.35
W=60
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 1 {name=Mfd[3:0]
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=Mfo[3:0]
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 1 {name=Mnd[3:0]
L=1
W=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 0 0 0 {name=Mno[3:0]
L=1
W=9.875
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=Mfd1
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 0 0 1 {name=Mfo1
L=1
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 0 0 0 {name=Mnd1
L=1
W=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 0 0 1 {name=Mno1
L=1
W=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -560 0 0 {name=Mrs[3:0]
L=2
W=176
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -360 0 0 {name=Mrg[3:0]
L=0.35
W=60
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -560 0 1 {name=Mrs1
L=2
W=176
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -360 0 1 {name=Mrg1
L=0.35
W=60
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
C {devices/capa.sym} 580 -380 0 0 {name=Cw_d1
m=1
value=5f}
C {devices/capa.sym} 580 -170 0 0 {name=Cw_n1
m=1
value=20f}
C {devices/capa.sym} 320 -450 0 0 {name=Cw_p2
m=1
value=20f}
C {devices/capa.sym} 900 -460 0 0 {name=Cw_f
m=1
value=20f}
C {devices/capa.sym} 2740 -460 0 1 {name=Cw_f1
m=1
value=5f}
C {devices/capa.sym} 900 -150 0 0 {name=Cw_df
m=1
value=20f}
C {devices/capa.sym} 2740 -150 0 1 {name=Cw_df1
m=1
value=5f}
C {devices/capa.sym} 1230 -70 0 0 {name=Cw_dn
m=1
value=20f}
C {devices/capa.sym} 2410 -70 0 1 {name=Cw_dn1
m=1
value=5f}
C {devices/capa.sym} 1720 -460 0 0 {name=Cw_rg
m=1
value=10f}
C {devices/capa.sym} 1920 -460 0 1 {name=Cw_rg1
m=1
value=5f}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 590 -480 0 1 {name=l3 lab=vss}
C {devices/lab_wire.sym} 540 -410 0 0 {name=l4 lab=d1}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 750 -560 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l8 lab=vss}
C {devices/lab_wire.sym} 870 -180 0 0 {name=l9 lab=df}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1230 -40 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1570 -560 0 0 {name=l12 lab=vbp}
C {devices/lab_wire.sym} 1690 -490 0 0 {name=l13 lab=rg}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2890 -560 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 2740 -430 0 0 {name=l16 lab=vss}
C {devices/lab_wire.sym} 2770 -180 0 1 {name=l17 lab=df1}
C {devices/lab_pin.sym} 2740 -120 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2410 -40 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2070 -560 0 1 {name=l20 lab=vbp}
C {devices/lab_wire.sym} 1950 -490 0 1 {name=l21 lab=rg1}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l22 lab=vss}
