# The reference buffer broke its impedance line

block_zref gave |Zref| of 17 to 46 ohm at 1 kHz and a peak of 46 to 94 ohm between 3.8 and 22 MHz
(94 ohm at 3.8 MHz at ff_hot), against the line of 14 ohm with no resonant peak up to 300 MHz. Zref
adds to Rcomp with the same sign, so below 30 MHz it was a third to two thirds of the range L leg.

**Cause.** The flipped voltage follower had too little loop gain, and it lost most of it in the band
that matters. Its gain node was the drain of Mf1, which has only 46 uS of output conductance at
L 0.35 um, so the loop gain was 155 at tt and |Zref| was 18 ohm at 1 kHz. At ff_hot Mf1 had only
57 mV above its Vdsat, and |Zref| at 1 kHz rose to 46 ohm. That node swung 15 to 40 times vref, and
the gate-drain overlap of the 400 um Mf1 pulled gf along with vref through the 2.5 pF of C2. gf
followed vref by 60 to 65% from 1 to 10 MHz at tt, which took most of the gm of Mf1 away in that
band. The loop crossed unity at 26 MHz, and above its first pole |Zref| sat near 1/(2 pi fc Cr),
about 55 ohm.

**Fix.** refbuf is now a folded follower. The drain of Mf1 (d) is a low-impedance node held by Mpc,
whose gate is on yt, and Mpc passes the current of Mf1 on to e. Mdk takes most of the fold current,
and the diode Mdd, 1/33 of Mf2, sets the loop gain at e. d swings about 8 times vref, so gf now
follows vref by 25 to 29% from 1 to 10 MHz. The fold source Mfs is 1200 um at L 2 um and carries
about 340 uA at tt, of which Mf1 takes 290 uA. A MOS capacitor (Cm, about 380 pF) under the MIM of
Cr holds the loop crossing at 27 to 44 MHz, so the phase margin is at least 63 degrees. C2 went to
3.5 pF with R2 at 48 kohm and C1 at 1.5 pF, which keeps the corner of the target filter near 360 kHz
and the start-up time. Mr is 9 um wide, so vref stays within 4 mV of its old value at every corner.

With the extracted core, the `signoff sim` runs of each bench at the five corners on this schematic
give zref_peak_ohm of 8.1 (tt), 7.3 (ss_cold), 8.8 (ss_hot), 7.5 (ff_cold) and 10.8 ohm (ff_hot, at
6.2 MHz). noise_l falls to 156.9 nA at ss_hot, stability_refbuf is at least 63.0 degrees (ss_cold),
and power rises to 3.90 mW at tt. The supply rejection at ss_cold falls from 25.1 to 23.2 dB,
because the fold source carries almost four times the old current, and its output conductance and
its capacitance to vdd reach vref through 1/gm of Mf1. The start-up time at ff_cold rises from 3.92
to 4.19 us.

## Attempts not kept

These were run with the `signoff sim` decks of each bench on copies of the leaf netlists after
commit b928521 (extracted core), with a hand-edited refbuf netlist in place of the schematic's. The
copies are not kept.

| Attempt | Figure | Why it was not kept |
|---|---|---|
| Flipped follower kept, C2 at 25 pF so that gf holds against vref | Peak of 64 ohm at 45 MHz at tt | stability_refbuf fell to 33.6 degrees at tt and 32.4 degrees at ss_hot, because the 0.3 pF on the drain of Mf1 became the second pole |
| Folded follower with the fold source at L 1 um (528 um), 216 pF of MIM on vref and C2 at 25 pF | Peak of 12.5 ohm at ss_hot | psrr fell to 18.3 dB at ss_cold, from the output conductance of the short source |
| Folded follower with C2 at 25 pF, the fold source at L 2 um and a MOS capacitor of about 300 pF | Peak of 11.5 ohm at ff_hot | startup printed no figure at any corner, because gf had reached only 1.34 V of 1.49 V after 10 us at tt |
| Gate of Mpc on a replica branch (a PMOS diode, 35 kohm, a 10 uA sink and 1.8 pF) meant to hold d about 0.35 V below vdd | Peak of 9.6 ohm at ff_hot | psrr fell to 19.98 dB at ss_cold, because d then carries a quarter of the supply ripple |
| Mdd at 0.5 um, with a 1040 um fold source, for more loop gain | Peak of 10.6 ohm | noise_l rose to 159.0 nA at ss_hot, because the faster loop passes the noise of Mf1 and the fold devices further up the band |
