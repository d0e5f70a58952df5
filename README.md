# laith-optrx

laith-optrx is the photodiode receiver front end of an optical wireless link chip. It is built on
SKY130A, runs from one 1.8 V supply (1.71 V to 1.89 V) over -40 C to 85 C, and turns photocurrent
into an output voltage with 80 dBohm (10 kohm) of transimpedance. It serves a 10 pF photodiode at
50 MHz or more (range L) and a 3 pF photodiode at 100 MHz or more (range S). The
[datasheet](doc/datasheet.md) is the user guide for a chip team that integrates it.

It comes in two versions built on one channel cell, the signal path from the photodiode to the
output. The single-ended receiver `optrx` is one channel on the bias block and the reference
buffer. The pseudo-differential receiver `optrx_pd` places two channels on the same bias and
reference, one on the photodiode and one on a blind dummy photodiode, and gives the baseband
vod = out - outd, in which supply ripple above 50 MHz cancels.

A class-AB translinear second-generation current conveyor (CCII) is placed in front of a
shunt-feedback TIA as a current buffer. Its X stage has five matched fingers on each side. Four
carry the photocurrent to Z, and the fifth (M16 and M17) is a replica X' that carries one fifth of
it into Rcomp. Y sits on the Rcomp node, so Y moves against X and the impedance that the
photodiode sees falls below that of the bare conveyor. The technique follows the study of
bandwidth-enhanced CCIIs for high-capacitance optical sensors (sections 2.2, 3 and 4).

```
  ibias (20 uA) --> bias --> vbn (to vss), vbp vbpc (to vdd) --> every cell

  photodiode     +------------------------------+
  Ipd || Cpd     | ccii + xstage              Z +-- z --> tia (Rf || Cf) -- tout --> sf --> out
  in ----------- X  4 fingers a side to Z       |                                     (1 pF)
                 |  1 finger (M16, M17) to X'   +--+
                 | Y                         X' |  |
                 +--+---------------------------+  |
                    +------------- yc --------------+
                                   |
                 range_s -->     rcomp   (res_high_po legs, transmission gate)
                                   |
                                 vref <-- refbuf (folded follower) <-- replicas of the input branch, two RC sections
                                   |
                                 MIM and MOS capacitance to vss
```

## Results

The channel cell (`spice/channel.spice`) holds ccii, xstage, rcomp, tia, sf and the ambient-light
loop dcloop with their wire loads, and `spice/optrx.spice` and `spice/optrx_pd.spice` hold the two
tops. dcloop senses the mean current in the TIA's feedback resistor and, above a threshold of 13 to
15 uA, sources the steady photocurrent from vdd into in, so the signal path keeps its dark operating
point under up to 100 uA of room light (doc/datasheet.md, section "Operation under light"). It is
off in the dark, where it draws about 3 uA and its source under 1 nA.

### Single-ended receiver

The figures come from `signoff run` on the three configurations of the single-ended receiver in
`signoff/`, in the run of `.ci/run` at commit a37618a on a clean clone with an empty HOME. The later
commits change documents, the pending list, the record script of `make ambient-records` and the
log reader of the crossings script with their unit tests (254 pass), and no circuit, deck or
configuration. The X stage with its replica fingers (cell
xstage) is drawn in Magic by `layout/xstage.tcl`, and every row of `signoff/optrx.toml` simulates its
extracted netlist with the other leaf cells on their schematics, with junction areas and estimated
wire loads (view "extracted" below). `signoff/optrx_schematic.toml` runs the noise with every leaf on
its schematic (view "schematic"), and the model rows compare the real-number model with the same
transistors (view "model"). Each figure is the worst value over the five corners tt, ss_cold,
ss_hot, ff_cold and ff_hot, with 30 fixed-seed mismatch samples at each listed corner for the
mismatch rows. The column "Before" gives the figure of the CI run at commit 43ac57a, before the loop.

