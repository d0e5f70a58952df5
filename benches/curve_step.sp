curve_step: output step response, ranges L and S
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

* photodiode with the 10 uA pulse of step_l and step_s, and output load
ipd in 0 dc 0 pwl(0 0 20n 0 20.5n 10u 220n 10u 220.5n 0)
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
  tran 20p 420n 0 100p
  wrdata curve_step_{$tag}.dat v(out)

  * settled step, printed only when both levels were measured
  let v_dark = -1e30
  let v_lit = -1e30
  meas tran v_dark avg v(out) from=10n to=20n >> curve_step_meas.txt
  meas tran v_lit avg v(out) from=200n to=220n >> curve_step_meas.txt
  if (v_dark gt -1e29) and (v_lit gt -1e29)
    let step_{$tag}_mv = 1e3*(v_dark - v_lit)
    print step_{$tag}_mv
  end
end
.endc
.end
