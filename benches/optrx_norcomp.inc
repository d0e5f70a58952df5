* laith-optrx top cell without Rcomp
* The comparison case copies the channel without xrcomp, with the net yc renamed vref, and a
* top cell that uses that copy. X' and Y then sit on the node that refbuf holds, so Rcomp is
* taken out of the X'-Y path and the photodiode sees the bare conveyor.
* tests/test_datasheet_plots.py fails when this copy drifts from spice/channel.spice and spice/optrx.spice.
.subckt channel_norcomp vdd vss in out range_s vref vbn vbp vbpc wire=1
xccii vdd vss vref vref z p2 n1 f f1 dn dn1 vbn vbp ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
xdcl vdd vss in z tout vbn dcloop
cw_in in vss {50f*wire}
cw_yc vref vss {30f*wire}
cw_z z vss {30f*wire}
cw_tout tout vss {30f*wire}
cw_out out vss {20f*wire}
.ends
.subckt optrx_norcomp vdd vss in out range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xch vdd vss in out range_s vref vbn vbp vbpc channel_norcomp wire={wire}
xref vdd vss vref vbn vbp refbuf
cw_vref vref vss {30f*wire}
cw_vbn vbn vss {40f*wire}
cw_vbp vbp vss {40f*wire}
cw_vbpc vbpc vss {20f*wire}
.ends