| Row | Limit | Worst figure | Where | Before | Status |
|---|---|---|---|---|---|
| bw_l, bandwidth in range L | at least 50 MHz | 83.6 MHz | ff_hot | 83.4 MHz | met |
| bw_s, bandwidth in range S | at least 100 MHz | 108.2 MHz | ff_hot | 108.1 MHz | met |
| overshoot_l | at most 5% | 3.17% | ff_hot | 3.02% | met |
| overshoot_s | at most 5% | 3.72% | ss_hot | 3.41% | met |
| overshoot_l_mismatch | at most 5% | 3.40% | tt, sample 5 | 3.28% | met |
| overshoot_s_mismatch | at most 5% | 3.99% | ss_hot, sample 23 | 3.72% | met |
| zt_l_typical, zt_s_typical | 79.5 to 80.5 dBohm | 80.18 dBohm | tt | 80.17 dBohm | met |
| zt_l, zt_s | 78 to 82 dBohm | 78.48 to 81.53 dBohm | ss_cold, ff_hot | 78.47 to 81.53 dBohm | met |
| noise_l, 1 kHz to 50 MHz | at most 160 nA | 140.5 nA | ss_hot | 140.5 nA | met |
| psrr at 10 MHz | at least 20 dB | 31.0 dB | ss_cold | 31.5 dB | met |
| power | at most 7.2 mW | 3.91 mW | tt | 3.91 mW | met |
| function_typical, eye opening | at least 70% | 98.5% | tt | 98.3% | met |
| function, eye opening | at least 50% | 90.6% | ff_hot | 89.9% | met |
| stability_tia, phase margin | at least 60 deg | 69.6 deg | ss_hot | 69.9 deg | met |
| stability_rcomp, gain margin | at least 6 dB | 15.5 dB | ff_cold | 15.5 dB | met |
| stability_refbuf, phase margin | at least 45 deg | 63.0 deg | ss_cold | 63.1 deg | met |
| startup | at most 5 us | 4.20 us | ff_cold | 4.20 us | met |
| model_bw, model against transistors | at most 15% | 4.6% | ff_hot | 4.3% | met |
| thd (stretch) | at most 1% | 0.15% | ff_hot | 0.15% | met |
| psrr_stretch | at least 30 dB | 31.0 dB | ss_cold | 31.5 dB | met (stretch) |
| psrr_case_tt (own row) | at least 20 dB | 32.0 dB | tt | 32.6 dB | met |
| sat_margin (own row) | at least 0 mV | 67.7 mV | ff_hot | 67.7 mV | met |
| sat_margin_mismatch (own row) | at least 0 mV | 64.2 mV | ff_hot, sample 9 | 63.5 mV | met |
| zt_l_mismatch, zt_s_mismatch (own rows) | 78 to 82 dBohm | 78.37 to 81.60 dBohm | ss_cold sample 8, ff_hot | 78.39 to 81.60 dBohm | met |
| replica_ratio (own row) | 0.18 to 0.22 | 0.193 to 0.197 | ss_cold, ff_hot | 0.193 to 0.197 | met |
| stability_tia_wire2 (own row) | at least 65 deg | 66.4 deg | ss_hot | 66.3 deg | met |
| zref_peak (own row) | at most 13 ohm | 10.8 ohm | ff_hot | 10.8 ohm (line 14) | met |
| model_overshoot_l (own row) | at most 5% | 3.11% | ff_hot | 3.05% | met |
| model_bw_s (own row) | at most 15% | 4.1% | ss_cold | 3.8% | met |
| noise_l_schematic (own row) | at most 160 nA | 140.1 nA | ss_hot | 140.1 nA | met |
| bw_l_iref, bw_s_iref (own rows), 18 and 22 uA into ibias | at least 50, 100 MHz | 78.5, 104.7 MHz | ff_hot | | met |
| zt_iref (own row) | 78 to 82 dBohm | 78.43 to 81.53 dBohm | ss_cold, ff_hot | | met |
| bw_l_ambient (own row), 10, 40 and 100 uA of steady light | at least 50 MHz | 81.8 MHz | ff_hot | | met |
| bw_s_ambient (own row) | at least 100 MHz | 103.5 MHz | ff_hot | | met |
| zt_l_ambient_mismatch, zt_s_ambient_mismatch (own rows) | 78 to 82 dBohm | 78.35 to 81.51 dBohm | ss_cold sample 8, ff_hot | | met |
| function_ambient (own row) | at least 50% | 85.2% | ff_hot | | met |
| psrr_ambient_mismatch (own row) | at least 20 dB | 23.8 dB | ss_cold, sample 3 | | met |
| noise_l_ambient (own row) | at most 160 nA | 152.6 nA | ss_hot | | met |
| dcloop_corner (own row) | at most 5 kHz | 3.72 kHz | ff_cold | | met |
| stability_dcloop (own row) | at least 60 deg | 88.4 deg | ss_cold | | met |
| ambient_settle_on (own row), 0 to 100 uA | at most 1000 us | 184.9 us | ss_hot | | met |
| ambient_settle_off (own row), 100 to 0 uA | at most 1000 us | 7.2 us | ss_hot | | met |
| startup_mismatch (own row), at ff_cold and ff_hot | at most 5 us | 4.28 us | ff_cold, sample 29 | | met |

