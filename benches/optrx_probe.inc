* optrx with X' on its own port, written by scripts/probe_top.py from spice/optrx.spice
.subckt optrx_probe vdd vss in out range_s ibias yc xp
xbias vdd vss ibias vbn vbp vbpc bias
xccii vdd vss yc xp z p2 n1 f f1 dn dn1 vbn vbp vbpc ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xref vdd vss vref vbn vbp vbpc refbuf
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
.ends
