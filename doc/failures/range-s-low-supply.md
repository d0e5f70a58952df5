# Range S lost its bandwidth at low supply

At ff, 85 C and 1.71 V with high passives (a crossing), bw_s was 98.8 MHz on the extracted core
against the 100 MHz row, and the range L overshoot over the 30 mismatch samples at ff_hot was
4.09%, above the 4% aim.

**Cause.** The TIA sets bw_s there. With Rf at its highest, the Rf Cf pole and the loop poles hold
the TIA to about 113 MHz, and at 1.71 V the conveyor's current gain falls from 174 to 161 MHz,
because the X-stage current drops and Zin rises. A smaller Cf buys bandwidth but adds range L
peaking, and a longer Rl (more Rcomp in range L) adds it too.

**Fix.** Rl is 1.2 um long (from 1.6 um) to pay for the range L peaking, and Rs is 30 um long
(from 11 um), so Rcomp in range S stays near 131 ohm at tt. With Cf at 5.4 um square this gave
bw_s of 100.8 MHz at the crossing and a worst range L mismatch overshoot of 3.58% at ff_hot. The
follower's gate resistor of [tia-phase-margin](tia-phase-margin.md) then gave back more bandwidth,
so Cf went to 5.9 um square, which gives 102.0 MHz at the crossing. These figures come from runs of
`signoff sim` on copies of the leaf netlists after commit 9db8eef (extracted core). The figures of
the design as it stands are in the signoff run recorded in the README and in doc/crossings.md.

Not kept: the Rcomp legs alone (bw_s 99.0 MHz at the crossing), the Z mirrors at 12 um (noise_l
160.6 nA at ss_hot), a wider Mt of 20 um (bw_s 97.8 MHz), and a series Rcomp with the switch
across part of it in range L (supply rejection 23.2 dB at ff_hot and range S overshoot 3.95% with
mismatch).
