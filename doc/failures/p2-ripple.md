# The long M2 source carried ripple onto p2

Without its cascode, the PMOS source of the M2 follower put 25 to 55 mV/V of ripple on p2 at
10 MHz in ccii-only runs, and x followed p2 through M3. A longer source (L 4 um) lowered its
output conductance but its drain junction and overlap capacitance to the vdd well took over at
ff_hot, so p2 still carried 14 mV/V.

**Cause.** The ripple on p2 is the source's ripple current over gm2, and both the output
conductance and the capacitance of the source scale with its size.

**Fix.** M2 is four times wider and runs in weak inversion, where its gm is highest for the
current, and Ms2 is L 2 um. M3 and M4 are three times wider to hold the X-stage current with the
lower loop voltage.
