# The bias currents summed at z set most of the noise

noise_l was 158.8 nA at ss_hot, met against the 160 nA limit but over the 152 nA aim. A per-device
split of the `.noise` run at ss_hot (each device's output noise integrated to 50 MHz) gave the
shares below. The two Z mirrors and the fold and return sources carry bias current into z and
gave three quarters of the output noise between them.

| Device group, ss_hot | Share before | Share after |
|---|---|---|
| M4 mirror Mnd, Mno (with Rnd, Rno after) | 34.9% | 25.4% |
| Fold and return sources Mfs, Mrs | 25.2% | 32.7% |
| Fold mirror Mfd, Mfo (with Rfd, Rfo after) | 14.2% | 9.0% |
| X stage, extracted | 7.7% | 9.8% |
| Reference follower Mf1 | 6.3% | 8.6% |
| Input branch Ms1, M1, Mc1, M2, Ms2 | 4.2% | 5.6% |
| Rest of refbuf | 3.5% | 4.8% |
| Total input-referred | 159.0 nA | 139.6 nA |

**Cause.** A current source adds about 4kT/R of noise current, where R is the voltage it needs
per unit of current (1/gm for a bare device, 1/gm + Rs with a source resistor). The mirrors ran
at gm/Id near 10, and the short NMOS added excess channel noise. Their inputs sit on dn and df,
so the same R also sets the pole of each mirror. The fold path (f and df) sets the range S
bandwidth, while dn has room, because the M4 path is about twice as fast. dn itself cannot rise,
because M4 drains onto it.

**Fix.** The M4 mirror and its X' copy are 28 um at L 0.5 um on 2.0 kohm of res_high_po (1p41,
7.47 um) each, so a lower Vgs takes up the drop across the resistor and dn stays where it was.
The outputs use two fingers, which keeps their drain area on z. The fold mirror and its X' copy
have 5.0 kohm (1p41, 20.47 um) under each device, because df has about 0.4 V to spare. Cf is
5.7 um square, to win back the range S bandwidth that the slower fold mirror costs. Both
degenerations also cut the mirrors' offsets, as in [dark-output-spread](dark-output-spread.md).

The figures after the fix come from `signoff sim` runs of every bench at each corner with the
extracted core, the schematic leaves and an intermediate copy of the ccii netlist, with
30 samples for the sampled benches (the worst sample in brackets).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise_l | 124.1 nA | 111.1 nA | 139.5 nA | 106.1 nA | 127.5 nA |
| bw_s | 130.0 MHz | 150.9 MHz | 143.2 MHz | 112.4 MHz | 107.1 MHz |
| overshoot_s | 1.31% | 2.54% | 3.68% (4.01%) | 0.00% | 0.14% |
| TIA phase margin, twice the wire loads | 77.8 deg | 72.7 deg | 66.7 deg | 94.7 deg | 85.4 deg |
| Supply rejection | 26.1 dB | 24.9 dB | 26.9 dB | 25.7 dB | 24.1 dB |
| M4 saturation margin | 139 mV | 163 mV | 76 mV | 214 mV | 108 mV |

The 152 nA aim is met at every corner. The 120 nA direction is not, because the fold and return
sources are untouched.

The M4 mirror's resistors were later eased to 1.5 kohm (5.2 um) to give M4 room at the fast,
hot, low-supply crossing ([range-s-crossing-bandwidth](range-s-crossing-bandwidth.md)), which
costs about 4 nA at ss_hot.

## Attempts not kept

The attempts were run with `signoff sim` on copies of the ccii and tia netlists. The variants of
attempt 1 started from the ccii netlist as it stood. Attempts 2 and 3 started from attempt 1 as
kept, with Mfg at 20 um, the output trims, Mt at 25 um and Cf at 5.8 um. None of the copies is kept.

| Attempt | noise_l at ss_hot | Why it was not kept |
|---|---|---|
| 1. M4 mirror alone, 20 um at L 0.5 um on 2.8 kohm, one finger | 142.3 nA | M4 kept 35.8 mV at ss_hot, and bw_s fell to 104.3 MHz at ff_hot |
| 1. The same at 30 and 40 um, one finger | 145.3 and 148.3 nA | The wide Mno drains loaded z. Range S overshoot rose to 5.3 and 5.9% at ss_hot |
| 1. The same at 20 um and L 0.35 um on 2.0 kohm, two output fingers | 145.1 nA | Drain-induced barrier lowering made the Mno fingers carry 2.5 uA more than the Mnd fingers at ss_cold (mean of 30 samples), and overshoot_s was 4.2% at ss_hot |
| 2. Fold and return sources at L 1 um on 1.1 kohm to vdd, wells on their sources | 143.9 nA | The fold current rose 12% and the output conductance tripled. Overshoot_s was 5.06% at ss_hot and supply rejection 17.9 dB at ss_cold |
| 3. Fold mirror on 5 kohm with Cf at 5.8 um | 139.5 nA | bw_s 104.3 MHz at ff_hot. Kept with Cf at 5.7 um instead |
