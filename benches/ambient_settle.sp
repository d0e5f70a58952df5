ambient_settle: out after a light step from 0 to 100 uA and back, range L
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

* photodiode: dark until 20 us, 100 uA of steady light for 1.5 ms, then dark for 1.5 ms.
* Each half is longer than the 1 ms limit, so a slower settling shows as a figure over it.
ipd in 0 dc 0 pwl(0 0 20u 0 20.01u 100u 1.52m 100u 1.52001m 0)
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
save out

* The light step runs alone with a coarse step, 300 ns (about 10^4 points): the loop settles in
* hundreds of us, and the OOK records on top of it are make targets.
option klu
tran 300n 3.02m 0 300n

* settled levels: dark before the step, lit before the light goes, dark at the end
let v_dark = -1e30
let v_lit = -1e30
let v_end = -1e30
meas tran v_dark avg v(out) from=10u to=20u
meas tran v_lit avg v(out) from=1.47m to=1.52m
meas tran v_end avg v(out) from=2.97m to=3.02m

* the last time out is 5 mV from the level it settles to, after each step
let e_on = abs(v(out) - v_lit)
let e_off = abs(v(out) - v_dark)
let t_on = -1
let t_off = -1
meas tran t_on when e_on=5m cross=last from=20u to=1.52m
meas tran t_off when e_off=5m cross=last from=1.52m to=3.02m

* The lit level must sit within 5 mV over its last 50 us and the end within 5 mV of the dark
* level; a trace that is still moving, or a step that never crosses, leaves the figures unprinted.
let lit_min = 0
let lit_max = 0
meas tran lit_min min v(out) from=1.47m to=1.52m
meas tran lit_max max v(out) from=1.47m to=1.52m
let measured = (v_dark gt -1e29) and (v_lit gt -1e29) and (v_end gt -1e29) and (t_on gt 0) and (t_off gt 0)
let steady = (lit_max - lit_min lt 5m) and (abs(v_end - v_dark) lt 5m)
if measured and steady
  let settle_on_us = (t_on - 20u)*1e6
  let settle_off_us = (t_off - 1.52m)*1e6
  let shift_mv = (v_dark - v_lit)*1e3
  print v_dark v_lit shift_mv
  print settle_on_us settle_off_us
end
.endc
.end