The dark figures moved a little because the loop hangs on in, z and tout and because the step
decks now hold each level for 100 ns instead of 200 ns (the overshoot reads about 0.05 points
higher for it at tt). The sampled figures also moved because the loop's devices draw their mismatch
among the others. All three runs end SIGNOFF PASS. The drawn core alone is judged by
`signoff/optrx_core.toml` (kind analog, corners tt, ss_cold and ff_hot), which runs Magic and
KLayout DRC, netgen LVS and capacitance extraction on it and holds the replica fingers' share of the
x current (replica_share) within 10% of 1/5. Four planted faults are caught: M17 drawn with half
its width moves replica_ratio out of its band (0.161 to 0.166, fault_replica_width), the range L
leg of Rcomp drawn at three times its length moves the model's predicted overshoot over 5% (8.5 to
13.5% over the five corners, fault_rcomp_leg), the loop's sense taps swapped turn it into positive
feedback and take range L under light down to 19.6 MHz at ff_hot (fault_dcloop_taps), and X' wired
into X in the drawing fails LVS (fault_layout_xp). signoff labels every row of the mixed run
"schematic", so the view column above stands in for its label (a 'tool:' row in `signoff/pending`).

Each range has its own Rcomp leg, chosen from `make rcomp-sweep` (`doc/rcomp_sweep.md`): about
186 ohm in range L and about 130 ohm in range S. The crossings that the supply and temperature
ranges allow are run by `make crossings` and recorded in `doc/crossings.md` (schematic figures),
with the light figures beside the dark ones.

### Pseudo-differential receiver

`signoff/optrx_pd.toml` holds every row of the specification on vod, with the same corners, the
drawn core extracted in both channels and both channels drawn for every mismatch sample. The
figures below come from its `signoff run` in the same run of `.ci/run` at commit a37618a. The view
is extracted for every row but the model rows. Under light the steady photocurrent falls on in
alone, and the dummy stays dark.

