* laith-optrx top cell
.subckt optrx vdd vss in out range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss yc yc z p2 n1 f f1 dn dn1 vbn vbp ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xref vdd vss vref vbn vbp refbuf
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf

* estimated wire loads, scaled by wire for the stability check
cw_in in vss {50f*wire}
cw_yc yc vss {30f*wire}
cw_vref vref vss {30f*wire}
cw_z z vss {30f*wire}
cw_tout tout vss {30f*wire}
cw_out out vss {20f*wire}
cw_vbn vbn vss {40f*wire}
cw_vbp vbp vss {40f*wire}
cw_vbpc vbpc vss {20f*wire}
.ends
