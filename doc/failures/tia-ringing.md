# The TIA rang by 20% on its own

Driven by an ideal current step with 0.3 pF at its input, the first TIA and follower overshot by
20% at tt. The whole receiver overshot by up to 16% in range S.

**Cause.** The feedback resistor and the input capacitance give a pole close to the pole at the
high-impedance output, so the shunt-feedback loop had little phase margin.

**Fix.** The MIM capacitor Cf across Rf adds a zero in the loop. Cf started at 3 um by 3 um and
was raised to 5.5 um by 5.5 um (about 64 fF) after the peaking described in range-s-peaking.md.
