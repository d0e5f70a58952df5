# laith-optrx photodiode receiver

laith-optrx turns the current of an external photodiode into a voltage for the baseband of an
optical wireless link. It is built on SKY130A, runs from one 1.8 V supply and gives 80 dBohm
(10 kohm) of transimpedance. A class-AB translinear current conveyor (CCII) buffers the photodiode,
so the photodiode capacitance does not set the bandwidth, and a replica of the conveyor's output
stage drives a compensation resistor Rcomp that lowers the impedance the photodiode sees further. A
shunt-feedback TIA and a PMOS source follower follow the conveyor and drive a 1 pF load. A slow
ambient-light loop in each channel supplies the photodiode's steady current from vdd, so that room
light and daylight of up to 100 uA leave the signal path at its dark operating point.

The receiver comes in two versions. The single-ended version (`optrx`) has one output, out. The
pseudo-differential version (`optrx_pd`) adds a second channel for a blind dummy photodiode and
gives the baseband the difference of two outputs, in which supply ripple cancels. The sections
below describe the single-ended version first, and the [pseudo-differential
version](#pseudo-differential-version) has a section of its own.

## Choosing a range

The pin range_s selects one of two Rcomp settings. Pick the range by the photodiode that you
connect.

| Range | range_s | Photodiode | Bandwidth (worst corner) | Use it for |
|---|---|---|---|---|
| L | low | up to 10 pF | at least 50 MHz | Large-area photodiodes, links up to 100 Mb/s |
| S | high | up to 3 pF | at least 100 MHz | Small photodiodes, links up to 200 Mb/s |

Range L sets Rcomp to about 186 ohm and range S to about 130 ohm, each chosen from a sweep at its
own photodiode capacitance ([Rcomp sweep](rcomp_sweep.md)). The transimpedance is the same in both
ranges. The figures below hold for 10 pF in range L and 3 pF in range S. Other photodiode
capacitances were not simulated, so check them with the model or the benches before you rely on
them.

## Block diagram

```
  ibias (20 uA) --> bias --> vbn, vbp, vbpc --> every block

  photodiode    +------------------------------+
  Ipd || Cpd    | ccii + xstage              Z +-- z --> tia (Rf || Cf) -- tout --> sf --> out
  in ---------- X  4 fingers a side to Z       |                                      (1 pF)
                |  1 finger (M16, M17) to X'   +--+
                | Y                         X' |  |
                +--+---------------------------+  |
                   +------------- yc -------------+
                                  |
                range_s -->     rcomp   (res_high_po legs, transmission gate)
                                  |
                                vref <-- refbuf (folded follower, 108 pF MIM, 380 pF MOS)

  dcloop: senses the mean current in Rf (z to tout), sources the steady photocurrent into in
```

| Block | Function |
|---|---|
| bias | Makes the bias lines from the 20 uA reference |
| ccii | Input branch on Y, folded M3 side, Z and X' mirrors |
| xstage | The class-AB X stage with its replica fingers M16 and M17 (drawn in Magic) |
| rcomp | Rcomp in two settings, with its range switch |
| refbuf | Holds vref, the potential of Rcomp, in the middle of the Y window |
| tia | Shunt-feedback transimpedance stage |
| sf | PMOS source follower into the load |
| dcloop | Ambient-light loop: sense pair across Rf, integrator, cascoded PMOS source into in |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V supply |
| vss | supply | Ground |
| in | input | Photodiode cathode. The photodiode draws its current out of in, with its anode on vss. |
| out | output | Output voltage. It falls by about 0.1 V for 10 uA of photocurrent, and under steady light it settles 0.12 to 0.18 V below its dark level. |
| range_s | input | Static CMOS level. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into ibias | 18 | 20 | 22 | uA |
| Photodiode capacitance, range L | | 10 | | pF |
| Photodiode capacitance, range S | | 3 | | pF |
| Steady photocurrent (ambient light and the signal's mean) | 0 | | 100 | uA |
| Signal on top of it (OOK) | 0 | | 10 | uA |
| Load on out | | 1 | | pF |

Range S needs the 1 pF load. With a lighter load its bandwidth falls under 100 MHz.

Every row below holds over these conditions, except where [Known limits](#known-limits) says
otherwise. The reference current's range is covered by the rows bw_l_iref, bw_s_iref and zt_iref,
and the steady photocurrent by the rows under light (see [Operation under
light](#operation-under-light)). The overshoot figures are for 10 uA steps; a 40 uA step overshoots
more (3.99% in range S at ss_hot, H5 on the [design review](design_review.rst) page).

## Electrical characteristics

The figures below come from the `signoff run` of CI on a clean clone at commit a37618a. The X stage
(xstage) is simulated from its extracted layout and the other blocks from their schematics, with junction
areas and estimated wire loads. Typical is tt (1.8 V, 27 C). Worst is the worst of the five
corners tt, ss_cold, ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -40 to 85 C, passives at their
low and high ends), and for the mismatch rows the worst of 30 fixed-seed samples at each corner.
The photodiode is 10 pF in range L and 3 pF in range S, and out drives 1 pF.

### Range L (range_s low, 10 pF)

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance | 1 MHz | 80.18 | 78.48 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples a corner | | 78.37 (ss_cold, sample 8), 81.60 (ff_hot) | 78 to 82 (own row) | dBohm |
| Bandwidth | -3 dB from 1 MHz | 91.6 | 83.6 (ff_hot) | at least 50 | MHz |
| Step overshoot | 10 uA pulse, 0.5 ns edges | 3.13 | 3.17 (ff_hot) | at most 5 | % |
| Step overshoot with mismatch | 30 samples a corner | | 3.40 (tt, sample 5) | at most 5 | % |
| Input-referred noise | 1 kHz to 50 MHz | 124.9 | 140.5 (ss_hot) | at most 160 | nA rms |
| Supply rejection | 10 MHz, vdd to out | 32.0 | 31.0 (ss_cold) | at least 20, 30 (stretch) | dB |
| Eye opening | PRBS-7, 0 and 10 uA, 100 Mb/s | 99.8 | 99.6 (ss_hot) | at least 70 typical, 50 | % |
| THD | 1 MHz sine from 0 to 10 uA | 0.084 | 0.15 (ff_hot) | at most 1 (stretch) | % |
| TIA phase margin | | 82.7 | 69.6 (ss_hot) | at least 60 | deg |
| TIA phase margin, twice the wire loads | | 77.1 | 66.4 (ss_hot) | at least 65 (own row) | deg |
| Rcomp loop gain margin | | 17.1 | 15.5 (ff_cold) | at least 6 | dB |

### Range S (range_s high, 3 pF)

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance | 1 MHz | 80.18 | 78.48 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples a corner | | 78.37 (ss_cold, sample 8), 81.60 (ff_hot) | 78 to 82 (own row) | dBohm |
| Bandwidth | -3 dB from 1 MHz | 131.1 | 108.2 (ff_hot) | at least 100 | MHz |
| Step overshoot | 10 uA pulse, 0.5 ns edges | 0.97 | 3.72 (ss_hot) | at most 5 | % |
| Step overshoot with mismatch | 30 samples a corner | | 3.99 (ss_hot, sample 23) | at most 5 | % |
| Supply rejection | 10 MHz, vdd to out | 37.3 | 36.4 (ff_cold) | at least 20, 30 (stretch) | dB |
| Eye opening | PRBS-7, 0 and 10 uA, 200 Mb/s | 98.5 | 90.6 (ff_hot) | at least 70 typical, 50 | % |
| TIA phase margin | | 83.9 | 70.8 (ss_hot) | at least 60 | deg |
| Rcomp loop gain margin | | 24.4 | 23.0 (ff_cold) | at least 6 | dB |

### Both ranges

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Supply power | dark, with the 20 uA reference | 3.91 | | at most 7.2 (typical) | mW |
| Start-up | dark, vdd ramp of 1 us, from vdd at 90% to within 2 mV of the final output | 3.43 | 4.20 (ff_cold) | at most 5 | us |
| Start-up with mismatch | dark, from vdd at 90%, 30 samples at ff_cold and ff_hot | | 4.28 (ff_cold, sample 29) | at most 5 (own row) | us |
| Reference buffer phase margin | | 68.2 | 63.0 (ss_cold) | at least 45 | deg |
| Reference impedance, largest up to 300 MHz | receiver attached | 8.1 | 10.8 (ff_hot) | at most 13 (own row) | ohm |
| Replica share I(X')/Ix | small signal | 0.196 | 0.193 (ss_cold), 0.197 (ff_hot) | 0.18 to 0.22 (own row) | |
| Saturation margin | worst device of the signal path, dark | 146 | 67.7 (ff_hot) | at least 0 (own row) | mV |
| Saturation margin with mismatch | 30 samples a corner | | 64.2 (ff_hot, sample 9) | at least 0 (own row) | mV |
| Bandwidth, range L and S, 18 and 22 uA into ibias | | | 78.5 and 104.7 (ff_hot) | at least 50 and 100 (own rows) | MHz |
| Transimpedance, 18 and 22 uA into ibias | both ranges | | 78.43 (ss_cold), 81.53 (ff_hot) | 78 to 82 (own row) | dBohm |
| Output level in the dark | | 1.20 | 1.01 (ff_hot), 1.42 (ss_cold) | | V |
| Model bandwidth error, range L | model against transistors | 4.3 | 4.6 (ff_hot) | at most 15 | % |
| Model bandwidth error, range S | model against transistors | 2.7 | 4.1 (ss_cold) | at most 15 (own row) | % |

Under steady light out settles with the ambient-light loop, much later than 5 us.

The figures in the first two tables come from transistors. The model bandwidth errors compare the
SystemVerilog model with the transistors at each corner, in Icarus Verilog and in Verilator, which
agree to the printed digit. The noise with every block on its schematic is 140.1 nA at ss_hot
(`signoff/optrx_schematic.toml`).

## Operation under light

An optical wireless link always carries a steady photocurrent, from room light, daylight and the
mean of its own OOK signal. Each channel has an ambient-light loop (dcloop) for it. A sense pair
compares the current in the TIA's feedback resistor Rf with a threshold made by a bias current in
copies of Rf, so the threshold tracks Rf over the corners. Once the current in Rf passes the
threshold, an integrator turns on a degenerated, cascoded PMOS source that supplies the rest of the
steady photocurrent from vdd into in. The conveyor and the TIA then carry only the signal and the
threshold current, and stay near their dark operating points. The loop has no pin and no setting.

| Loop figure | Value | Unit |
|---|---|---|
| Current held in Rf under light (threshold) | 13.0 to 14.9 | uA |
| Source current in the dark | under 1 | nA |
| Quiescent current | about 3 | uA a channel |
| Output conductance of the source at 100 uA | 0.15 to 0.54 | uS |
| Tracking corner at 100 uA | 1.8 to 3.7 | kHz |

The tracking corner is lower near the threshold than at 100 uA.

The loop's threshold lies beyond the dark current spread of the conveyor, so it is off in the dark
in every mismatch sample, and the 0 and 10 uA OOK alone never turns it on. With 10 uA of DC it
still sources less than 0.06 uA. Under light out settles below its dark level by the threshold
times the transimpedance, 0.12 to 0.18 V over the corners, and the OOK swings from there. Slice the
output against a threshold that tracks its mean, as the dark offset already requires.

The figures come from the same CI run as the tables above, at the five corners, with 30 samples
for the mismatch rows. Each bench steps through 10, 40 and 100 uA of steady photocurrent under its
own stimulus, from the operating point with the loop settled, and the worst is given.

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Bandwidth, range L | 10, 40 and 100 uA | 90.3 | 81.8 (ff_hot) | at least 50 (own row) | MHz |
| Bandwidth, range S | 10, 40 and 100 uA | 127.0 | 103.5 (ff_hot) | at least 100 (own row) | MHz |
| Transimpedance with mismatch, range L and S | 30 samples a corner | | 78.35 (ss_cold, sample 8), 81.51 (ff_hot) | 78 to 82 (own rows) | dBohm |
| Eye opening, both ranges | PRBS-7 of func on top of the light | 96.4 | 85.2 (ff_hot) | at least 50 (own row) | % |
| Supply rejection, 10 MHz, both ranges | 30 samples a corner | 27.7 | 23.8 (ss_cold, sample 3) | at least 20 (own row) | dB |
| Input-referred noise, range L | 1 kHz to 50 MHz | 132.8 | 152.6 (ss_hot) | at most 160 (own row) | nA rms |
| Tracking corner | highest of 20, 40 and 100 uA | 2.43 | 3.72 (ff_cold) | at most 5 (own row) | kHz |
| Loop phase margin | 20, 40 and 100 uA | 89.2 | 88.4 (ss_cold) | at least 60 (own row) | deg |
| Settling, 0 to 100 uA | out within 5 mV of its lit level | 94.6 | 184.9 (ss_hot) | at most 1000 (own row) | us |
| Settling, 100 to 0 uA | out within 5 mV of its dark level | 2.1 | 7.2 (ss_hot) | at most 1000 (own row) | us |
| Level shift of out | 100 uA against dark | 145 | 121 (ss_cold) to 176 (ff_hot) | | mV |

At 10 uA the loop is still off, so the corner and margin rows take 20, 40 and 100 uA. The noise
under light leaves out the photodiode's own shot noise, which is the photodiode's and not the
receiver's (about 40 nA over 50 MHz at 100 uA). A step from dark to 100 uA settles within 1 ms.
A step that ends just over the threshold settles more slowly and can take longer than 1 ms. When
the light goes, a release path returns the source to its off state within microseconds, so no
slow decay is left. `make ambient-records` runs the light step with the PRBS-7 on top at the full time
resolution ([ambient records](ambient_records.md)). On the design of commit 247a8b6, before the
source was widened and the sense-gate resistors eased, its eye's mid level settled 125 us after
the light came on and 191 us after it went at tt, so the OOK on top leaves a slower tail after the
light goes than the step alone.

The plot gives bandwidth and transimpedance against steady photocurrent at ff_hot, the worst
corner for range S, with the loop and without it. Without the loop range S falls under 100 MHz
near 20 uA and the transimpedance leaves its window near 40 uA. The plot was made by `make ambient-plot` on the design of commit a37618a (the xstage extracted, the other blocks on their schematics).

![Bandwidth and transimpedance against steady photocurrent, with and without the loop](plots/ambient.png)

At the fast, hot, low-supply crossing (ff, 85 C, 1.71 V, high passives), which no locked corner
runs, range S under light gives 99.75 MHz against its 100 MHz with 20 uA into ibias, while every
other figure under light that the crossings run holds there ([crossings](crossings.md)). With 18 uA
into ibias, range S also falls under 100 MHz there in the dark.

## Pseudo-differential version

The pseudo-differential receiver `optrx_pd` (`spice/optrx_pd.spice`) places two copies of the
signal path on one bias block and one reference buffer. Each copy is the channel cell
(`spice/channel.spice`: ccii, xstage, rcomp, tia and sf), the same cell that the single-ended
receiver uses. The lit channel takes the photodiode on in and drives out. The dummy channel takes a
blind photodiode of the same size on ind and drives outd. The baseband takes vod = out - outd.
Supply ripple, bias noise and the noise of vref reach both channels alike and cancel in vod, while
the signal appears on out alone.

### Choosing a version

Choose the pseudo-differential version when the baseband's clock or its harmonics sit on vdd
between about 50 and 500 MHz. In that band the single-ended output passes supply ripple with gain,
while in the dark vod rejects it by about 20 dB or more with a dummy within 3%. Under steady light
on in, vod rejects less than 20 dB at 100 MHz. Choose the single-ended version when noise or power
matter more, because each channel adds its own noise to vod and the second channel doubles the
signal path's current.

| Figure | Single-ended (out) | Pseudo-differential (vod) | Unit |
|---|---|---|---|
| Supply rejection at 10 MHz, worst corner | 31.0 | 60.9 (dummy 3% off), 28.3 with mismatch | dB |
| Supply rejection at 100 MHz, tt, dark | -9.2 (range L), -2.6 (range S) | 23.9 (range L), 30.6 (range S), dummy 3% off | dB |
| Input-referred noise, 1 kHz to 50 MHz, worst corner | 140.5 | 190.6 | nA rms |
| Input-referred noise under 10 to 100 uA of light, worst corner | 152.6 | 200.3 | nA rms |
| Supply power, tt | 3.91 | 6.98 | mW |
| Dark offset of the output pair | | up to 108.0 (mismatch) | mV |

### Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V supply |
| vss | supply | Ground |
| in | input | Photodiode cathode, as in the single-ended receiver |
| ind | input | Cathode of the blind dummy photodiode, anode on vss |
| out | output | Lit channel's output. It falls by about 0.1 V for 10 uA of photocurrent. |
| outd | output | Dummy channel's output, at the dark level |
| range_s | input | Static CMOS level, shared by both channels. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

### Conditions of use

The operating conditions of the single-ended receiver hold, with these additions:

- The dummy photodiode must be blind and must match the photodiode on in within 2.5% in range L
  and 7% in range S in capacitance. Within those tolerances vod keeps 20 dB of supply rejection at
  100 MHz in the dark in every mismatch sample ([dummy tolerance](dummy_tolerance.md)). The
  rejection rows run with the dummy 3% off its twin on the worse side, so range L misses its
  100 MHz row there.
- out and outd carry the same load (1 pF each in every figure below), and the baseband reads them
  as a pair.
- vod carries a dark offset that moves from part to part with mismatch (up to 83.3 mV in the
  samples, about as large as the 100 mV step of 10 uA). AC-couple vod into the slicer, or slice it
  against a threshold that tracks the dark level.

### Electrical characteristics on vod

The figures come from the `signoff run` of `signoff/optrx_pd.toml` by CI at commit a37618a, with 30
fixed-seed samples for the sampled rows, in which both channels draw their own mismatch.
The X stage of each channel is simulated from its extracted layout and the other blocks from their
schematics. Corners and photodiodes are those of the single-ended tables, and every figure is taken
on vod.

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance, range L and S | 1 MHz | 80.18 | 78.48 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples at ss_cold and ff_hot | | 78.38 (ss_cold, sample 26), 81.60 (ff_hot) | 78 to 82 (own row) | dBohm |
| Bandwidth, range L | -3 dB from 1 MHz | 90.1 | 82.4 (ff_hot) | at least 50 | MHz |
| Bandwidth, range S | -3 dB from 1 MHz | 130.4 | 107.3 (ff_hot) | at least 100 | MHz |
| Step overshoot, range L | 10 uA pulse, 0.5 ns edges | 2.52 | 2.52 (tt) | at most 5 | % |
| Step overshoot, range S | 10 uA pulse, 0.5 ns edges | 0.46 | 3.24 (ss_hot) | at most 5 | % |
| Step overshoot with mismatch, range L | 30 samples a corner | | 2.75 (tt, sample 5) | at most 5 | % |
| Step overshoot with mismatch, range S | 30 samples a corner | | 3.56 (ss_hot, sample 23) | at most 5 | % |
| Input-referred noise, range L | 1 kHz to 50 MHz | 170.4 | 190.6 (ss_hot) | at most 160 (missed) | nA rms |
| Supply rejection, 10 MHz | dummy 3% off, both ranges | 64.4 | 60.9 (ss_cold) | at least 20, 30 (stretch) | dB |
| Supply rejection, 10 MHz, mismatch | dummy 3% off, 30 samples a corner | | 28.3 (ss_cold, sample 28) | at least 20 (own row) | dB |
| Supply rejection, 100 MHz, mismatch | dark, dummy 3% off, 30 samples a corner | | 19.24 (ss_cold, sample 26) | at least 20 (own row, missed) | dB |
| Crosstalk, outd against out | 1 kHz to 100 MHz, photocurrent on in | -35.8 | -34.9 (ss_cold) | at most -30 (own row) | dB |
| Eye opening | PRBS-7, 100 Mb/s in L and 200 Mb/s in S | 98.2 | 89.9 (ff_hot) | at least 70 typical, 50 | % |
| THD, range L | 1 MHz sine from 0 to 10 uA | 0.089 | 0.152 (ff_hot) | at most 1 (stretch) | % |
| TIA phase margin | lit channel, both ranges | 82.5 | 69.4 (ss_hot) | at least 60 | deg |
| Rcomp loop gain margin | lit channel, both ranges | 17.1 | 15.6 (ff_cold) | at least 6 | dB |
| Reference buffer phase margin | both channels on vref | 67.9 | 62.7 (ss_cold) | at least 45 | deg |
| Supply power | dark, with the 20 uA reference | 6.98 | | at most 7.2 (typical) | mW |
| Start-up | dark, vdd ramp of 1 us, from vdd at 90% until vod, out and outd are within 2 mV | 3.79 | 4.57 (ff_cold) | at most 5 | us |
| Dark offset of vod | 30 samples a corner | | 108.0 (ff_cold, sample 26) | at most 100 (stretch row, missed) | mV |
| Model bandwidth error, range L | model against transistors | 2.96 | 3.60 (ff_hot) | at most 15 | % |
| Model bandwidth error, range S | model against transistors | 2.05 | 3.59 (ss_hot) | at most 15 (own row) | % |
| Bandwidth under light, range L and S | 10, 40 and 100 uA on in | 88.7 and 126.2 | 80.5 and 102.4 (ff_hot) | at least 50 and 100 (own rows) | MHz |
| Transimpedance under light with mismatch | 30 samples at ss_cold and ff_hot | | 78.37 (ss_cold, sample 8), 81.51 (ff_hot) | 78 to 82 (own rows) | dBohm |
| Supply rejection under light, 10 MHz, mismatch | dummy 3% off on either side, 30 samples at ss_cold and ff_cold | | 25.7 (ss_cold, sample 26) | at least 20 (own row) | dB |
| Input-referred noise under light, range L | 10, 40 and 100 uA on in | 177.0 | 200.3 (ss_hot) | at most 160 (own row, missed) | nA rms |

The noise of vod is over the specification's 160 nA. Each channel gives 134.8 nA at ss_hot, and
the shared blocks cancel, so vod meets the row only once a channel reaches 113 nA. Under light the
lit channel's loop adds its own noise, which the dark dummy does not cancel. The rejection at
100 MHz misses 20 dB in three of 150 samples (19.24 dB at ss_cold, sample 26, range L). All three
are listed in `signoff/pending`.

Start-up is taken when vod and both outputs have settled, because the common part of the power-up
cancels in vod and vod alone would settle before the supply does. As in the single-ended version,
under steady light out settles with the ambient-light loop, much later than 5 us.

### Supply rejection and crosstalk

The plot compares the supply rejection of the single-ended out with that of vod at tt. It was made
from the decks `curve_pd_psrr` and `curve_pd_crosstalk` of `make datasheet` at commit 0f164c9, on
the same views. At 10 MHz
the single-ended output rejects 32.6 dB in range L and 37.5 dB in range S. From about 50 MHz to
500 MHz it passes the ripple with gain (-9.2 and -2.6 dB at 100 MHz). With the dummy 3% off, vod
rejects 64.4 and 75.1 dB at 10 MHz, 23.9 and 30.6 dB at 100 MHz, and 39.5 and 34.3 dB at 300 MHz.
Without mismatch a matched dummy cancels the ripple to round-off, so that curve is left out. Use
the 3% curve for design, and the sampled rows above for the spread.

![Supply rejection of both versions against frequency](plots/psrr_versions.png)

A photocurrent on in moves vref through the reference buffer's output impedance, and the dummy
passes the resulting current to outd. Up to 100 MHz the crosstalk stays at -37 dB or below at tt.
It rises near 800 MHz, where out itself has a notch.

![Crosstalk from in to outd](plots/crosstalk.png)

## Curves

The curves come from `make datasheet`, which runs the curve decks in `benches/` through
`signoff sim` and draws them with `scripts/datasheet_plots.py`. Each plot's caption names the
view. The single-ended plots on this page were made by `make datasheet` on the design of commit
6e34db3, whose nominal figures the channel cell left unchanged, and the pseudo-differential ones at
commit 0f164c9.

![Transimpedance in range L at the five corners](plots/transimpedance_l.png)
![Transimpedance in range S at the five corners](plots/transimpedance_s.png)

![Step response in range L](plots/step_l.png)
![Step response in range S](plots/step_s.png)

![Input-referred noise density in range L](plots/noise_l.png)
![Supply rejection against frequency](plots/psrr.png)

![Impedance at X with and without Rcomp](plots/zin.png)

The eyes below come from the model, not from transistors (see the model records page).

![Eye of the model, range L, 100 Mb/s](plots/eye_l_100.png)
![Eye of the model, range S, 200 Mb/s](plots/eye_s_200.png)

## Real-number model

`model/optrx_model.sv` is a SystemVerilog real-number model of the receiver for the baseband's
simulations. It takes the photocurrent as a real input (`ipd`, in A, drawn from in), the range pin
and the photodiode capacitance (parameter `CPD`), and gives the output voltage `vout`. It integrates
at a fixed 2 ps step and runs in Icarus Verilog and Verilator. The equations follow the blocks:

| Block | Model |
|---|---|
| Photodiode node | (Cpd + Cx) dvx/dt = Ipd - Ix, with Zin = R0 + (R1 parallel L1) + (R2 parallel L2) |
| Z mirror | Pole pair on a static current gain |
| TIA | Pole pair and one zero on a static transresistance |
| Follower | One pole on a static gain |

The parameters are fitted to block benches (block_zin, block_mirror, block_tia) at one corner and
written as the package `optrx_params`. `make model` writes the package for tt under
`build/model/spec/model/tt/`, and `make model MODEL_CORNER=ss_hot` for another corner. In the runs
above, the model's bandwidth agrees with the transistors within 4.6% in range L (ff_hot is the
worst) and 4.1% in range S (ss_cold). Each range is fitted up to two to three times its own
bandwidth. The static curves hold from 0 to 40 uA of photocurrent, so never drive the model outside
that range. The model leaves out the ambient-light loop, whose corner lies near 2.5 kHz. Its
parameters are fitted on copies of the tops without the loop, so drive it with the signal alone
(the OOK without the steady light), and add the level shift of the section on light by hand where
the baseband needs it. The model's distortion follows its fitted static curves, so it differs a little from
that of the transistors (THD at 10 uA in range L is 0.094% in the model against 0.089% on the
transistors at tt). The records of `make model-records` are on the [model records](model_records.md)
page.

For the pseudo-differential version, `model/optrx_pd_model.sv` places the same model on `ipd` and
gives `vod` beside `vout` and `voutd`. It leaves out the crosstalk through vref, so outd holds its
dark level. Its parameters come from
the block benches run on the two-channel top (`benches/pd/`), and its bandwidths on vod agree with
the transistors within 3.27% in range L (ff_hot) and 3.16% in range S (ss_cold).

## Schematics and layout

Every block is an xschem schematic under `xschem/`. The X stage with its replica fingers is drawn
in Magic by `layout/xstage.tcl`, checked by Magic and KLayout DRC and netgen LVS, and its extracted
netlist is what every row simulates. `make schematic-png` and `make layout-png` redraw the pictures.

![ccii](schematics/ccii.png)
![xstage](schematics/xstage.png)
![rcomp](schematics/rcomp.png)
![refbuf](schematics/refbuf.png)
![tia](schematics/tia.png)
![sf](schematics/sf.png)
![dcloop](schematics/dcloop.png)
![bias](schematics/bias.png)
![Drawn X stage](xstage_layout.png)

## Known limits

Every row of the specification and every row under light is met by the single-ended version in
the runs above, each at its own conditions, both stretch rows included. These conditions of use
are narrower than the operating conditions alone suggest:

- Load on out: range S needs the 1 pF load. With a lighter load its bandwidth falls under 100 MHz,
  at a locked corner and in the dark. Every bench loads out with 1 pF.
- Light steps: a step from dark to 100 uA settles within 1 ms (the settling row). A step that ends
  just over the loop's threshold settles more slowly and can take longer than 1 ms, because the
  integrator's drive grows with the light over the threshold. The tracking corner there is lower
  than at 100 uA.
- Start-up: the start-up rows are dark and count from vdd at 90%. Under steady light out settles
  with the ambient-light loop, much later than 5 us. Counted from the start of the 1 us vdd ramp
  instead, the start-up time can pass 5 us at the fast, cold corners.

Three aims and records of the project are not met and stay listed in `signoff/pending`:

- At ff, 85 C and 1.71 V with high passives (a crossing of the supply and temperature ranges), M4
  of the X stage keeps 42.1 mV of saturation margin, against a 50 mV aim, and range S under light
  gives 99.75 MHz against 100 MHz, both with 20 uA into ibias. With 18 uA into ibias, range S also
  falls under 100 MHz there in the dark. Every other row that the crossings run, with 20 uA, holds
  there (see the [crossings](crossings.md) page).
- Rcomp buys 17.5 to 26.1% of range L bandwidth over the bare conveyor, against a 30% aim, because
  a longer leg raises the overshoot first (see the [Rcomp sweep](rcomp_sweep.md)).

At tt the supply rejection falls below 0 dB from about 50 MHz (range L) or 85 MHz (range S) up to
about 500 MHz (see the supply rejection curve), so keep the receiver's supply clean in that band.
The dark output level moves by up to about 0.11 V from part to part with mismatch, and steady
light lowers it further, so couple the output to the baseband's slicer through AC coupling or a
threshold that tracks its mean.

The pseudo-differential version misses three rows, which stay listed in `signoff/pending`. Its
noise on vod is 190.6 nA at ss_hot against 160 nA in the dark and 200.3 nA under light, because
both channels add their own noise and the lit channel's loop adds its own. Its rejection at
100 MHz with the dummy 3% off falls to 19.24 dB in one sample at ss_cold, and three of 150 samples
are under 20 dB. These samples are dark. Under steady light on in, vod rejects less than 20 dB at
100 MHz, without mismatch too, because the lit channel's loop sources the light from vdd and moves
that channel's operating point, which the dark dummy does not share. Its dark offset on vod
reaches 108.0 mV in the samples, over its 100 mV stretch line. Keep the dummy photodiode within
the tolerance stated above, and prefer the single-ended version where noise sets the link budget.
