* optrx with X' of its first channel on its own port, written by scripts/probe_top.py
.subckt channel_probe vdd vss in out range_s vref vbn vbp vbpc yc xp wire=1
xccii vdd vss yc xp z p2 n1 f f1 dn dn1 vbn vbp ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
xdcl vdd vss in z tout vbn dcloop
cw_in in vss {50f*wire}
cw_yc yc vss {30f*wire}
cw_z z vss {30f*wire}
cw_tout tout vss {30f*wire}
cw_out out vss {20f*wire}
.ends
.subckt optrx_probe vdd vss in out range_s ibias yc xp wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xch vdd vss in out range_s vref vbn vbp vbpc yc xp channel_probe wire={wire}
xref vdd vss vref vbn vbp refbuf
cw_vref vref vss {30f*wire}
cw_vbn vbn vss {40f*wire}
cw_vbp vbp vss {40f*wire}
cw_vbpc vbpc vss {20f*wire}
.ends
