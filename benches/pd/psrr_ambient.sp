psrr_ambient: rejection of supply ripple on vod under steady light on in, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx_pd.spice

* The deck starts in range L with the dummy dtol above its twin. The control block reads the
* tolerance back from the two capacitors and alters them for the other cases.
.param dtol=0.03

* supply with unit ripple, and bias reference
vdd vdd 0 dc {vdd} ac 1
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p

* range select, L to start
vrange rsd 0 0
rrange rsd rs 1k

* photodiode and blind dummy in the dark, and output loads
ipd in 0 dc 0
cpd in 0 10p
ipdd ind 0 dc 0
cpdd ind 0 {10p*(1 + dtol)}
cout out 0 1p
coutd outd 0 1p

x1 vdd 0 in ind out outd rs ib optrx_pd

.control
set num_threads=1
let tolerance = @cpdd[capacitance]/@cpd[capacitance] - 1
let range_high = @vdd[dc]

* Run both ranges under steady light on in alone, the dummy at its tolerance edge on each side
* Both sides run at every level, because the loop's ripple on in decides which side is worse,
* and that changes with the level and the sample.
set amb_worst = 1e30
foreach range 0 1
  if $range = 0
    alter vrange dc = 0
    let cpd_value = 10p
  else
    alter vrange dc = $&range_high
    let cpd_value = 3p
  end
  alter cpd capacitance = $&cpd_value
  foreach side 1 2
    let shift = tolerance
    if $side = 2
      let shift = -tolerance
    end
    let cpdd_value = cpd_value*(1 + shift)
    alter cpdd capacitance = $&cpdd_value
    foreach idc 10u 40u 100u
      alter ipd dc = $idc
      ac lin 1 10meg 10meg
      let p_amb = -db(v(out) - v(outd))
      echo "psrr: range $range, dummy side $side, $idc of steady photocurrent: $&p_amb dB"
      if p_amb lt $amb_worst
        set amb_worst = "$&p_amb"
      end
    end
  end
end

* print the lowest of both ranges and sides
let psrr_ambient_db = $amb_worst
print psrr_ambient_db
.endc
.end
