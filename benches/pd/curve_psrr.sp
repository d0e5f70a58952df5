curve_pd_psrr: supply rejection against frequency of vod and of both tops' outputs, ranges L and S
.include $ROOT/spice/channel.spice
.include $ROOT/spice/optrx.spice
.include $ROOT/spice/optrx_pd.spice

* range 0 is L and 1 is S. dside 0 matches the dummy to its twin, 1 puts it dtol high and 2 dtol low.
* The expressions sit on the elements, because alterparam does not carry into a derived .param,
* and dside*(5 - 3*dside)/2 maps 0, 1, 2 to 0, 1, -1 as in benches/pd/psrr.sp.
.param range=0 dside=0 dtol=0.03

* supply with unit ripple, shared by both tops
vdd vdd 0 dc {vdd} ac 1

* range select, shared by both tops
vrange rsd 0 {range*vdd}
rrange rsd rs 1k

* pseudo-differential receiver with its bias reference
ib vdd ib 20u
rib ib 0 10meg
cib ib 0 1p
x1 vdd 0 in ind out outd rs ib optrx_pd

* photodiode and blind dummy in the dark, and output loads
ipd in 0 dc 0
cpd in 0 {range > 0.5 ? 3p : 10p}
ipdd ind 0 dc 0
cpdd ind 0 {(range > 0.5 ? 3p : 10p)*(1 + dtol*dside*(5 - 3*dside)/2)}
cout out 0 1p
coutd outd 0 1p

* single-ended receiver with its own reference, photodiode and load
ibse vdd ibse 20u
ribse ibse 0 10meg
cibse ibse 0 1p
ipdse inse 0 dc 0
cpdse inse 0 {range > 0.5 ? 3p : 10p}
coutse outse 0 1p
x2 vdd 0 inse outse rs ibse optrx

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach range 0 1
  if $range eq 0
    set tag = l
  else
    set tag = s
  end
  foreach dside 0 1 2
    if $dside eq 0
      set side = matched
    end
    if $dside eq 1
      set side = high
    end
    if $dside eq 2
      set side = low
    end
    alterparam range = $range
    alterparam dside = $dside
    reset
    save out outd outse
    ac dec 50 100k 1g
    wrdata curve_pd_psrr_{$tag}_{$side}.dat v(out) v(outd) v(outse)

    * Print the rejection of vod at 10 MHz with the dummy off its twin, to mark a finished run.
    * The matched run prints nothing, because its two channels are identical and vod is round-off.
    if $dside ne 0
      let psrr_ref = -1e30
      let rejection = -db(v(out) - v(outd))
      meas ac psrr_ref find rejection at=10e6 >> curve_pd_psrr_meas.txt
      if psrr_ref > -1e29
        let pd_psrr_{$tag}_{$side}_db = psrr_ref
        print pd_psrr_{$tag}_{$side}_db
      end
    end
  end
end
.endc
.end
