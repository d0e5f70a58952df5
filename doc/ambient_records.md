# Light-step records with OOK

The PRBS-7 on-off keying of the func bench (0 and 10 uA, 1 ns edges, 100 Mb/s, range L, 10 pF
photodiode) runs on top of a steady light step. The steady photocurrent rises from 0 to 100 uA at
40 us and falls back to 0 at 290 us, and the run ends at 590 us. The deck is
`benches/ambient_records.sp`, with the pattern repeated by `benches/prbs7_repeat.inc` and a step
ceiling of 100 ps, as in func. The mid level of the eye is out through an ideal buffer and a 5 us
RC, so the settling times include a few us of filter lag. The run takes well over an hour of one
core and stays out of CI. You can repeat it with the command below.

## Run

| Item | Value |
|---|---|
| Command | `make ambient-records AMBIENT_RUNS=/tmp/h2/ambient_records` |
| Corner | tt (tt, 1.8 V, 27 C) |
| Netlist | Extracted core (xstage), other cells schematic |
| Commit | 247a8b6ea409 |
| Run folder | `/tmp/h2/ambient_records/spec/ambient_records/tt` |
| Time points | 6078412 |
| Run time | 103 min |
| Finished | yes |

## Figures

| Figure | Value | Meaning |
|---|---|---|
| rec_settle_on_us | 125.1 us | Time after the light comes on until the mid level stays within 5 mV of its last lit level |
| rec_settle_off_us | 190.8 us | Time after the light goes until the mid level stays within 5 mV of the dark level before the step |
| rec_mid_dark_v | 1.147 V | Mid level in the dark, 20 us to 40 us |
| rec_mid_lit_v | 1.044 V | Mid level under light, 270 us to 290 us |
| rec_mid_end_v | 1.149 V | Mid level in the dark again, 570 us to 590 us |
| rec_shift_mv | 103.3 mV | Dark mid level less the lit mid level |
| rec_lit_drift_mv | 0.296 mV | Lit mid level, 270 us to 290 us, less that of 250 us to 270 us |
| rec_end_offset_mv | 1.717 mV | Mid level at the end less the dark level before the step |
| rec_on_dip_mv | 343.2 mV | Largest fall of the mid level below its lit level after the light comes on |
| rec_off_peak_mv | 20.29 mV | Largest rise of the mid level above the dark level after the light goes |
| rec_ook_dark_mv | 108.3 mV | Peak-to-peak out in the dark, 20 us to 40 us |
| rec_ook_lit_mv | 108.1 mV | Peak-to-peak out under light, 270 us to 290 us |
| rec_ook_end_mv | 108.7 mV | Peak-to-peak out in the dark again, 570 us to 590 us |
