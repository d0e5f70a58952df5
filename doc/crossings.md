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
commit bf02652 plus uncommitted changes. A failed run, a missing or garbled log, or a figure that is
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
| stab | tia_pm_deg | ff_hot_rlow | 61.55 | at least 65 deg (stability_tia_wire2) |
| ac_s | bw_mhz | ff_hot_lv | 99.8 | at least 100 MHz (bw_s) |
| psrr | psrr_db | ff_hot_lv | 27.93 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_cold_rhigh | 24.58 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_hot_rhigh | 27.63 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_cold_rlow | 27.45 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_hot_rlow | 26.13 | at least 30 dB (psrr_stretch, stretch) |

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.9752 | 0.7329 | 0.8793 | 0.7999 | 0.911 | 0.8219 |
| y_v |  | 0.9387 | 0.9798 | 0.8393 | 0.9148 | 1.008 | 1.075 |
| m3_fx_mv |  | 483.4 | 351 | 487.9 | 414.7 | 415.3 | 340.6 |
| m4_xdn_mv |  | 310 | 140.6 | 219.3 | 161.8 | 289.8 | 221.1 |
| ixp_ratio | 0.18 to 0.22 (replica_ratio) | 0.1993 | 0.1999 | 0.1971 | 0.1981 | 0.2018 | 0.2012 |
| x_stage_ua |  | 152.1 | 179.1 | 141.1 | 180.5 | 150.8 | 195 |
| ms1_sat_mv |  | 217.9 | 324.6 | 119.8 | 210.7 | 336.4 | 418.6 |
| ms2_sat_mv |  | 229.2 | 342 | 149.4 | 243.7 | 325.9 | 427 |
| m1_sat_mv |  | 472.4 | 79.74 | 482.3 | 246.8 | 302.5 | 68.77 |
| m3_sat_mv |  | 437.1 | 277.4 | 442.4 | 341 | 368.9 | 265.4 |
| m4_sat_mv |  | 248.8 | 23.95 | 157.3 | 56.51 | 222.1 | 107.2 |
| mfs_sat_mv |  | 314.5 | 438.6 | 227.2 | 324.3 | 432.6 | 538.7 |
| mfg_sat_mv |  | 703.8 | 344.6 | 607.6 | 439.9 | 613.2 | 442.8 |
| mrs_sat_mv |  | 237.1 | 321.8 | 159.1 | 224.9 | 342.9 | 403.3 |
| mrg_sat_mv |  | 530.9 | 73.77 | 523 | 277.5 | 327.1 | 74.42 |
| mfd_sat_mv |  | 574.9 | 435.4 | 576 | 479.3 | 530.3 | 431.7 |
| mnd_sat_mv |  | 558 | 422.5 | 556.1 | 465.8 | 514.9 | 424.9 |
| refbuf_sat_mv |  | 184.3 | 100.8 | 78.74 | 138.6 | 223.1 | 55.73 |
| tia_sat_mv |  | 188.3 | 215.2 | 175.4 | 183.8 | 222.3 | 231.3 |
| sf_sat_mv |  | 237.6 | 367.1 | 43.47 | 147.7 | 459.8 | 560.2 |
| sat_margin_mv | at least 0 mV (sat_margin) | 184.3 | 23.95 | 43.47 | 56.51 | 222.1 | 55.73 |

