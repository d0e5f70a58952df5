# Dummy photodiode tolerance

The pseudo-differential receiver (`optrx_pd`) runs two copies of the channel on one reference. The
lit channel takes the photodiode on `in`, and the dummy channel takes a blind photodiode of the
same size on `ind`. Supply ripple reaches X of each channel through its photodiode capacitance,
and the baseband takes vod = out - outd, so the ripple cancels in vod only as far as the two
capacitances and the two channels match. The dummy tolerance is the mismatch of the blind
photodiode against its twin. The row psrr_pd_100m of `signoff/optrx_pd.toml` holds vod at 20 dB or
more at 100 MHz with every one of 30 fixed-seed mismatch samples, and the psrr deck runs
that row and psrr_pd_mismatch with the dummy 3% off its twin.

## Tolerance found

Range L keeps 20 dB at 100 MHz with every sample up to a dummy tolerance of 2.5%, and misses at 3% (19.39 dB at ss_cold, sample 21). This is below the 3% that the psrr deck gives the rows psrr_pd_mismatch and psrr_pd_100m. With the dummy at 3%, psrr_pd_100m misses in range L.

Range S keeps 20 dB at 100 MHz with every sample up to a dummy tolerance of 7%, and misses at 8% (19.58 dB at ss_cold, sample 19).

| Range | Largest tolerance held (%) | Worst sample, 100 MHz (dB) | Where | Nominal, 100 MHz (dB) | Worst sample, 10 MHz (dB) | Next tolerance (%) | Its worst sample, 100 MHz (dB) |
|---|---|---|---|---|---|---|---|
| Range L | 2.5 | 20.15 | ss_cold, sample 21 | 25.04 | 29.4 | 3 | 19.39 (ss_cold, sample 21) |
| Range S | 7 | 20.42 | ss_cold, sample 19 | 23.37 | 29.4 | 8 | 19.58 (ss_cold, sample 19) |

The tolerance held is the largest swept value at which the worst sample of every sampled corner
keeps 20 dB, with every smaller swept value also keeping it. The next tolerance is the first
swept value that misses. The nominal and 10 MHz figures are the lowest over the same corners at
the tolerance held. Without mismatch, every corner keeps 20 dB up to 4% in range L (missing at 5%) and over the whole sweep to 10% in range S.

![Rejection at 100 MHz against dummy tolerance](plots/dummy_tolerance.png)

In the plot, the dashed lines are the nominal runs, the solid lines the worst of the samples, the
grey line the 20 dB bar and the dotted line the deck's 3%.

## Choosing the corners

The psrr deck runs each range with the dummy matched, dtol high and dtol low, and prints the
worse side of the dummy. With the dummy matched, the two nominal channels are identical, so the
nominal figure at 0% (over 200 dB) is only the simulator's floor.

The spread of the samples can differ from corner to corner by more than the nominal figures do,
so the nominal sweep alone may miss the worst corner. The samples are therefore run at every
corner at the deck's 3% first, and for each range the 2 corners with the lowest
worst sample at 100 MHz are taken for the sampled sweep.

In range L the nominal figures span 1.54 dB over the corners and the worst samples 2.68 dB. The nominal runs are lowest at ff_cold and the samples at ss_cold, and the sampled sweep takes ss_cold and ff_cold. In range S the nominal figures span 0.66 dB over the corners and the worst samples 2.13 dB. The nominal runs are lowest at tt and the samples at ss_cold, and the sampled sweep takes ss_cold and ff_hot.

| Corner | Range L nominal (dB) | Range L worst sample (dB) | Range S nominal (dB) | Range S worst sample (dB) |
|---|---|---|---|---|
| tt | 23.86 | 20.94 (sample 21) | 30.60 | 26.92 (sample 19) |
| ss_cold | 24.22 | 19.39 (sample 21) | 30.75 | 24.97 (sample 19) |
| ss_hot | 24.97 | 22.07 (sample 21) | 30.66 | 27.10 (sample 19) |
| ff_cold | 23.43 | 19.93 (sample 21) | 31.27 | 26.88 (sample 12) |
| ff_hot | 24.06 | 21.29 (sample 12) | 30.91 | 26.26 (sample 12) |

## Nominal sweep

### Range L (10 pF)

