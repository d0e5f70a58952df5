# Hot leakage took over the loop's integrator

At ff_hot the first loop held the current in Rf at about 16 uA instead of about 10, and its corner
rose from about 2 kHz to 128 kHz at 40 uA and 189 kHz at 100 uA, with the phase margin down to 55
and 42 degrees.

**Cause.** The integrator charges its capacitor with a few nA (I1 and I2 of the sense pair, copied
at 1:200). The devices of the fast mode and the release were low-Vt, W 2, L 1, and off at 85 C they
leaked 4 to 5 nA into g, as much as the integrator's own current. The linear path could not balance
them, the sense pair went to its limit, and the fast path held the loop at high gain.

**Fix.** Mf1, Mfo1, Mf2 and Mro are standard-Vt devices of W 1 and L 2, which leak pA when off. The
loop then tracks at 2.3 to 2.6 kHz with 88 to 92 degrees of margin at tt, ss_cold and ff_hot
(`signoff sim` of the dcloop bench on the design of commit ab379f2).
