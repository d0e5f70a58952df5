# laith-optrx

laith-optrx is the photodiode receiver front end of an optical wireless link chip. It is built on
SKY130A, runs from one 1.8 V supply (1.71 V to 1.89 V) over -40 C to 85 C, and turns photocurrent
into an output voltage with 80 dBohm (10 kohm) of transimpedance. It serves a 10 pF photodiode at
50 MHz or more (range L) and a 3 pF photodiode at 100 MHz or more (range S). The
[datasheet](doc/datasheet.md) is the user guide for a chip team that integrates it.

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
                                 vref <-- refbuf <-- replicas of the input branch, two RC sections
                                   |
                                 MIM to vss
```

## Results

The figures come from `signoff run signoff/optrx.toml` at commit c8f7db9, the run that CI makes.
The X stage with its replica fingers (cell xstage) is drawn in Magic by `layout/xstage.tcl`, and
every row simulates its extracted netlist with the other leaf cells on their schematics, with
junction areas and estimated wire loads. Each figure is the worst value over the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot, with 30 fixed-seed mismatch samples at each corner for the
mismatch rows. The model rows come from the real-number model against the same transistors.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| bw_l, bandwidth in range L | at least 50 MHz | 79.1 MHz | ff_hot | met |
| bw_s, bandwidth in range S | at least 100 MHz | 108.5 MHz | ff_hot | met |
| overshoot_l | at most 5% | 3.01% | tt | met |
| overshoot_s | at most 5% | 3.77% | ss_hot | met |
| overshoot_l_mismatch | at most 5% | 3.32% | tt, sample 5 | met |
| overshoot_s_mismatch | at most 5% | 4.22% | ss_hot, sample 23 | met |
| zt_l_typical, zt_s_typical | 79.5 to 80.5 dBohm | 80.26 dBohm | tt | met |
| zt_l, zt_s | 78 to 82 dBohm | 78.38 to 81.62 dBohm | ss_cold, ff_hot | met |
| noise_l, 1 kHz to 50 MHz | at most 160 nA | 158.8 nA | ss_hot | met |
| psrr at 10 MHz | at least 20 dB | 24.9 dB | ff_hot | met |
| power | at most 7.2 mW | 3.49 mW | tt | met |
| function_typical, eye opening | at least 70% | 98.5% | tt | met |
| function, eye opening | at least 50% | 90.2% | ff_hot | met |
| stability_tia, phase margin | at least 60 deg | 70.2 deg | ss_hot | met |
| stability_rcomp, gain margin | at least 6 dB | 17.7 dB | ff_cold | met |
| stability_refbuf, phase margin | at least 45 deg | 62.8 deg | ss_hot | met |
| startup | at most 5 us | 3.92 us | ff_cold | met |
| model_bw, model against transistors | at most 15% | 5.0% | ff_hot | met |
| thd (stretch) | at most 1% | 0.26% | ss_cold | met |
| psrr_stretch | at least 30 dB | 24.9 dB | ff_hot | missed (stretch) |
| psrr_case_tt (own row) | at least 20 dB | 30.3 dB | tt | met |
| sat_margin (own row) | at least 0 mV | 52.7 mV | ss_cold | met |
| replica_ratio (own row) | 0.18 to 0.22 | 0.197 | ss_cold | met |
| stability_tia_wire2 (own row) | at least 65 deg | 66.7 deg | ss_hot | met |
| model_overshoot_l (own row, model) | at most 5% | 3.12% | ff_hot | met |

The run ends SIGNOFF PASS. The drawn core alone is judged by `signoff run signoff/optrx_core.toml`
(kind analog, corners tt, ss_cold and ff_hot), which runs Magic and KLayout DRC, netgen LVS and
capacitance extraction on it and holds the replica fingers' share of the x current (replica_share)
within 10% of 1/5. That run also ends SIGNOFF PASS. Three planted faults are caught: M17 drawn with
half its width moves replica_ratio out of its band (fault_replica_width), the range L leg of Rcomp
drawn at three times its length moves the model's predicted overshoot over 5% (fault_rcomp_leg), and X'
wired into X in the drawing fails LVS (fault_layout_xp).

The crossings that the supply and temperature ranges allow are run by `make crossings` and recorded
in `doc/crossings.md` (schematic figures). Every locked row holds there.

## Open points

* noise_l is 158.8 nA at ss_hot, met against 160 nA but above the project's 152 nA aim. Three
  attempts to lower it are recorded in `doc/failures/noise-ss-hot.md`.
* M4 keeps 26 mV of saturation margin at ff, 85 C and 1.71 V with high passives, under the
  project's 50 mV aim. Three attempts are recorded in `doc/failures/m4-crossing-margin.md`.
* Both are listed in `signoff/pending`, which CI prints.

## Using the project

Two commands do the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws the core's layout and runs the main benches at tt, printing their figures |
| `make test` | Netlists the leaf cells and draws the core from source, runs the unit tests, then `signoff run` on `signoff/optrx.toml` and `signoff/optrx_core.toml` |

Other targets are listed below. None of them runs in CI.

| Target | What it does |
|---|---|
| `make model` | Runs the model bench at tt (or `MODEL_CORNER=...`) and leaves the model's parameter package under `build/model/` |
| `make model-records` | Distortion and PRBS-15 eye records of the model, rewriting `doc/model_records.md` and its plots |
| `make datasheet` | The datasheet curves in `doc/plots/`, and the pictures of the schematics and the layout |
| `make blocks` | The block benches at the five corners, rewriting `doc/blocks.md` |
| `make crossings` | The short benches at the crossings, rewriting `doc/crossings.md` |
| `make layout`, `make layout-png` | The core's GDS under build/ and its picture in doc/ |
| `make schematic-png` | The pictures of the leaf schematics in `doc/schematics/` |

To run one bench at one corner, use `signoff sim signoff/optrx.toml BENCH --corner tt --samples 0`.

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
| `spice/optrx.spice` | The hand-written top cell |
| `model/` | The real-number SystemVerilog model and its testbenches |
| `benches/` | One ngspice deck for each locked figure, the block benches, the datasheet curve decks and their configurations |
| `scripts/`, `tests/` | Measurement, model and plot scripts and their unit tests |
| `tests/faults/` | The planted faults, as patches applied to a copy |
| `signoff/` | The two configurations, the copy of the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the block bench and crossing results, the model records, the pictures and the notes on design failures |
