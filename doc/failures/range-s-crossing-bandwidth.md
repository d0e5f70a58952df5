# Range S lost its bandwidth at the fast, hot, low-supply crossing

With the degenerated Z mirrors and the range S leg at 6 um, `make crossings` gave bw_s 99.8 MHz
(schematic) at ff, 85 C and 1.71 V with high passives, under the 100 MHz row, and M4 kept 20.9 mV
of saturation margin there. The same crossing with the extracted core gave 98.4 MHz. The locked
corners still held 107.1 MHz (ff_hot).

**Cause.** The 2.0 kohm under each M4 mirror device lifted dn by about 60 mV, and at 1.71 V the
drain of M4 sits on dn. M4 came close to triode, its gm fell, the impedance at X rose from about
136 to 165 ohm, and the M4 mirror's own pole fell with the larger resistance at its input.

**Fix.** The M4 mirror and its X' copy sit on 1.5 kohm (res_high_po_1p41, 5.2 um) instead of
2.0 kohm. With the extracted core at that crossing, bw_s is 101.9 MHz and M4 keeps 41.6 mV, while
noise_l rises from 136.4 to 140.5 nA at ss_hot and overshoot_s from 3.31 to 3.41% there. These
figures come from `signoff sim` runs of single benches on intermediate netlists; the README names
the signoff run of the design as it stands.

## Attempts not kept

From the same kind of runs, bw_s at the crossing with the extracted core, and overshoot_s and
noise_l at ss_hot.

| Attempt | bw_s at the crossing | Why it was not kept |
|---|---|---|
| Range S leg at 15 um | 100.0 MHz | No margin, and overshoot_s 3.70% nominal at ss_hot, which leaves the samples near the 4% aim |
| Fold mirror on 3.5 kohm and the range S leg at 15 um | 101.3 MHz | overshoot_s 3.85% nominal at ss_hot |
| Fold mirror on 2.5 kohm | 100.4 MHz | Less bandwidth than the M4 mirror change for more overshoot (3.54%) |
| M4 mirror on 1.0 kohm (3.7 um) | 103.5 MHz | noise_l 144.1 nA at ss_hot, for 1.7 MHz more than 1.5 kohm gives |
