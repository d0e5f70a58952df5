noise_l: input-referred noise, range L
.include $ROOT/spice/optrx.spice

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode and output load
ipd in 0 dc 0 ac 1
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1

* Keep the default sparse solver, because KLU breaks .noise here.
noise v(out) ipd dec 50 1k 50meg

* inoise_total is the integrated plot's, in A rms against the current source
let in_rms_na = inoise_total*1e9
if in_rms_na gt 0
  print in_rms_na
end
.endc
.end
