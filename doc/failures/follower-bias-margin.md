# The follower's bias device had little room at ss_cold with high passives

At ss, -40 C and 1.71 V with high passives (a crossing), Mb of the source follower kept 43.5 mV of
margin, under the 50 mV aim.

**Cause.** In the dark, z sank a net 6.2 uA, and Rf turned it into an output level 0.1 V above z,
which the follower lifted onto out. 3 uA of it came from the M4 mirror: z sits about 0.19 V above
dn, so each Mno finger carried 28.9 uA for the 28.2 uA of its diode Mnd. High passives raise Rf,
so the same offset lifts out further.

**Fix.** The four Mno fingers are 9.875 um wide (from 10 um), which takes out most of the mirror's
systematic error. Mb keeps 64.0 mV at that crossing, and supply rejection there is 21.3 dB against
the 20 dB row, in runs of `signoff sim` on copies of the leaf netlists after commit 9db8eef. The
figures of the design as it stands are in doc/crossings.md.

Not kept, from the same kind of runs:

| Attempt | Mb at the crossing | Why it was not kept |
|---|---|---|
| Mno at 9.75 um, which takes out the whole error | 53.9 mV | Supply rejection 19.3 dB at that crossing, under the 20 dB row |
| A larger return source (Mrs at 181 um) | 110.8 mV | Supply rejection 20.9 dB at ss_cold, because Mrs no longer matches Mfs |
