curve_noise: input-referred noise density, range L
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

* photodiode and output load
ipd in 0 dc 0 ac 1
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the default sparse solver, because KLU breaks .noise here.
noise v(out) ipd dec 50 1k 1g

* densities are in the spectrum plot
setplot noise1
wrdata curve_noise_l.dat inoise_spectrum onoise_spectrum

* Integrate again with the sweep of noise_l, so that in_rms_na matches its
* figure. Note that dec 50 stops at 47.9 MHz, its last point below 50 MHz, and
* scripts/datasheet_plots.py integrates the density up to 50 MHz itself.
noise v(out) ipd dec 50 1k 50meg
let in_rms_na = inoise_total*1e9
if in_rms_na gt 0
  print in_rms_na
end
.endc
.end
