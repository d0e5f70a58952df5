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
T {fold return} 1760 -780 0 0 0.4 0.4 {}
T {rg follows y as f does, so the return
ripple cancels most of the fold's} 1760 -745 0 0 0.25 0.25 {}
T {NMOS mirrors} 1000 -225 0 0 0.4 0.4 {}
T {no output cascode, z is the virtual ground of the TIA
source degeneration halves their noise and offset} 1000 -185 0 0 0.25 0.25 {}
T {X' mirrors} 2360 -225 0 0 0.4 0.4 {}
T {one finger of each Z mirror, into the Rcomp node} 2360 -185 0 0 0.25 0.25 {}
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
T {common gate on y, own n-well,
Mrg's density, so f sits at rg} 835 -330 0 0 0.2 0.2 {}
T {wire load} 915 -108 0 0 0.15 0.15 {}
T {fold mirror input,
high Vov for noise} 805 30 0 1 0.2 0.2 {}
T {fold mirror output,
2.96 um trims z above df} 1115 30 0 0 0.2 0.2 {}
T {W 28 L 0.5 over 1.5 kohm,
low Vgs holds dn} 1405 30 0 1 0.2 0.2 {}
T {wire load} 1245 -28 0 0 0.15 0.15 {}
T {27.2 um trims z above dn,
two fingers halve the
drain area on z} 1715 30 0 0 0.2 0.2 {}
T {matches Mfs} 1715 -530 0 0 0.2 0.2 {}
T {wire load} 1795 -418 0 0 0.15 0.15 {}
T {keeps z light
for the TIA} 1715 -330 0 0 0.2 0.2 {}
T {replica finger of the fold} 2925 -530 0 1 0.2 0.2 {}
T {wire load} 2845 -418 0 1 0.15 0.15 {}
T {replica finger of the fold} 2925 -330 0 1 0.2 0.2 {}
T {wire load} 2845 -108 0 1 0.15 0.15 {}
T {matches Mfd} 2955 30 0 0 0.2 0.2 {}
T {matches Mfo} 2645 30 0 1 0.2 0.2 {}
T {X' copy of Mnd} 2355 30 0 0 0.2 0.2 {}
T {wire load} 2455 -28 0 1 0.15 0.15 {}
T {X' copy of Mno,
untrimmed} 2045 30 0 1 0.2 0.2 {}
T {matches Mfs1} 2045 -530 0 1 0.2 0.2 {}
T {wire load} 1965 -418 0 1 0.15 0.15 {}
T {narrow, its Vds
is its own Vsg} 2045 -330 0 1 0.2 0.2 {}
T {5.0 kohm, df has
about 0.4 V to spare} 805 160 0 1 0.2 0.2 {}
T {wire load} 895 142 0 0 0.15 0.15 {}
T {matches Rfd} 1115 160 0 0 0.2 0.2 {}
T {wire load} 1025 142 0 1 0.15 0.15 {}
T {1.5 kohm, about 45 mV, M4 keeps
its room at 1.71 V, 1p41 wide} 1405 160 0 1 0.2 0.2 {}
T {wire load} 1495 142 0 0 0.15 0.15 {}
T {matches Rnd} 1715 160 0 0 0.2 0.2 {}
T {wire load} 1625 142 0 1 0.15 0.15 {}
T {matches Rno} 2045 160 0 1 0.2 0.2 {}
T {wire load} 2135 142 0 0 0.15 0.15 {}
T {matches Rnd} 2355 160 0 0 0.2 0.2 {}
T {wire load} 2265 142 0 1 0.15 0.15 {}
T {matches Rfo} 2645 160 0 1 0.2 0.2 {}
T {wire load} 2735 142 0 0 0.15 0.15 {}
T {matches Rfd} 2955 160 0 0 0.2 0.2 {}
T {wire load} 2865 142 0 1 0.15 0.15 {}
N 60 -660 220 -660 {lab=vdd}
N 220 -660 480 -660 {lab=vdd}
N 480 -660 820 -660 {lab=vdd}
N 820 -660 1700 -660 {lab=vdd}
N 1700 -660 2060 -660 {lab=vdd}
N 2060 -660 2940 -660 {lab=vdd}
N 40 -250 180 -250 {lab=y}
N 180 -250 440 -250 {lab=y}
N 440 -250 780 -250 {lab=y}
N 780 -250 1660 -250 {lab=y}
N 1660 -250 2100 -250 {lab=y}
N 2100 -250 2980 -250 {lab=y}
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
N 480 -70 480 220 {lab=vss}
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
N 1100 -130 1100 -30 {lab=z}
N 1100 -130 1700 -130 {lab=z}
N 1160 -100 1230 -100 {lab=dn}
N 1230 -100 1420 -100 {lab=dn}
N 1420 -100 1420 -50 {lab=dn}
N 1420 -50 1420 -30 {lab=dn}
N 1420 -50 1480 -50 {lab=dn}
N 1480 -50 1480 0 {lab=dn}
N 1460 0 1480 0 {lab=dn}
N 1480 0 1660 0 {lab=dn}
N 1700 -660 1700 -590 {lab=vdd}
N 1700 -560 1710 -560 {lab=vdd}
N 1710 -590 1710 -560 {lab=vdd}
N 1700 -590 1710 -590 {lab=vdd}
N 1630 -560 1660 -560 {lab=vbp}
N 1700 -530 1700 -490 {lab=rg}
N 1700 -490 1700 -390 {lab=rg}
N 1700 -490 1780 -490 {lab=rg}
N 1700 -360 1710 -360 {lab=rg}
N 1710 -390 1710 -360 {lab=rg}
N 1700 -390 1710 -390 {lab=rg}
N 1660 -360 1660 -250 {lab=y}
N 1700 -330 1700 -200 {lab=z}
N 1700 -200 1700 -130 {lab=z}
N 1700 -130 1700 -30 {lab=z}
N 1580 -200 1700 -200 {lab=z}
N 2940 -660 2940 -590 {lab=vdd}
N 2930 -560 2940 -560 {lab=vdd}
N 2930 -590 2930 -560 {lab=vdd}
N 2930 -590 2940 -590 {lab=vdd}
N 2980 -560 3010 -560 {lab=vbp}
N 2940 -530 2940 -490 {lab=f1}
N 2940 -490 2940 -440 {lab=f1}
N 2940 -440 2940 -390 {lab=f1}
N 2940 -440 3060 -440 {lab=f1}
N 2860 -490 2940 -490 {lab=f1}
N 2930 -360 2940 -360 {lab=f1}
N 2930 -390 2930 -360 {lab=f1}
N 2930 -390 2940 -390 {lab=f1}
N 2980 -360 2980 -250 {lab=y}
N 2940 -330 2940 -180 {lab=df1}
N 2940 -180 2940 -50 {lab=df1}
N 2940 -50 2940 -30 {lab=df1}
N 2860 -180 2940 -180 {lab=df1}
N 2880 -50 2940 -50 {lab=df1}
N 2880 -50 2880 0 {lab=df1}
N 2880 0 2900 0 {lab=df1}
N 2700 0 2880 0 {lab=df1}
N 2660 -130 2660 -30 {lab=xp}
N 2060 -130 2660 -130 {lab=xp}
N 2470 -100 2540 -100 {lab=dn1}
N 2340 -100 2470 -100 {lab=dn1}
N 2340 -100 2340 -50 {lab=dn1}
N 2340 -50 2340 -30 {lab=dn1}
N 2280 -50 2340 -50 {lab=dn1}
N 2280 -50 2280 0 {lab=dn1}
N 2280 0 2300 0 {lab=dn1}
N 2100 0 2280 0 {lab=dn1}
N 2060 -660 2060 -590 {lab=vdd}
N 2050 -560 2060 -560 {lab=vdd}
N 2050 -590 2050 -560 {lab=vdd}
N 2050 -590 2060 -590 {lab=vdd}
N 2100 -560 2130 -560 {lab=vbp}
N 2060 -530 2060 -490 {lab=rg1}
N 2060 -490 2060 -390 {lab=rg1}
N 1980 -490 2060 -490 {lab=rg1}
N 2050 -360 2060 -360 {lab=rg1}
N 2050 -390 2050 -360 {lab=rg1}
N 2050 -390 2060 -390 {lab=rg1}
N 2100 -360 2100 -250 {lab=y}
N 2060 -330 2060 -200 {lab=xp}
N 2060 -200 2060 -130 {lab=xp}
N 2060 -130 2060 -30 {lab=xp}
N 2060 -200 2180 -200 {lab=xp}
N 820 0 730 0 {lab=vss}
N 820 30 820 60 {lab=sfd}
N 820 60 820 90 {lab=sfd}
N 820 60 880 60 {lab=sfd}
N 880 60 880 90 {lab=sfd}
N 820 150 820 220 {lab=vss}
N 840 120 840 220 {lab=vss}
N 880 150 880 220 {lab=vss}
N 1100 0 1190 0 {lab=vss}
N 1100 30 1100 60 {lab=sfo}
N 1100 60 1100 90 {lab=sfo}
N 1100 60 1040 60 {lab=sfo}
N 1040 60 1040 90 {lab=sfo}
N 1100 150 1100 220 {lab=vss}
N 1080 120 1080 220 {lab=vss}
N 1040 150 1040 220 {lab=vss}
N 1420 0 1330 0 {lab=vss}
N 1420 30 1420 60 {lab=snd}
N 1420 60 1420 90 {lab=snd}
N 1420 60 1480 60 {lab=snd}
N 1480 60 1480 90 {lab=snd}
N 1420 150 1420 220 {lab=vss}
N 1440 120 1440 220 {lab=vss}
N 1480 150 1480 220 {lab=vss}
N 1700 0 1790 0 {lab=vss}
N 1700 30 1700 60 {lab=sno}
N 1700 60 1700 90 {lab=sno}
N 1700 60 1640 60 {lab=sno}
N 1640 60 1640 90 {lab=sno}
N 1700 150 1700 220 {lab=vss}
N 1680 120 1680 220 {lab=vss}
N 1640 150 1640 220 {lab=vss}
N 2060 0 1970 0 {lab=vss}
N 2060 30 2060 60 {lab=sno1}
N 2060 60 2060 90 {lab=sno1}
N 2060 60 2120 60 {lab=sno1}
N 2120 60 2120 90 {lab=sno1}
N 2060 150 2060 220 {lab=vss}
N 2080 120 2080 220 {lab=vss}
N 2120 150 2120 220 {lab=vss}
N 2340 0 2430 0 {lab=vss}
N 2340 30 2340 60 {lab=snd1}
N 2340 60 2340 90 {lab=snd1}
N 2340 60 2280 60 {lab=snd1}
N 2280 60 2280 90 {lab=snd1}
N 2340 150 2340 220 {lab=vss}
N 2320 120 2320 220 {lab=vss}
N 2280 150 2280 220 {lab=vss}
N 2660 0 2570 0 {lab=vss}
N 2660 30 2660 60 {lab=sfo1}
N 2660 60 2660 90 {lab=sfo1}
N 2660 60 2720 60 {lab=sfo1}
N 2720 60 2720 90 {lab=sfo1}
N 2660 150 2660 220 {lab=vss}
N 2680 120 2680 220 {lab=vss}
N 2720 150 2720 220 {lab=vss}
N 2940 0 3030 0 {lab=vss}
N 2940 30 2940 60 {lab=sfd1}
N 2940 60 2940 90 {lab=sfd1}
N 2940 60 2880 60 {lab=sfd1}
N 2880 60 2880 90 {lab=sfd1}
N 2940 150 2940 220 {lab=vss}
N 2920 120 2920 220 {lab=vss}
N 2880 150 2880 220 {lab=vss}
N 60 220 480 220 {lab=vss}
N 480 220 820 220 {lab=vss}
N 820 220 840 220 {lab=vss}
N 840 220 880 220 {lab=vss}
N 880 220 1040 220 {lab=vss}
N 1040 220 1080 220 {lab=vss}
N 1080 220 1100 220 {lab=vss}
N 1100 220 1420 220 {lab=vss}
N 1420 220 1440 220 {lab=vss}
N 1440 220 1480 220 {lab=vss}
N 1480 220 1640 220 {lab=vss}
N 1640 220 1680 220 {lab=vss}
N 1680 220 1700 220 {lab=vss}
N 1700 220 2060 220 {lab=vss}
N 2060 220 2080 220 {lab=vss}
N 2080 220 2120 220 {lab=vss}
N 2120 220 2280 220 {lab=vss}
N 2280 220 2320 220 {lab=vss}
N 2320 220 2340 220 {lab=vss}
N 2340 220 2660 220 {lab=vss}
N 2660 220 2680 220 {lab=vss}
N 2680 220 2720 220 {lab=vss}
N 2720 220 2880 220 {lab=vss}
N 2880 220 2920 220 {lab=vss}
N 2920 220 2940 220 {lab=vss}
C {devices/iopin.sym} 60 -660 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 220 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -250 0 0 {name=p3 lab=y}
C {devices/opin.sym} 2180 -200 0 0 {name=p4 lab=xp}
C {devices/opin.sym} 1580 -200 0 1 {name=p5 lab=z}
C {devices/opin.sym} 100 -480 0 1 {name=p6 lab=p2}
C {devices/opin.sym} 640 -200 0 0 {name=p7 lab=n1}
C {devices/ipin.sym} 700 -440 0 0 {name=p8 lab=f}
C {devices/ipin.sym} 3060 -440 0 1 {name=p9 lab=f1}
C {devices/ipin.sym} 1160 -100 0 0 {name=p10 lab=dn}
C {devices/ipin.sym} 2540 -100 0 1 {name=p11 lab=dn1}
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
W=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -560 0 1 {name=Mfs1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -360 0 1 {name=Mfg1
L=0.35
W=20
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
W=2.96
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 1 {name=Mnd[3:0]
L=0.5
W=28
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=Mno[3:0]
L=0.5
W=27.2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 0 0 0 {name=Mfd1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 0 0 1 {name=Mfo1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 0 0 0 {name=Mnd1
L=0.5
W=28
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 1 {name=Mno1
L=0.5
W=28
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -560 0 0 {name=Mrs[3:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -360 0 0 {name=Mrg[3:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -560 0 1 {name=Mrs1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -360 0 1 {name=Mrg1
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
C {devices/capa.sym} 2860 -460 0 1 {name=Cw_f1
m=1
value=5f}
C {devices/capa.sym} 900 -150 0 0 {name=Cw_df
m=1
value=20f}
C {devices/capa.sym} 2860 -150 0 1 {name=Cw_df1
m=1
value=5f}
C {devices/capa.sym} 1230 -70 0 0 {name=Cw_dn
m=1
value=20f}
C {devices/capa.sym} 2470 -70 0 1 {name=Cw_dn1
m=1
value=5f}
C {devices/capa.sym} 1780 -460 0 0 {name=Cw_rg
m=1
value=10f}
C {devices/capa.sym} 1980 -460 0 1 {name=Cw_rg1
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
C {devices/lab_pin.sym} 1630 -560 0 0 {name=l12 lab=vbp}
C {devices/lab_wire.sym} 1750 -490 0 0 {name=l13 lab=rg}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 3010 -560 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 2860 -430 0 0 {name=l16 lab=vss}
C {devices/lab_wire.sym} 2890 -180 0 1 {name=l17 lab=df1}
C {devices/lab_pin.sym} 2860 -120 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 2470 -40 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2130 -560 0 1 {name=l20 lab=vbp}
C {devices/lab_wire.sym} 2010 -490 0 1 {name=l21 lab=rg1}
C {devices/lab_pin.sym} 1980 -430 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=vss}
C {devices/lab_wire.sym} 830 60 0 1 {name=l24 lab=sfd}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 120 2 0 {name=Rfd[3:0]
L=20.47
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 880 120 0 0 {name=Cw_sfd
m=1
value=10f}
C {devices/lab_pin.sym} 1190 0 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} 1090 60 0 0 {name=l26 lab=sfo}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 120 2 1 {name=Rfo[3:0]
L=20.47
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 1040 120 0 1 {name=Cw_sfo
m=1
value=10f}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l27 lab=vss}
C {devices/lab_wire.sym} 1430 60 0 1 {name=l28 lab=snd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 120 2 0 {name=Rnd[3:0]
L=5.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 1480 120 0 0 {name=Cw_snd
m=1
value=10f}
C {devices/lab_pin.sym} 1790 0 0 1 {name=l29 lab=vss}
C {devices/lab_wire.sym} 1690 60 0 0 {name=l30 lab=sno}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 120 2 1 {name=Rno[3:0]
L=5.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 1640 120 0 1 {name=Cw_sno
m=1
value=10f}
C {devices/lab_pin.sym} 1970 0 0 0 {name=l31 lab=vss}
C {devices/lab_wire.sym} 2070 60 0 1 {name=l32 lab=sno1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2060 120 2 0 {name=Rno1
L=5.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 2120 120 0 0 {name=Cw_sno1
m=1
value=5f}
C {devices/lab_pin.sym} 2430 0 0 1 {name=l33 lab=vss}
C {devices/lab_wire.sym} 2330 60 0 0 {name=l34 lab=snd1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2340 120 2 1 {name=Rnd1
L=5.2
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 2280 120 0 1 {name=Cw_snd1
m=1
value=5f}
C {devices/lab_pin.sym} 2570 0 0 0 {name=l35 lab=vss}
C {devices/lab_wire.sym} 2670 60 0 1 {name=l36 lab=sfo1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2660 120 2 0 {name=Rfo1
L=20.47
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 2720 120 0 0 {name=Cw_sfo1
m=1
value=5f}
C {devices/lab_pin.sym} 3030 0 0 1 {name=l37 lab=vss}
C {devices/lab_wire.sym} 2930 60 0 0 {name=l38 lab=sfd1}
C {sky130_fd_pr/res_high_po_1p41.sym} 2940 120 2 1 {name=Rfd1
L=20.47
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/capa.sym} 2880 120 0 1 {name=Cw_sfd1
m=1
value=5f}
