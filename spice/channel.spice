* laith-optrx receive channel
.subckt channel vdd vss in out range_s vref vbn vbp vbpc wire=1
xccii vdd vss yc yc z p2 n1 f f1 dn dn1 vbn vbp ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
xdcl vdd vss in z tout vbn dcloop

* estimated wire loads, scaled by wire for the stability check
cw_in in vss {50f*wire}
cw_yc yc vss {30f*wire}
cw_z z vss {30f*wire}
cw_tout tout vss {30f*wire}
cw_out out vss {20f*wire}
.ends
