step_l: step overshoot, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode with a 10 uA pulse from 20 ns to 120 ns, and output load
ipd in 0 dc 0 pwl(0 0 20n 0 20.5n 10u 120n 10u 120.5n 0)
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

* KLU solves the step runs a little faster than the default solver, and the figures agree with
* it to the printed digits.
.option klu

* Each level lasts 100 ns, which halves the time of the sampled step runs. A slow tail is
* still settling then, so the overshoot reads about 0.05 points higher than with 200 ns levels.
.control
set num_threads=1
save out
tran 20p 220n 0 100p

* mark every level unmeasured, because a failed meas keeps the old value
let v_dark = -1e30
let v_lit = -1e30
let v_end = -1e30
let v_low = -1e30
let v_high = -1e30

* settled levels and the extremes after each edge
meas tran v_dark avg v(out) from=10n to=20n
meas tran v_lit avg v(out) from=100n to=120n
meas tran v_end avg v(out) from=200n to=220n
meas tran v_low min v(out) from=20n to=120n
meas tran v_high max v(out) from=120n to=220n

* The output falls with photocurrent. A step of the wrong sign or under
* 10 mV leaves the figure unprinted.
let measured = v_dark gt -1e29 and v_lit gt -1e29 and v_end gt -1e29 and v_low gt -1e29 and v_high gt -1e29
let stepped = (v_dark - v_lit gt 10m) and (v_end - v_lit gt 10m)
if measured and stepped
  let overshoot_on = 100*(v_lit - v_low)/(v_dark - v_lit)
  let overshoot_off = 100*(v_high - v_end)/(v_end - v_lit)
  let overshoot_pct = overshoot_on
  if overshoot_off gt overshoot_on
    let overshoot_pct = overshoot_off
  end
  print overshoot_on overshoot_off
  print overshoot_pct
end
.endc
.end
