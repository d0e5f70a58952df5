# Junction areas and wire loads added peaking in range S

The prototype netlists had no junction areas and no wire loads. Once the schematics added both, the
range S step overshot by 4.8% at tt and 6.9% at ss_cold, against the 5% limit.

**Cause.** The extra capacitance at p2, n1 and the mirror nodes made the input impedance of the
ccii more inductive, and with 3 pF of photodiode it peaks near 150 MHz.

**Fix.** Cf was raised from 4 um by 4 um to 5.5 um by 5.5 um (about 64 fF). A smaller range S
Rcomp was tried first and did not help. In the signoff run of commit faceaa8 the range S overshoot
is at most 4.0% (4.4% over the mismatch samples) and the range L bandwidth at least 72 MHz.
