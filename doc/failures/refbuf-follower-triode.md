# The flipped voltage follower sat in triode

With vref near 0.93 V, the first reference buffer put its output vref at 0.58 V at tt. Mf1 had
8 mV across it.

**Cause.** In a flipped voltage follower the drain of Mf1 sits at one Vgs of the shunt device Mf2,
about 0.55 V, which is below vref. Mf1 can only stay saturated while vref is lower than that.

**Fix.** The NMOS source follower Mls with its sink Mlk shifts d down by one Vgs before it drives
Mf2, so d sits near 1.2 V and Mf1 keeps about 0.3 V across it.
