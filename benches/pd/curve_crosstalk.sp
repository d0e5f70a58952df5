curve_pd_crosstalk: response at outd against out to a photocurrent on in, ranges L and S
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
set wr_singlescale
set wr_vecnames

foreach range 0 1
  if $range eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $range
  reset
  save out outd
  ac dec 50 100k 1g
  wrdata curve_pd_crosstalk_{$tag}.dat v(out) v(outd)

  * crosstalk at 100 MHz, which marks a finished range
  let crosstalk_ref = -1e30
  let ratio = db(v(outd)) - db(v(out))
  meas ac crosstalk_ref find ratio at=100e6 >> curve_pd_crosstalk_meas.txt
  if crosstalk_ref > -1e29
    let pd_crosstalk_{$tag}_db = crosstalk_ref
    print pd_crosstalk_{$tag}_db
  end
end
.endc
.end
