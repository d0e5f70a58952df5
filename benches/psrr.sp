psrr: rejection of supply ripple at the output, ranges L and S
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
save out

* range L
ac lin 1 10meg 10meg
let psrr_l_db = -db(v(out))

* carry range L across the reset in a variable
set psrr_l = "$&psrr_l_db"

* range S
alterparam range=1
reset
save out
ac lin 1 10meg 10meg
let psrr_s_db = -db(v(out))

* print both ranges and the worse one
let psrr_l_db = $psrr_l
let psrr_db = psrr_l_db
if psrr_s_db lt psrr_db
  let psrr_db = psrr_s_db
end
print psrr_l_db psrr_s_db
print psrr_db
* Under light: 10, 40 and 100 uA of steady photocurrent in range S (loaded now) and then in
* range L, each from its own operating point with the ambient-light loop settled
set amb_worst = 1e30
foreach idc 10u 40u 100u
  alter ipd dc = $idc
  ac lin 1 10meg 10meg
  let p_amb = -db(v(out))
  if p_amb lt $amb_worst
    set amb_worst = "$&p_amb"
  end
end
alterparam range=0
reset
save out
foreach idc 10u 40u 100u
  alter ipd dc = $idc
  ac lin 1 10meg 10meg
  let p_amb = -db(v(out))
  if p_amb lt $amb_worst
    set amb_worst = "$&p_amb"
  end
end
let psrr_ambient_db = $amb_worst
print psrr_ambient_db
.endc
.end
