dark: offset of vod in the dark, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode and blind dummy in the dark, and output loads
ipd in 0 dc 0
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 10p
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1
save out outd
op

* both dark levels, and the offset with its magnitude
let out_v = v(out)
let outd_v = v(outd)
let offset_mv = 1e3*(v(out) - v(outd))
let offset_abs_mv = abs(offset_mv)
print out_v outd_v offset_mv
print offset_abs_mv
.endc
.end
