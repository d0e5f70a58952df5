func_ambient: PRBS-7 eye through the receiver under steady light, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0 ui=10n edge=1n ipk=10u

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode: the PRBS-7 signal of func on top of a steady photocurrent iamb, set below
.include $ROOT/benches/prbs7.inc
iamb in 0 dc 0
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1

* KLU runs these long records a little faster, with the same figures to the printed digits.
option klu
set wr_singlescale
set wr_vecnames

* The eye is taken in percent of the dark 0 to 10 uA step of each range, which the DC sweep
* gives with the loop off; under light the ambient-light loop would null a DC step.
* Each record starts from the operating point with the loop settled on the steady light, and
* scripts/eye.py reads the records l10 to s100.

* range L at 100 Mb/s
dc ipd 0 10u 10u
wrdata func_l10_dc.dat v(out)
wrdata func_l40_dc.dat v(out)
wrdata func_l100_dc.dat v(out)
save out @ipd[current]
alter iamb dc = 10u
tran 20p 1.33u 0 100p
wrdata func_l10.dat v(out) @ipd[current]
alter iamb dc = 40u
tran 20p 1.33u 0 100p
wrdata func_l40.dat v(out) @ipd[current]
alter iamb dc = 100u
tran 20p 1.33u 0 100p
wrdata func_l100.dat v(out) @ipd[current]

* range S at 200 Mb/s
alterparam range=1
alterparam ui=5n
reset
dc ipd 0 10u 10u
wrdata func_s10_dc.dat v(out)
wrdata func_s40_dc.dat v(out)
wrdata func_s100_dc.dat v(out)
save out @ipd[current]
alter iamb dc = 10u
tran 10p 665n 0 50p
wrdata func_s10.dat v(out) @ipd[current]
alter iamb dc = 40u
tran 10p 665n 0 50p
wrdata func_s40.dat v(out) @ipd[current]
alter iamb dc = 100u
tran 10p 665n 0 50p
wrdata func_s100.dat v(out) @ipd[current]
.endc
.end
