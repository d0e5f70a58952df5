curve_zin: impedance at X with and without Rcomp, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0

.include $ROOT/benches/optrx_norcomp.inc

* supply
vdd vdd 0 {vdd}

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* receiver with Rcomp, its bias reference and a unit test current into X
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p
iin 0 in dc 0 ac 1
cout out 0 1p
x1 vdd 0 in out rs ib optrx

* receiver without Rcomp, with its own reference, test current and load
ib0 vdd ib0 20u
rib0 ib0 0 10meg
cib0 ib0 0 1p
iin0 0 in0 dc 0 ac 1
cout0 out0 0 1p
x0 vdd 0 in0 out0 rs ib0 optrx_norcomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save in in0
  ac dec 50 100k 1g
  wrdata curve_zin_{$tag}.dat v(in) v(in0)

  * impedance at 1 MHz of both receivers
  let z_ref = -1
  let z0_ref = -1
  let zmag = mag(v(in))
  let z0mag = mag(v(in0))
  meas ac z_ref find zmag at=1e6 >> curve_zin_meas.txt
  meas ac z0_ref find z0mag at=1e6 >> curve_zin_meas.txt
  if (z_ref gt 0) and (z0_ref gt 0)
    let zin_{$tag}_1mhz_ohm = z_ref
    let zin_{$tag}_norcomp_1mhz_ohm = z0_ref
    print zin_{$tag}_1mhz_ohm zin_{$tag}_norcomp_1mhz_ohm
  end
end
.endc
.end
