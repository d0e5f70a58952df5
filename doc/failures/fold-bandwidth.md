# A lean fold current put a slow pole in the M3 path

When the fold was first added, its source carried 1.2 times the M3 current. The fold mirror then
carried only the difference, about 7 uA a finger, and its low gm put a pole near the signal band.
The range S bandwidth fell to 63 MHz at ff_hot.

**Cause.** The fold mirror's transconductance scales with the current left over after M3 has taken
its share.

**Fix.** The fold source was raised to 1.75 times the M3 current, which restored the bandwidth but
took the noise to 176 nA at ss_hot. It now carries 1.6 times the M3 current (55 uA against 34 uA a
finger at tt), the mirrors run in strong inversion (mirror-noise.md) and Cf was re-tuned. In the
signoff run of commit faceaa8 the range S bandwidth is at least 107 MHz (ff_hot).
