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
commit 6e34db3. A failed run, a missing or garbled log, or a figure that is missing at one crossing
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
not applied, because no crossing is one of their corners. Mismatch rows (sat_margin_mismatch,
zt_l_mismatch, zt_s_mismatch, overshoot_l_mismatch, overshoot_s_mismatch) are not applied, because
the crossings run no samples.

Every figure meets its limits at every crossing.

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.979 | 0.7286 | 0.8811 | 0.7978 | 0.9142 | 0.8233 |
| y_v |  | 0.9426 | 0.9759 | 0.8408 | 0.913 | 1.011 | 1.077 |
| m3_fx_mv |  | 543.7 | 434.2 | 550.8 | 494.4 | 477.4 | 416.9 |
| m4_xdn_mv |  | 331.1 | 158.5 | 226.7 | 180.8 | 313.2 | 262 |
| ixp_ratio | 0.18 to 0.22 (replica_ratio) | 0.1955 | 0.1958 | 0.1926 | 0.1942 | 0.1973 | 0.1974 |
| x_stage_ua |  | 155.5 | 186.3 | 143.4 | 186.2 | 154.7 | 202.5 |
| ms1_sat_mv |  | 221.7 | 320.8 | 121.2 | 208.9 | 339.7 | 420.7 |
| ms2_sat_mv |  | 225.5 | 345.8 | 148 | 245.5 | 322.6 | 425.1 |
| m1_sat_mv |  | 471.9 | 80.37 | 482.1 | 247.1 | 302 | 68.45 |
| m3_sat_mv |  | 497.4 | 360.5 | 505.4 | 420.5 | 431 | 341.5 |
| m4_sat_mv |  | 269.9 | 42.08 | 164.5 | 75.68 | 245.5 | 148.5 |
| mfs_sat_mv |  | 250.4 | 359.7 | 162.5 | 246.7 | 367.3 | 461 |
| mfg_sat_mv |  | 695.8 | 284.4 | 571.8 | 392 | 598.7 | 427.6 |
| mrs_sat_mv |  | 233.3 | 325.7 | 158.7 | 226.7 | 339.5 | 401.3 |
| mrg_sat_mv |  | 530.9 | 73.78 | 529.5 | 277.5 | 327.1 | 74.41 |
| mfd_sat_mv |  | 581 | 445.2 | 585.6 | 488.4 | 536.9 | 436.9 |
| mnd_sat_mv |  | 551.5 | 411.7 | 550.8 | 459 | 504.3 | 412.2 |
| refbuf_sat_mv |  | 232 | 63.32 | 157.2 | 98.99 | 193 | 109.9 |
| tia_sat_mv |  | 194.3 | 228.6 | 184.6 | 196.4 | 228.6 | 240.8 |
| sf_sat_mv |  | 347.5 | 522.4 | 181 | 310.3 | 564.5 | 687.5 |
| sat_margin_mv | at least 0 mV (sat_margin) | 194.3 | 42.08 | 121.2 | 75.68 | 193 | 68.45 |

