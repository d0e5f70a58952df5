# Crossing corners

The locked corners of laith-optrx pair slow transistors with low passives at 1.71 V and fast
transistors with high passives at 1.89 V, because the input impedance Zin = rx - Rcomp is largest
and smallest in those pairings. The specification's ranges also allow the supply and the passives to
move against the transistors, and a block that relies on the pairing can stop working there. Before
the corners count as closed, the shortest bench of each block is run once at each of the crossings
below.

| Crossing | Process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -40 | low |
| ff_hot_lv | ff | 1.71 | 85 | high |
| ss_cold_rhigh | ss | 1.71 | -40 | high |
| ss_hot_rhigh | ss | 1.71 | 85 | high |
| ff_cold_rlow | ff | 1.89 | -40 | low |
| ff_hot_rlow | ff | 1.89 | 85 | low |

## Running the crossings

Run `make crossings` from the project root. It netlists the leaf cells, runs every bench once at
every crossing with no mismatch samples, two runs at a time with one ngspice thread each, and writes
this page with `scripts/crossings.py`. Each bench is run with

```
signoff sim benches/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_rhigh,ss_hot_rhigh,ff_cold_rlow,ff_hot_rlow --samples 0 --schematic -j 2 --out build/signoff/crossings/BENCH
```

The crossings are not part of CI, so their configuration `benches/crossings.toml` is kept outside
`signoff/`. It holds copies of the benches and cells of `signoff/optrx.toml` and no rows, so a
non-zero exit of signoff means a failed run, and `scripts/crossings.py` judges the figures.

Every figure is a schematic figure, with the estimated wire loads of the leaf cells and no
extraction, and is the printed value rounded to four significant digits. This page was written at
commit 2fc9f64 plus uncommitted changes. A failed run, a missing or garbled log, or a figure that is
missing at one crossing stops the target and leaves the page unchanged.

| Bench | Deck | Post script |
|---|---|---|
| block_ccii_op | `benches/block_ccii_op.sp` | `python3 scripts/ccii_op.py` |
| block_zin | `benches/block_zin.sp` |  |
| block_zref | `benches/block_zref.sp` |  |
| stab | `benches/stab.sp` | `python3 scripts/loop_gain.py` |
| ac_l | `benches/ac_l.sp` |  |
| ac_s | `benches/ac_s.sp` |  |
| step_l | `benches/step_l.sp` |  |
| step_s | `benches/step_s.sp` |  |
| noise_l | `benches/noise_l.sp` |  |
| psrr | `benches/psrr.sp` |  |
| startup | `benches/startup.sp` |  |

## Limits

A figure is judged against every row of `signoff/optrx.toml` and `signoff/optrx.limits.toml` that
reads it and holds at every locked corner. A value that misses a binding row is printed in bold and
marked missed, and a value that misses only a stretch row is marked stretch. Rows held at fewer
corners than the locked ones (psrr_case_tt, zt_l_typical, zt_s_typical, power, function_typical) are
not applied, because no crossing is one of their corners. Mismatch rows (overshoot_l_mismatch,
overshoot_s_mismatch) are not applied, because the crossings run no samples.

The table below lists every value that misses a row.

| Bench | Figure | Crossing | Value | Limit |
|---|---|---|---|---|
| ac_s | bw_mhz | ff_hot_lv | 99.87 | at least 100 MHz (bw_s) |
| psrr | psrr_db | ss_cold_hv | 21.07 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_hot_lv | 22.88 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_cold_rhigh | 9.633 | at least 20 dB (psrr) |
| psrr | psrr_db | ss_cold_rhigh | 9.633 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_hot_rhigh | 17.36 | at least 20 dB (psrr) |
| psrr | psrr_db | ss_hot_rhigh | 17.36 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_cold_rlow | 24.78 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_hot_rlow | 26.02 | at least 30 dB (psrr_stretch, stretch) |

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.9502 | 0.6993 | 0.88 | 0.7857 | 0.8573 | 0.7601 |
| y_v |  | 0.8738 | 0.8756 | 0.8025 | 0.8473 | 0.9044 | 0.946 |
| m3_fx_mv |  | 466.6 | 325.9 | 472.8 | 387.1 | 398.6 | 315.4 |
| m4_xdn_mv |  | 265.9 | 101.2 | 202.2 | 135 | 213.7 | 146.4 |
| ixp_ratio |  | 0.1961 | 0.1955 | 0.1953 | 0.1957 | 0.1962 | 0.1959 |
| x_stage_ua |  | 156.6 | 151.8 | 143.9 | 162.5 | 163.6 | 176.3 |
| ms1_sat_mv |  | 122.1 | 182.1 | 52.63 | 103.2 | 203.1 | 251.5 |
| ms2_sat_mv |  | 60.1 | 82.42 | 28.97 | 57.8 | 78.96 | 91.1 |
| mc2_sat_mv |  | 14.9 | 41.99 | -83.68 | -47.59 | 108.4 | 148 |
| m3_sat_mv |  | 401.3 | 228.8 | 409.3 | 286.9 | 332.6 | 213.3 |
| m4_sat_mv |  | 168.4 | -89.38 | 105.2 | -28.09 | 99.79 | -37.9 |
| mfs_sat_mv |  | 108 | 145.9 | 98.65 | 127.5 | 126.1 | 152.2 |
| mfc_sat_mv |  | 159.1 | 210.3 | 48.56 | 109.5 | 276.8 | 335.8 |
| mfd_sat_mv |  | 585.4 | 452.1 | 587 | 489 | 543.9 | 445.6 |
| mnd_sat_mv |  | 565.2 | 424.2 | 562.9 | 469.6 | 523.2 | 428.7 |

