noise_l: input-referred noise, range L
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

* Keep the default sparse solver, because KLU breaks .noise here.
* Four runs: the dark first, then 10, 40 and 100 uA of steady photocurrent, each from its own
* operating point with the ambient-light loop settled. Each run makes a spectrum plot and a
* totals plot, so the spectra are noise1, noise3, noise5 and noise7.
noise v(out) ipd dec 50 1k 60meg
alter ipd dc = 10u
noise v(out) ipd dec 50 1k 60meg
alter ipd dc = 40u
noise v(out) ipd dec 50 1k 60meg
alter ipd dc = 100u
noise v(out) ipd dec 50 1k 60meg

* Integrate each input-referred density to exactly 50 MHz. A decade sweep from 1 kHz has no
* point at 50 MHz, and inoise_total would stop at the last point below it (47.9 MHz).
set amb_worst = -1
set amb_runs = 0
set dark_run = 1
foreach pl noise1 noise3 noise5 noise7
  setplot $pl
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
    let rms_na = sqrt(acc)*1e9
    if $dark_run eq 1
      let in_rms_na = rms_na
      print in_rms_na
    else
      print rms_na
      let runs = $amb_runs + 1
      set amb_runs = "$&runs"
      if rms_na gt $amb_worst
        set amb_worst = "$&rms_na"
      end
    end
  end
  set dark_run = 0
end

if $amb_runs eq 3
  let noise_ambient_na = $amb_worst
  print noise_ambient_na
end
.endc
.end
