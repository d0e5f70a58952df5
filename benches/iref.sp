iref: bandwidth and transimpedance at the ends of the reference current range
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.param range=0 iref=18u

* supply and bias reference
vdd vdd 0 {vdd}
ib vdd ib {iref}
rib ib 0 10meg
cib ib 0 1p

* range select, L for range=0 and S for range=1
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* photodiode of the range and output load
ipd in 0 dc 0 ac 1
cpd in 0 {range > 0.5 ? 3p : 10p}
cout out 0 1p

x1 vdd 0 in out rs ib optrx

.control
set num_threads=1
save out

* Four runs: range L, then range S, each at 18 and 22 uA into ibias (20 uA less and more 10%).
* The worst bandwidth of each range and the transimpedance farthest from 80 dBohm are printed.
set bw_l = 1e30
set bw_s = 1e30
set zt_far = 80
set runs = 0
foreach code 0 1
  if $code eq 1
    alterparam range=1
    reset
    save out
  end
  foreach ir 18u 22u
    alter ib dc = $ir
    ac dec 100 100k 3g
    let zt = db(v(out))
    let zt_ref = -1e30
    let f_3db = -1
    meas ac zt_ref find zt at=1e6
    meas ac f_3db when zt=zt_ref-3 fall=1 from=1e6
    if (zt_ref gt -1e29) and (f_3db gt 0)
      let count = $runs + 1
      set runs = "$&count"
      if abs(zt_ref - 80) gt abs($zt_far - 80)
        set zt_far = "$&zt_ref"
      end
      if $code eq 0
        if f_3db lt $bw_l
          set bw_l = "$&f_3db"
        end
      else
        if f_3db lt $bw_s
          set bw_s = "$&f_3db"
        end
      end
    end
  end
end

* a run without a figure leaves every figure unprinted
if $runs eq 4
  let bw_l_mhz = $bw_l/1e6
  let bw_s_mhz = $bw_s/1e6
  let zt_db = $zt_far
  print bw_l_mhz bw_s_mhz zt_db
end
.endc
.end