## block_zin

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zin_l_1mhz_ohm |  | 142.2 | 218.2 | 135.9 | 195.6 | 140.3 | 191.4 |
| zin_l_10mhz_ohm |  | 142.2 | 217 | 138.6 | 194.8 | 140 | 190.6 |
| zin_l_100mhz_ohm |  | 155.9 | 247 | 169.8 | 230.6 | 151.7 | 218 |
| zin_l_1mhz_deg |  | 0.1238 | -0.07716 | 0.2477 | 0.07347 | 0.06562 | -0.03831 |
| zin_l_10mhz_deg |  | 1.093 | 1.074 | 3.948 | 1.395 | 1.094 | 1.387 |
| zin_l_100mhz_deg |  | 12.82 | 8.667 | 13.07 | 11.31 | 12.48 | 10.2 |
| zin_l_peak_ohm |  | 249.9 | 311.1 | 260.1 | 304.4 | 251.5 | 291.8 |
| zin_l_peak_mhz |  | 871 | 416.9 | 616.6 | 426.6 | 1000 | 537 |
| zin_l_re_min_ohm |  | 142.1 | 216.9 | 135.6 | 194.7 | 139.9 | 190.5 |
| zin_s_1mhz_ohm |  | 152.5 | 230.2 | 148.7 | 208.1 | 150.6 | 201.2 |
| zin_s_10mhz_ohm |  | 152.5 | 228.9 | 151.2 | 207.2 | 150.3 | 200.4 |
| zin_s_100mhz_ohm |  | 162.2 | 251.9 | 176.9 | 234.7 | 158.5 | 222.2 |
| zin_s_1mhz_deg |  | 0.08128 | -0.1079 | 0.1817 | 0.02751 | 0.02919 | -0.06836 |
| zin_s_10mhz_deg |  | 0.7219 | 0.676 | 3.197 | 0.9106 | 0.7267 | 1.01 |
| zin_s_100mhz_deg |  | 9.614 | 5.773 | 9.318 | 8.017 | 9.236 | 7.505 |
| zin_s_peak_ohm |  | 241.1 | 296.4 | 248.8 | 290.4 | 240.7 | 279.5 |
| zin_s_peak_mhz |  | 977.2 | 416.9 | 707.9 | 467.7 | 1000 | 575.4 |
| zin_s_re_min_ohm |  | 152.1 | 228.9 | 148.4 | 207.1 | 150.2 | 200.3 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 13.74 | 23.18 | 69.82 | 23.66 | 12.94 | 28.74 |
| zref_l_1mhz_ohm |  | 19.92 | 30.55 | 85.92 | 31 | 18.78 | 38.3 |
| zref_l_10mhz_ohm |  | 22.75 | 32.19 | 78.28 | 33.12 | 21.22 | 41.6 |
| zref_l_100mhz_ohm |  | 24.28 | 16.14 | 13.82 | 16.19 | 22.12 | 19.77 |
| zref_l_300mhz_ohm |  | 5.856 | 4.494 | 4.349 | 4.433 | 6.047 | 5.744 |
| zref_l_peak_ohm |  | 28.08 | 32.23 | 88.48 | 33.5 | 23.6 | 41.69 |
| zref_l_peak_mhz |  | 70.79 | 7.079 | 2.818 | 25.7 | 74.13 | 7.413 |
| zref_s_1khz_ohm |  | 13.74 | 23.18 | 69.82 | 23.66 | 12.94 | 28.74 |
| zref_s_1mhz_ohm |  | 19.92 | 30.54 | 85.92 | 31 | 18.78 | 38.3 |
| zref_s_10mhz_ohm |  | 22.75 | 32.18 | 77.98 | 33.12 | 21.21 | 41.56 |
| zref_s_100mhz_ohm |  | 23.89 | 16.12 | 13.82 | 16.21 | 21.73 | 19.71 |
| zref_s_300mhz_ohm |  | 5.846 | 4.477 | 4.343 | 4.417 | 6.033 | 5.717 |
| zref_s_peak_ohm |  | 27.69 | 32.22 | 88.43 | 33.45 | 23.32 | 41.67 |
| zref_s_peak_mhz |  | 69.18 | 6.918 | 2.754 | 23.99 | 70.79 | 7.244 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 63.84 | 71.01 | 73.67 | 70.66 | 63.93 | 60.45 |
| rcomp_gm_l_db |  | 16.39 | 18.59 | 15.44 | 17.58 | 16.14 | 19.13 |
| refbuf_pm_l_deg |  | 55.16 | 69.7 | 86.65 | 65.24 | 58.97 | 73.38 |
| tia_pm_s_deg |  | 63.75 | 70.96 | 73.74 | 70.6 | 63.87 | 60.36 |
| rcomp_gm_s_db |  | 23.09 | 25.67 | 21.8 | 24.57 | 22.85 | 26.26 |
| refbuf_pm_s_deg |  | 56.23 | 70.33 | 86.75 | 65.91 | 60.12 | 74.1 |
| tia_pm_deg | at least 60 deg (stability_tia) | 63.75 | 70.96 | 73.67 | 70.6 | 63.87 | 60.36 |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 16.39 | 18.59 | 15.44 | 17.58 | 16.14 | 19.13 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 55.16 | 69.7 | 86.65 | 65.24 | 58.97 | 73.38 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.51 | 81.4 | 80.83 | 81.27 | 78.61 | 78.85 |
| f_3db |  | 1.086e+08 | 6.19e+07 | 8.528e+07 | 6.93e+07 | 1.089e+08 | 7.968e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.51 | 81.4 | 80.83 | 81.27 | 78.61 | 78.85 |
| bw_mhz | at least 50 MHz (bw_l) | 108.6 | 61.9 | 85.28 | 69.3 | 108.9 | 79.68 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.51 | 81.4 | 80.82 | 81.27 | 78.61 | 78.85 |
| f_3db |  | 1.864e+08 | 9.987e+07 | 1.217e+08 | 1.064e+08 | 1.867e+08 | 1.508e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.51 | 81.4 | 80.82 | 81.27 | 78.61 | 78.85 |
| bw_mhz | at least 100 MHz (bw_s) | 186.4 | **99.87** missed | 121.7 | 106.4 | 186.7 | 150.8 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.511 | 1.132 | 1.483 | 1.357 | 1.288 | 1.145 |
| v_lit |  | 1.427 | 1.015 | 1.372 | 1.241 | 1.203 | 1.058 |
| v_end |  | 1.511 | 1.132 | 1.483 | 1.357 | 1.288 | 1.145 |
| v_low |  | 1.427 | 1.015 | 1.37 | 1.24 | 1.202 | 1.058 |
| v_high |  | 1.512 | 1.132 | 1.485 | 1.357 | 1.288 | 1.145 |
| overshoot_on |  | 0.7492 | 0.004273 | 1.307 | 0.3465 | 0.476 | 0.2484 |
| overshoot_off |  | 0.728 | 0.00342 | 1.338 | 0.3958 | 0.4373 | 0.2221 |
| overshoot_pct | at most 5 % (overshoot_l) | 0.7492 | 0.004273 | 1.338 | 0.3958 | 0.476 | 0.2484 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.511 | 1.132 | 1.483 | 1.357 | 1.288 | 1.145 |
| v_lit |  | 1.427 | 1.015 | 1.372 | 1.241 | 1.203 | 1.058 |
| v_end |  | 1.511 | 1.132 | 1.483 | 1.357 | 1.288 | 1.145 |
| v_low |  | 1.425 | 1.015 | 1.372 | 1.241 | 1.201 | 1.056 |
| v_high |  | 1.514 | 1.132 | 1.483 | 1.357 | 1.289 | 1.147 |
| overshoot_on |  | 2.441 | 0.004273 | 0.02607 | 0.2009 | 1.306 | 2.002 |
| overshoot_off |  | 2.679 | 0.00342 | 0.06114 | 0.395 | 1.448 | 2.333 |
| overshoot_pct | at most 5 % (overshoot_s) | 2.679 | 0.004273 | 0.06114 | 0.395 | 1.448 | 2.333 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 132.4 | 156 | 124.1 | 154.5 | 134 | 156.9 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 21.07 | 22.88 | 9.633 | 17.36 | 24.78 | 26.02 |
| psrr_s_db |  | 21.81 | 24.88 | 11.2 | 18.76 | 25.89 | 27.82 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 21.07 stretch | 22.88 stretch | **9.633** missed | **17.36** missed | 24.78 stretch | 26.02 stretch |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 3.072 | 4.893 | 4.812 | 4.218 | 3.092 | 3.083 |
