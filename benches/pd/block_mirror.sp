block_mirror: Z current gain of the lit channel's ccii with z held, two-channel top, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice
.include $ROOT/benches/optrx_noloop.inc
.include $ROOT/benches/pd/optrx_pd_noloop.inc
.param range=0

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* test current into X, no photodiode capacitance
ipd in 0 dc 0 ac 1
cout out 0 1p

* blind dummy of the range's photodiode, and its output load
cpdd ind 0 {range > 0.5 ? 3p : 10p}
coutd outd 0 1p

* The model leaves out the ambient-light loop, so its blocks are taken on the top without it.
* The loop is off in the dark and at these AC points, but it would flatten the static sweeps
* above its threshold.
x1 vdd 0 in ind out outd rs ib optrx_pd_noloop

* z holder, open for the operating point and closed onto a source at the dark z level after it
vzm x1.xch.z zh dc 0
rhold zh zq 1e12
vq zq 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset

  * take the dark z level with the holder open
  alter rhold = 1e12
  alter vq dc = 0
  op
  let zdark = v(x1.xch.z)
  alter vq dc = zdark
  alter rhold = 1m

  * current gain against frequency, into the held z
  ac dec 50 100k 2g
  wrdata mirror_{$tag}_ac.dat i(vzm)
  let gain = mag(i(vzm))
  let g1 = -1
  meas ac g1 find gain at=1e6 > /dev/null
  if g1 gt 0
    let mirror_{$tag}_gain = g1
    print mirror_{$tag}_gain
  end

  * static current gain over the photocurrent range
  dc ipd 0 45u 1u
  wrdata mirror_{$tag}_dc.dat i(vzm)
end
.endc
.end
