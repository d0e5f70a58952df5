idle: supply power of both channels in the dark, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* supply and bias reference, both drawn from vdd
vdd vdd 0 {vdd}
ib vdd ib 20u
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
