* top with X' already on its own net
.subckt optrx vdd vss in out range_s ibias
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss in yc xq z vbn vbp vbpc ccii
xrcomp vdd vss yc vref range_s rcomp
.ends
