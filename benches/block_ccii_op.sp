block_ccii_op: receiver operating point in the dark, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.include $ROOT/benches/optrx_probe.inc

* supply
vdd vdd 0 {vdd}

* range L for both receivers
vrange rsd 0 0
rrange rsd rs 1k

* receiver in the dark
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p
ipd in 0 dc 0
cpd in 0 10p
cout out 0 1p
x1 vdd 0 in out rs ib optrx

* split receiver, X' current through vxp
ib2 vdd ib2 20u
rib2 ib2 0 10meg
cib2 ib2 0 1p
ipd2 in2 0 dc 0
cpd2 in2 0 10p
cout2 out2 0 1p
x2 vdd 0 in2 out2 rs ib2 yc2 xp2 optrx_probe
vxp yc2 xp2 dc 0

* Shadow fingers of the drawn core. The extracted core renumbers its devices, so each finger
* kind is copied here at its schematic size and held at the core's terminal voltages, and its
* Vdsat and current are read from the copy.
esd3 sd3 0 x1.xch.f 0 1
esd16 sd16 0 x1.xch.f1 0 1
esg3 sg3 0 x1.xch.p2 0 1
esd4 sd4 0 x1.xch.dn 0 1
esd17 sd17 0 x1.xch.dn1 0 1
esg4 sg4 0 x1.xch.n1 0 1
esx sx 0 in 0 1
xm3 sd3 sg3 sx sx sky130_fd_pr__nfet_01v8_lvt l=0.5 w=66 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xm16 sd16 sg3 sx sx sky130_fd_pr__nfet_01v8_lvt l=0.5 w=66 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xm4 sd4 sg4 sx sx sky130_fd_pr__pfet_01v8_lvt l=0.5 w=126 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'
xm17 sd17 sg4 sx sx sky130_fd_pr__pfet_01v8_lvt l=0.5 w=126 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W'

.control
set num_threads=1
save in x1.xch.yc x1.xch.f x1.xch.dn in2 yc2 vxp#branch
op

* node figures
let x_v = v(in)
let y_v = v(x1.xch.yc)
let m3_fx_mv = (v(x1.xch.f) - v(in))*1e3
let m4_xdn_mv = (v(in) - v(x1.xch.dn))*1e3
print x_v y_v m3_fx_mv m4_xdn_mv

* Dump the devices one by one for scripts/ccii_op.py. The @device[param] syntax cannot reach
* bused fingers (mfd[2]), because ngspice cuts the name at the first bracket, so show is used.
echo "ccii_op devices" > ccii_op_devices.txt
foreach dev ms1 m1 mc1 mfd[0] mfd[1] mfd[2] mfd[3] mfo[0] mfo[1] mfo[2] mfo[3] mnd[0] mnd[1] mnd[2] mnd[3] mno[0] mno[1] mno[2] mno[3] mfd1 mfo1 mnd1 mno1
  echo instance ccii.$dev >> ccii_op_devices.txt
  show m.x1.xch.xccii.x{$dev}.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev ms2 m2 mfs[0] mfs[1] mfs[2] mfs[3] mfg[0] mfg[1] mfg[2] mfg[3] mfs1 mfg1 mrs[0] mrs[1] mrs[2] mrs[3] mrg[0] mrg[1] mrg[2] mrg[3] mrs1 mrg1
  echo instance ccii.$dev >> ccii_op_devices.txt
  show m.x1.xch.xccii.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev mak mb mr mrk mf1 mf2 mdk mdd
  echo instance ref.$dev >> ccii_op_devices.txt
  show m.x1.xref.x{$dev}.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev ma mbs mrs mfs mpc
  echo instance ref.$dev >> ccii_op_devices.txt
  show m.x1.xref.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
echo instance tia.mt >> ccii_op_devices.txt
show m.x1.xch.xtia.xmt.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
foreach dev ml mc
  echo instance tia.$dev >> ccii_op_devices.txt
  show m.x1.xch.xtia.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev mb[0] mb[1] ms
  echo instance sf.$dev >> ccii_op_devices.txt
  show m.x1.xch.xsf.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev m3 m16
  echo instance core.$dev >> ccii_op_devices.txt
  show m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev m4 m17
  echo instance core.$dev >> ccii_op_devices.txt
  show m.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end

* X' share of a 2 uA step of Ix, both currents taken into the pins
dc ipd2 -1u 1u 1u
let x_offset_mv = 1e3*abs(v(in2)[1] - v(in)[1])
let y_offset_mv = 1e3*abs(v(yc2)[1] - v(x1.xch.yc)[1])
if (x_offset_mv lt 1) and (y_offset_mv lt 1)
  let ixp_ratio = (i(vxp)[2] - i(vxp)[0])/(-2e-6)
  print ixp_ratio
else
  echo "block_ccii_op: split receiver is off the top by $&x_offset_mv mV at X, $&y_offset_mv mV at Y"
end
.endc
.end
