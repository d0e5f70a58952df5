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
commit 1e7251a plus uncommitted changes. A failed run, a missing or garbled log, or a figure that is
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
| stab | tia_pm_deg | ff_hot_rlow | 61.56 | at least 65 deg (stability_tia_wire2) |
| ac_s | bw_mhz | ff_hot_lv | 99.91 | at least 100 MHz (bw_s) |
| psrr | psrr_db | ff_hot_lv | 27.33 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_cold_rhigh | 24.68 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_hot_rhigh | 27.64 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_cold_rlow | 27.06 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_hot_rlow | 25.81 | at least 30 dB (psrr_stretch, stretch) |

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.9756 | 0.7355 | 0.8801 | 0.8018 | 0.9116 | 0.8237 |
| y_v |  | 0.9391 | 0.9827 | 0.8401 | 0.9168 | 1.009 | 1.077 |
| m3_fx_mv |  | 483.4 | 350.5 | 487.8 | 414.4 | 415.2 | 340.4 |
| m4_xdn_mv |  | 310.4 | 142.9 | 220 | 163.5 | 290.4 | 222.8 |
| ixp_ratio | 0.18 to 0.22 (replica_ratio) | 0.1993 | 0.2 | 0.1971 | 0.1981 | 0.2018 | 0.2012 |
| x_stage_ua |  | 152.1 | 179.7 | 141.1 | 180.8 | 150.8 | 195.2 |
| ms1_sat_mv |  | 218.3 | 327.5 | 120.5 | 212.7 | 337 | 420.5 |
| ms2_sat_mv |  | 228.8 | 339.3 | 148.6 | 241.8 | 325.2 | 425.3 |
| m1_sat_mv |  | 472.4 | 79.28 | 482.2 | 246.5 | 302.4 | 68.48 |
| m3_sat_mv |  | 437.1 | 276.9 | 442.3 | 340.7 | 368.8 | 265.1 |
| m4_sat_mv |  | 249.2 | 26.36 | 158 | 58.29 | 222.7 | 108.9 |
| mfs_sat_mv |  | 314.2 | 436.5 | 226.5 | 322.7 | 432 | 537.2 |
| mfg_sat_mv |  | 704.3 | 347.8 | 608.4 | 442.1 | 613.9 | 444.7 |
| mrs_sat_mv |  | 236.7 | 319 | 158.3 | 222.9 | 342.2 | 401.5 |
| mrg_sat_mv |  | 530.9 | 73.76 | 523.8 | 277.4 | 327.1 | 74.41 |
| mfd_sat_mv |  | 574.9 | 435.1 | 576 | 479.2 | 530.3 | 431.6 |
| mnd_sat_mv |  | 558 | 422.5 | 556.1 | 465.9 | 514.9 | 425 |
| refbuf_sat_mv |  | 159.5 | 132.6 | 53.92 | 132.2 | 247.4 | 62.24 |
| tia_sat_mv |  | 188.3 | 215.1 | 175.4 | 183.7 | 222.3 | 231.3 |
| sf_sat_mv |  | 237.6 | 366.9 | 43.33 | 147.4 | 459.7 | 560.2 |
| sat_margin_mv | at least 0 mV (sat_margin) | 159.5 | 26.36 | 43.33 | 58.29 | 222.3 | 62.24 |

