* laith-optrx pseudo-differential top cell without the ambient-light loop
* Both channels are channel_noloop of benches/optrx_noloop.inc, which a deck includes first.
* tests/test_datasheet_plots.py fails when this copy drifts from spice/optrx_pd.spice.
.subckt optrx_pd_noloop vdd vss in ind out outd range_s ibias wire=1
xbias vdd vss ibias vbn vbp vbpc bias
xch vdd vss in out range_s vref vbn vbp vbpc channel_noloop wire={wire}
xchd vdd vss ind outd range_s vref vbn vbp vbpc channel_noloop wire={wire}
xref vdd vss vref vbn vbp refbuf
cw_vref vref vss {60f*wire}
cw_vbn vbn vss {60f*wire}
cw_vbp vbp vss {60f*wire}
cw_vbpc vbpc vss {30f*wire}
.ends
