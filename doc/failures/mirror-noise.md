# Wide mirrors in weak inversion exceeded the noise limit

The first ccii had mirrors of W = 20 um and L = 0.5 um a finger, in weak inversion for headroom.
The input-referred noise was 167 nA at tt and 176 nA at ss_hot, against the 160 nA limit. The
NMOS mirror into Z alone gave 36% of the output noise.

**Cause.** The noise current of a mirror is set by its transconductance, and a device in weak
inversion has the highest gm for its current.

**Fix.** The NMOS mirror fingers are now L = 1 um and W = 3 or 6 um, in strong inversion. The fold
moved the M3 side off the PMOS mirror, which gave the headroom that these devices need. The
X-stage current was also cut to about 0.6 of its first value, because the bandwidth had margin.
In the signoff run of commit faceaa8 the noise is 146 nA at tt and 156 nA at ss_hot.