| Row | Limit | Worst figure (vod) | Where | Single-ended | Status |
|---|---|---|---|---|---|
| bw_l | at least 50 MHz | 82.4 MHz | ff_hot | 83.6 MHz | met |
| bw_s | at least 100 MHz | 107.3 MHz | ff_hot | 108.2 MHz | met |
| overshoot_l | at most 5% | 2.52% | tt | 3.17% | met |
| overshoot_s | at most 5% | 3.24% | ss_hot | 3.72% | met |
| overshoot_l_mismatch | at most 5% | 2.75% | tt, sample 5 | 3.40% | met |
| overshoot_s_mismatch | at most 5% | 3.56% | ss_hot, sample 23 | 3.99% | met |
| zt_l_typical, zt_s_typical | 79.5 to 80.5 dBohm | 80.18 dBohm | tt | 80.18 dBohm | met |
| zt_l, zt_s | 78 to 82 dBohm | 78.48 to 81.53 dBohm | ss_cold, ff_hot | 78.48 to 81.53 dBohm | met |
| noise_l | at most 160 nA | 190.6 nA | ss_hot | 140.5 nA | missed, pending |
| psrr at 10 MHz, dummy 3% off | at least 20 dB | 60.9 dB | ss_cold | 31.0 dB | met |
| power | at most 7.2 mW | 6.98 mW | tt | 3.91 mW | met |
| function_typical | at least 70% | 98.2% | tt | 98.5% | met |
| function | at least 50% | 89.9% | ff_hot | 90.6% | met |
| stability_tia | at least 60 deg | 69.4 deg | ss_hot | 69.6 deg | met |
| stability_rcomp | at least 6 dB | 15.6 dB | ff_cold | 15.5 dB | met |
| stability_refbuf | at least 45 deg | 62.7 deg | ss_cold | 63.0 deg | met |
| startup (vod, out and outd) | at most 5 us | 4.57 us | ff_cold | 4.20 us | met |
| model_bw (model) | at most 15% | 3.6% | ff_hot | 4.6% | met |
| thd (stretch) | at most 1% | 0.152% | ff_hot | 0.15% | met |
| psrr_stretch | at least 30 dB | 60.9 dB | ss_cold | 31.0 dB | met |
| psrr_pd_mismatch (own row) | at least 20 dB | 28.3 dB | ss_cold, sample 28 | | met |
| psrr_pd_100m (own row) | at least 20 dB | 19.24 dB | ss_cold, sample 26 | | missed, pending |
| crosstalk_pd (own row) | at most -30 dB | -34.9 dB | ss_cold | | met |
| zt_l_mismatch, zt_s_mismatch (own rows) | 78 to 82 dBohm | 78.38 to 81.60 dBohm | ss_cold sample 26, ff_hot | 78.37 to 81.60 dBohm | met |
| model_bw_s (own row, model) | at most 15% | 3.6% | ss_hot | 4.1% | met |
| dark_offset_pd (own stretch row) | at most 100 mV | 108.0 mV | ff_cold, sample 26 | | missed (stretch) |
| bw_l_ambient, bw_s_ambient (own rows) | at least 50, 100 MHz | 80.5, 102.4 MHz | ff_hot | 81.8, 103.5 MHz | met |
| zt_l_ambient_mismatch, zt_s_ambient_mismatch (own rows), ss_cold and ff_hot | 78 to 82 dBohm | 78.37 to 81.51 dBohm | ss_cold sample 8, ff_hot | 78.35 to 81.51 dBohm | met |
| psrr_ambient_mismatch (own row), ss_cold and ff_cold, dummy 3% off on either side | at least 20 dB | 25.7 dB | ss_cold, sample 26 | 23.8 dB | met |
| noise_l_ambient (own row) | at most 160 nA | 200.3 nA | ss_hot | 152.6 nA | missed, pending |

