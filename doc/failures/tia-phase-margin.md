# The TIA lost its phase margin

After the fold and output changes, stab gave a TIA phase margin of 28 deg at ss_hot.

**Cause.** The second pole of the TIA sits at z. Four return devices Mrg of 190 um, drawn as one
finger each, put about 350 fF of drain and overlap capacitance on z. A wide follower device Ms
on tout also lowered the margin, because a source follower with a large capacitive load shows a
negative input resistance.

**Fix.** Mrg is 60 um in four fingers, Ms stays at 200 um, and Mt is 17 um. The margin is 61.5 deg
at ss_hot with the estimated wire loads and 60.6 deg with twice those loads, in the signoff run
recorded in the README. The 65 deg aim with twice the loads is not met yet and is listed in
signoff/pending.
