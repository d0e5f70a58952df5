ac_norcomp: bandwidth without Rcomp, ranges L and S
.include $ROOT/benches/optrx_norcomp.inc
.param range=0

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode of the range and output load
ipd in 0 dc 0 ac 1
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p

x1 vdd 0 in out rs ib optrx_norcomp

.control
set num_threads=1
echo "ac_norcomp measures" > ac_norcomp_meas.txt

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save out
  ac dec 100 100k 3g

  * mark both figures unmeasured, because a failed meas keeps the old value
  let zt_ref = -1e30
  let f_3db = -1
  let zt = db(v(out))
  meas ac zt_ref find zt at=1e6 >> ac_norcomp_meas.txt
  meas ac f_3db when zt=zt_ref-3 fall=1 from=1e6 >> ac_norcomp_meas.txt
  if (zt_ref > -1e29) and (f_3db > 0)
    let bw_{$tag}_norcomp_mhz = f_3db/1e6
    print bw_{$tag}_norcomp_mhz
  end
end
.endc
.end
