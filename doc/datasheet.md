# laith-optrx photodiode receiver

laith-optrx turns the current of an external photodiode into a voltage for the baseband of an
optical wireless link. It is built on SKY130A, runs from one 1.8 V supply and gives 80 dBohm
(10 kohm) of transimpedance. A class-AB translinear current conveyor (CCII) buffers the photodiode,
so the photodiode capacitance does not set the bandwidth, and a replica of the conveyor's output
stage drives a compensation resistor Rcomp that lowers the impedance the photodiode sees further. A
shunt-feedback TIA and a PMOS source follower follow the conveyor and drive up to 1 pF.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.8 V supply |
| vss | supply | Ground |
| in | input | Photodiode cathode. The photodiode draws its current out of in, with its anode on vss. |
| out | output | Output voltage. It falls by about 0.1 V for 10 uA of photocurrent. |
| range_s | input | Static CMOS level. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into ibias | | 20 | | uA |
| Photodiode capacitance, range L | | 10 | | pF |
| Photodiode capacitance, range S | | 3 | | pF |
| Photocurrent | 0 | | 40 | uA |
| Load on out | | 1 | | pF |

## Electrical characteristics

The figures below come from the `signoff run` of CI on a clean clone at commit 43ac57a. The X stage
(xstage) is simulated from its extracted layout and the other blocks from their schematics, with junction
areas and estimated wire loads. Typical is tt (1.8 V, 27 C). Worst is the worst of the five
corners tt, ss_cold, ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -40 to 85 C, passives at their
low and high ends), and for the mismatch rows the worst of 30 fixed-seed samples at each corner.
The photodiode is 10 pF in range L and 3 pF in range S, and out drives 1 pF.

### Range L (range_s low, 10 pF)

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance | 1 MHz | 80.17 | 78.47 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples a corner | | 78.39 (ss_cold, sample 8), 81.60 (ff_hot, sample 12) | 78 to 82 (own row) | dBohm |
| Bandwidth | -3 dB from 1 MHz | 91.2 | 83.4 (ff_hot) | at least 50 | MHz |
| Step overshoot | 10 uA pulse, 0.5 ns edges | 3.02 | 3.02 (tt) | at most 5 | % |
| Step overshoot with mismatch | 30 samples a corner | | 3.28 (tt, sample 5) | at most 5 | % |
| Input-referred noise | 1 kHz to 50 MHz | 124.9 | 140.5 (ss_hot) | at most 160 | nA rms |
| Supply rejection | 10 MHz, vdd to out | 32.6 | 31.5 (ss_cold) | at least 20, 30 (stretch) | dB |
| Eye opening | PRBS-7, 0 and 10 uA, 100 Mb/s | 99.7 | 99.5 (ff_hot) | at least 70 typical, 50 | % |
| THD | 1 MHz sine from 0 to 10 uA | 0.089 | 0.15 (ff_hot) | at most 1 (stretch) | % |
| TIA phase margin | | 83.3 | 69.9 (ss_hot) | at least 60 | deg |
| TIA phase margin, twice the wire loads | | 77.3 | 66.3 (ss_hot) | at least 65 (own row) | deg |
| Rcomp loop gain margin | | 17.1 | 15.5 (ff_cold) | at least 6 | dB |

### Range S (range_s high, 3 pF)

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance | 1 MHz | 80.17 | 78.47 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples a corner | | 78.39 (ss_cold, sample 8), 81.60 (ff_hot, sample 12) | 78 to 82 (own row) | dBohm |
| Bandwidth | -3 dB from 1 MHz | 130.9 | 108.1 (ff_hot) | at least 100 | MHz |
| Step overshoot | 10 uA pulse, 0.5 ns edges | 0.74 | 3.41 (ss_hot) | at most 5 | % |
| Step overshoot with mismatch | 30 samples a corner | | 3.72 (ss_hot, sample 25) | at most 5 | % |
| Supply rejection | 10 MHz, vdd to out | 37.5 | 36.4 (ff_cold) | at least 20, 30 (stretch) | dB |
| Eye opening | PRBS-7, 0 and 10 uA, 200 Mb/s | 98.3 | 89.9 (ff_hot) | at least 70 typical, 50 | % |
| TIA phase margin | | 84.5 | 71.1 (ss_hot) | at least 60 | deg |
| Rcomp loop gain margin | | 24.4 | 22.9 (ff_cold) | at least 6 | dB |

