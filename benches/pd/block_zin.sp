block_zin: impedance at X of the lit channel, two-channel top, ranges L and S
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

* unit test current into X, no photodiode capacitance
iin 0 in dc 0 ac 1
cout out 0 1p

* blind dummy of the range's photodiode, and its output load
cpdd ind 0 {range > 0.5 ? 3p : 10p}
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "block_zin measures" > block_zin_meas.txt

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save in
  ac dec 100 100k 1g

  let zmag = mag(v(in))
  let zphase = 180/pi*cph(v(in))
  let zreal = real(v(in))

  * mark every figure unmeasured, because a failed meas keeps the old value
  let z1 = -1
  let z10 = -1
  let z100 = -1
  let p1 = -1e3
  let p10 = -1e3
  let p100 = -1e3
  let zpeak = -1
  let fpeak = -1
  let rmin = -1e30
  * Send meas output to a file, because signoff reads every 'name = value'
  * line of the log as a figure.
  meas ac z1 find zmag at=1e6 >> block_zin_meas.txt
  meas ac z10 find zmag at=10e6 >> block_zin_meas.txt
  meas ac z100 find zmag at=100e6 >> block_zin_meas.txt
  meas ac p1 find zphase at=1e6 >> block_zin_meas.txt
  meas ac p10 find zphase at=10e6 >> block_zin_meas.txt
  meas ac p100 find zphase at=100e6 >> block_zin_meas.txt
  wrdata zin_{$tag}_ac.dat v(in)
  meas ac zpeak max zmag from=100e3 to=1e9 >> block_zin_meas.txt
  meas ac fpeak max_at zmag from=100e3 to=1e9 >> block_zin_meas.txt
  meas ac rmin min zreal from=100e3 to=1e9 >> block_zin_meas.txt

  if z1 gt 0
    let zin_{$tag}_1mhz_ohm = z1
    print zin_{$tag}_1mhz_ohm
  end
  if z10 gt 0
    let zin_{$tag}_10mhz_ohm = z10
    print zin_{$tag}_10mhz_ohm
  end
  if z100 gt 0
    let zin_{$tag}_100mhz_ohm = z100
    print zin_{$tag}_100mhz_ohm
  end
  if p1 gt -1e3
    let zin_{$tag}_1mhz_deg = p1
    print zin_{$tag}_1mhz_deg
  end
  if p10 gt -1e3
    let zin_{$tag}_10mhz_deg = p10
    print zin_{$tag}_10mhz_deg
  end
  if p100 gt -1e3
    let zin_{$tag}_100mhz_deg = p100
    print zin_{$tag}_100mhz_deg
  end
  if (zpeak gt 0) and (fpeak gt 0)
    let zin_{$tag}_peak_ohm = zpeak
    let zin_{$tag}_peak_mhz = fpeak/1e6
    print zin_{$tag}_peak_ohm zin_{$tag}_peak_mhz
  end
  if rmin gt -1e29
    let zin_{$tag}_re_min_ohm = rmin
    print zin_{$tag}_re_min_ohm
  end
end
.endc
.end
