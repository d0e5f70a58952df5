# The fold and return sources did not cancel

The fold source drains into f, one Vsg above y, and its matched return drained into z. At
ss_cold the fold source had 0.37 V across it and the return 0.30 V, so their output conductances
differed by 2 uS a finger and 7 uA/V of ripple current reached z with no photodiode attached.

**Cause.** Equal currents are not enough. The two sources also need equal drain voltages.

**Fix.** The return drains into rg, the source of a common-gate PMOS Mrg with its gate on y, so rg
follows y as f does. The return sources now cancel the fold's ripple to within the mismatch of
their Vsg.
