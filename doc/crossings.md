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
greatest value, and no row may read it. This page was written at commit 660aef3. A failed run, a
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
| ac_s | bw_ambient_mhz | ff_hot_lv | 99.98 | at least 100 MHz (bw_s_ambient) |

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
| ac_l | bw_mhz | dark | at least 50 MHz (bw_l) | 105.1 | 77.29 | 86.64 | 80.89 | 103.4 | 98.24 |
| ac_l | bw_ambient_mhz | 10 to 100 uA | at least 50 MHz (bw_l_ambient) | 103.5 | 76.46 | 85.95 | 79.92 | 101.9 | 95.71 |
| ac_l | zt_db | dark | 78 to 82 dBohm (zt_l) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| ac_l | zt_ambient_db | 10 to 100 uA | 78 to 82 dBohm (zt_l_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |
| ac_s | bw_mhz | dark | at least 100 MHz (bw_s) | 162.8 | 103.6 | 112.6 | 107.6 | 161.4 | 156.9 |
| ac_s | bw_ambient_mhz | 10 to 100 uA | at least 100 MHz (bw_s_ambient) | 156.7 | **99.98** missed | 110.2 | 104.4 | 155.4 | 148.8 |
| ac_s | zt_db | dark | 78 to 82 dBohm (zt_s) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| ac_s | zt_ambient_db | 10 to 100 uA | 78 to 82 dBohm (zt_s_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |
| psrr | psrr_db | dark | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.65 | 31.2 | 30.47 | 31.92 | 32.88 | 34.45 |
| psrr | psrr_ambient_db | 10 to 100 uA | at least 20 dB (psrr_ambient_mismatch, nominal) | 26.84 | 28.21 | 30.81 | 28.27 | 27.31 | 29.55 |
| noise_l | in_rms_na | dark | at most 160 nA (noise_l) | 113.1 | 131.3 | 107.4 | 134.3 | 111.3 | 138.6 |
| noise_l | noise_ambient_na | 10 to 100 uA | at most 160 nA (noise_l_ambient) | 121.2 | 135.2 | 113.1 | 139.7 | 118.3 | 144.6 |
| dcloop | dcloop_corner_khz | 10 to 100 uA | at most 5 kHz (dcloop_corner) | 2.461 | 2.49 | 1.907 | 1.465 | 4.458 | 3.156 |
| dcloop | dcloop_pm_deg | 10 to 100 uA | at least 60 deg (stability_dcloop) | 88.67 | 89.82 | 88.58 | 89.48 | 88.7 | 89.4 |
| ambient_settle | settle_on_us | step to 100 uA | at most 1000 us (ambient_settle_on) | 35.36 | 146.8 | 24.96 | 230.4 | 7.486 | 109.2 |
| ambient_settle | settle_off_us | step to dark | at most 1000 us (ambient_settle_off) | 1.502 | 2.231 | 2.152 | 2.795 | 1.272 | 1.637 |

The fast, hot, low-supply crossing ff_hot_lv (ff at 85 C and 1.71 V, high passives) is the one to
watch under light, because no locked corner runs ff transistors at 1.71 V. Of the 10 figures under
light, 2 are at their worst there (ac_l bw_ambient_mhz and ac_s bw_ambient_mhz), and it misses
bw_s_ambient with 99.98 MHz.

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
| zin_l_100mhz_ohm |  | 150.5 | 188.2 | 162.2 | 182.7 | 153.1 | 171 |
| zin_l_1mhz_deg |  | 0.7561 | 0.8723 | 1.244 | 1.101 | 0.7514 | 0.8561 |
| zin_l_10mhz_deg |  | 1.779 | 2.38 | 1.957 | 2.353 | 1.804 | 2.362 |
| zin_l_100mhz_deg |  | 13.83 | 14.06 | 15.45 | 15.17 | 13.57 | 14.78 |
| zin_l_peak_ohm |  | 220.9 | 269.5 | 240.2 | 268.4 | 223.3 | 257.5 |
| zin_l_peak_mhz |  | 512.9 | 457.1 | 467.7 | 436.5 | 537 | 489.8 |
| zin_l_re_min_ohm |  | 121.7 | 137.3 | 124.8 | 124.4 | 123.4 | 130.2 |
| zin_s_1mhz_ohm |  | 130.8 | 153.5 | 137.3 | 148 | 132.8 | 140.2 |
| zin_s_10mhz_ohm |  | 133.8 | 154.4 | 140 | 149.4 | 135.3 | 141.9 |
| zin_s_100mhz_ohm |  | 155 | 191.5 | 167 | 185.8 | 157.8 | 174.3 |
| zin_s_1mhz_deg |  | 0.6701 | 0.7594 | 1.101 | 0.9693 | 0.6659 | 0.7606 |
| zin_s_10mhz_deg |  | 1.331 | 1.708 | 1.371 | 1.678 | 1.352 | 1.814 |
| zin_s_100mhz_deg |  | 10.81 | 10.41 | 11.67 | 11.5 | 10.54 | 11.68 |
| zin_s_peak_ohm |  | 209.9 | 250.3 | 225.5 | 250.9 | 211.2 | 241.8 |
| zin_s_peak_mhz |  | 478.6 | 446.7 | 446.7 | 426.6 | 489.8 | 467.7 |
| zin_s_re_min_ohm |  | 130.5 | 140.4 | 134.6 | 128 | 132.4 | 139.3 |

## block_zref

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zref_l_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_l_1mhz_ohm |  | 5.695 | 10.51 | 6.057 | 7.608 | 7.254 | 10.66 |
| zref_l_10mhz_ohm |  | 6.372 | 10.92 | 6.563 | 8.164 | 7.974 | 11.42 |
| zref_l_100mhz_ohm |  | 4.668 | 3.754 | 4.375 | 4.113 | 4.18 | 3.926 |
| zref_l_300mhz_ohm |  | 1.159 | 1.086 | 1.104 | 1.093 | 1.154 | 1.139 |
| zref_l_peak_ohm |  | 6.875 | 11.02 | 6.907 | 8.294 | 7.983 | 11.46 |
| zref_l_peak_mhz |  | 46.77 | 6.166 | 42.66 | 27.54 | 12.02 | 7.586 |
| zref_s_1khz_ohm |  | 4.412 | 8.049 | 4.847 | 5.935 | 5.533 | 7.876 |
| zref_s_1mhz_ohm |  | 5.694 | 10.51 | 6.056 | 7.607 | 7.253 | 10.66 |
| zref_s_10mhz_ohm |  | 6.374 | 10.92 | 6.567 | 8.169 | 7.976 | 11.42 |
| zref_s_100mhz_ohm |  | 4.636 | 3.755 | 4.355 | 4.115 | 4.158 | 3.921 |
| zref_s_300mhz_ohm |  | 1.159 | 1.085 | 1.104 | 1.092 | 1.153 | 1.139 |
| zref_s_peak_ohm |  | 6.893 | 11.02 | 6.934 | 8.317 | 7.987 | 11.46 |
| zref_s_peak_mhz |  | 45.71 | 6.166 | 41.69 | 26.92 | 12.3 | 7.586 |
| zref_peak_ohm | at most 13 ohm (zref_peak) | 6.893 | 11.02 | 6.934 | 8.317 | 7.987 | 11.46 |

## stab

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| tia_pm_l_deg |  | 75.97 | 88.01 | 90.56 | 82.02 | 81.75 | 73.39 |
| rcomp_gm_l_db |  | 17.76 | 17.09 | 16.16 | 16.68 | 17.76 | 18.17 |
| refbuf_pm_l_deg |  | 61.47 | 76.26 | 62.46 | 65.02 | 71.57 | 76.61 |
| tia_pm_s_deg |  | 76.9 | 89.86 | 91.58 | 83.64 | 82.81 | 74.87 |
| rcomp_gm_s_db |  | 25 | 24.7 | 23.25 | 23.84 | 25.12 | 25.65 |
| refbuf_pm_s_deg |  | 61.73 | 76.33 | 62.8 | 65.27 | 71.69 | 76.65 |
| tia_pm_deg | at least 65 deg (stability_tia_wire2), at least 60 deg (stability_tia) | 75.97 | 88.01 | 90.56 | 82.02 | 81.75 | 73.39 |
| rcomp_gm_db | at least 6 dB (stability_rcomp) | 17.76 | 17.09 | 16.16 | 16.68 | 17.76 | 18.17 |
| refbuf_pm_deg | at least 45 deg (stability_refbuf) | 61.47 | 76.26 | 62.46 | 65.02 | 71.57 | 76.61 |

## ac_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.59 to 78.62 | 81.34 to 81.5 | 81.02 to 81.02 | 81.34 to 81.43 | 78.66 to 78.72 | 78.86 to 78.98 |
| f_3db |  | 1.035e+08 to 1.051e+08 | 7.646e+07 to 7.729e+07 | 8.595e+07 to 8.664e+07 | 7.992e+07 to 8.089e+07 | 1.019e+08 to 1.034e+08 | 9.571e+07 to 9.824e+07 |
| zt_db | 78 to 82 dBohm (zt_l) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| bw_mhz | at least 50 MHz (bw_l) | 105.1 | 77.29 | 86.64 | 80.89 | 103.4 | 98.24 |
| bw_ambient_mhz | at least 50 MHz (bw_l_ambient) | 103.5 | 76.46 | 85.95 | 79.92 | 101.9 | 95.71 |
| zt_ambient_db | 78 to 82 dBohm (zt_l_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |

## ac_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| zt_ref |  | 78.59 to 78.62 | 81.34 to 81.5 | 81.02 to 81.02 | 81.34 to 81.43 | 78.66 to 78.72 | 78.86 to 78.98 |
| f_3db |  | 1.567e+08 to 1.628e+08 | 9.998e+07 to 1.036e+08 | 1.102e+08 to 1.126e+08 | 1.044e+08 to 1.076e+08 | 1.554e+08 to 1.614e+08 | 1.488e+08 to 1.569e+08 |
| zt_db | 78 to 82 dBohm (zt_s) | 78.62 | 81.5 | 81.02 | 81.43 | 78.72 | 78.98 |
| bw_mhz | at least 100 MHz (bw_s) | 162.8 | 103.6 | 112.6 | 107.6 | 161.4 | 156.9 |
| bw_ambient_mhz | at least 100 MHz (bw_s_ambient) | 156.7 | **99.98** missed | 110.2 | 104.4 | 155.4 | 148.8 |
| zt_ambient_db | 78 to 82 dBohm (zt_s_ambient_mismatch, nominal) | 78.59 | 81.4 | 81.02 | 81.36 | 78.66 | 78.86 |

## step_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.9959 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.336 | 0.8758 | 1.297 | 1.106 | 1.103 | 0.9184 |
| v_high |  | 1.425 | 0.9979 | 1.413 | 1.228 | 1.193 | 1.012 |
| overshoot_on |  | 2.218 | 1.626 | 1.402 | 1.912 | 2.18 | 2.909 |
| overshoot_off |  | 2.271 | 1.678 | 1.438 | 1.996 | 2.196 | 3.008 |
| overshoot_pct | at most 5 % (overshoot_l) | 2.271 | 1.678 | 1.438 | 1.996 | 2.196 | 3.008 |

## step_s

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.338 | 0.8777 | 1.298 | 1.108 | 1.105 | 0.921 |
| v_end |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_low |  | 1.337 | 0.8777 | 1.298 | 1.108 | 1.104 | 0.9188 |
| v_high |  | 1.424 | 0.996 | 1.411 | 1.226 | 1.192 | 1.012 |
| overshoot_on |  | 1.137 | 0.002198 | 0.0008882 | 0.002553 | 0.8988 | 2.462 |
| overshoot_off |  | 1.325 | 0.001776 | 0.001776 | 0.001702 | 1.028 | 3.222 |
| overshoot_pct | at most 5 % (overshoot_s) | 1.325 | 0.002198 | 0.001776 | 0.002553 | 1.028 | 3.222 |

## noise_l

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| in_rms_na | at most 160 nA (noise_l) | 113.1 | 131.3 | 107.4 | 134.3 | 111.3 | 138.6 |
| rms_na |  | 112.7 to 121.2 | 131.1 to 135.2 | 107.1 to 113.1 | 134.1 to 139.7 | 110.9 to 118.3 | 138.3 to 144.6 |
| noise_ambient_na | at most 160 nA (noise_l_ambient) | 121.2 | 135.2 | 113.1 | 139.7 | 118.3 | 144.6 |

## psrr

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| psrr_l_db |  | 32.65 | 31.2 | 30.47 | 31.92 | 32.88 | 34.45 |
| psrr_s_db |  | 39.69 | 35.97 | 37.73 | 45.69 | 36.53 | 38.27 |
| psrr_db | at least 20 dB (psrr), at least 30 dB (psrr_stretch, stretch) | 32.65 | 31.2 | 30.47 | 31.92 | 32.88 | 34.45 |
| psrr_ambient_db | at least 20 dB (psrr_ambient_mismatch, nominal) | 26.84 | 28.21 | 30.81 | 28.27 | 27.31 | 29.55 |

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
| f_c |  | 917.2 to 2461 | 860.9 to 2490 | 913.6 to 1907 | 587.7 to 1465 | 1388 to 4458 | 768.8 to 3156 |
| f_u |  | 901.8 to 2524 | 854.7 to 2585 | 903.9 to 1947 | 581.7 to 1502 | 1362 to 4611 | 747.1 to 3268 |
| ph_u |  | -91.33 to -88.71 | -90.18 to -87.69 | -91.42 to -89.51 | -90.52 to -88.51 | -91.3 to -88.09 | -90.6 to -86.84 |
| pm |  | 88.67 to 91.29 | 89.82 to 92.31 | 88.58 to 90.49 | 89.48 to 91.49 | 88.7 to 91.91 | 89.4 to 93.16 |
| dcloop_corner_khz | at most 5 kHz (dcloop_corner) | 2.461 | 2.49 | 1.907 | 1.465 | 4.458 | 3.156 |
| dcloop_pm_deg | at least 60 deg (stability_dcloop) | 88.67 | 89.82 | 88.58 | 89.48 | 88.7 | 89.4 |

## ambient_settle

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rhigh | ss_hot_rhigh | ff_cold_rlow | ff_hot_rlow |
|---|---|---|---|---|---|---|---|
| v_dark |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| v_lit |  | 1.3 | 0.8214 | 1.263 | 1.068 | 1.054 | 0.8646 |
| v_end |  | 1.423 | 0.996 | 1.411 | 1.226 | 1.191 | 1.01 |
| t_on |  | 5.536e-05 | 0.0001668 | 4.496e-05 | 0.0002504 | 2.749e-05 | 0.0001292 |
| t_off |  | 0.001522 | 0.001522 | 0.001522 | 0.001523 | 0.001521 | 0.001522 |
| lit_min |  | 1.3 | 0.8214 | 1.263 | 1.068 | 1.054 | 0.8646 |
| lit_max |  | 1.3 | 0.8214 | 1.263 | 1.068 | 1.054 | 0.8646 |
| shift_mv |  | 123.2 | 174.5 | 148.1 | 157.4 | 136.6 | 144.9 |
| settle_on_us | at most 1000 us (ambient_settle_on) | 35.36 | 146.8 | 24.96 | 230.4 | 7.486 | 109.2 |
| settle_off_us | at most 1000 us (ambient_settle_off) | 1.502 | 2.231 | 2.152 | 2.795 | 1.272 | 1.637 |
