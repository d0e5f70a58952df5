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
commit c8f7db9. A failed run, a missing or garbled log, or a figure that is missing at one crossing
stops the target and leaves the page unchanged.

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
| psrr | psrr_db | ff_hot_lv | 27.82 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_cold_rhigh | 21.12 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ss_hot_rhigh | 26.1 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_cold_rlow | 27.43 | at least 30 dB (psrr_stretch, stretch) |
| psrr | psrr_db | ff_hot_rlow | 26.1 | at least 30 dB (psrr_stretch, stretch) |

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.9757 | 0.7356 | 0.8801 | 0.8018 | 0.9117 | 0.8237 |
| y_v |  | 0.9391 | 0.9827 | 0.8401 | 0.9168 | 1.009 | 1.077 |
| m3_fx_mv |  | 483.4 | 350.5 | 487.8 | 414.4 | 415.2 | 340.4 |
| m4_xdn_mv |  | 310.4 | 142.9 | 220.1 | 163.5 | 290.5 | 222.8 |
| ixp_ratio | 0.18 to 0.22 (replica_ratio) | 0.1994 | 0.2 | 0.1971 | 0.1982 | 0.2018 | 0.2013 |
| x_stage_ua |  | 152.1 | 179.7 | 141.2 | 180.8 | 150.8 | 195.2 |
| ms1_sat_mv |  | 218.3 | 327.5 | 120.6 | 212.8 | 337.1 | 420.5 |
| ms2_sat_mv |  | 228.8 | 339.2 | 148.6 | 241.7 | 325.2 | 425.2 |
| m1_sat_mv |  | 472.4 | 79.27 | 482.2 | 246.5 | 302.4 | 68.48 |
| m3_sat_mv |  | 437.1 | 276.9 | 442.3 | 340.7 | 368.8 | 265.1 |
| m4_sat_mv |  | 249.2 | 26.41 | 158 | 58.33 | 222.8 | 109 |
| mfs_sat_mv |  | 314.1 | 436.5 | 226.5 | 322.6 | 431.9 | 537.1 |
| mfg_sat_mv |  | 704.3 | 347.9 | 608.4 | 442.2 | 614 | 444.8 |
| mrs_sat_mv |  | 236.7 | 318.9 | 158.2 | 222.8 | 342.1 | 401.4 |
| mrg_sat_mv |  | 530.9 | 73.76 | 522.9 | 277.4 | 327.1 | 74.41 |
| mfd_sat_mv |  | 574.9 | 435.1 | 576 | 479.2 | 530.3 | 431.6 |
| mnd_sat_mv |  | 558 | 422.6 | 556.1 | 465.9 | 514.9 | 425 |
| refbuf_sat_mv |  | 159.5 | 132.6 | 53.92 | 132.2 | 247.4 | 62.24 |
| tia_sat_mv |  | 189.3 | 217.8 | 176.9 | 186.1 | 223.3 | 233.1 |
| sf_sat_mv |  | 255 | 395 | 63.87 | 175.7 | 476.9 | 582.9 |
| sat_margin_mv | at least 0 mV (sat_margin) | 159.5 | 26.41 | 53.92 | 58.33 | 222.8 | 62.24 |

