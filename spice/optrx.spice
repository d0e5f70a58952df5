* laith-optrx top cell
.subckt optrx vdd vss in out range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xch vdd vss in out range_s vref vbn vbp vbpc channel wire={wire}
xref vdd vss vref vbn vbp refbuf

* estimated wire loads of the shared nets
cw_vref vref vss {30f*wire}
cw_vbn vbn vss {40f*wire}
cw_vbp vbp vss {40f*wire}
cw_vbpc vbpc vss {20f*wire}
.ends