The rejection rows run with the dummy photodiode 3% off its twin on the worse side. `make
dummy-tolerance` recorded, before the loop was added, the tolerance at which vod keeps 20 dB at
100 MHz over the samples: 2.5% in range L and 7% in range S ([dummy tolerance](doc/dummy_tolerance.md)).
The run of the configuration ends SIGNOFF OPEN, because the three misses stand in `signoff/pending`.
The stretch row dark_offset_pd reads 108.0 mV in one sample against its 100 mV line (83.3 mV before
the loop's devices changed the draws), which a stretch row reports without failing the run. One
planted fault of this version, the dummy channel's bias pins vbp and vbpc swapped in the top cell,
takes the 10 MHz rejection of vod down to 1.0 dB at ss_cold and is caught by the row psrr
(fault_dummy_bias).

## Open points

* M4 of the X stage keeps 42.1 mV of saturation margin at ff, 85 C and 1.71 V with high passives
  (a crossing of the supply and temperature ranges, schematic), against the project's 50 mV aim,
  and at the same crossing range S under light gives 99.75 MHz against 100 MHz, both with 20 uA
  into ibias. With 18 uA into ibias, range S also falls under 100 MHz there in the dark. Every
  other figure that `make crossings` runs, with 20 uA, holds at every crossing (doc/crossings.md).
* Rcomp buys 17.5% (ss_hot) to 26.1% (ff_cold) of range L bandwidth over the bare conveyor, under
  the project's 30% aim. A longer range L leg raises the overshoot over 4% before it reaches 30% at
  ss_hot (doc/rcomp_sweep.md).
* The pseudo-differential receiver misses the noise row on vod (190.6 nA at ss_hot, 200.3 nA under
  light). Each channel gives 134.8 nA there in the dark and needs 113 nA, and its conveyor makes 86%
  of that noise.
* Its 100 MHz rejection misses 20 dB in three of 150 samples (19.24 dB at ss_cold, range L, dummy
  3% off). The ripple that does not cancel enters inside the channels
  (doc/failures/pd-rejection-100m.md). These samples are dark. Under steady light on in, the part
  misses 20 dB at 100 MHz without mismatch too.
* `.ci/run` takes 33.7 minutes, over the 25 minute limit of the ambient-light work.
* These are listed in `signoff/pending`, which CI prints.

## Using the project

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws the core's layout and runs the main benches of both versions at tt, printing their figures (the noise of the pseudo-differential version, whose row is missed, only in `make test`) |
| `make test` | Netlists the leaf cells and draws the core from source, runs the unit tests, then `signoff run` on `signoff/optrx.toml`, `signoff/optrx_core.toml`, `signoff/optrx_schematic.toml` and `signoff/optrx_pd.toml` |

Other targets are listed below. None of them runs in CI.

| Target | What it does |
|---|---|
| `make model` | Runs the model bench at tt (or `MODEL_CORNER=...`) and leaves the model's parameter package under `build/model/` |
| `make model-records` | Distortion and PRBS-15 eye records of the model, rewriting `doc/model_records.md` and its plots |
| `make datasheet` | The datasheet curves in `doc/plots/`, and the pictures of the schematics and the layout |
| `make blocks` | The block benches at the five corners, rewriting `doc/blocks.md` |
| `make crossings` | The short benches at the crossings, rewriting `doc/crossings.md` |
| `make rcomp-sweep` | Each range's Rcomp leg swept at its own photodiode, with the bandwidth without Rcomp, rewriting `doc/rcomp_sweep.md` and its plot |
| `make dummy-tolerance` | The dummy photodiode's capacitance swept against its twin, rewriting `doc/dummy_tolerance.md` |
| `make ambient-plot` | The curve of bandwidth and transimpedance against steady photocurrent at ff_hot, with and without the loop |
| `make ambient-records` | The light step with the PRBS-7 OOK on top at func's time resolution, rewriting `doc/ambient_records.md` (over an hour on one core) |
| `make layout`, `make layout-png` | The core's GDS under build/ and its picture in doc/ |
| `make schematic-png` | The pictures of the leaf schematics in `doc/schematics/` |

To run one bench at one corner, use `signoff sim signoff/optrx.toml BENCH --corner tt --samples 0`.
`.ci/run` took 33.7 minutes on 8 cores at commit a37618a (make 51 s, make test 1967 s), of which
the two-channel step decks of the sampled overshoot rows and the sampled runs under light are the
largest parts.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator and the SKY130A PDK under
PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. The measurement,
model and plot scripts need Python 3 with numpy, pytest and matplotlib, which make installs from
PyPI into `build/venv` when they are missing. `make schematic-png` needs
rsvg-convert (Debian package librsvg2-bin) and ImageMagick.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The seven leaf schematics (bias, ccii, xstage, rcomp, refbuf, tia, sf), drawn by hand, and their symbols |
| `layout/` | The Magic script that draws xstage, and the script that plots it |
| `spice/` | The hand-written channel cell and the two top cells, `optrx` and `optrx_pd` |
| `model/` | The real-number SystemVerilog model and its testbenches |
| `benches/` | One ngspice deck for each locked figure (the pseudo-differential ones in `benches/pd/`), the block benches, the datasheet curve decks, the Rcomp sweep decks and their configurations |
| `scripts/`, `tests/` | Measurement, model and plot scripts and their unit tests |
| `tests/faults/` | The planted faults, as patches applied to a copy |
| `signoff/` | The four configurations, the copy of the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the block bench and crossing results, the model records, the pictures and the notes on design failures |
