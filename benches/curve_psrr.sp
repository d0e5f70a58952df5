curve_psrr: supply rejection against frequency, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0

* supply with unit ripple, and bias reference
vdd vdd 0 dc {vdd} ac 1
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode in the dark, and output load
ipd in 0 dc 0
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
  wrdata curve_psrr_{$tag}.dat v(out)

  * rejection at 10 MHz, as the psrr bench takes it
  let psrr_ref = -1e30
  let rejection = -db(v(out))
  meas ac psrr_ref find rejection at=10e6 >> curve_psrr_meas.txt
  if psrr_ref > -1e29
    let psrr_{$tag}_db = psrr_ref
    print psrr_{$tag}_db
  end
end
.endc
.end
