# The fold and return sources did not cancel

The fold source drains into f, one Vsg above y, and its matched return drained into z. At
ss_cold the fold source had 0.37 V across it and the return 0.30 V, so their output conductances
differed by 2 uS a finger and 7 uA/V of ripple current reached z with no photodiode attached.

**Cause.** Equal currents are not enough. The two sources also need equal drain voltages.

**Fix.** The return drains into rg, the source of a common-gate PMOS Mrg with its gate on y, so rg
follows y as f does. Mrg was first sized to the ratio of the fold current to the Mfg current, so
that rg equalled f, but that width cost the TIA its phase margin. At the width of Mfg, rg sits
68 to 108 mV above f and the residue is small enough for the rejection row (24.9 dB worst).
