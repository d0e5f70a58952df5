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
extraction, and is the printed value rounded to four significant digits. A name that a run prints
with several values, such as a measure repeated at each light level, is shown as its least and
greatest value, and no row may read it. This page was written at commit bdb07b3. A failed run, a
missing or garbled log, or a figure that is missing at one crossing stops the target and leaves the
page unchanged.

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
| dcloop | `benches/dcloop.sp` |  |
| ambient_settle | `benches/ambient_settle.sp` |  |

## Limits

A figure is judged against every row of `signoff/optrx.toml` and `signoff/optrx.limits.toml` that
reads it and holds at every locked corner. A value that misses a binding row is printed in bold and
marked missed, and a value that misses only a stretch row is marked stretch. Rows held at fewer
corners than the locked ones (psrr_case_tt, zt_l_typical, zt_s_typical, power, function_typical) are
not applied, because no crossing is one of their corners. Mismatch rows (sat_margin_mismatch,
zt_l_mismatch, zt_s_mismatch, startup_mismatch, overshoot_l_mismatch, overshoot_s_mismatch) are not
applied, because the crossings run no samples. A figure that only mismatch rows read
(zt_l_ambient_mismatch, zt_s_ambient_mismatch, psrr_ambient_mismatch) is held to their bounds at the
nominal value of each crossing, and the limit is marked nominal.

The table below lists every value that misses a row.

| Bench | Figure | Crossing | Value | Limit |
|---|---|---|---|---|
| ac_s | bw_ambient_mhz | ff_hot_lv | 99.75 | at least 100 MHz (bw_s_ambient) |

## Under light

Each channel carries the ambient-light loop dcloop, which sources the steady photocurrent from vdd
so that the TIA stays near its dark operating point. The light sections of ac_l, ac_s, psrr and
noise_l repeat their figure at 10, 40 and 100 uA of steady photocurrent and print the worst, dcloop
gives the tracking corner and the phase margin of the loop, and ambient_settle the time that out
takes to settle after the light is switched on or off. The table below places each figure under
light next to the dark figure of the same bench, and the limits are those of the tables further
down.

