curve_ac: transimpedance against frequency, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode and output load
ipd in 0 dc 0 ac 1
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save out
  ac dec 50 100k 1g
  wrdata curve_ac_{$tag}.dat v(out)

  * Send meas output to a file, because signoff reads every 'name = value'
  * line of the log as a figure.
  let zt_ref = -1e30
  let zt = db(v(out))
  meas ac zt_ref find zt at=1e6 >> curve_ac_meas.txt
  if zt_ref > -1e29
    let zt_{$tag}_db = zt_ref
    print zt_{$tag}_db
  end
end
.endc
.end
