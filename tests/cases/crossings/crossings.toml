# Crossings of the test case
kind = "models"
kit = "sky130"

[[bench]]
name = "ac_l"
deck = "benches/ac_l.sp"

[[bench]]
name = "stab"
deck = "benches/stab.sp"
post = "python3 scripts/loop_gain.py"

[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
