# The loop's integrating capacitor came out eleven times too large

The first cut of dcloop was tried on a hand-written netlist with `MF=11` on the MIM capacitor, for
about 20 pF, and gave a tracking corner of 2.2 kHz and a 0 to 100 uA settling of 204 us at tt. Netlisted
from the sheet, the same loop gave a corner of 0.23 kHz and settled in 1102 us, over the 1 ms limit.

**Cause.** The kit's `sky130_fd_pr__cap_mim_m3_1` has no `MF` parameter, so ngspice ignored it in the
hand-written netlist, which therefore held one 1.8 pF capacitor. The xschem symbol turns `MF` into
`m`, so the sheet held eleven.

**Fix.** C1 is one 30 um by 30 um capacitor (about 1.8 pF), the value that the corner was designed
on. Its size note gives the capacitance, not the count.