## block_zin

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zin_l_1mhz_ohm |  | 122.8 | 142.6 | 127.3 | 137.3 | 124.7 | 131.6 |
| zin_l_10mhz_ohm |  | 125.3 | 143.3 | 129.2 | 138.4 | 126.6 | 133 |
| zin_l_100mhz_ohm |  | 150.6 | 188.1 | 162.1 | 182.5 | 153.2 | 170.9 |
| zin_l_1mhz_deg |  | 0.9831 | 0.8047 | 1.247 | 1.043 | 0.9188 | 0.896 |
| zin_l_10mhz_deg |  | 1.742 | 2.379 | 1.911 | 2.329 | 1.789 | 2.36 |
| zin_l_100mhz_deg |  | 13.65 | 14.03 | 15.3 | 15.14 | 13.41 | 14.72 |
| zin_l_peak_ohm |  | 221 | 269.6 | 240.3 | 268.6 | 223.4 | 257.7 |
| zin_l_peak_mhz |  | 524.8 | 457.1 | 478.6 | 436.5 | 537 | 489.8 |
| zin_l_re_min_ohm |  | 122 | 138.4 | 125.2 | 125.5 | 123.7 | 130.3 |
| zin_s_1mhz_ohm |  | 131.7 | 154 | 138.6 | 148.6 | 133.7 | 140.8 |
| zin_s_10mhz_ohm |  | 134.1 | 154.6 | 140.3 | 149.6 | 135.6 | 142.1 |
| zin_s_100mhz_ohm |  | 155.1 | 191.4 | 166.9 | 185.6 | 157.9 | 174.3 |
| zin_s_1mhz_deg |  | 0.8825 | 0.6973 | 1.105 | 0.9162 | 0.8227 | 0.7985 |
| zin_s_10mhz_deg |  | 1.296 | 1.707 | 1.328 | 1.657 | 1.338 | 1.813 |
| zin_s_100mhz_deg |  | 10.65 | 10.38 | 11.52 | 11.47 | 10.39 | 11.62 |
| zin_s_peak_ohm |  | 210 | 250.5 | 225.6 | 251 | 211.2 | 241.9 |
| zin_s_peak_mhz |  | 478.6 | 446.7 | 446.7 | 436.5 | 489.8 | 467.7 |
| zin_s_re_min_ohm |  | 130.8 | 141.4 | 135.5 | 129 | 132.8 | 139.5 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_l_1mhz_ohm |  | 5.694 | 10.51 | 6.056 | 7.607 | 7.253 | 10.66 |
| zref_l_10mhz_ohm |  | 6.372 | 10.92 | 6.563 | 8.165 | 7.975 | 11.42 |
| zref_l_100mhz_ohm |  | 4.665 | 3.753 | 4.372 | 4.112 | 4.178 | 3.925 |
| zref_l_300mhz_ohm |  | 1.159 | 1.086 | 1.104 | 1.093 | 1.154 | 1.139 |
| zref_l_peak_ohm |  | 6.88 | 11.02 | 6.913 | 8.297 | 7.984 | 11.46 |
| zref_l_peak_mhz |  | 46.77 | 6.166 | 42.66 | 27.54 | 12.02 | 7.586 |
| zref_s_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_s_1mhz_ohm |  | 5.694 | 10.51 | 6.055 | 7.606 | 7.252 | 10.65 |
| zref_s_10mhz_ohm |  | 6.374 | 10.92 | 6.567 | 8.17 | 7.977 | 11.42 |
| zref_s_100mhz_ohm |  | 4.635 | 3.754 | 4.354 | 4.114 | 4.158 | 3.92 |
| zref_s_300mhz_ohm |  | 1.159 | 1.085 | 1.104 | 1.092 | 1.153 | 1.139 |
| zref_s_peak_ohm |  | 6.895 | 11.02 | 6.936 | 8.318 | 7.987 | 11.46 |
| zref_s_peak_mhz |  | 45.71 | 6.166 | 41.69 | 26.92 | 12.3 | 7.586 |
| zref_peak_ohm | at most 14 ohm (zref_peak) | 6.895 | 11.02 | 6.936 | 8.318 | 7.987 | 11.46 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 77.45 | 90.2 | 92.95 | 83.59 | 83.89 | 74.82 |
| rcomp_gm_l_db |  | 17.77 | 17.09 | 16.17 | 16.68 | 17.77 | 18.18 |
| refbuf_pm_l_deg |  | 61.52 | 76.27 | 62.54 | 65.06 | 71.59 | 76.61 |
| tia_pm_s_deg |  | 78.4 | 92.07 | 93.93 | 85.17 | 84.96 | 76.34 |
| rcomp_gm_s_db |  | 25 | 24.7 | 23.25 | 23.84 | 25.12 | 25.66 |
| refbuf_pm_s_deg |  | 61.74 | 76.33 | 62.82 | 65.27 | 71.69 | 76.65 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 77.45 | 90.2 | 92.95 | 83.59 | 83.89 | 74.82 |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 17.77 | 17.09 | 16.17 | 16.68 | 17.77 | 18.18 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 61.52 | 76.27 | 62.54 | 65.06 | 71.59 | 76.61 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.61 | 81.5 | 81.02 | 81.42 | 78.72 | 78.97 |
| f_3db |  | 1.045e+08 | 7.699e+07 | 8.618e+07 | 8.057e+07 | 1.028e+08 | 9.774e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.61 | 81.5 | 81.02 | 81.42 | 78.72 | 78.97 |
| bw_mhz | at least 50 MHz (bw_l) | 104.5 | 76.99 | 86.18 | 80.57 | 102.8 | 97.74 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.61 | 81.5 | 81.02 | 81.42 | 78.72 | 78.97 |
| f_3db |  | 1.617e+08 | 1.032e+08 | 1.121e+08 | 1.072e+08 | 1.604e+08 | 1.56e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.61 | 81.5 | 81.02 | 81.42 | 78.72 | 78.97 |
| bw_mhz | at least 100 MHz (bw_s) | 161.7 | 103.2 | 112.1 | 107.2 | 160.4 | 156 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.336 | 0.8758 | 1.297 | 1.106 | 1.103 | 0.9184 |
| v_high |  | 1.425 | 0.9979 | 1.413 | 1.228 | 1.193 | 1.012 |
| overshoot_on |  | 2.252 | 1.632 | 1.38 | 1.893 | 2.233 | 2.964 |
| overshoot_off |  | 2.295 | 1.668 | 1.38 | 1.944 | 2.254 | 3.055 |
| overshoot_pct | at most 5 % (overshoot_l) | 2.295 | 1.668 | 1.38 | 1.944 | 2.254 | 3.055 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.337 | 0.8777 | 1.298 | 1.108 | 1.104 | 0.919 |
| v_high |  | 1.424 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.012 |
| overshoot_on |  | 1.093 | 0.001945 | 0.002666 | 0.002554 | 0.8969 | 2.277 |
| overshoot_off |  | 1.194 | 0.001184 | 0.001778 | 0.0008515 | 0.9436 | 2.982 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.194 | 0.001945 | 0.002666 | 0.002554 | 0.9436 | 2.982 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 113.1 | 131.3 | 107.4 | 134.3 | 111.2 | 138.6 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 33.32 | 31.62 | 30.96 | 32.74 | 33.39 | 35.3 |
| psrr_s_db |  | 40.11 | 35.99 | 37.23 | 44.27 | 36.76 | 38.71 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 33.32 | 31.62 | 30.96 | 32.74 | 33.39 | 35.3 |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 2.824 | 4.143 | 4.428 | 4.277 | 2.385 | 2.482 |
