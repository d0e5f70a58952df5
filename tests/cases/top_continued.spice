* top with a continued instance line
.subckt optrx vdd vss in out
+ range_s ibias
xccii vdd vss yc yc z
+ vbn vbp ccii
xtia vdd vss z tout vbp tia
.ends
