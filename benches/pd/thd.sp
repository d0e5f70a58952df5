thd: distortion of vod for a 1 MHz photocurrent sine, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode swinging from 0 to 10 uA, blind dummy, and output loads
ipd in 0 dc 0 sin(5u 5u 1meg)
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 10p
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1
set nfreqs=10
set fourgridsize=1000
save out outd

* fourier takes the last period, two periods after the start
tran 0.5n 3u 0 1n
let vod = v(out) - v(outd)
fourier 1meg vod

* row 1 of the fourier vector holds the magnitudes of harmonics 0 to 9
let magnitude = fourier11[1]
let thd_pct = 100*sqrt(8*mean(magnitude[2,9]^2))/magnitude[1]
if magnitude[1] gt 0
  print thd_pct
end
.endc
.end
