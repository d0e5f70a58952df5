psrr: rejection of supply ripple on vod, ranges L and S, dummy at its tolerance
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

* Run every range and dummy side at 10 and 100 MHz on one circuit. Only capacitors and the range
* pin change, so each case is an alter. The results are carried in variables.
foreach range 0 1
  if $range = 0
    alter vrange dc = 0
    let cpd_value = 10p
  else
    alter vrange dc = $&range_high
    let cpd_value = 3p
  end
  alter cpd capacitance = $&cpd_value
  foreach side 0 1 2
    let shift = 0
    if $side = 1
      let shift = tolerance
    end
    if $side = 2
      let shift = -tolerance
    end
    let cpdd_value = cpd_value*(1 + shift)
    alter cpdd capacitance = $&cpdd_value
    save out outd
    ac dec 1 10meg 100meg
    let ripple_od = db(v(out) - v(outd))
    let ripple_out = db(v(out))
    let r10 = -ripple_od[0]
    let r100 = -ripple_od[1]
    let s10 = -ripple_out[0]
    let s100 = -ripple_out[1]
    set r10_{$range}_{$side} = "$&r10"
    set r100_{$range}_{$side} = "$&r100"
    set s10_{$range}_{$side} = "$&s10"
    set s100_{$range}_{$side} = "$&s100"
  end
end

* dummy matched
let psrr_matched_l_db = $r10_0_0
let psrr_matched_s_db = $r10_1_0
let psrr_100m_matched_l_db = $r100_0_0
let psrr_100m_matched_s_db = $r100_1_0
print psrr_matched_l_db psrr_matched_s_db psrr_100m_matched_l_db psrr_100m_matched_s_db

* one output alone with the dummy matched, for comparison with the single-ended receiver
let psrr_out_l_db = $s10_0_0
let psrr_out_s_db = $s10_1_0
let psrr_100m_out_l_db = $s100_0_0
let psrr_100m_out_s_db = $s100_1_0
print psrr_out_l_db psrr_out_s_db psrr_100m_out_l_db psrr_100m_out_s_db

* dummy at the tolerance edge, the worse side of each range
let psrr_l_db = $r10_0_1
let psrr_s_db = $r10_1_1
let psrr_100m_l_db = $r100_0_1
let psrr_100m_s_db = $r100_1_1
if $r10_0_2 lt psrr_l_db
  let psrr_l_db = $r10_0_2
end
if $r10_1_2 lt psrr_s_db
  let psrr_s_db = $r10_1_2
end
if $r100_0_2 lt psrr_100m_l_db
  let psrr_100m_l_db = $r100_0_2
end
if $r100_1_2 lt psrr_100m_s_db
  let psrr_100m_s_db = $r100_1_2
end
print psrr_l_db psrr_s_db psrr_100m_l_db psrr_100m_s_db

* the worse range
let psrr_db = psrr_l_db
if psrr_s_db lt psrr_db
  let psrr_db = psrr_s_db
end
let psrr_100m_db = psrr_100m_l_db
if psrr_100m_s_db lt psrr_100m_db
  let psrr_100m_db = psrr_100m_s_db
end
print psrr_db psrr_100m_db
.endc
.end
