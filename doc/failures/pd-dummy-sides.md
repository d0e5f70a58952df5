# The rejection deck ran every dummy side at the same capacitance

The first rejection deck of the pseudo-differential version chose the dummy's capacitance with a
nested conditional, `dside > 1.5 ? -dtol : dside > 0.5 ? dtol : 0`, and stepped dside with
alterparam. Its `signoff sim` run at tt printed the same rejection for the matched dummy and for
both tolerance sides (64.4 dB at 10 MHz, 24.15 dB at 100 MHz), which a matched pair of identical
channels cannot give.

**Cause.** Printing the capacitors after each reset showed cpdd at 1.03 times cpd in all three
cases. ngspice here read the nested conditional as the high side whatever dside was. A derived
`.param` on top of it would not have helped, because alterparam does not carry into a derived
parameter.

**Fix.** The deck now builds one circuit and alters cpd, cpdd and the range pin from its control
block, with the tolerance read back from the two capacitors. The matched case then prints
round-off (above 200 dB) at a nominal corner, and the 3% sides give 64.4 and 23.9 dB at tt. One
circuit also saves five of the six resets, and a run takes about half its first time.
