* laith-optrx pseudo-differential top cell
.subckt optrx_pd vdd vss in ind out outd range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias

* Two channels written out, so that each draws its own mismatch. The dummy
* channel (ind, outd) takes the blind photodiode.
xch vdd vss in out range_s vref vbn vbp vbpc channel wire={wire}
xchd vdd vss ind outd range_s vref vbn vbp vbpc channel wire={wire}
xref vdd vss vref vbn vbp refbuf

* estimated wire loads of the shared nets, which run to both channels
cw_vref vref vss {60f*wire}
cw_vbn vbn vss {60f*wire}
cw_vbp vbp vss {60f*wire}
cw_vbpc vbpc vss {30f*wire}
.ends
