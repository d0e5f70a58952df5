idle: supply power in the dark, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice

* supply and bias reference, both drawn from vdd
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode in the dark, and output load
ipd in 0 dc 0
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
save vdd vdd#branch

* Take the current from a transient, because a failed operating point
* would silently fall back to a transient one.
tran 10n 4u 0 20n

let i_supply = 1e30
let v_supply = -1e30
meas tran i_supply avg i(vdd) from=3u to=4u
meas tran v_supply avg v(vdd) from=3u to=4u
if (i_supply lt 1e29) and (v_supply gt -1e29)
  let power_mw = -i_supply*v_supply*1e3
  print power_mw
end
.endc
.end
