* laith-optrx top cell without the ambient-light loop
* The comparison case copies the channel without xdcl and a top cell that uses that copy, so
* the TIA carries the whole photocurrent, steady light included.
* tests/test_datasheet_plots.py fails when this copy drifts from spice/channel.spice and spice/optrx.spice.
.subckt channel_noloop vdd vss in out range_s vref vbn vbp vbpc wire=1
xccii vdd vss yc yc z p2 n1 f f1 dn dn1 vbn vbp ccii
xcore vss in p2 n1 f f1 dn dn1 xstage
xrcomp vdd vss yc vref range_s rcomp
xtia vdd vss z tout vbp vbpc tia
xsf vdd vss tout out vbp sf
cw_in in vss {50f*wire}
cw_yc yc vss {30f*wire}
cw_z z vss {30f*wire}
cw_tout tout vss {30f*wire}
cw_out out vss {20f*wire}
.ends
.subckt optrx_noloop vdd vss in out range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xch vdd vss in out range_s vref vbn vbp vbpc channel_noloop wire={wire}
xref vdd vss vref vbn vbp refbuf
cw_vref vref vss {30f*wire}
cw_vbn vbn vss {40f*wire}
cw_vbp vbp vss {40f*wire}
cw_vbpc vbpc vss {20f*wire}
.ends
