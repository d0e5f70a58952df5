# One sample found a dead operating point under light

In the psrr bench with 30 samples at ss_cold, sample 15 gave 22.5 dB at 40 uA, while 10 and 100 uA
gave 29 dB. Its operating point at 40 uA had the source off, the gate g at 0 V and the cascode bias
cg at 8.2 V, which no path from a 1.71 V supply can reach.

**Cause.** cg was held only by the diode Md through a res_xhigh_po resistor and by the copy's sink.
At the start of the operating-point search both carried almost nothing, so cg was nearly floating,
and the Newton iteration settled far outside the supply, where the res_xhigh_po model is not
meant to be used.

**Fix.** Rb is a res_high_po resistor (L 55, about 50 kohm) and Mdf sinks about 0.1 uA from cg at all
times, so cg and Md stay defined in the dark. The same sample then gives 29.3 dB at 40 uA, and
the 30 samples give 24.2 dB at worst (`signoff sim` of the psrr bench at commit 2258441).