### Both ranges

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Supply power | dark, with the 20 uA reference | 3.91 | | at most 7.2 (typical) | mW |
| Start-up | vdd ramp of 1 us, to within 2 mV of the final output | 3.43 | 4.20 (ff_cold) | at most 5 | us |
| Reference buffer phase margin | | 68.2 | 63.1 (ss_cold) | at least 45 | deg |
| Reference impedance, largest up to 300 MHz | receiver attached | 8.1 | 10.8 (ff_hot) | at most 14 (own row) | ohm |
| Replica share I(X')/Ix | small signal | 0.196 | 0.193 (ss_cold), 0.197 (ff_hot) | 0.18 to 0.22 (own row) | |
| Saturation margin | worst device of the signal path, dark | 146 | 67.7 (ff_hot) | at least 0 (own row) | mV |
| Saturation margin with mismatch | 30 samples a corner | | 63.5 (ff_hot, sample 9) | at least 0 (own row) | mV |
| Output level in the dark | | 1.20 | 1.01 (ff_hot), 1.42 (ss_cold) | | V |
| Model bandwidth error, range L | model against transistors | 4.1 | 4.3 (ff_hot) | at most 15 | % |
| Model bandwidth error, range S | model against transistors | 2.5 | 3.8 (ss_cold) | at most 15 (own row) | % |

The figures in the first two tables come from transistors. The model bandwidth errors compare the
SystemVerilog model with the transistors at each corner, in Icarus Verilog and in Verilator, which
agree to the printed digit. The noise with every block on its schematic is 140.1 nA at ss_hot
(`signoff/optrx_schematic.toml`).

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
while vod rejects it by about 20 dB or more with a dummy within 3%. Choose the single-ended version
when noise or power matter more, because each channel adds its own noise to vod and the second
channel doubles the signal path's current.

| Figure | Single-ended (out) | Pseudo-differential (vod) | Unit |
|---|---|---|---|
| Supply rejection at 10 MHz, worst corner | 31.5 | 60.9 (dummy 3% off), 29.4 with mismatch | dB |
| Supply rejection at 100 MHz, tt | -9.2 (range L), -2.6 (range S) | 23.9 (range L), 30.6 (range S), dummy 3% off | dB |
| Input-referred noise, 1 kHz to 50 MHz, worst corner | 140.5 | 190.6 | nA rms |
| Supply power, tt | 3.91 | 6.97 | mW |
| Dark offset of the output pair | | up to 83.3 (mismatch) | mV |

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
  100 MHz in every mismatch sample ([dummy tolerance](dummy_tolerance.md)). The rejection rows run
  with the dummy 3% off its twin on the worse side, so range L misses its 100 MHz row there.
- out and outd carry the same load (1 pF each in every figure below), and the baseband reads them
  as a pair.
- vod carries a dark offset that moves from part to part with mismatch (up to 83.3 mV in the
  samples, about as large as the 100 mV step of 10 uA). AC-couple vod into the slicer, or slice it
  against a threshold that tracks the dark level.

### Electrical characteristics on vod

The figures come from the `signoff run` of `signoff/optrx_pd.toml` by CI at commit 43ac57a, with 30
fixed-seed samples for the sampled rows, in which both channels draw their own mismatch.
The X stage of each channel is simulated from its extracted layout and the other blocks from their
schematics. Corners and photodiodes are those of the single-ended tables, and every figure is taken
on vod.

| Parameter | Conditions | Typical | Worst | Limit | Unit |
|---|---|---|---|---|---|
| Transimpedance, range L and S | 1 MHz | 80.18 | 78.48 (ss_cold), 81.53 (ff_hot) | 79.5 to 80.5 typical, 78 to 82 | dBohm |
| Transimpedance with mismatch | 30 samples at ss_cold and ff_hot | | 78.36 (ss_cold, sample 8), 81.60 (ff_hot, sample 12) | 78 to 82 (own row) | dBohm |
| Bandwidth, range L | -3 dB from 1 MHz | 89.8 | 82.3 (ff_hot) | at least 50 | MHz |
| Bandwidth, range S | -3 dB from 1 MHz | 130.1 | 107.2 (ff_hot) | at least 100 | MHz |
| Step overshoot, range L | 10 uA pulse, 0.5 ns edges | 2.56 | 2.56 (tt) | at most 5 | % |
| Step overshoot, range S | 10 uA pulse, 0.5 ns edges | 0.33 | 3.00 (ss_hot) | at most 5 | % |
| Step overshoot with mismatch, range L | 30 samples a corner | | 2.80 (tt, sample 5) | at most 5 | % |
| Step overshoot with mismatch, range S | 30 samples a corner | | 3.24 (ss_hot, sample 25) | at most 5 | % |
| Input-referred noise, range L | 1 kHz to 50 MHz | 170.4 | 190.6 (ss_hot) | at most 160 (missed) | nA rms |
| Supply rejection, 10 MHz | dummy 3% off, both ranges | 64.4 | 60.9 (ss_cold) | at least 20, 30 (stretch) | dB |
| Supply rejection, 10 MHz, mismatch | dummy 3% off, 30 samples a corner | | 29.4 (ss_cold, sample 24) | at least 20 (own row) | dB |
| Supply rejection, 100 MHz, mismatch | dummy 3% off, 30 samples a corner | | 19.39 (ss_cold, sample 21) | at least 20 (own row, missed) | dB |
| Crosstalk, outd against out | 1 kHz to 100 MHz, photocurrent on in | -36.9 | -36.4 (ss_cold, range L) | at most -30 (own row) | dB |
| Eye opening | PRBS-7, 100 Mb/s in L and 200 Mb/s in S | 97.7 | 89.3 (ff_hot) | at least 70 typical, 50 | % |
| THD, range L | 1 MHz sine from 0 to 10 uA | 0.089 | 0.154 (ff_hot) | at most 1 (stretch) | % |
| TIA phase margin | lit channel, both ranges | 83.2 | 69.6 (ss_hot) | at least 60 | deg |
| Rcomp loop gain margin | lit channel, both ranges | 17.1 | 15.6 (ff_cold) | at least 6 | dB |
| Reference buffer phase margin | both channels on vref | 68.0 | 62.9 (ss_cold) | at least 45 | deg |
| Supply power | dark, with the 20 uA reference | 6.97 | | at most 7.2 (typical) | mW |
| Start-up | vdd ramp of 1 us, vod, out and outd within 2 mV | 3.79 | 4.56 (ff_cold) | at most 5 | us |
| Dark offset of vod | 30 samples a corner | | 83.3 (ff_hot, sample 12) | printed (stretch row, 100) | mV |
| Model bandwidth error, range L | model against transistors | 2.96 | 3.27 (ff_hot) | at most 15 | % |
| Model bandwidth error, range S | model against transistors | 1.77 | 3.16 (ss_cold) | at most 15 (own row) | % |

The noise of vod is over the specification's 160 nA. Each channel gives 134.8 nA at ss_hot, and
the shared blocks cancel, so vod meets the row only once a channel reaches 113 nA. The rejection
at 100 MHz misses 20 dB in two of 150 samples (19.39 dB at ss_cold and 19.93 dB at ff_cold, both
sample 21, range L). Both are listed in `signoff/pending`.

Start-up is taken when vod and both outputs have settled, because the common part of the power-up
cancels in vod and vod alone would settle before the supply does.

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

![Bandwidth and transimpedance under steady light at ff_hot, with and without the ambient-light loop, from make ambient-plot at commit 876707f](plots/ambient.png)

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
above, the model's bandwidth agrees with the transistors within 4.3% in range L (ff_hot is the
worst) and 3.8% in range S (ss_cold). Each range is fitted up to two to three times its own
bandwidth. The static curves hold from 0 to 40 uA of photocurrent, so never drive the model outside
that range. The model's distortion follows its fitted static curves, so it differs a little from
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
![bias](schematics/bias.png)
![Drawn X stage](xstage_layout.png)

