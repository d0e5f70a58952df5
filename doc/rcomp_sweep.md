# Rcomp sweep

The replica X' drives Rcomp, and Y follows the Rcomp node, so the impedance that the photodiode
sees falls as Rcomp grows. Too much Rcomp lets the positive Rcomp loop peak, which shows first as
step overshoot and then as a small gain margin. Each range has its own leg in the rcomp cell, and
each leg is swept here at its own photodiode capacitance (10 pF for range L, 3 pF for range S) at
ss_hot, where rx is largest and Rcomp smallest, at ff_hot, where the bandwidth is lowest, and at
ff_cold, where the loop is strongest. The range S leg sits across the range L leg, so its length
sets how far the range S value falls below the range L value.

## Choosing the legs

A length is allowed when its nominal overshoot stays at 3.5% or less at every swept corner,
which leaves room under the project's 4.0% aim for the mismatch samples, and the Rcomp loop keeps
a gain margin of 8.0 dB or more, the budget of the plan over the 6 dB row. Of the allowed
lengths, the rule takes the one with the highest bandwidth at its worst corner. In the tables,
"set" marks the length of the rcomp sheet when the sweep ran, and "rule" the length that the rule
takes. The worst overshoot over the 30 fixed-seed samples is given for both.

## Range L (10 pF)

| Leg L (um) | BW ss_hot (MHz) | BW ff_cold (MHz) | BW ff_hot (MHz) | Overshoot ss_hot (%) | Overshoot ff_cold (%) | Overshoot ff_hot (%) | Rcomp GM ss_hot (dB) | Rcomp GM ff_cold (dB) | Rcomp GM ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 85.5 | 80.0 | 75.7 | 1.41 | 0.66 | 1.22 | 23.8 | 20.4 | 21.1 |
| 1.2 | 88.1 | 83.5 | 79.0 | 1.99 | 1.19 | 1.88 | 21.4 | 18.0 | 18.5 |
| 1.6 | 89.8 | 86.0 | 81.2 | 2.42 | 1.63 | 2.41 | 20.0 | 16.7 | 17.2 |
| 2 (set, rule) | 91.5 | 88.5 | 83.4 | 2.89 | 2.15 | 3.02 | 18.9 | 15.5 | 16.0 |
| 2.5 | 93.5 | 91.7 | 86.2 | 3.54 | 2.91 | 3.89 | 17.6 | 14.3 | 14.7 |
| 3 | 95.6 | 94.9 | 88.9 | 4.26 | 3.81 | 4.88 | 16.5 | 13.2 | 13.6 |
| 3.6 | 98.0 | 98.7 | 92.1 | 5.20 | 5.05 | 6.25 | 15.3 | 12.0 | 12.4 |
| 4.4 | 101.0 | 103.6 | 96.0 | 6.60 | 6.99 | 8.35 | 14.0 | 10.6 | 11.0 |
| 5.2 | 103.7 | 107.9 | 99.3 | 8.17 | 9.26 | 10.74 | 12.8 | 9.4 | 9.8 |


| Length (um) | Worst sample ss_hot (%) | Worst sample ff_cold (%) | Worst sample ff_hot (%) |
|---|---|---|---|
| 2 | 3.08 | 2.48 | 3.29 |

## Range S (3 pF)

| Leg L (um) | BW ss_hot (MHz) | BW ff_cold (MHz) | BW ff_hot (MHz) | Overshoot ss_hot (%) | Overshoot ff_cold (%) | Overshoot ff_hot (%) | Rcomp GM ss_hot (dB) | Rcomp GM ff_cold (dB) | Rcomp GM ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 3 | 144.3 | 110.3 | 106.2 | 3.09 | 0.00 | 0.00 | 27.6 | 24.7 | 25.3 |
| 6 (set, rule) | 145.7 | 112.2 | 108.1 | 3.41 | 0.00 | 0.00 | 26.1 | 22.9 | 23.5 |
| 10 | 146.8 | 113.7 | 109.5 | 3.64 | 0.00 | 0.00 | 25.2 | 21.9 | 22.5 |
| 15 | 147.5 | 114.7 | 110.5 | 3.82 | 0.00 | 0.00 | 24.6 | 21.2 | 21.8 |
| 30 | 148.4 | 116.0 | 111.7 | 4.05 | 0.00 | 0.00 | 23.8 | 20.4 | 21.1 |
| 60 | 149.0 | 116.9 | 112.5 | 4.19 | 0.00 | 0.00 | 23.4 | 20.0 | 20.6 |


| Length (um) | Worst sample ss_hot (%) | Worst sample ff_cold (%) | Worst sample ff_hot (%) |
|---|---|---|---|
| 6 | 3.73 | 0.00 | 0.00 |

## Bandwidth that Rcomp buys

The receiver without Rcomp is the top cell with X' and Y on vref (benches/optrx_norcomp.inc), so
the photodiode sees the bare conveyor. The gain is the bandwidth with the set legs over the
bandwidth without Rcomp.

| Corner | Range L with (MHz) | Range L without (MHz) | Gain L (%) | Range S with (MHz) | Range S without (MHz) | Gain S (%) |
|---|---|---|---|---|---|---|
| ss_hot | 91.5 | 77.8 | 17.5 | 145.7 | 136.1 | 7.1 |
| ff_cold | 88.5 | 70.2 | 26.1 | 112.2 | 102.1 | 10.0 |
| ff_hot | 83.4 | 66.8 | 24.8 | 108.1 | 97.9 | 10.4 |

## Running the sweep

Run `make rcomp-sweep` from the project root. It netlists the leaf cells, draws the core, and
runs `scripts/rcomp_sweep.py`. The script writes a copy of `build/xschem/rcomp.spice` for each length under
`build/rcomp_sweep/` and runs each with

```
signoff sim benches/rcomp_sweep.toml ac_R step_R stab --corner ss_hot,ff_cold,ff_hot --samples 0 -j 2 -D rcomp=COPY
```

and runs the step deck of the set and the rule lengths again with `--samples 30`. Every
figure has the drawn X stage extracted and the other leaves on their schematics, and is the printed
value rounded as shown. This page and `doc/plots/rcomp_sweep.png` were written at commit 47c631d.
A failed run or a missing figure stops the script and leaves the page unchanged.
