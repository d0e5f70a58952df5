# The input-referred noise was over its limit at ss_hot

Once the noise bench integrated to exactly 50 MHz ([noise-band-edge](noise-band-edge.md)), noise_l
was 162.7 nA at ss_hot against the 160 nA limit. The density is flat near 20 pA/rtHz from 1 MHz
and rises to 26 pA/rtHz at 45 MHz. Of the output noise, the M4 mirror (Mnd, Mno) gave 34%, the fold
and return sources (Mfs, Mrs) 24%, the fold mirror (Mfd, Mfo) 14% and the reference follower's
input device Mf1 9%.

**Cause.** Every device that carries bias current into z adds its channel noise there, and the
PMOS sources on vbp run at the small overdrive of the bias diode, so their gm is high for their
current. Voltage noise at vref reaches X and drives the photodiode capacitance, which is why the
density rises with frequency.

**Fix.** Mf1 is twice as wide (400 um in eight fingers) and its level-shift copy Mr follows it
(40 um), so the follower's gm rises at the same current. That alone gave 158.4 nA at ss_hot, and
the reference buffer's phase margin rose from 56 to 63 deg. With the later changes of
[range-s-low-supply](range-s-low-supply.md), [tia-phase-margin](tia-phase-margin.md) and
[follower-bias-margin](follower-bias-margin.md), noise_l is 158.8 nA at ss_hot in the signoff run
recorded in the README.
The 152 nA aim is not reached and stays listed in signoff/pending.

## Attempts not kept

These were run with `signoff sim` on copies of the leaf netlists (extracted core, five corners)
after commit 1e7251a, before the Mf1 change. The copies are not kept.

| Attempt | noise_l at ss_hot | Why it was not kept |
|---|---|---|
| Mnd, Mno at 6 um (from 10 um) for a larger overdrive, with the Y window lifted 50 mV (Ra 57, Rb 103) to give M4 back its room | 156.8 nA | M4 kept 32 mV at ss_hot, and the reference follower fell to 0.3 mV of margin at ff_hot |
| Fold and return sources on a local bias line at 1.6 times the overdrive (diode Mbf 25 um at L 2, sources 60 um) | 154.4 nA | Supply rejection fell to 11.4 dB at ss_cold, with or without 21 pF from the line to vdd |
| Fold and return sources at 1.2 times the M3 current (140 um from 176 um) | 154.0 nA | Range S bandwidth fell to 78 MHz at ff_hot, as in [fold-bandwidth](fold-bandwidth.md) |
| Mnd, Mno at 8 um alone | 160.0 nA | No margin to the limit, and M4 kept only 35 mV at ss_hot |
