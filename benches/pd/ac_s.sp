ac_s: transimpedance and bandwidth of vod, range S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range S
vrange rsd 0 {vdd}
rrange rsd rs 1k

* photodiode, blind dummy of the same model, and output loads
ipd in 0 dc 0 ac 1
cpd in 0 3p
ipdd ind 0 dc 0
cpdd ind 0 3p
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1
save out outd
ac dec 100 100k 3g

* mark both figures unmeasured, because a failed meas keeps the old value
let zt_ref = -1e30
let f_3db = -1
let zt = db(v(out) - v(outd))
meas ac zt_ref find zt at=1e6
meas ac f_3db when zt=zt_ref-3 fall=1 from=1e6
if zt_ref > -1e29
  let zt_db = zt_ref
  print zt_db
end
if f_3db > 0
  let bw_mhz = f_3db/1e6
  print bw_mhz
end
.endc
.end
