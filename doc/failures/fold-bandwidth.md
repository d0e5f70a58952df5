# A lean fold current put a slow pole in the M3 path

When the fold was first added, its source carried 1.15 times the M3 current. The fold mirror then
carried only the difference, a few microamps a finger, and its low gm put a pole near the signal
band. The range S bandwidth fell to 63 MHz at ff_hot.

**Cause.** The fold mirror's transconductance scales with the current left over after M3 has taken
its share.

**Fix.** The fold source now carries about 1.3 times the M3 current, and Cf was re-tuned. The
range S bandwidth is above 110 MHz at every corner.
