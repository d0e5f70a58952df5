block_tia: TIA and follower driven at z with the ccii attached, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.include $ROOT/benches/optrx_noloop.inc
.param range=0 cpd=10p

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode in the dark, and output load
cpd in 0 {cpd}
cout out 0 1p

* The model leaves out the ambient-light loop, so its blocks are taken on the top without it.
* The loop is off in the dark and at these AC points, but it would flatten the static sweeps
* above its threshold.
x1 vdd 0 in out rs ib optrx_noloop

* test current pushed into z beside the ccii output
iz 0 x1.xch.z dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach code 0 1
  if $code eq 0
    set tag = l
    alterparam cpd = 10p
  else
    set tag = s
    alterparam cpd = 3p
  end
  alterparam range = $code
  reset

  * transimpedance to tout and follower gain against frequency
  ac dec 50 100k 2g
  wrdata tia_{$tag}_ac.dat v(x1.xch.tout) v(out)
  let ztia = mag(v(x1.xch.tout))
  let t1 = -1
  meas ac t1 find ztia at=1e6 > /dev/null
  if t1 gt 0
    let tia_{$tag}_kohm = t1/1e3
    print tia_{$tag}_kohm
  end

  * static transfer over the z current range
  dc iz 0 40u 1u
  wrdata tia_{$tag}_dc.dat v(x1.xch.tout) v(out)
end
.endc
.end
