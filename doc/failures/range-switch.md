# The range switch was a quarter of its leg at ss_cold

The transmission gate of rcomp was first 40 um (NMOS) and 80 um (PMOS) wide, and its size note
claimed under 10% of the range S leg at ss_cold. A check of the leg at ss_cold, with ref at the
vref of that corner (0.80 V), gave 84 ohm of switch against 344 ohm of Rs, or 24% of the leg.

**Cause.** The note stated the plan's target, and the switch had not been simulated. At 1.71 V and
-40 C with ref near mid-supply, both devices of the gate have little overdrive.

**Fix.** Widening both devices three times met the line but cost 0.4 dB of supply rejection in
range L, because the PMOS junctions face vref from an n-well on vdd. The NMOS alone is now six
times wider (240 um) and the PMOS keeps 80 um. The switch is 15 ohm, or 4.2% of the leg, at
ss_cold and 5.9% at ss_hot, and the supply rejection at tt is back to 22.6 dB.
