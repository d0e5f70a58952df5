block_ccii_op: ccii operating point in the dark, range L
.include $ROOT/spice/optrx.spice

* Copy of the top with X' on its own port. Keep it wired as spice/optrx.spice
* wires the top. The control block prints no ratio when the copy and the top
* differ in DC.
.subckt optrx_xp vdd vss in out range_s ibias yc xp
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss yc xp z p2 n1 f f1 dn dn1 vbn vbp vbpc ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xref vdd vss vref vbn vbp vbpc refbuf
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
.ends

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
x2 vdd 0 in2 out2 rs ib2 yc2 xp2 optrx_xp
vxp yc2 xp2 dc 0

.control
set num_threads=1
save in x1.yc x1.f x1.dn in2 yc2 vxp#branch
op

* node figures
let x_v = v(in)
let y_v = v(x1.yc)
let m3_fx_mv = (v(x1.f) - v(in))*1e3
let m4_xdn_mv = (v(in) - v(x1.dn))*1e3
print x_v y_v m3_fx_mv m4_xdn_mv

* Dump the devices one by one for scripts/ccii_op.py. The @device[param]
* syntax cannot reach the bused fingers (m3[0], mfd[2]), because ngspice
* cuts the name at the first bracket, so show is used instead.
echo "ccii_op devices" > ccii_op_devices.txt
foreach dev ms1 mfd[0] mfd[1] mfd[2] mfd[3] mnd[0] mnd[1] mnd[2] mnd[3]
  echo instance $dev >> ccii_op_devices.txt
  show m.x1.xccii.x{$dev}.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev ms2 mc2 mfs[0] mfs[1] mfs[2] mfs[3] mfc[0] mfc[1] mfc[2] mfc[3]
  echo instance $dev >> ccii_op_devices.txt
  show m.x1.xccii.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev m3[0] m3[1] m3[2] m3[3] m16
  echo instance $dev >> ccii_op_devices.txt
  show m.x1.xcore.x{$dev}.msky130_fd_pr__nfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end
foreach dev m4[0] m4[1] m4[2] m4[3] m17
  echo instance $dev >> ccii_op_devices.txt
  show m.x1.xcore.x{$dev}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> ccii_op_devices.txt
end

* X' share of a 2 uA step of Ix, both currents taken into the pins
dc ipd2 -1u 1u 1u
let x_offset_mv = 1e3*abs(v(in2)[1] - v(in)[1])
let y_offset_mv = 1e3*abs(v(yc2)[1] - v(x1.yc)[1])
if (x_offset_mv lt 1) and (y_offset_mv lt 1)
  let ixp_ratio = (i(vxp)[2] - i(vxp)[0])/(-2e-6)
  print ixp_ratio
else
  echo "block_ccii_op: split receiver is off the top by $&x_offset_mv mV at X, $&y_offset_mv mV at Y"
end
.endc
.end