| Dummy tolerance (%) | 100 MHz tt (dB) | 100 MHz ss_cold (dB) | 100 MHz ss_hot (dB) | 100 MHz ff_cold (dB) | 100 MHz ff_hot (dB) | 10 MHz tt (dB) | 10 MHz ss_cold (dB) | 10 MHz ss_hot (dB) | 10 MHz ff_cold (dB) | 10 MHz ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 218.90 | 205.28 | 207.15 | 212.63 | 210.31 | 230.7 | 229.1 | 219.6 | 242.1 | 242.2 |
| 1 | 33.50 | 33.85 | 34.62 | 33.06 | 33.71 | 73.9 | 70.5 | 71.0 | 74.8 | 74.7 |
| 2 | 27.43 | 27.79 | 28.55 | 27.00 | 27.64 | 67.9 | 64.4 | 64.9 | 68.8 | 68.7 |
| 3 | 23.86 | 24.22 | 24.97 | 23.43 | 24.06 | 64.4 | 60.9 | 61.4 | 65.3 | 65.2 |
| 4 | 21.32 | 21.67 | 22.42 | 20.89 | 21.51 | 61.9 | 58.4 | 58.9 | 62.8 | 62.7 |
| 5 | 19.33 | 19.69 | 20.43 | 18.91 | 19.53 | 59.9 | 56.5 | 57.0 | 60.8 | 60.7 |
| 7 | 16.31 | 16.68 | 17.41 | 15.91 | 16.50 | 57.0 | 53.6 | 54.1 | 57.9 | 57.8 |
| 10 | 13.07 | 13.44 | 14.15 | 12.68 | 13.26 | 53.9 | 50.5 | 51.0 | 54.8 | 54.7 |

### Range S (3 pF)

| Dummy tolerance (%) | 100 MHz tt (dB) | 100 MHz ss_cold (dB) | 100 MHz ss_hot (dB) | 100 MHz ff_cold (dB) | 100 MHz ff_hot (dB) | 10 MHz tt (dB) | 10 MHz ss_cold (dB) | 10 MHz ss_hot (dB) | 10 MHz ff_cold (dB) | 10 MHz ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 223.52 | 210.84 | 223.72 | 230.82 | 219.25 | 237.4 | 214.7 | 229.9 | 248.6 | 237.1 |
| 1 | 40.15 | 40.30 | 40.21 | 40.81 | 40.46 | 84.6 | 81.0 | 81.5 | 85.8 | 85.6 |
| 2 | 34.13 | 34.28 | 34.18 | 34.79 | 34.44 | 78.6 | 74.9 | 75.4 | 79.7 | 79.6 |
| 3 | 30.60 | 30.75 | 30.66 | 31.27 | 30.91 | 75.1 | 71.4 | 71.9 | 76.2 | 76.1 |
| 4 | 28.10 | 28.25 | 28.15 | 28.77 | 28.41 | 72.6 | 68.9 | 69.4 | 73.7 | 73.6 |
| 5 | 26.16 | 26.30 | 26.21 | 26.82 | 26.47 | 70.7 | 67.0 | 67.5 | 71.8 | 71.6 |
| 7 | 23.23 | 23.37 | 23.28 | 23.90 | 23.54 | 67.7 | 64.1 | 64.6 | 68.8 | 68.7 |
| 10 | 20.12 | 20.26 | 20.16 | 20.79 | 20.44 | 64.6 | 61.0 | 61.5 | 65.8 | 65.6 |

## Sampled sweep

Every sampled corner runs the 30 fixed seeds at each tolerance below, and sample n has the
same seed at every tolerance. At 0% the figure is set by the mismatch of the two channels alone.
The nominal column is the corner's run without mismatch. The other corners run their samples at
the deck's 3% only, in the table above.

### Range L (10 pF)

| Dummy tolerance (%) | Nominal 100 MHz ss_cold (dB) | Worst 100 MHz ss_cold (dB) | Worst 10 MHz ss_cold (dB) | Nominal 100 MHz ff_cold (dB) | Worst 100 MHz ff_cold (dB) | Worst 10 MHz ff_cold (dB) | Nominal 100 MHz ff_hot (dB) | Worst 100 MHz ff_hot (dB) | Worst 10 MHz ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 205.28 | 24.98 | 29.5 | 212.63 | 23.16 | 42.0 | 210.31 | 25.38 | 44.4 |
| 1 | 33.85 | 22.84 | 29.4 | 33.06 | 22.61 | 41.8 | 33.71 | 24.50 | 44.2 |
| 2 | 27.79 | 20.98 | 29.4 | 27.00 | 21.52 | 41.6 | 27.64 | 23.05 | 43.9 |
| 2.5 | 25.83 | 20.15 | 29.4 | 25.04 | 20.84 | 41.5 | 25.67 | 22.18 | 43.7 |
| 3 | 24.22 | 19.39 | 29.4 | 23.43 | 19.93 | 41.4 | 24.06 | 21.29 | 43.6 |
| 3.5 | 22.86 | 18.68 | 29.4 | 22.07 | 19.10 | 41.3 | 22.70 | 20.38 | 43.5 |
| 4 | 21.67 | 18.02 | 29.4 | 20.89 | 18.34 | 41.2 | 21.51 | 19.49 | 43.4 |
| 5 | 19.69 | 16.83 | 29.3 | 18.91 | 16.79 | 41.0 | 19.53 | 17.89 | 43.1 |
| 6 | 18.06 | 15.79 | 29.3 | 17.29 | 15.45 | 40.8 | 17.89 | 16.44 | 42.9 |
| 7 | 16.68 | 14.74 | 29.3 | 15.91 | 14.27 | 40.6 | 16.50 | 15.19 | 42.6 |
| 8 | 15.47 | 13.76 | 29.3 | 14.70 | 13.23 | 40.4 | 15.29 | 14.09 | 42.4 |

