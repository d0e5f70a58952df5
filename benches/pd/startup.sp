startup: settling of vod after power-up, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* Ramp the supply from 0 in 1 us. The bias reference ramps with it,
* because an ideal 20 uA source would deliver its full current before any
* real reference has the supply to do so. The dc values give the powered
* operating point that the output must settle to.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ib vdd ib dc 20u pwl(0 0 1u 20u)
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode in the dark, blind dummy, and output loads
ipd in 0 dc 0
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 10p
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1

* final values from the powered operating point
op
let v_final = v(out) - v(outd)
let v_final_out = v(out)
let v_final_outd = v(outd)
set final = "$&v_final"
set final_out = "$&v_final_out"
set final_outd = "$&v_final_outd"

save vdd out outd
tran 2n 10u 0 5n
let v_final = $final
let v_final_out = $final_out
let v_final_outd = $final_outd
let vod = v(out) - v(outd)

* supply at 90% and the last sample outside the 2 mV band, for vod and for each output
let v_peak = -1e30
let t_supply = -1
meas tran v_peak max v(vdd)
meas tran t_supply when v(vdd)=0.9*v_peak rise=1
let t_vod = vecmax((abs(vod - v_final) gt 2m)*time)
let t_out = vecmax((abs(v(out) - v_final_out) gt 2m)*time)
let t_outd = vecmax((abs(v(outd) - v_final_outd) gt 2m)*time)

* The common part of the power-up cancels in vod, so vod alone can settle before the supply
* does. The receiver counts as started when vod and both outputs have settled, because the
* baseband's input needs its common mode as well.
let t_last = t_vod
if t_out gt t_last
  let t_last = t_out
end
if t_outd gt t_last
  let t_last = t_outd
end

* An output still outside the band in the last 0.5 us has not settled
* within the run, so the figure is left unprinted.
if (t_supply gt 0) and (t_last lt 9.5u)
  let settle_vod_us = 0
  if t_vod gt t_supply
    let settle_vod_us = (t_vod - t_supply)/1u
  end
  let settle_us = 0
  if t_last gt t_supply
    let settle_us = (t_last - t_supply)/1u
  end
  print settle_vod_us
  print settle_us
end
.endc
.end
