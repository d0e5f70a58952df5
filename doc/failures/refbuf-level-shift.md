# The level shift of the reference buffer sat in triode

At ss_cold the level shift Mls had 27 mV across it against a Vdsat of 102 mV, so the loop gain of
the flipped follower collapsed and |Zref| reached 97 ohm at 3.9 MHz.

**Cause.** The shield Mlc had its body at vss, and its body effect pulled dl down onto e.

**Fix.** Mlc sits in its own p-well on dl and is three times wider, and the follower's PMOS source
is one long device with no cascode. Mls keeps its body at vss, so its body effect lifts d enough
for Mf1 at ff_hot.
