curve_ambient: bandwidth and transimpedance under steady light, with and without the ambient-light loop
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0

.include $ROOT/benches/optrx_noloop.inc

* supply
vdd vdd 0 {vdd}

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* receiver with the loop, its bias reference, photodiode and load
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p
ipd in 0 dc 0 ac 1
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p
x1 vdd 0 in out rs ib optrx

* receiver without the loop, with its own reference, photodiode and load
ib0 vdd ib0 20u
rib0 ib0 0 10meg
cib0 ib0 0 1p
ipd0 in0 0 dc 0 ac 1
cpd0 in0 0 {range > 0.5 ? 3p : 10p}
cout0 out0 0 1p
x0 vdd 0 in0 out0 rs ib0 optrx_noloop

.control
set num_threads=1
echo "curve_ambient measures" > curve_ambient_meas.txt

foreach code 0 1
  if $code eq 0
    set tag = l
  else
    set tag = s
  end
  alterparam range = $code
  reset
  save out out0

  * steady photocurrent in uA, the same on both receivers
  foreach ua 0 5 10 15 20 30 40 60 80 100
    alter ipd dc = {$ua}u
    alter ipd0 dc = {$ua}u
    ac dec 100 100k 3g

    * mark every figure unmeasured, because a failed meas keeps the old value
    let zt_ref = -1e30
    let f_3db = -1
    let zt0_ref = -1e30
    let f0_3db = -1
    let zt = db(v(out))
    let zt0 = db(v(out0))
    meas ac zt_ref find zt at=1e6 >> curve_ambient_meas.txt
    meas ac f_3db when zt=zt_ref-3 fall=1 from=1e6 >> curve_ambient_meas.txt
    meas ac zt0_ref find zt0 at=1e6 >> curve_ambient_meas.txt
    meas ac f0_3db when zt0=zt0_ref-3 fall=1 from=1e6 >> curve_ambient_meas.txt

    * a point with any figure missing is left out whole
    if (zt_ref gt -1e29) and (f_3db gt 0) and (zt0_ref gt -1e29) and (f0_3db gt 0)
      let amb{$ua}_bw_{$tag}_mhz = f_3db/1e6
      let amb{$ua}_bw_{$tag}_noloop_mhz = f0_3db/1e6
      let amb{$ua}_zt_{$tag}_db = zt_ref
      let amb{$ua}_zt_{$tag}_noloop_db = zt0_ref
      print amb{$ua}_bw_{$tag}_mhz amb{$ua}_bw_{$tag}_noloop_mhz amb{$ua}_zt_{$tag}_db amb{$ua}_zt_{$tag}_noloop_db
    else
      echo "curve_ambient: no figure at $ua uA in range $tag"
    end
  end
end
.endc
.end
