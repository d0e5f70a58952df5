# The TIA lost its phase margin

After the fold and output changes, stab gave a TIA phase margin of 28 deg at ss_hot. Once that was
mended, the margin was 61.5 deg at ss_hot with the estimated wire loads and 60.65 deg with twice
those loads, against the 65 deg aim for twice the loads.

**Cause.** The second pole of the TIA sits at z. Four return devices Mrg of 190 um, drawn as one
finger each, first put about 350 fF of drain and overlap capacitance on z. What then held the
margin near 61 deg was the follower: Ms drives 1 pF as a source follower, so near the loop's
crossover (about 275 MHz) its gate looks like a negative resistance of about -8.6 kohm in series
with its gate capacitance, and that takes phase from tout.

**Fix.** Mrg is 60 um in four fingers, Ms 200 um and Mt 17 um. A 2.6 kohm gate resistor Rg in front
of Ms cancels the negative resistance, and Cf is 5.9 um square (about 74 fF) to spend part of the
bandwidth that Rg gives back on damping. The margin is 70.3 deg at ss_hot, and 66.75 deg with twice
the wire loads, in the signoff run recorded in the README.

Not kept, from runs of `signoff sim` on copies of the leaf netlists after commit 9db8eef:

| Attempt | Margin with twice the loads | Why it was not kept |
|---|---|---|
| An RC snubber on tout (about 5 kohm and 100 fF) | 66.6 deg | bw_s fell to 101.3 MHz and both overshoots rose |
| Rg alone | 61.7 to 74.1 deg | Below 65 deg at 1.5 kohm, and range S overshoot of 6% at 3 kohm |
| Cf alone at 6.2 um | 65.6 deg | bw_s 88.0 MHz |
| Ms at 120 um | 64.5 deg | zt 77.8 dBohm at ss_cold, under 78 |
| Mt at L 0.35 um and 12 um | 61.9 deg | z is not the limit |