### Range S (3 pF)

| Dummy tolerance (%) | Nominal 100 MHz ss_cold (dB) | Worst 100 MHz ss_cold (dB) | Worst 10 MHz ss_cold (dB) | Nominal 100 MHz ff_cold (dB) | Worst 100 MHz ff_cold (dB) | Worst 10 MHz ff_cold (dB) | Nominal 100 MHz ff_hot (dB) | Worst 100 MHz ff_hot (dB) | Worst 10 MHz ff_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 210.84 | 29.07 | 29.5 | 230.82 | 29.52 | 42.3 | 219.25 | 29.86 | 44.9 |
| 1 | 40.30 | 28.03 | 29.5 | 40.81 | 28.98 | 42.3 | 40.46 | 28.87 | 44.8 |
| 2 | 34.28 | 26.61 | 29.5 | 34.79 | 28.02 | 42.2 | 34.44 | 27.59 | 44.7 |
| 2.5 | 32.33 | 25.75 | 29.5 | 32.85 | 27.46 | 42.2 | 32.50 | 26.92 | 44.7 |
| 3 | 30.75 | 24.97 | 29.5 | 31.27 | 26.88 | 42.2 | 30.91 | 26.26 | 44.7 |
| 3.5 | 29.41 | 24.25 | 29.5 | 29.93 | 26.28 | 42.1 | 29.57 | 25.61 | 44.6 |
| 4 | 28.25 | 23.59 | 29.5 | 28.77 | 25.64 | 42.1 | 28.41 | 24.98 | 44.6 |
| 5 | 26.30 | 22.40 | 29.5 | 26.82 | 24.30 | 42.0 | 26.47 | 23.80 | 44.5 |
| 6 | 24.72 | 21.36 | 29.5 | 25.24 | 23.12 | 42.0 | 24.88 | 22.73 | 44.4 |
| 7 | 23.37 | 20.42 | 29.4 | 23.90 | 22.08 | 41.9 | 23.54 | 21.74 | 44.3 |
| 8 | 22.21 | 19.58 | 29.4 | 22.74 | 21.14 | 41.9 | 22.38 | 20.84 | 44.3 |

## Running the sweep

Run `make dummy-tolerance` from the project root. It netlists the leaf cells, draws the core and
runs `scripts/dummy_tolerance.py`, which calls signoff three times on
`benches/dummy_tolerance.toml`, each into its own folder under `build/dummy_tolerance/`:

```
signoff sim benches/dummy_tolerance.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at dtol=0.0,0.01,0.02,0.03,0.04,0.05,0.07,0.1 -j 2 --out build/dummy_tolerance/nominal
signoff sim benches/dummy_tolerance.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 --at dtol=0.03 -j 2 --out build/dummy_tolerance/corners
signoff sim benches/dummy_tolerance.toml psrr --corner ss_cold,ff_cold,ff_hot --samples 30 --at dtol=0.0,0.01,0.02,0.025,0.035,0.04,0.05,0.06,0.07,0.08 -j 2 --out build/dummy_tolerance/edge
```

The configuration takes the corners of the locked limits, the cells of `signoff/optrx_pd.toml`
and the deck `benches/pd/psrr.sp`. Every figure has the drawn X stage extracted and the other leaves on
their schematics, and is the printed value rounded as shown. The recorded run made 1125 ngspice runs, two at a
time, and took 45 minutes. This page and `doc/plots/dummy_tolerance.png` were written by
`scripts/dummy_tolerance.py` at commit aca014f. A failed run or a missing figure stops the
script and leaves the page unchanged.