## Known limits

Every row of the specification is met by the single-ended version in the runs above, both stretch
rows included. Two aims of the project, which leave room beyond the limits, are not met and stay
listed in `signoff/pending`:

- At ff, 85 C and 1.71 V with high passives (a crossing of the supply and temperature ranges), M4
  of the X stage keeps 42.1 mV of saturation margin, against a 50 mV aim. Every row still holds
  there (see the [crossings](crossings.md) page).
- Rcomp buys 17.5 to 26.1% of range L bandwidth over the bare conveyor, against a 30% aim, because
  a longer leg raises the overshoot first (see the [Rcomp sweep](rcomp_sweep.md)).

At tt the supply rejection falls below 0 dB from about 50 MHz (range L) or 85 MHz (range S) up to
about 500 MHz (see the supply rejection curve), so keep the receiver's supply clean in that band.
The dark output level moves by up to about 0.11 V from part to part with mismatch, so couple the
output to the baseband's slicer through AC coupling or a threshold that tracks the dark level.

The pseudo-differential version misses two rows, which stay listed in `signoff/pending`. Its noise
on vod is 190.6 nA at ss_hot against 160 nA, because both channels add their own noise. Its
rejection at 100 MHz with the dummy 3% off falls to 19.39 dB in one sample at ss_cold and 19.93 dB
in one at ff_cold, against 20 dB. Keep the dummy photodiode within the tolerance stated above, and
prefer the single-ended version where noise sets the link budget.
