ac_l: transimpedance and bandwidth of vod, range L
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

* photodiode, blind dummy of the same model, and output loads
ipd in 0 dc 0 ac 1
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 10p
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

* repeat under steady light on in alone, the dummy left dark
set bw_worst = 1e30
set zt_worst = 80
set amb_ok = 1
foreach level 10 40 100
  let idc = $level*1e-6
  alter ipd dc = $&idc
  ac dec 100 100k 3g

  * Give each level's measures their own names, because the model bench refuses a figure
  * printed twice and a meas prints its result.
  let zt_ref_{$level} = -1e30
  let f_3db_{$level} = -1
  let zt = db(v(out) - v(outd))
  meas ac zt_ref_{$level} find zt at=1e6
  meas ac f_3db_{$level} when zt=zt_ref_{$level}-3 fall=1 from=1e6
  let zt_level = zt_ref_{$level}
  let f_level = f_3db_{$level}

  * keep the worst level
  if (zt_level gt -1e29) and (f_level gt 0)
    if f_level lt $bw_worst
      set bw_worst = "$&f_level"
    end
    if abs(zt_level - 80) gt abs($zt_worst - 80)
      set zt_worst = "$&zt_level"
    end
  else
    echo "ac_l: no figure at $level uA of steady photocurrent"
    set amb_ok = 0
  end
end

* print the lowest bandwidth and the transimpedance farthest from 80 dBohm
if $amb_ok gt 0
  let bw_ambient_mhz = $bw_worst/1e6
  let zt_ambient_db = $zt_worst
  print bw_ambient_mhz zt_ambient_db
end
.endc
.end
