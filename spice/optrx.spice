* laith-optrx top cell
.subckt optrx vdd vss in out range_s ibias
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss in yc yc z vbn vbp vbpc ccii
xrcomp vdd vss yc vref range_s rcomp
xref vdd vss vref vbn vbp vbpc refbuf
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
.ends
