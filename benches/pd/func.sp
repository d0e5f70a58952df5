func: PRBS-7 eye of vod, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice
.param range=0 ui=10n edge=1n ipk=10u

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode, blind dummy, and output loads
.include $ROOT/benches/prbs7.inc
cpd in 0 {range > 0.5 ? 3p : 10p}
ipdd ind 0 dc 0
cpdd ind 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

* KLU solves the two-channel matrix about a sixth faster than the default solver, and the
* figures agree with it to the printed digits.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* range L at 100 Mb/s
dc ipd 0 10u 10u
let vod = v(out) - v(outd)
wrdata func_l_dc.dat vod
save out outd @ipd[current]
tran 20p 1.33u 0 100p
let vod = v(out) - v(outd)
wrdata func_l.dat vod @ipd[current]

* range S at 200 Mb/s
alterparam range=1
alterparam ui=5n
reset
dc ipd 0 10u 10u
let vod = v(out) - v(outd)
wrdata func_s_dc.dat vod
save out outd @ipd[current]
tran 10p 665n 0 50p
let vod = v(out) - v(outd)
wrdata func_s.dat vod @ipd[current]
.endc
.end
