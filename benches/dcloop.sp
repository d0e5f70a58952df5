dcloop: tracking corner and phase margin of the ambient-light loop, range L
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

* photodiode with a steady photocurrent set below, and output load
ipd in 0 dc 0 ac 1
cpd in 0 10p
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
save out

* In the dark the loop is off, so the transimpedance from 1 Hz up is the forward path H0.
* The levels are 10, 20, 40 and 100 uA; 10 uA lies under the loop's threshold.
* Under light the loop closes around that path: H = H0/(1 + T), so T = H0/H - 1. The tracking
* corner is where H falls 3 dB below its 1 MHz value, and the phase margin is 180 deg plus the
* phase of T where |T| crosses 1.
ac dec 20 1 10meg
let h0 = v(out)
set dark = $curplot

set fc_worst = -1
set pm_worst = 1e30
set on_runs = 0
foreach idc 10u 20u 40u 100u
  alter ipd dc = $idc
  ac dec 20 1 10meg
  let zt = db(v(out))
  let t = {$dark}.h0/v(out) - 1
  let tm = db(t)
  let tp = 180/pi*cph(t)
  if tm[0] lt 0
    * |T| under 1 already at 1 Hz: the photocurrent is below the loop's threshold, the loop is
    * off and has no corner or margin at this level
    echo "dcloop: loop off at $idc of steady photocurrent"
  else
    let zt_mid = -1e30
    let f_c = -1
    let f_u = -1
    let ph_u = -1e30
    meas ac zt_mid find zt at=1e6
    meas ac f_c when zt=zt_mid-3 rise=1
    meas ac f_u when tm=0 fall=1
    meas ac ph_u find tp when tm=0 fall=1
    * a level whose loop is on but whose corner or crossing is not found leaves the figures unprinted
    if (zt_mid gt -1e29) and (f_c gt 0) and (f_u gt 0) and (ph_u gt -1e29)
      let pm = 180 + ph_u
      echo "dcloop: at $idc of steady photocurrent"
      print f_c f_u pm
      let runs = $on_runs + 1
      set on_runs = "$&runs"
      if f_c gt $fc_worst
        set fc_worst = "$&f_c"
      end
      if pm lt $pm_worst
        set pm_worst = "$&pm"
      end
    else
      echo "dcloop: no corner or no crossing at $idc"
      set fc_worst = -1e30
    end
  end
end

* 40 and 100 uA lie above the threshold at every corner, so at least two levels must close the loop
if ($on_runs ge 2) and ($fc_worst gt 0) and ($pm_worst lt 1e29)
  let dcloop_corner_khz = $fc_worst/1e3
  let dcloop_pm_deg = $pm_worst
  print dcloop_corner_khz dcloop_pm_deg
end
.endc
.end
