# The reference buffer had 18 degrees of phase margin

The stab bench gave the flipped voltage follower of refbuf a phase margin of 17.8 degrees at tt,
against the 45 degree limit, with its loop crossing unity near 150 MHz. The block bench showed
|Zref| peaking near 50 MHz.

**Cause.** The 36 pF decoupling on vref set the first pole of the loop near 450 kHz, with 53 dB of
loop gain, and the second pole at the drain of Mf1 sat near 30 MHz. The wide cascode Mfc put most
of the capacitance on that node.

**Fix.** Cr was raised to 108 pF, so the first pole moved down by three, and Mfc was narrowed from
160 um to 40 um. Mf1 and its replica Mr were doubled to win back supply rejection. The phase
margin is 60.0 degrees at tt and at least that at the other corners in the signoff run of commit
faceaa8. The larger Cr also slowed the start-up, so the target filter was re-cut (startup-time.md).
