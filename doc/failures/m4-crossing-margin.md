# M4 has little room at ff, 85 C and 1.71 V

At ff, 85 C and 1.71 V with high passives (a crossing), M4 keeps 26 mV of margin, under the 50 mV
aim. The locked corners give it at least 55 mV.

**Cause.** M4's drain voltage x - dn is 0.143 V against a Vdsat of 0.116 V. dn is the Vgs of the
Mnd diode. vref, and with it x, follows vdd with a slope of about 0.55, so low supply at the fast
corner puts x lowest.

**Attempts.** Three were run with `signoff sim` on copies of the leaf netlists after commit 9db8eef,
at the five corners and the six crossings. None is kept, and the aim stays listed in
signoff/pending with 26 mV.

| Attempt | M4 at the crossing | Why it was not kept |
|---|---|---|
| Mnd, Mno and their X' copies at 16 um (from 10 um), for a lower dn | 63.0 mV | noise_l 163.8 nA at ss_hot |
| The same devices at L 2 um and 22 um, for the lower threshold of a long device | 53.5 mV | bw_s 94.7 MHz at ff_hot from the gate area on dn, noise_l 160.3 nA |
| vref raised by about 45 mV (Mr 18 um, Mls 2 um, Mlc 48 um) | 57.6 mV | Supply rejection 19.7 dB at ss_cold |

What is left is a change to the drawn core (M4's size) or a reference that follows the offset
between x and y rather than vdd. Neither has been tried.