## block_zin

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zin_l_1mhz_ohm |  | 120.6 | 139.8 | 123.2 | 135.5 | 122 | 123.9 |
| zin_l_10mhz_ohm |  | 120.2 | 139.2 | 122.9 | 134.4 | 121.2 | 125.5 |
| zin_l_100mhz_ohm |  | 156.7 | 191.2 | 165.5 | 186.6 | 159.1 | 178.5 |
| zin_l_1mhz_deg |  | 0.005526 | 0.1866 | 1.214 | 0.6096 | -0.1081 | -0.4456 |
| zin_l_10mhz_deg |  | 2.08 | 3.504 | 1.906 | 2.801 | 2.505 | 6.205 |
| zin_l_100mhz_deg |  | 13.2 | 12.94 | 15.14 | 14.18 | 13.08 | 13.73 |
| zin_l_peak_ohm |  | 219 | 263.3 | 236.3 | 263.3 | 220.9 | 253.4 |
| zin_l_peak_mhz |  | 467.7 | 436.5 | 446.7 | 416.9 | 501.2 | 457.1 |
| zin_l_re_min_ohm |  | 120 | 133.8 | 120.5 | 122.1 | 121.1 | 122 |
| zin_s_1mhz_ohm |  | 125.5 | 146.1 | 129.4 | 141.7 | 127 | 128.9 |
| zin_s_10mhz_ohm |  | 125 | 145.3 | 129.1 | 140.5 | 126.2 | 130.4 |
| zin_s_100mhz_ohm |  | 158.6 | 192.2 | 167.6 | 187.5 | 161.1 | 179.5 |
| zin_s_1mhz_deg |  | -0.01951 | 0.1462 | 1.126 | 0.5504 | -0.1283 | -0.457 |
| zin_s_10mhz_deg |  | 1.762 | 3.027 | 1.519 | 2.344 | 2.169 | 5.685 |
| zin_s_100mhz_deg |  | 11.47 | 10.89 | 12.93 | 12.09 | 11.33 | 11.97 |
| zin_s_peak_ohm |  | 212.8 | 253.1 | 228 | 253.9 | 214 | 244.7 |
| zin_s_peak_mhz |  | 457.1 | 436.5 | 446.7 | 426.6 | 467.7 | 457.1 |
| zin_s_re_min_ohm |  | 124.9 | 136.1 | 126.7 | 124.4 | 126.1 | 127 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 14.62 | 25.42 | 18.07 | 20.72 | 16.83 | 43.06 |
| zref_l_1mhz_ohm |  | 36.27 | 52.4 | 39.31 | 44.2 | 40.77 | 84.65 |
| zref_l_10mhz_ohm |  | 49.46 | 60.34 | 48.29 | 54.01 | 53.63 | 95.43 |
| zref_l_100mhz_ohm |  | 19.34 | 14.22 | 14.61 | 14.2 | 19.28 | 17.61 |
| zref_l_300mhz_ohm |  | 5.493 | 4.313 | 4.324 | 4.306 | 5.509 | 5.452 |
| zref_l_peak_ohm |  | 53.2 | 60.77 | 49.23 | 55.32 | 54.05 | 100.2 |
| zref_l_peak_mhz |  | 28.18 | 6.918 | 19.5 | 18.62 | 15.14 | 5.495 |
| zref_s_1khz_ohm |  | 14.62 | 25.43 | 18.07 | 20.72 | 16.83 | 43.06 |
| zref_s_1mhz_ohm |  | 36.27 | 52.4 | 39.3 | 44.2 | 40.77 | 84.65 |
| zref_s_10mhz_ohm |  | 49.44 | 60.23 | 48.3 | 53.98 | 53.58 | 94.92 |
| zref_s_100mhz_ohm |  | 19.34 | 14.27 | 14.64 | 14.27 | 19.26 | 17.68 |
| zref_s_300mhz_ohm |  | 5.481 | 4.298 | 4.316 | 4.292 | 5.494 | 5.433 |
| zref_s_peak_ohm |  | 52.76 | 60.72 | 49.21 | 55.11 | 53.9 | 100.1 |
| zref_s_peak_mhz |  | 26.92 | 6.761 | 19.05 | 18.2 | 14.45 | 5.495 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 65.07 | 70.42 | 73.73 | 69.8 | 65.86 | 61.56 |
| rcomp_gm_l_db |  | 18.7 | 18.07 | 16.97 | 17.63 | 18.67 | 19.22 |
| refbuf_pm_l_deg |  | 61.28 | 70.83 | 64.7 | 63.69 | 66.81 | 78.15 |
| tia_pm_s_deg |  | 65.51 | 71.04 | 74.03 | 70.48 | 66.25 | 62.25 |
| rcomp_gm_s_db |  | 24.34 | 24.09 | 22.41 | 23.26 | 24.44 | 25.25 |
| refbuf_pm_s_deg |  | 61.93 | 71.21 | 64.99 | 64.12 | 67.44 | 78.48 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 65.07 | 70.42 | 73.73 | 69.8 | 65.86 | **61.56** missed |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 18.7 | 18.07 | 16.97 | 17.63 | 18.67 | 19.22 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 61.28 | 70.83 | 64.7 | 63.69 | 66.81 | 78.15 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.74 | 81.65 | 80.67 | 81.47 | 78.86 | 79.11 |
| f_3db |  | 1.001e+08 | 7.468e+07 | 8.579e+07 | 7.813e+07 | 9.842e+07 | 9.145e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.74 | 81.65 | 80.67 | 81.47 | 78.86 | 79.11 |
| bw_mhz | at least 50 MHz (bw_l) | 100.1 | 74.68 | 85.79 | 78.13 | 98.42 | 91.45 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.74 | 81.65 | 80.67 | 81.47 | 78.86 | 79.11 |
| f_3db |  | 1.544e+08 | 9.991e+07 | 1.128e+08 | 1.041e+08 | 1.518e+08 | 1.415e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.74 | 81.65 | 80.67 | 81.47 | 78.86 | 79.11 |
| bw_mhz | at least 100 MHz (bw_s) | 154.4 | **99.91** missed | 112.8 | 104.1 | 151.8 | 141.5 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.533 | 1.151 | 1.549 | 1.389 | 1.295 | 1.137 |
| v_lit |  | 1.447 | 1.031 | 1.436 | 1.269 | 1.208 | 1.047 |
| v_end |  | 1.533 | 1.151 | 1.549 | 1.388 | 1.295 | 1.137 |
| v_low |  | 1.444 | 1.028 | 1.434 | 1.266 | 1.205 | 1.043 |
| v_high |  | 1.536 | 1.154 | 1.551 | 1.392 | 1.298 | 1.14 |
| overshoot_on |  | 3.263 | 2.377 | 2.506 | 2.763 | 3.196 | 3.766 |
| overshoot_off |  | 3.293 | 2.408 | 2.515 | 2.823 | 3.212 | 3.851 |
| overshoot_pct | at most 5 % (overshoot_l) | 3.293 | 2.408 | 2.515 | 2.823 | 3.212 | 3.851 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.533 | 1.151 | 1.549 | 1.389 | 1.295 | 1.137 |
| v_lit |  | 1.447 | 1.031 | 1.436 | 1.269 | 1.208 | 1.047 |
| v_end |  | 1.533 | 1.151 | 1.549 | 1.388 | 1.295 | 1.137 |
| v_low |  | 1.445 | 1.031 | 1.436 | 1.269 | 1.206 | 1.045 |
| v_high |  | 1.535 | 1.152 | 1.549 | 1.389 | 1.297 | 1.139 |
| overshoot_on |  | 1.821 | 0.1195 | 0.007119 | 0.2016 | 1.649 | 2.139 |
| overshoot_off |  | 1.904 | 0.1735 | 0.007124 | 0.2824 | 1.709 | 2.344 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.904 | 0.1735 | 0.007124 | 0.2824 | 1.709 | 2.344 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 130.7 | 154 | 126.2 | 155.4 | 129.3 | 154.7 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 32.16 | 27.33 | 30.69 | 37.16 | 27.06 | 25.81 |
| psrr_s_db |  | 40.21 | 37.06 | 24.68 | 27.64 | 33.04 | 32.05 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.16 | 27.33 stretch | 24.68 stretch | 27.64 stretch | 27.06 stretch | 25.81 stretch |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 2.592 | 3.973 | 4.362 | 4.157 | 2.308 | 2.397 |
