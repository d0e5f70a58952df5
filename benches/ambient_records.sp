ambient_records: PRBS-7 eye through a light step from 0 to 100 uA and back, range L
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param ui=10n edge=1n ipk=10u

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range L
vrange rsd 0 0
rrange rsd rs 1k

* photodiode: the PRBS-7 of func at 100 Mb/s, repeated, on top of 100 uA of steady light
* from 40 us to 290 us, then dark until 590 us
.include $ROOT/benches/prbs7_repeat.inc
gpd in 0 ook 0 1
iamb in 0 dc 0 pwl(0 0 40u 0 40.01u 100u 290u 100u 290.01u 0)
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

* mid level of the eye
* An ideal buffer and a 5 us RC average out over many PRBS-7 periods (1.27 us), which leaves
* about 1 mV of pattern ripple. The settling times include the filter's own lag of a few us.
eflt buf 0 out 0 1
rflt buf mid 5k
cflt mid 0 1n

.control
set num_threads=1
save out mid

* Send meas output to a file, because signoff reads every 'name = value' line of the log as a
* figure.
echo "ambient_records measures" > ambient_records_meas.txt

* step ceiling of func, so every bit keeps its edges
option klu
tran 20p 590u 0 100p

* mid levels: dark before the step, the last 20 us lit and the last 20 us of the run
let v_dark = -1e30
let v_lit = -1e30
let v_lit_before = -1e30
let v_end = -1e30
meas tran v_dark avg v(mid) from=20u to=40u >> ambient_records_meas.txt
meas tran v_lit_before avg v(mid) from=250u to=270u >> ambient_records_meas.txt
meas tran v_lit avg v(mid) from=270u to=290u >> ambient_records_meas.txt
meas tran v_end avg v(mid) from=570u to=590u >> ambient_records_meas.txt
if (v_dark gt -1e29) and (v_lit gt -1e29) and (v_lit_before gt -1e29) and (v_end gt -1e29)
  let rec_mid_dark_v = v_dark
  let rec_mid_lit_v = v_lit
  let rec_mid_end_v = v_end
  let rec_shift_mv = (v_dark - v_lit)*1e3
  let rec_lit_drift_mv = (v_lit - v_lit_before)*1e3
  let rec_end_offset_mv = (v_end - v_dark)*1e3
  print rec_mid_dark_v rec_mid_lit_v rec_mid_end_v
  print rec_shift_mv rec_lit_drift_mv rec_end_offset_mv
end

* Settling after the light comes on is taken against the last lit level. After the light goes
* it is taken against the dark level before the step, because the release has a tail of about
* 120 us, and it is printed only when the run ends within 5 mV of that level.
let e_on = abs(v(mid) - v_lit)
let e_off = abs(v(mid) - v_dark)
let t_on = -1
let t_off = -1
meas tran t_on when e_on=5m cross=last from=40u to=290u >> ambient_records_meas.txt
meas tran t_off when e_off=5m cross=last from=290u to=590u >> ambient_records_meas.txt
if t_on gt 0
  let rec_settle_on_us = (t_on - 40u)*1e6
  print rec_settle_on_us
end
if (t_off gt 0) and (abs(v_end - v_dark) lt 5m)
  let rec_settle_off_us = (t_off - 290u)*1e6
  print rec_settle_off_us
end

* largest excursions of the mid level after each step
let on_min = 1e30
let off_max = -1e30
meas tran on_min min v(mid) from=40u to=290u >> ambient_records_meas.txt
meas tran off_max max v(mid) from=290u to=590u >> ambient_records_meas.txt
if (on_min lt 1e29) and (off_max gt -1e29)
  let rec_on_dip_mv = (v_lit - on_min)*1e3
  let rec_off_peak_mv = (off_max - v_dark)*1e3
  print rec_on_dip_mv rec_off_peak_mv
end

* peak-to-peak OOK swing at out over the level windows
let dark_min = 1e30
let dark_max = -1e30
let lit_min = 1e30
let lit_max = -1e30
let end_min = 1e30
let end_max = -1e30
meas tran dark_min min v(out) from=20u to=40u >> ambient_records_meas.txt
meas tran dark_max max v(out) from=20u to=40u >> ambient_records_meas.txt
meas tran lit_min min v(out) from=270u to=290u >> ambient_records_meas.txt
meas tran lit_max max v(out) from=270u to=290u >> ambient_records_meas.txt
meas tran end_min min v(out) from=570u to=590u >> ambient_records_meas.txt
meas tran end_max max v(out) from=570u to=590u >> ambient_records_meas.txt
if (dark_min lt 1e29) and (dark_max gt -1e29) and (lit_min lt 1e29) and (lit_max gt -1e29) and (end_min lt 1e29) and (end_max gt -1e29)
  let rec_ook_dark_mv = (dark_max - dark_min)*1e3
  let rec_ook_lit_mv = (lit_max - lit_min)*1e3
  let rec_ook_end_mv = (end_max - end_min)*1e3
  print rec_ook_dark_mv rec_ook_lit_mv rec_ook_end_mv
end
.endc
.end
