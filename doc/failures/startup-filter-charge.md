# The reference filter charged too slowly at power-up

With the reference target raised for the new Y window, the output took 5.6 us to settle at the
fast corners.

**Cause.** The two RC sections of the vref target charge through the shift device Mr, and its 5 uA
source limited the slew of gt into the filter capacitors and the gate of Mf1.

**Fix.** The shift runs at 10 uA and the filter resistors are about 67 kohm. Start-up is 3.97 us at
ff_cold in the signoff run recorded in the README.
