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

The input branch has two gate drops and two current sources: a PMOS follower M2 fed by one long
source, and an NMOS follower M1 fed by one sink, so the Y window stays open at 1.71 V and -40 C.
The M3 side of the X stage is folded onto f, which a common-gate device holds one Vsg above Y.
Both halves of the X stage reach Z and X' through NMOS mirrors with no output cascode, and a
source matched to the fold source, drained into a node that also follows Y, returns the fold
current. The X stage with its replica fingers is a leaf of its own (xstage), drawn in Magic.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| in | input | Photodiode cathode. The photodiode draws photocurrent out of in. |
| out | output | Output voltage, falling by about 0.1 V for 10 uA of photocurrent, into up to 1 pF |
| range_s | input | Static CMOS level. Low selects range L, high selects range S. |
| ibias | input | 20 uA reference current pushed into the pin |

## Results

The X stage with its replica fingers (cell xstage) is drawn in Magic by `layout/xstage.tcl`, and
every row below simulates its extracted netlist with the other five leaf cells on their
schematics, with junction areas and estimated wire loads. The figures come from
`signoff run signoff/optrx.toml` at commit 9c7bffd (the run that CI makes), and each is the worst
value over the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, with 30 fixed-seed mismatch
samples at each corner for the mismatch rows.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| bw_l, bandwidth in range L | at least 50 MHz | 80.7 MHz | ff_hot | met |
| bw_s, bandwidth in range S | at least 100 MHz | 104.1 MHz | ff_hot | met |
| overshoot_l | at most 5% | 3.73% | ff_hot | met |
| overshoot_s | at most 5% | 2.97% | ss_hot | met |
| overshoot_l_mismatch | at most 5% | 4.01% | ff_hot, sample 3 | met |
| overshoot_s_mismatch | at most 5% | 3.27% | ss_hot, sample 23 | met |
| zt_l_typical, zt_s_typical | 79.5 to 80.5 dBohm | 80.31 dBohm | tt | met |
| zt_l, zt_s | 78 to 82 dBohm | 78.34 to 81.68 dBohm | ss_cold, ff_hot | met |
| noise_l, 1 kHz to 50 MHz | at most 160 nA | 158.1 nA | ss_hot | met |
| psrr at 10 MHz | at least 20 dB | 24.9 dB | ff_hot | met |
| power | at most 7.2 mW | 3.49 mW | tt | met |
| function_typical, eye opening | at least 70% | 98.4% | tt | met |
| function, eye opening | at least 50% | 89.5% | ff_hot | met |
| stability_tia, phase margin | at least 60 deg | 61.5 deg | ss_hot | met |
| stability_rcomp, gain margin | at least 6 dB | 16.3 dB | ff_cold | met |
| stability_refbuf, phase margin | at least 45 deg | 56.1 deg | ss_hot | met |
| startup | at most 5 us | 3.97 us | ff_cold | met |
| model_bw | at most 15% | no figure | | not built, listed |
| thd (stretch) | at most 1% | 0.37% | ss_cold | met |
| psrr_stretch | at least 30 dB | 24.9 dB | ff_hot | missed |
| psrr_case_tt (own row) | at least 20 dB | 30.2 dB | tt | met |
| sat_margin (own row) | at least 0 mV | 50.5 mV | ff_hot | met |
| replica_ratio (own row) | 0.18 to 0.22 | 0.197 | ss_cold | met |
| stability_tia_wire2 (own row) | at least 65 deg | 60.6 deg | ss_hot | missed, listed |

The drawn core alone is judged by `signoff run signoff/optrx_core.toml` (kind analog, corners tt,
ss_cold and ff_hot), which runs Magic and KLayout DRC, netgen LVS and capacitance extraction on
it and holds the replica fingers' share of the x current (replica_share, 0.2000 at every corner)
within 10% of 1/5. That run ends SIGNOFF PASS. Two planted faults are caught: M17 drawn with half
its width moves replica_ratio to 0.163 (fault_replica_width), and X' wired into X in the drawing
fails LVS (fault_layout_xp).

The crossings that the supply and temperature ranges allow are run by `make crossings` and recorded
in `doc/crossings.md` (schematic figures). Every locked row holds there except bw_s at ff, 85 C and
1.71 V, which gives 99.8 MHz.

## Open points

* The TIA phase margin is 61.5 deg at ss_hot, and 60.6 deg with twice the estimated wire loads,
  against the 65 deg aim. The second pole sits at z.
* noise_l is 158.1 nA, close to its 160 nA limit. The M4 mirror and the fold and return sources
  give two thirds of it.
* bw_s misses 100 MHz by 0.2 MHz at the ff, 85 C, 1.71 V crossing.
* Everything open is listed in `signoff/pending`, which CI prints.

## Using the project

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws the core's layout and runs the main benches at tt, printing their figures |
| `make test` | Netlists the leaf cells and draws the core from source, runs the unit tests of the measurement scripts, then `signoff run` on `signoff/optrx.toml` and `signoff/optrx_core.toml` |

Other targets are `make blocks` (the block benches at the five corners, rewriting
`doc/blocks.md`), `make crossings` (the short benches at the crossings, rewriting
`doc/crossings.md`), `make layout` and `make layout-png` (the core's GDS under build/ and its
picture in doc/), and `make schematics` (redraws the leaf schematics from
`xschem/draw_cells.py`). To run one bench at one corner, use
`signoff sim signoff/optrx.toml BENCH --corner tt --samples 0`.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, xschem, Magic, netgen, KLayout and the SKY130A PDK under PDK_ROOT. The measurement scripts need Python 3 with numpy and
pytest, which make installs from PyPI into `build/venv` when they are missing. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Today the run ends with
`SIGNOFF OPEN`, because the items in `signoff/pending` are still open, and CI accepts that verdict
and fails on `SIGNOFF FAIL`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | The seven leaf schematics (bias, ccii, xstage, rcomp, refbuf, tia, sf), their symbols, and `draw_cells.py`, which writes them |
| `layout/` | The Magic script that draws xstage, and the script that plots it |
| `spice/optrx.spice` | The hand-written top cell |
| `benches/` | One ngspice deck for each locked figure, the block benches, and their generated includes |
| `scripts/`, `tests/` | Measurement scripts (eye opening, loop gain, block tables) and their unit tests |
| `signoff/` | The two configurations, the copy of the locked limits and the pending list |
| `doc/` | The design review table, the block bench and crossing results, the layout picture and the notes on design failures |
