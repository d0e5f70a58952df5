stab: loop gain of the lit channel's TIA and Rcomp loop, and of the reference buffer with both channels
.include $ROOT/spice/channel.spice
.include $ROOT/benches/pd/optrx_pd_probe.inc
.param range=0
.param wire=1

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode, blind dummy, and output loads
ipd in 0 dc 0
cpd in 0 {range > 0.5 ? 3p : 10p}
ipdd ind 0 dc 0
cpdd ind 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib yc xp optrx_pd_probe wire={wire}

* Tian probe between X' and yc
vrc yc xp dc 0 ac 0
irc 0 xp dc 0 ac 0

* Unit current injections for the TIA (z, tout) and the reference buffer
* (vref, d, e). The inner net names must follow the cells.
itz 0 x1.xch.z dc 0 ac 0
ito 0 x1.xch.tout dc 0 ac 0
ivr 0 x1.vref dc 0 ac 0
ivd 0 x1.xref.d dc 0 ac 0
ive 0 x1.xref.e dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* range L, one run per injection
save yc xp vrc#branch x1.xch.z x1.xch.tout x1.vref x1.xref.d x1.xref.e
foreach probe vrc irc itz ito ivr ivd ive
  alter $probe acmag = 1
  ac dec 40 1k 20g
  wrdata stab_l_{$probe}.dat v(yc) v(xp) i(vrc) v(x1.xch.z) v(x1.xch.tout) v(x1.vref) v(x1.xref.d) v(x1.xref.e)
  alter $probe acmag = 0
end

* range S
alterparam range=1
reset
save yc xp vrc#branch x1.xch.z x1.xch.tout x1.vref x1.xref.d x1.xref.e
foreach probe vrc irc itz ito ivr ivd ive
  alter $probe acmag = 1
  ac dec 40 1k 20g
  wrdata stab_s_{$probe}.dat v(yc) v(xp) i(vrc) v(x1.xch.z) v(x1.xch.tout) v(x1.vref) v(x1.xref.d) v(x1.xref.e)
  alter $probe acmag = 0
end
.endc
.end
