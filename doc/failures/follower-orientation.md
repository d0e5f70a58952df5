# The follower was drawn with drain and source swapped

The first output follower had its drain terminal on out and its source terminal on vss, with the
body on out. It still simulated, because the model is symmetric, but the junction areas and the
body tie were on the wrong terminals.

**Cause.** A slip in the terminal order of the PMOS.

**Fix.** Ms now has its source and n-well on out and its drain on vss.
