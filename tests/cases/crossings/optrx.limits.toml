# Locked rows of the test case
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "bw_l"
figure = "ac_l.bw_mhz"
min = 50
unit = "MHz"

[[spec]]
name = "bw_stretch"
figure = "ac_l.bw_mhz"
min = 60
unit = "MHz"
stretch = true

[[spec]]
name = "zt_l"
figure = "ac_l.zt_db"
min = 78
max = 82
unit = "dBohm"

[[spec]]
name = "zt_l_typical"
figure = "ac_l.zt_db"
min = 79.5
max = 80.5
unit = "dBohm"
corners = ["tt"]

[[spec]]
name = "stability_tia"
figure = "stab.tia_pm_deg"
min = 60
unit = "deg"
corners = ["tt", "ss_cold"]

[[spec]]
name = "stability_tia_mismatch"
figure = "stab.tia_pm_deg"
min = 62
unit = "deg"
samples = 30

[[spec]]
name = "power"
figure = "idle.power_mw"
max = 7.2
unit = "mW"
