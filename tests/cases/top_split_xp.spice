* top with X' already on its own net
.subckt optrx vdd vss in out range_s ibias
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss yc xq z p2 n1 f f1 dn dn1 vbn vbp vbpc ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
.ends