## block_zin

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zin_l_1mhz_ohm |  | 122.4 | 142.8 | 125.1 | 137.9 | 124.1 | 126.7 |
| zin_l_10mhz_ohm |  | 123.2 | 142.4 | 125.8 | 137.6 | 124.4 | 127.8 |
| zin_l_100mhz_ohm |  | 156.7 | 191.9 | 165.7 | 187.1 | 159 | 178.6 |
| zin_l_1mhz_deg |  | 0.4733 | 0.4615 | 1.539 | 0.8818 | 0.379 | 0.1816 |
| zin_l_10mhz_deg |  | 1.753 | 2.796 | 1.668 | 2.344 | 1.997 | 4.855 |
| zin_l_100mhz_deg |  | 13.51 | 12.88 | 15.38 | 14.21 | 13.37 | 13.79 |
| zin_l_peak_ohm |  | 219 | 262.9 | 236.4 | 263.2 | 220.9 | 253.4 |
| zin_l_peak_mhz |  | 467.7 | 436.5 | 446.7 | 416.9 | 501.2 | 457.1 |
| zin_l_re_min_ohm |  | 122 | 133.7 | 121.9 | 122 | 123.7 | 126 |
| zin_s_1mhz_ohm |  | 127.4 | 149 | 131.4 | 144.1 | 129.1 | 131.7 |
| zin_s_10mhz_ohm |  | 128.1 | 148.6 | 132 | 143.7 | 129.4 | 132.7 |
| zin_s_100mhz_ohm |  | 158.6 | 192.9 | 167.7 | 188 | 161 | 179.6 |
| zin_s_1mhz_deg |  | 0.4307 | 0.4108 | 1.437 | 0.8121 | 0.3403 | 0.1465 |
| zin_s_10mhz_deg |  | 1.456 | 2.361 | 1.304 | 1.92 | 1.69 | 4.395 |
| zin_s_100mhz_deg |  | 11.76 | 10.84 | 13.17 | 12.13 | 11.61 | 12.03 |
| zin_s_peak_ohm |  | 212.8 | 252.8 | 228 | 253.8 | 214.1 | 244.7 |
| zin_s_peak_mhz |  | 457.1 | 436.5 | 446.7 | 426.6 | 467.7 | 457.1 |
| zin_s_re_min_ohm |  | 127 | 136 | 128.1 | 124.3 | 128.7 | 131 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 14.64 | 25.45 | 17.99 | 20.35 | 16.85 | 46.6 |
| zref_l_1mhz_ohm |  | 25.28 | 39.24 | 28.43 | 32.06 | 28.7 | 69.39 |
| zref_l_10mhz_ohm |  | 32.69 | 44.37 | 33.7 | 37.85 | 36.1 | 77.23 |
| zref_l_100mhz_ohm |  | 21.6 | 15.05 | 15.73 | 15.12 | 21.32 | 18.13 |
| zref_l_300mhz_ohm |  | 5.564 | 4.349 | 4.363 | 4.337 | 5.591 | 5.503 |
| zref_l_peak_ohm |  | 43.47 | 44.39 | 39.16 | 43.94 | 40 | 79.19 |
| zref_l_peak_mhz |  | 47.86 | 12.02 | 37.15 | 33.11 | 40.74 | 6.026 |
| zref_s_1khz_ohm |  | 14.64 | 25.45 | 17.99 | 20.35 | 16.85 | 46.6 |
| zref_s_1mhz_ohm |  | 25.27 | 39.24 | 28.43 | 32.05 | 28.7 | 69.39 |
| zref_s_10mhz_ohm |  | 32.69 | 44.33 | 33.72 | 37.86 | 36.09 | 76.95 |
| zref_s_100mhz_ohm |  | 21.54 | 15.1 | 15.75 | 15.2 | 21.24 | 18.18 |
| zref_s_300mhz_ohm |  | 5.551 | 4.334 | 4.355 | 4.322 | 5.575 | 5.483 |
| zref_s_peak_ohm |  | 42.77 | 44.34 | 39 | 43.56 | 39.54 | 79.1 |
| zref_s_peak_mhz |  | 46.77 | 11.22 | 35.48 | 32.36 | 39.81 | 5.888 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 65.07 | 70.43 | 73.73 | 69.79 | 65.86 | 61.55 |
| rcomp_gm_l_db |  | 18.66 | 18.1 | 16.95 | 17.65 | 18.61 | 19.19 |
| refbuf_pm_l_deg |  | 53.26 | 67.44 | 58.29 | 57.84 | 60.27 | 78.45 |
| tia_pm_s_deg |  | 65.51 | 71.05 | 74.03 | 70.48 | 66.25 | 62.25 |
| rcomp_gm_s_db |  | 24.34 | 24.16 | 22.41 | 23.29 | 24.45 | 25.26 |
| refbuf_pm_s_deg |  | 54.15 | 67.99 | 58.85 | 58.47 | 61.17 | 78.88 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 65.07 | 70.43 | 73.73 | 69.79 | 65.86 | **61.55** missed |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 18.66 | 18.1 | 16.95 | 17.65 | 18.61 | 19.19 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 53.26 | 67.44 | 58.29 | 57.84 | 60.27 | 78.45 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.74 | 81.65 | 80.68 | 81.47 | 78.86 | 79.11 |
| f_3db |  | 1.005e+08 | 7.467e+07 | 8.622e+07 | 7.827e+07 | 9.883e+07 | 9.153e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.74 | 81.65 | 80.68 | 81.47 | 78.86 | 79.11 |
| bw_mhz | at least 50 MHz (bw_l) | 100.5 | 74.67 | 86.22 | 78.27 | 98.83 | 91.53 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.74 | 81.65 | 80.68 | 81.47 | 78.86 | 79.11 |
| f_3db |  | 1.545e+08 | 9.98e+07 | 1.13e+08 | 1.041e+08 | 1.518e+08 | 1.415e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.74 | 81.65 | 80.68 | 81.47 | 78.86 | 79.11 |
| bw_mhz | at least 100 MHz (bw_s) | 154.5 | **99.8** missed | 113 | 104.1 | 151.8 | 141.5 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.533 | 1.151 | 1.549 | 1.388 | 1.295 | 1.137 |
| v_lit |  | 1.447 | 1.031 | 1.436 | 1.269 | 1.208 | 1.047 |
| v_end |  | 1.533 | 1.151 | 1.548 | 1.388 | 1.295 | 1.137 |
| v_low |  | 1.444 | 1.028 | 1.434 | 1.266 | 1.205 | 1.043 |
| v_high |  | 1.536 | 1.154 | 1.551 | 1.391 | 1.298 | 1.14 |
| overshoot_on |  | 3.053 | 2.194 | 2.285 | 2.591 | 2.98 | 3.662 |
| overshoot_off |  | 3.09 | 2.224 | 2.326 | 2.657 | 2.999 | 3.743 |
| overshoot_pct | at most 5 % (overshoot_l) | 3.09 | 2.224 | 2.326 | 2.657 | 2.999 | 3.743 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.533 | 1.151 | 1.549 | 1.388 | 1.295 | 1.137 |
| v_lit |  | 1.447 | 1.031 | 1.436 | 1.269 | 1.208 | 1.047 |
| v_end |  | 1.533 | 1.151 | 1.548 | 1.388 | 1.295 | 1.137 |
| v_low |  | 1.445 | 1.031 | 1.436 | 1.269 | 1.206 | 1.045 |
| v_high |  | 1.535 | 1.151 | 1.548 | 1.388 | 1.297 | 1.139 |
| overshoot_on |  | 1.798 | 0.07134 | 0.006228 | 0.1604 | 1.624 | 2.128 |
| overshoot_off |  | 1.882 | 0.1253 | 0.005342 | 0.2429 | 1.684 | 2.332 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.882 | 0.1253 | 0.006228 | 0.2429 | 1.684 | 2.332 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 129.6 | 152 | 125.3 | 154.8 | 127.9 | 151.6 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 32.82 | 27.93 | 29.24 | 35.05 | 27.45 | 26.13 |
| psrr_s_db |  | 39.88 | 37.21 | 24.58 | 27.63 | 33.26 | 32.22 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.82 | 27.93 stretch | 24.58 stretch | 27.63 stretch | 27.45 stretch | 26.13 stretch |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 2.703 | 3.958 | 4.353 | 4.143 | 2.478 | 2.422 |
