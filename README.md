# laith-optrx

laith-optrx is the photodiode receiver front end of an optical wireless link chip. It is built on
SKY130A, runs from one 1.8 V supply (1.71 V to 1.89 V) over -40 C to 85 C, and turns photocurrent
into an output voltage with 80 dBohm (10 kohm) of transimpedance. It serves a 10 pF photodiode at
50 MHz or more (range L) and a 3 pF photodiode at 100 MHz or more (range S).

A shunt-feedback amplifier alone would see the photodiode capacitance at its input. Here a
class-AB translinear second-generation current conveyor (CCII) is placed in front of the TIA as a
current buffer. Its X stage has five matched fingers on each side. Four carry the photocurrent to
Z, and the fifth (M16 and M17) is a replica X' that carries one fifth of it into Rcomp. Y sits on
the Rcomp node, so Y moves against X and the impedance that the photodiode sees falls below that
of the bare conveyor. The technique follows the study of bandwidth-enhanced CCIIs for
high-capacitance optical sensors (sections 2.2, 3 and 4).

```
  ibias (20 uA) --> bias --> vbn (to vss), vbp vbpc (to vdd) --> every cell

  photodiode     +------------------------------+
  Ipd || Cpd     | ccii                       Z +-- z --> tia (Rf || Cf) -- tout --> sf --> out
  in ----------- X  4 fingers a side to Z       |                                     (1 pF)
                 |  1 finger (M16, M17) to X'   +--+
                 | Y                         X' |  |
                 +--+---------------------------+  |
                    +------------- yc --------------+
                                   |
                 range_s -->     rcomp   (res_high_po legs, transmission gate)
                                   |
                                 vref <-- refbuf <-- replicas of the input branch, two RC sections
                                   |
                                 MIM to vss
```

The M3 side of the X stage is folded: M3 drains into a node that a cascoded PMOS source holds one
cascode below vdd and a common-gate device ties to Y. Both halves of the X stage then reach Z and
X' through NMOS mirrors, and a matched PMOS source returns the fold current. The fold keeps supply
ripple off X and gives M3 its headroom at 1.71 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| in | input | Photodiode cathode. The photodiode draws photocurrent out of in. |
| out | output | Output voltage, falling by about 0.1 V for 10 uA of photocurrent, into up to 1 pF |
| range_s | input | Static CMOS level. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

## Results

The figures below are schematic figures: every leaf cell is simulated on transistors with its
junction areas and estimated wire loads, and nothing is drawn or extracted yet. They come from
`signoff run signoff/optrx.toml` at commit faceaa8 (the run that CI makes), and each is the worst
value over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, with 30 fixed-seed mismatch
samples at each corner for the mismatch rows.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| bw_l, bandwidth in range L | at least 50 MHz | 72.1 MHz | ff_hot | met |
| bw_s, bandwidth in range S | at least 100 MHz | 107.0 MHz | ff_hot | met |
| overshoot_l | at most 5% | 1.60% | ss_cold | met |
| overshoot_s | at most 5% | 4.02% | ss_hot | met |
| overshoot_l_mismatch | at most 5% | 1.96% | ss_cold, sample 15 | met |
| overshoot_s_mismatch | at most 5% | 4.35% | ss_hot, sample 25 | met |
| zt_l_typical, zt_s_typical | 79.5 to 80.5 dBohm | 80.07 dBohm | tt | met |
| zt_l, zt_s | 78 to 82 dBohm | 78.20 to 81.44 dBohm | ss_cold, ff_hot | met |
| noise_l, 1 kHz to 50 MHz | at most 160 nA | 156.3 nA | ss_hot | met |
| psrr at 10 MHz | at least 20 dB | 11.9 dB | ss_cold | missed, listed |
| power | at most 7.2 mW | 3.67 mW | tt | met |
| function_typical, eye opening | at least 70% | 99.3% | tt | met |
| function, eye opening | at least 50% | 90.3% | ff_hot | met |
| stability_tia, phase margin | at least 60 deg | 60.2 deg | ss_hot | met |
| stability_rcomp, gain margin | at least 6 dB | 13.8 dB | ff_cold | met |
| stability_refbuf, phase margin | at least 45 deg | 60.0 deg | tt | met |
| startup | at most 5 us | 4.70 us | ff_hot | met |
| model_bw | at most 15% | no figure | | not built, listed |
| thd (stretch) | at most 1% | 0.24% | ss_cold | met |
| psrr_stretch | at least 30 dB | 11.9 dB | ss_cold | missed |
| psrr_case_tt (own row) | at least 20 dB | 22.6 dB | tt | met |

The supply rejection is 22.6 dB at tt, 23.4 dB at ff_cold and 24.7 dB at ff_hot, but 19.2 dB at
ss_hot and 11.9 dB at ss_cold, where the cascoded source of the input branch and the follower of
the reference buffer run out of headroom at 1.71 V. The rows that are not met, and every part
that is not built yet, are listed in `signoff/pending`. The block benches (operating point of the
ccii, |Zin| and |Zref| against frequency) are recorded in `doc/blocks.md`.

## Open points

The block benches show where the design is still short of its plan, although the locked rows
above are met. These points belong to the closing of the corners.

* The cascode Mc2 of the input branch source is in triode at ss_cold and ss_hot, and the M4
  fingers have under 30 mV of saturation margin at tt and are in triode at ss_hot and ff_hot.
  The Y and X windows of the ccii are nearly closed at 1.71 V.
* |Zref| is 13 ohm to 97 ohm below 300 MHz against a plan line of 14 ohm, and the follower of the
  reference buffer loses most of its loop gain at ss_cold.
* |Zin| is 127 ohm to 200 ohm at 1 MHz in range L, above the 106 ohm of the plan's budget, so the
  bandwidth margin rests on the other poles of the chain.

## Using the project

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells and runs the main benches at tt, printing their figures |
| `make test` | Netlists the leaf cells from source, runs the unit tests of the measurement scripts, then `signoff run signoff/optrx.toml` |

Other targets are `make blocks` (the block benches at the five corners, rewriting
`doc/blocks.md`) and `make schematics` (redraws the leaf schematics from
`xschem/draw_cells.py`). To run one bench at one corner, use
`signoff sim signoff/optrx.toml BENCH --corner tt --samples 0`.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem and the SKY130A PDK under PDK_ROOT. The measurement scripts need Python 3 with numpy and
pytest, which make installs from PyPI into `build/venv` when they are missing. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Today the run ends with
`SIGNOFF OPEN`, because the items in `signoff/pending` are still open, and CI accepts that verdict
and fails on `SIGNOFF FAIL`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The six leaf schematics (bias, ccii, rcomp, refbuf, tia, sf), their symbols, and `draw_cells.py`, which writes them |
| `spice/optrx.spice` | The hand-written top cell |
| `benches/` | One ngspice deck for each locked figure, the block benches, and their generated includes |
| `scripts/`, `tests/` | Measurement scripts (eye opening, loop gain, block tables) and their unit tests |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `doc/` | The design review table, the block bench results and the notes on design failures |