## block_zin

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zin_l_1mhz_ohm |  | 124.1 | 144.6 | 127.9 | 140.3 | 125.6 | 127.6 |
| zin_l_10mhz_ohm |  | 123.6 | 143.9 | 127.4 | 139.1 | 124.8 | 129.2 |
| zin_l_100mhz_ohm |  | 158.5 | 192.5 | 167.5 | 187.8 | 160.9 | 179.7 |
| zin_l_1mhz_deg |  | -0.02805 | 0.1442 | 0.9086 | 0.4846 | -0.1279 | -0.4606 |
| zin_l_10mhz_deg |  | 1.869 | 3.168 | 1.825 | 2.534 | 2.275 | 5.831 |
| zin_l_100mhz_deg |  | 11.93 | 11.3 | 13.15 | 12.41 | 11.82 | 12.37 |
| zin_l_peak_ohm |  | 214.9 | 255.5 | 230.4 | 256 | 216.8 | 247.4 |
| zin_l_peak_mhz |  | 467.7 | 416.9 | 446.7 | 407.4 | 478.6 | 436.5 |
| zin_l_re_min_ohm |  | 123.5 | 135 | 125.7 | 123.5 | 124.6 | 125.7 |
| zin_s_1mhz_ohm |  | 125.8 | 146.7 | 130 | 142.4 | 127.3 | 129.3 |
| zin_s_10mhz_ohm |  | 125.3 | 145.9 | 129.5 | 141.2 | 126.4 | 130.8 |
| zin_s_100mhz_ohm |  | 159 | 192.6 | 167.9 | 187.8 | 161.5 | 179.9 |
| zin_s_1mhz_deg |  | -0.037 | 0.13 | 0.8822 | 0.4651 | -0.1353 | -0.4647 |
| zin_s_10mhz_deg |  | 1.754 | 3.001 | 1.679 | 2.37 | 2.157 | 5.654 |
| zin_s_100mhz_deg |  | 11.35 | 10.63 | 12.42 | 11.74 | 11.23 | 11.8 |
| zin_s_peak_ohm |  | 213.1 | 252.9 | 228.2 | 253.7 | 214.7 | 245 |
| zin_s_peak_mhz |  | 467.7 | 416.9 | 457.1 | 407.4 | 478.6 | 446.7 |
| zin_s_re_min_ohm |  | 125.2 | 135.8 | 127.8 | 124.2 | 126.3 | 127.4 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 14.62 | 25.42 | 18.07 | 20.72 | 16.83 | 43.06 |
| zref_l_1mhz_ohm |  | 36.27 | 52.4 | 39.31 | 44.2 | 40.77 | 84.65 |
| zref_l_10mhz_ohm |  | 49.46 | 60.34 | 48.3 | 54.01 | 53.63 | 95.43 |
| zref_l_100mhz_ohm |  | 19.34 | 14.22 | 14.6 | 14.21 | 19.28 | 17.62 |
| zref_l_300mhz_ohm |  | 5.495 | 4.313 | 4.326 | 4.306 | 5.51 | 5.452 |
| zref_l_peak_ohm |  | 53.2 | 60.77 | 49.28 | 55.34 | 54.05 | 100.2 |
| zref_l_peak_mhz |  | 28.18 | 6.918 | 19.5 | 18.62 | 15.14 | 5.495 |
| zref_s_1khz_ohm |  | 14.62 | 25.43 | 18.07 | 20.72 | 16.83 | 43.06 |
| zref_s_1mhz_ohm |  | 36.27 | 52.4 | 39.3 | 44.2 | 40.77 | 84.65 |
| zref_s_10mhz_ohm |  | 49.44 | 60.23 | 48.3 | 53.98 | 53.58 | 94.91 |
| zref_s_100mhz_ohm |  | 19.34 | 14.27 | 14.64 | 14.27 | 19.26 | 17.68 |
| zref_s_300mhz_ohm |  | 5.481 | 4.297 | 4.316 | 4.291 | 5.493 | 5.431 |
| zref_s_peak_ohm |  | 52.76 | 60.72 | 49.22 | 55.12 | 53.9 | 100.1 |
| zref_s_peak_mhz |  | 26.92 | 6.761 | 19.05 | 18.2 | 14.45 | 5.495 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 77.93 | 88 | 93.03 | 82.94 | 84.13 | 74.57 |
| rcomp_gm_l_db |  | 19.99 | 19.44 | 18.34 | 19.01 | 19.96 | 20.54 |
| refbuf_pm_l_deg |  | 61.27 | 70.82 | 64.62 | 63.67 | 66.8 | 78.14 |
| tia_pm_s_deg |  | 78.43 | 89.17 | 93.43 | 83.95 | 84.67 | 75.53 |
| rcomp_gm_s_db |  | 24.49 | 24.31 | 22.58 | 23.49 | 24.59 | 25.43 |
| refbuf_pm_s_deg |  | 61.93 | 71.21 | 64.97 | 64.12 | 67.44 | 78.48 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 77.93 | 88 | 93.03 | 82.94 | 84.13 | 74.57 |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 19.99 | 19.44 | 18.34 | 19.01 | 19.96 | 20.54 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 61.27 | 70.82 | 64.62 | 63.67 | 66.8 | 78.14 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.69 | 81.59 | 80.82 | 81.46 | 78.81 | 79.06 |
| f_3db |  | 9.906e+07 | 7.323e+07 | 8.178e+07 | 7.624e+07 | 9.765e+07 | 9.25e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.69 | 81.59 | 80.82 | 81.46 | 78.81 | 79.06 |
| bw_mhz | at least 50 MHz (bw_l) | 99.06 | 73.23 | 81.78 | 76.24 | 97.65 | 92.5 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.69 | 81.59 | 80.82 | 81.46 | 78.81 | 79.06 |
| f_3db |  | 1.61e+08 | 1.037e+08 | 1.111e+08 | 1.072e+08 | 1.599e+08 | 1.55e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.69 | 81.59 | 80.82 | 81.46 | 78.81 | 79.06 |
| bw_mhz | at least 100 MHz (bw_s) | 161 | 103.7 | 111.1 | 107.2 | 159.9 | 155 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.516 | 1.123 | 1.528 | 1.36 | 1.278 | 1.114 |
| v_lit |  | 1.43 | 1.004 | 1.415 | 1.242 | 1.191 | 1.025 |
| v_end |  | 1.516 | 1.123 | 1.528 | 1.36 | 1.278 | 1.114 |
| v_low |  | 1.427 | 1.001 | 1.413 | 1.239 | 1.189 | 1.022 |
| v_high |  | 1.518 | 1.125 | 1.53 | 1.363 | 1.281 | 1.117 |
| overshoot_on |  | 2.802 | 1.764 | 1.723 | 2.038 | 2.756 | 3.376 |
| overshoot_off |  | 2.819 | 1.789 | 1.749 | 2.084 | 2.761 | 3.44 |
| overshoot_pct | at most 5 % (overshoot_l) | 2.819 | 1.789 | 1.749 | 2.084 | 2.761 | 3.44 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.516 | 1.123 | 1.528 | 1.36 | 1.278 | 1.114 |
| v_lit |  | 1.43 | 1.004 | 1.415 | 1.242 | 1.191 | 1.025 |
| v_end |  | 1.516 | 1.123 | 1.528 | 1.36 | 1.278 | 1.114 |
| v_low |  | 1.428 | 1.004 | 1.415 | 1.242 | 1.19 | 1.022 |
| v_high |  | 1.517 | 1.123 | 1.528 | 1.36 | 1.279 | 1.117 |
| overshoot_on |  | 1.57 | 0.004176 | 0.006211 | 0.005062 | 1.383 | 2.968 |
| overshoot_off |  | 1.655 | 0.008356 | 0.003551 | 0.003377 | 1.411 | 3.617 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.655 | 0.008356 | 0.006211 | 0.005062 | 1.411 | 3.617 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 130.9 | 154.3 | 126.4 | 155.8 | 129.5 | 155.1 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 32.8 | 27.82 | 24.79 | 33.68 | 27.43 | 26.1 |
| psrr_s_db |  | 38.37 | 37.58 | 21.12 | 26.1 | 33.65 | 32.53 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.8 | 27.82 stretch | 21.12 stretch | 26.1 stretch | 27.43 stretch | 26.1 stretch |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 2.583 | 3.877 | 4.362 | 4.112 | 2.292 | 2.377 |
