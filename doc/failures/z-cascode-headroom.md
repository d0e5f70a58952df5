# The Z output cascodes ran out of room

Making the TIA input device wider lowered z to 0.73 V at tt, to give the output follower's bias
device room. The NMOS cascodes of the Z mirrors then sat between -25 and 4 mV of margin at every
corner.

**Cause.** The cascodes need their mirror's input voltage plus two saturation voltages below z.

**Fix.** The Z and X' mirror outputs have no cascode. z is the virtual ground of the TIA and the
NMOS outputs are referenced to vss, so their output conductance carries no supply ripple into
the TIA. The mirror outputs now have over 400 mV of margin.
