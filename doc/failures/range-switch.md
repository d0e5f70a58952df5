# The range switch was a quarter of its leg at ss_cold

The transmission gate of rcomp was first 40 um (NMOS) and 80 um (PMOS) wide, and its size note
claimed under 10% of the range S leg at ss_cold. A check of the leg at ss_cold, with ref at the
vref of that corner (0.80 V), gave 84 ohm of switch against 344 ohm of Rs, or 24% of the leg.

**Cause.** The note stated the plan's target, and nobody had simulated the switch. At 1.71 V and
-40 C with ref near mid-supply, both devices of the gate have little overdrive.

**Fix.** Both devices are three times wider (120 um and 240 um). The switch is now 28 ohm, or 7.5%
of the leg, at ss_cold, 8.0% at ss_hot, 4.1% at tt and 2.9% at ff_hot. The range S rows moved by
less than 0.1 point.
