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

* repeat under steady light on in alone, the dummy left dark
alter ipd dc = 10u
noise v(out,outd) ipd dec 50 1k 60meg
alter ipd dc = 40u
noise v(out,outd) ipd dec 50 1k 60meg
alter ipd dc = 100u
noise v(out,outd) ipd dec 50 1k 60meg

* Integrate each input-referred density to exactly 50 MHz. A decade sweep from 1 kHz has no
* point at 50 MHz, and inoise_total would stop at the last point below it (47.9 MHz).
* Every run leaves a spectrum plot and a totals plot, so the spectra are noise1, 3, 5 and 7.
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
      echo "noise_l: $&rms_na nA under light, plot $pl"
      let runs = $amb_runs + 1
      set amb_runs = "$&runs"
      if rms_na gt $amb_worst
        set amb_worst = "$&rms_na"
      end
    end
  end
  set dark_run = 0
end

* print the highest of the three levels
if $amb_runs eq 3
  let noise_ambient_na = $amb_worst
  print noise_ambient_na
end
.endc
.end