| Bench | Figure | Light | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|---|---|
| ac_l | bw_mhz | dark | at least 50 MHz (bw_l) | 105.1 | 77.22 | 86.56 | 80.81 | 103.4 | 98.19 |
| ac_l | bw_ambient_mhz | 10 to 100 uA | at least 50 MHz (bw_l_ambient) | 103.4 | 76.37 | 85.84 | 79.81 | 101.9 | 95.66 |
| ac_l | zt_db | dark | 78 to 82 dBohm (zt_l) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| ac_l | zt_ambient_db | 10 to 100 uA | 78 to 82 dBohm (zt_l_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |
| ac_s | bw_mhz | dark | at least 100 MHz (bw_s) | 162.2 | 103.3 | 112.3 | 107.3 | 160.9 | 156.2 |
| ac_s | bw_ambient_mhz | 10 to 100 uA | at least 100 MHz (bw_s_ambient) | 156.3 | **99.75** missed | 109.9 | 104.1 | 154.9 | 148.3 |
| ac_s | zt_db | dark | 78 to 82 dBohm (zt_s) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| ac_s | zt_ambient_db | 10 to 100 uA | 78 to 82 dBohm (zt_s_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |
| psrr | psrr_db | dark | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.62 | 31.2 | 30.46 | 31.89 | 32.86 | 34.42 |
| psrr | psrr_ambient_db | 10 to 100 uA | at least 20 dB (psrr_ambient_mismatch, nominal) | 26.54 | 27.88 | 30.07 | 28.17 | 27.22 | 29.67 |
| noise_l | in_rms_na | dark | at most 160 nA (noise_l) | 113.1 | 131.3 | 107.4 | 134.3 | 111.3 | 138.6 |
| noise_l | noise_ambient_na | 10 to 100 uA | at most 160 nA (noise_l_ambient) | 124.2 | 137.2 | 116.6 | 142.3 | 120.3 | 146.2 |
| dcloop | dcloop_corner_khz | 10 to 100 uA | at most 5 kHz (dcloop_corner) | 2.408 | 2.454 | 1.882 | 1.446 | 4.357 | 3.083 |
| dcloop | dcloop_pm_deg | 10 to 100 uA | at least 60 deg (stability_dcloop) | 88.71 | 89.82 | 88.53 | 89.47 | 88.75 | 89.43 |
| ambient_settle | settle_on_us | step to 100 uA | at most 1000 us (ambient_settle_on) | 13.59 | 152.7 | 93.97 | 242.4 | 35.19 | 114.6 |
| ambient_settle | settle_off_us | step to dark | at most 1000 us (ambient_settle_off) | 1.692 | 2.343 | 2.437 | 2.936 | 1.399 | 1.71 |

The fast, hot, low-supply crossing ff_hot_lv (ff at 85 C and 1.71 V, high passives) is the one to
watch under light, because no locked corner runs ff transistors at 1.71 V. Of the 10 figures under
light, 2 are at their worst there (ac_l bw_ambient_mhz and ac_s bw_ambient_mhz), and it misses
bw_s_ambient with 99.75 MHz.

Under light, ac_s bw_ambient_mhz misses bw_s_ambient at ff_hot_lv.

## block_ccii_op

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| x_v |  | 0.979 | 0.7286 | 0.8811 | 0.7978 | 0.9142 | 0.8233 |
| y_v |  | 0.9426 | 0.9759 | 0.8408 | 0.913 | 1.011 | 1.077 |
| m3_fx_mv |  | 543.7 | 434.2 | 550.8 | 494.4 | 477.4 | 416.9 |
| m4_xdn_mv |  | 331.1 | 158.5 | 226.7 | 180.8 | 313.2 | 262 |
| ixp_ratio | 0.18 to 0.22 (replica_ratio) | 0.1955 | 0.1957 | 0.1925 | 0.1941 | 0.1973 | 0.1973 |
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
| zin_l_1mhz_ohm |  | 121.9 | 142.1 | 126.1 | 136.7 | 123.8 | 131.1 |
| zin_l_10mhz_ohm |  | 125 | 143.1 | 128.9 | 138.2 | 126.4 | 132.9 |
| zin_l_100mhz_ohm |  | 150.6 | 188.2 | 162.3 | 182.7 | 153.1 | 171 |
| zin_l_1mhz_deg |  | 0.7563 | 0.8724 | 1.244 | 1.101 | 0.7516 | 0.8562 |
| zin_l_10mhz_deg |  | 1.78 | 2.381 | 1.959 | 2.354 | 1.805 | 2.363 |
| zin_l_100mhz_deg |  | 13.83 | 14.05 | 15.44 | 15.16 | 13.57 | 14.78 |
| zin_l_peak_ohm |  | 220.9 | 269.4 | 240.1 | 268.3 | 223.2 | 257.5 |
| zin_l_peak_mhz |  | 512.9 | 457.1 | 467.7 | 436.5 | 537 | 489.8 |
| zin_l_re_min_ohm |  | 121.6 | 137.2 | 124.8 | 124.3 | 123.4 | 130.2 |
| zin_s_1mhz_ohm |  | 130.8 | 153.5 | 137.3 | 148 | 132.8 | 140.2 |
| zin_s_10mhz_ohm |  | 133.8 | 154.4 | 140 | 149.4 | 135.3 | 141.9 |
| zin_s_100mhz_ohm |  | 155.1 | 191.5 | 167.1 | 185.8 | 157.9 | 174.4 |
| zin_s_1mhz_deg |  | 0.6703 | 0.7595 | 1.101 | 0.9695 | 0.6661 | 0.7607 |
| zin_s_10mhz_deg |  | 1.331 | 1.708 | 1.373 | 1.679 | 1.353 | 1.815 |
| zin_s_100mhz_deg |  | 10.81 | 10.4 | 11.66 | 11.49 | 10.54 | 11.68 |
| zin_s_peak_ohm |  | 209.9 | 250.3 | 225.5 | 250.8 | 211.1 | 241.8 |
| zin_s_peak_mhz |  | 478.6 | 446.7 | 446.7 | 426.6 | 489.8 | 467.7 |
| zin_s_re_min_ohm |  | 130.5 | 140.4 | 134.5 | 127.9 | 132.4 | 139.3 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_l_1mhz_ohm |  | 5.695 | 10.51 | 6.057 | 7.608 | 7.254 | 10.66 |
| zref_l_10mhz_ohm |  | 6.372 | 10.92 | 6.563 | 8.164 | 7.974 | 11.42 |
| zref_l_100mhz_ohm |  | 4.668 | 3.754 | 4.375 | 4.113 | 4.18 | 3.926 |
| zref_l_300mhz_ohm |  | 1.159 | 1.086 | 1.104 | 1.093 | 1.154 | 1.139 |
| zref_l_peak_ohm |  | 6.875 | 11.02 | 6.907 | 8.294 | 7.983 | 11.46 |
| zref_l_peak_mhz |  | 46.77 | 6.166 | 43.65 | 27.54 | 12.02 | 7.586 |
| zref_s_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_s_1mhz_ohm |  | 5.694 | 10.51 | 6.056 | 7.607 | 7.253 | 10.66 |
| zref_s_10mhz_ohm |  | 6.374 | 10.92 | 6.567 | 8.169 | 7.976 | 11.42 |
| zref_s_100mhz_ohm |  | 4.636 | 3.754 | 4.355 | 4.115 | 4.158 | 3.921 |
| zref_s_300mhz_ohm |  | 1.159 | 1.085 | 1.104 | 1.092 | 1.153 | 1.139 |
| zref_s_peak_ohm |  | 6.893 | 11.02 | 6.934 | 8.317 | 7.987 | 11.46 |
| zref_s_peak_mhz |  | 45.71 | 6.166 | 41.69 | 26.92 | 12.3 | 7.586 |
| zref_peak_ohm | at most 13 ohm (zref_peak) | 6.893 | 11.02 | 6.934 | 8.317 | 7.987 | 11.46 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 77.29 | 89.13 | 92.32 | 83.06 | 83.22 | 74.28 |
| rcomp_gm_l_db |  | 17.76 | 17.09 | 16.16 | 16.68 | 17.76 | 18.17 |
| refbuf_pm_l_deg |  | 61.46 | 76.26 | 62.45 | 65.02 | 71.57 | 76.61 |
| tia_pm_s_deg |  | 78.23 | 91.01 | 93.35 | 84.7 | 84.29 | 75.78 |
| rcomp_gm_s_db |  | 25 | 24.7 | 23.25 | 23.83 | 25.12 | 25.65 |
| refbuf_pm_s_deg |  | 61.72 | 76.33 | 62.8 | 65.27 | 71.69 | 76.65 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 77.29 | 89.13 | 92.32 | 83.06 | 83.22 | 74.28 |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 17.76 | 17.09 | 16.16 | 16.68 | 17.76 | 18.17 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 61.46 | 76.26 | 62.45 | 65.02 | 71.57 | 76.61 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| f_3db |  | 1.051e+08 | 7.722e+07 | 8.656e+07 | 8.081e+07 | 1.034e+08 | 9.819e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| bw_mhz | at least 50 MHz (bw_l) | 105.1 | 77.22 | 86.56 | 80.81 | 103.4 | 98.19 |
| zt_ref_10 |  | 78.59 | 81.4 | 81.02 | 81.36 | 78.68 | 78.91 |
| f_3db_10 |  | 1.042e+08 | 7.692e+07 | 8.621e+07 | 8.027e+07 | 1.028e+08 | 9.694e+07 |
| zt_ref_40 |  | 78.59 | 81.35 | 81.02 | 81.35 | 78.66 | 78.86 |
| f_3db_40 |  | 1.035e+08 | 7.648e+07 | 8.588e+07 | 7.991e+07 | 1.019e+08 | 9.579e+07 |
| zt_ref_100 |  | 78.59 | 81.34 | 81.02 | 81.34 | 78.66 | 78.86 |
| f_3db_100 |  | 1.034e+08 | 7.637e+07 | 8.584e+07 | 7.981e+07 | 1.019e+08 | 9.566e+07 |
| bw_ambient_mhz | at least 50 MHz (bw_l_ambient) | 103.4 | 76.37 | 85.84 | 79.81 | 101.9 | 95.66 |
| zt_ambient_db | 78 to 82 dBohm (zt_l_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| f_3db |  | 1.622e+08 | 1.033e+08 | 1.123e+08 | 1.073e+08 | 1.609e+08 | 1.562e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| bw_mhz | at least 100 MHz (bw_s) | 162.2 | 103.3 | 112.3 | 107.3 | 160.9 | 156.2 |
| zt_ref_10 |  | 78.59 | 81.4 | 81.02 | 81.36 | 78.68 | 78.91 |
| f_3db_10 |  | 1.585e+08 | 1.014e+08 | 1.108e+08 | 1.052e+08 | 1.577e+08 | 1.52e+08 |
| zt_ref_40 |  | 78.59 | 81.35 | 81.02 | 81.35 | 78.66 | 78.86 |
| f_3db_40 |  | 1.563e+08 | 9.993e+07 | 1.099e+08 | 1.042e+08 | 1.549e+08 | 1.485e+08 |
| zt_ref_100 |  | 78.59 | 81.34 | 81.02 | 81.34 | 78.66 | 78.86 |
| f_3db_100 |  | 1.563e+08 | 9.975e+07 | 1.1e+08 | 1.041e+08 | 1.549e+08 | 1.483e+08 |
| bw_ambient_mhz | at least 100 MHz (bw_s_ambient) | 156.3 | **99.75** missed | 109.9 | 104.1 | 154.9 | 148.3 |
| zt_ambient_db | 78 to 82 dBohm (zt_s_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.336 | 0.8758 | 1.297 | 1.106 | 1.103 | 0.9184 |
| v_high |  | 1.425 | 0.998 | 1.413 | 1.228 | 1.193 | 1.012 |
| overshoot_on |  | 2.262 | 1.676 | 1.454 | 1.963 | 2.227 | 2.956 |
| overshoot_off |  | 2.35 | 1.75 | 1.534 | 2.073 | 2.276 | 3.073 |
| overshoot_pct | at most 5 % (overshoot_l) | 2.35 | 1.75 | 1.534 | 2.073 | 2.276 | 3.073 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.337 | 0.8777 | 1.298 | 1.108 | 1.104 | 0.9188 |
| v_high |  | 1.424 | 0.9959 | 1.411 | 1.226 | 1.192 | 1.012 |
| overshoot_on |  | 1.219 | 0.00516 | 0.006219 | 0.005108 | 0.9816 | 2.51 |
| overshoot_off |  | 1.448 | 0.003046 | 0.004444 | 0.003407 | 1.153 | 3.278 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.448 | 0.00516 | 0.006219 | 0.005108 | 1.153 | 3.278 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 113.1 | 131.3 | 107.4 | 134.3 | 111.3 | 138.6 |
| rms_na |  | 112.7 to 124.2 | 131.1 to 137.2 | 107.1 to 116.6 | 134.1 to 142.3 | 110.9 to 120.3 | 138.3 to 146.2 |
| noise_ambient_na | at most 160 nA (noise_l_ambient) | 124.2 | 137.2 | 116.6 | 142.3 | 120.3 | 146.2 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 32.62 | 31.2 | 30.46 | 31.89 | 32.86 | 34.42 |
| psrr_s_db |  | 39.69 | 36 | 37.8 | 45.85 | 36.53 | 38.27 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.62 | 31.2 | 30.46 | 31.89 | 32.86 | 34.42 |
| psrr_ambient_db | at least 20 dB (psrr_ambient_mismatch, nominal) | 26.54 | 27.88 | 30.07 | 28.17 | 27.22 | 29.67 |

## startup

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_peak |  | 1.89 | 1.71 | 1.71 | 1.71 | 1.89 | 1.89 |
| t_supply |  | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 | 9e-07 |
| settle_us | at most 5 us (startup) | 2.829 | 4.143 | 4.433 | 4.277 | 2.379 | 2.482 |

## dcloop

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_mid |  | 78.58 to 78.59 | 81.34 to 81.35 | 81.02 to 81.02 | 81.34 to 81.35 | 78.66 to 78.66 | 78.86 to 78.86 |
| f_c |  | 836 to 2408 | 812 to 2454 | 855.4 to 1882 | 555.1 to 1446 | 1247 to 4357 | 716.5 to 3083 |
| f_u |  | 821.9 to 2466 | 806.1 to 2542 | 846.1 to 1923 | 550.4 to 1483 | 1224 to 4488 | 697 to 3181 |
| ph_u |  | -91.29 to -88.71 | -90.18 to -87.71 | -91.47 to -89.49 | -90.53 to -88.54 | -91.25 to -88.08 | -90.57 to -86.88 |
| pm |  | 88.71 to 91.29 | 89.82 to 92.29 | 88.53 to 90.51 | 89.47 to 91.46 | 88.75 to 91.92 | 89.43 to 93.12 |
| dcloop_corner_khz | at most 5 kHz (dcloop_corner) | 2.408 | 2.454 | 1.882 | 1.446 | 4.357 | 3.083 |
| dcloop_pm_deg | at least 60 deg (stability_dcloop) | 88.71 | 89.82 | 88.53 | 89.47 | 88.75 | 89.43 |

## ambient_settle

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.302 | 0.8233 | 1.265 | 1.07 | 1.056 | 0.8663 |
| v_end |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| t_on |  | 3.359e-05 | 0.0001727 | 0.000114 | 0.0002624 | 5.519e-05 | 0.0001346 |
| t_off |  | 0.001522 | 0.001522 | 0.001522 | 0.001523 | 0.001521 | 0.001522 |
| lit_min |  | 1.302 | 0.8233 | 1.265 | 1.07 | 1.056 | 0.8663 |
| lit_max |  | 1.302 | 0.8233 | 1.265 | 1.07 | 1.056 | 0.8663 |
| shift_mv |  | 121.7 | 172.7 | 146.4 | 155.5 | 135.1 | 143.3 |
| settle_on_us | at most 1000 us (ambient_settle_on) | 13.59 | 152.7 | 93.97 | 242.4 | 35.19 | 114.6 |
| settle_off_us | at most 1000 us (ambient_settle_off) | 1.692 | 2.343 | 2.437 | 2.936 | 1.399 | 1.71 |
