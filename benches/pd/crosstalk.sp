crosstalk: response at outd against out to a photocurrent on in, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice
.param range=0

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode, blind dummy, and output loads
ipd in 0 dc 0 ac 1
cpd in 0 {range > 0.5 ? 3p : 10p}
ipdd ind 0 dc 0
cpdd ind 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1

* The largest ratio up to 100 MHz in each range, carried across the reset in a variable.
* A failed meas keeps the old value, so each figure starts unmeasured.
foreach range 0 1
  alterparam range=$range
  reset
  save out outd
  ac dec 40 1k 100meg
  let ratio = db(v(outd)) - db(v(out))
  let worst = -1e30
  meas ac worst max ratio from=1k to=100meg
  set worst_{$range} = "$&worst"
end

let crosstalk_l_db = $worst_0
let crosstalk_s_db = $worst_1
if (crosstalk_l_db gt -1e29) and (crosstalk_s_db gt -1e29)
  let crosstalk_db = crosstalk_l_db
  if crosstalk_s_db gt crosstalk_db
    let crosstalk_db = crosstalk_s_db
  end
  print crosstalk_l_db crosstalk_s_db
  print crosstalk_db
end
.endc
.end
