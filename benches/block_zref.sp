block_zref: impedance at vref with the receiver attached, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode in the dark, and output load
ipd in 0 dc 0
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p

x1 vdd 0 in out rs ib optrx

* unit test current into vref
iref 0 x1.vref dc 0 ac 1

.control
set num_threads=1
echo "block_zref measures" > block_zref_meas.txt

* each range's peak is kept as a variable, because every analysis opens a new plot
set peak_l = -1
set peak_s = -1

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save x1.vref
  ac dec 100 1k 1g

  let zmag = mag(v(x1.vref))

  * mark every figure unmeasured, because a failed meas keeps the old value
  let z1k = -1
  let z1m = -1
  let z10m = -1
  let z100m = -1
  let z300m = -1
  let zpeak = -1
  let fpeak = -1
  * Send meas output to a file, because signoff reads every 'name = value'
  * line of the log as a figure.
  meas ac z1k find zmag at=1e3 >> block_zref_meas.txt
  meas ac z1m find zmag at=1e6 >> block_zref_meas.txt
  meas ac z10m find zmag at=10e6 >> block_zref_meas.txt
  meas ac z100m find zmag at=100e6 >> block_zref_meas.txt
  meas ac z300m find zmag at=300e6 >> block_zref_meas.txt
  meas ac zpeak max zmag from=1e3 to=300e6 >> block_zref_meas.txt
  meas ac fpeak max_at zmag from=1e3 to=300e6 >> block_zref_meas.txt

  if z1k gt 0
    let zref_{$tag}_1khz_ohm = z1k
    print zref_{$tag}_1khz_ohm
  end
  if z1m gt 0
    let zref_{$tag}_1mhz_ohm = z1m
    print zref_{$tag}_1mhz_ohm
  end
  if z10m gt 0
    let zref_{$tag}_10mhz_ohm = z10m
    print zref_{$tag}_10mhz_ohm
  end
  if z100m gt 0
    let zref_{$tag}_100mhz_ohm = z100m
    print zref_{$tag}_100mhz_ohm
  end
  if z300m gt 0
    let zref_{$tag}_300mhz_ohm = z300m
    print zref_{$tag}_300mhz_ohm
  end
  if (zpeak gt 0) and (fpeak gt 0)
    let zref_{$tag}_peak_ohm = zpeak
    let zref_{$tag}_peak_mhz = fpeak/1e6
    print zref_{$tag}_peak_ohm zref_{$tag}_peak_mhz
    if $code eq 0
      set peak_l = "$&zpeak"
    else
      set peak_s = "$&zpeak"
    end
  end
end

* the larger peak of the two ranges, printed only when both were measured
let peak_l = $peak_l
let peak_s = $peak_s
if (peak_l gt 0) and (peak_s gt 0)
  let zref_peak_ohm = peak_l
  if peak_s gt peak_l
    let zref_peak_ohm = peak_s
  end
  print zref_peak_ohm
end
.endc
.end
