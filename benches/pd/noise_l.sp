noise_l: input-referred noise of vod, range L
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

* photodiode, blind dummy, and output loads
ipd in 0 dc 0 ac 1
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 10p
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1

* Keep the default sparse solver, because KLU breaks .noise here.
noise v(out,outd) ipd dec 50 1k 60meg

* Integrate the input-referred density to exactly 50 MHz. A decade sweep from 1 kHz has no
* point at 50 MHz, and inoise_total would stop at the last point below it (47.9 MHz).
setplot noise1
let psd = inoise_spectrum*inoise_spectrum
let fr = frequency
let n = length(fr)
let band = 50e6
let acc = 0
let k = 1
while k < n
  let f1 = fr[k-1]
  let f2 = fr[k]
  let p1 = psd[k-1]
  let p2 = psd[k]
  if f2 le band
    let acc = acc + 0.5*(p1 + p2)*(f2 - f1)
  else
    if f1 lt band
      let pb = p1 + (p2 - p1)*(band - f1)/(f2 - f1)
      let acc = acc + 0.5*(p1 + pb)*(band - f1)
    end
  end
  let k = k + 1
end

* A sweep that ends below the band leaves the figure unprinted
if (fr[n-1] gt band) and (acc gt 0)
  let in_rms_na = sqrt(acc)*1e9
  print in_rms_na
end
.endc
.end
