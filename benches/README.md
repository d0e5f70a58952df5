# Testbenches

Each locked figure of laith-optrx has one ngspice deck here, and one more in `pd/` for the
pseudo-differential version. A deck includes the channel cell from `spice/channel.spice` and the top
cell from `spice/optrx.spice` (or `spice/optrx_pd.spice`), drives it as the receiver sees it on the
chip, and prints its figures as `name = number`. signoff supplies the models, corner, temperature and mismatch seed, so a deck
never loads a model library of its own.

## Bench conditions

Every deck uses the same surroundings unless the table below says otherwise.

| Item | Condition |
|---|---|
| Supply | `vdd` from a source of value `{vdd}` |
| Bias reference | 20 uA pushed into ibias from vdd, with 10 Mohm and 1 pF from ibias to ground |
| Range select | A source at 0 V (range L) or `{vdd}` (range S) through 1 kohm |
| Photodiode | Current source drawing photocurrent out of `in`, beside 10 pF (range L) or 3 pF (range S) |
| Load | 1 pF from `out` to ground |

## Benches and figures

| Bench | Figures | Stimulus and measure |
|---|---|---|
| ac_l, ac_s | zt_db, bw_mhz | AC photocurrent of 1 A. zt_db is the output in dB at 1 MHz, and bw_mhz the first fall of 3 dB below it above 1 MHz. |
| step_l, step_s | overshoot_pct | A 10 uA pulse from 20 ns to 120 ns with 0.5 ns edges. Each edge's overshoot is taken against its own settled step, and the worse edge is printed. |
| noise_l | in_rms_na | `.noise` at `out` against the photodiode source from 1 kHz to 50 MHz (inoise_total) |
| psrr | psrr_l_db, psrr_s_db, psrr_db | AC ripple of 1 V on vdd, -20 log10 of the output at 10 MHz. psrr_db is the worse range. |
| idle | power_mw | Dark transient of 4 us. The supply current averaged from 3 us to 4 us, times vdd, with the reference counted. |
| func | eye_l_pct, eye_s_pct, eye_pct | PRBS-7 on-off keying of 0 and 10 uA with 1 ns edges, 100 Mb/s in range L and 200 Mb/s in range S. `scripts/eye.py` prints the vertical opening as a share of the settled 10 uA output step, and eye_pct is the worse range. |
| startup | settle_us | vdd and the reference ramp from 0 in 1 us. The time from vdd at 90% until `out` stays within 2 mV of its powered operating point. |
| stab | tia_pm_deg, rcomp_gm_db, refbuf_pm_deg, each also per range | AC injections in both ranges. `scripts/loop_gain.py` computes the loop gains and prints the worse range of each. |
| thd | thd_pct | 1 MHz sine from 0 to 10 uA in range L. Harmonics 2 to 9 from ngspice's `fourier` over the last period. |
| iref | bw_l_mhz, bw_s_mhz, zt_db | ac_l and ac_s with 18 and 22 uA into ibias. The lower bandwidth of each range and the transimpedance farthest from 80 dBohm. |
| dcloop | dcloop_corner_khz, dcloop_pm_deg | AC from 1 Hz to 10 MHz in the dark and at 10, 20, 40 and 100 uA of steady photocurrent, range L. The corner is where the transimpedance falls 3 dB below its 1 MHz value, and the loop gain is T = H_dark/H_lit - 1, whose phase at unit gain gives the margin. A level whose T stays under 1 is reported as off and skipped, and at least two levels must close the loop. |
| ambient_settle | settle_on_us, settle_off_us, shift_mv | A light step from 0 to 100 uA at 20 us and back at 1.52 ms, range L, on a 300 ns step (about 10^4 points). The last time out is 5 mV from its lit level (or its dark level) after each step. |
| func_ambient | eye_pct (and eye_l10_pct to eye_s100_pct) | func's PRBS-7 on top of 10, 40 and 100 uA of steady photocurrent, each from the operating point with the loop settled. The opening is taken against the dark 0 to 10 uA step, because the loop would null a DC step under light. |

The decks ac_l, ac_s, psrr and noise_l end with a light section: after their dark figures they
repeat the measure at 10, 40 and 100 uA of steady photocurrent under the photodiode source, each
from its own operating point with the ambient-light loop settled, and print the worst as
bw_ambient_mhz, zt_ambient_db (the farthest from 80 dBohm), psrr_ambient_db (both ranges) and
noise_ambient_na. The dark figures come first and are unchanged by it. The copies in `pd/` put the
steady photocurrent on in alone, and the pd psrr deck runs it with the dummy at both edges of its
tolerance.

A figure that could not be measured is not printed, so the run fails rather than report a stale
value. In the step and startup decks a step of the wrong sign, or an output that has not settled by
the end of the run, also leaves the figure unprinted.

## Loop gain

The Rcomp loop closes on the net yc inside the top cell, where X' and Y meet. The stab deck uses
`optrx_probe.inc`, a copy of the top whose ccii xp pin has its own port, and places Tian's probe (a
series voltage source and a shunt current source) between X' and yc. The Rcomp loop is positive
feedback, so rcomp_gm_db is taken from the peak of |T| over the sweep. That bound never exceeds the
classic gain margin.

The TIA loop and the folded follower of refbuf close inside their own cells, where no
probe can be placed. For these the deck pushes a unit current into each net of the loop in turn
(z and tout for the TIA, vref, d and e for refbuf) and `scripts/loop_gain.py` forms the admittance
matrix of those nets. The non-reciprocal part between the gate and the drain of the loop device
(Mt, Mf2) is its transconductance, and the return ratio of that device is the loop gain. Note that
the deck reaches d and e by their names inside refbuf. If those nets are renamed, the matrix becomes singular and the run fails.

## Generated includes

Three includes are written by scripts and committed beside them. Regenerate them after you change
their sources, because the unit tests compare each with its generator's output.

| Include | Written by |
|---|---|
| `prbs7.inc` | `python3 scripts/prbs7.py benches/prbs7.inc` |
| `prbs7_repeat.inc` | `python3 scripts/prbs7_repeat.py benches/prbs7_repeat.inc` (the same pattern, repeated, for ambient_records) |
| `optrx_probe.inc` | `python3 scripts/probe_top.py spice/channel.spice spice/optrx.spice benches/optrx_probe.inc` |

Three copies of the tops are kept by hand and checked by the unit tests against the sources:
`optrx_norcomp.inc` (the channel without Rcomp), `optrx_noloop.inc` and `pd/optrx_pd_noloop.inc`
(the channels without the ambient-light loop). The model's block_tia and block_mirror decks run on
the copies without the loop, because the model leaves the loop out and the loop would flatten
their static sweeps above its threshold.

## Model and block benches

The model bench is a command bench (`scripts/model_bench.py`) that runs three block decks on the
corner's models and netlists, fits the model's parameters to them, runs the model in Icarus Verilog
and in Verilator, and runs ac_l and ac_s on the transistors. It prints bw_err_pct and bw_s_err_pct
(the figures of model_bw and model_bw_s), the model's figures from both simulators, and the model's
predicted range L overshoot. Each range is fitted up to two to three times its own bandwidth
(200 MHz for range L, 400 MHz for range S).

| Deck | What it measures | Data files |
|---|---|---|
| block_zin | Zin at X in both ranges, a unit current pushed into in with no photodiode capacitance | `zin_l_ac.dat`, `zin_s_ac.dat` |
| block_mirror | The ccii's current gain from the X node into z, with z held at its dark level by a source that is switched in after the operating point | `mirror_l_ac.dat`, `mirror_l_dc.dat` and the same for S |
| block_tia | The TIA and follower driven by a current pushed into z beside the ccii, with the photodiode of the range on in | `tia_l_ac.dat`, `tia_l_dc.dat` and the same for S |

The model bench of `signoff/optrx_pd.toml` runs the same script with `--version pd`. Its block
decks are the copies under `benches/pd/`, which place `optrx_pd` with the blind dummy photodiode on
ind, so the fit sees the lit channel with both channels on the shared vref. They measure exactly as
the originals do and write the same data files, and a unit test fails when their control sections
differ. The model is `model/optrx_pd_model.sv`, the channel model on the photocurrent and the
dummy's output at its dark level, because the crosstalk through vref is not modelled and a blind
channel's states stay at zero. Its testbench prints the same figures as the single-ended one,
taken on vod, and bw_err_pct and bw_s_err_pct are taken against `benches/pd/ac_l.sp` and
`benches/pd/ac_s.sp`. Both testbenches take their measurements from `model/optrx_measure.svh`, so
you change a measurement for both at once. Both model benches run their five decks side by side
and then Icarus and Verilator side by side, because the model bench comes among the last runs of
a configuration.

The datasheet curves have decks of their own (`curve_ac`, `curve_step`, `curve_noise`,
`curve_psrr` and `curve_zin`) in the configuration `benches/curves.toml`, which `make datasheet`
runs. Two more decks in `benches/pd/` take the pseudo-differential top at tt. `curve_pd_psrr` runs
the dummy matched, 3% high and 3% low, with the single-ended top beside it on the same supply, and
`curve_pd_crosstalk` gives outd against out for a photocurrent on in. Without mismatch the matched
dummy leaves vod at round-off, so the plot script leaves that curve out and says so in the caption.
To redraw some plots alone from their own runs, pass their names to `scripts/datasheet_plots.py`
with `--only` (for example `--only psrr_versions crosstalk`).

`curve_ambient` sweeps the steady photocurrent from 0 to 100 uA under the AC source at ff_hot and
prints the bandwidth and the 1 MHz transimpedance of both ranges, with the loop (optrx) and without
it (optrx_noloop). `make ambient-plot` runs it alone. `ambient_records` runs func's PRBS-7 on top of
a light step from 0 to 100 uA and back, at func's step ceiling of 100 ps, and prints the settling of
the eye's mid level after each step. It takes a long time on one core, so it runs only from
`make ambient-records`, which writes `doc/ambient_records.md`.

block_zref prints zref_peak_ohm, the larger of the two ranges' largest |Zref| from 1 kHz to 300 MHz,
which the own row zref_peak holds. It is printed only when both ranges were measured.

## Rcomp sweep

`make rcomp-sweep` runs `scripts/rcomp_sweep.py` on the configuration `benches/rcomp_sweep.toml`,
which takes the rcomp netlist from the variable rcomp. The script writes a copy of the rcomp netlist
for each length of one leg and runs ac_l or ac_s, step_l or step_s and stab on each copy at ss_hot,
ff_cold and ff_hot. It then reruns the step deck of the sheet's length and of the length that its
rule takes with 30 samples, and runs `ac_norcomp`, the bandwidth of the receiver without Rcomp
(`optrx_norcomp.inc`, the top cell with X' and Y on vref, which `curve_zin` uses as well). The
stretch rows of that configuration exist only so that signoff runs the samples. The script writes
`doc/rcomp_sweep.md` and its plot.

## Running

Run one bench at one corner with
`signoff sim signoff/optrx.toml BENCH --corner tt --samples 0`. The deck and log of each run stay
under `build/signoff/`, together with the data files that the scripts read. The unit tests of the
scripts run with `python3 -m pytest tests`.

## Crossing corners

The locked corners pair slow transistors with low passives at 1.71 V and fast transistors with
high passives at 1.89 V. The specification's ranges also allow the crossings below, and before
the corners are closed the short benches of every block (block_ccii_op, block_zin, block_zref,
stab, ac_l, ac_s, step_l, step_s, noise_l, psrr and startup) run once at each of them, on the
schematic and with no mismatch samples.

| Crossing | Process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -40 | low |
| ff_hot_lv | ff | 1.71 | 85 | high |
| ss_cold_rhigh | ss | 1.71 | -40 | high |
| ss_hot_rhigh | ss | 1.71 | 85 | high |
| ff_cold_rlow | ff | 1.89 | -40 | low |
| ff_hot_rlow | ff | 1.89 | 85 | low |

Run them with `make crossings`, which writes `doc/crossings.md` and marks every figure that misses
a row of the limits. The crossings are defined in `benches/crossings.toml`, outside `signoff/`, so
CI never runs them. That file holds copies of the cells and benches of `signoff/optrx.toml` and no
rows, because signoff sim exits with an error on a missed row and a failed run could not be told
from a miss. `tests/test_crossings.py` fails when a copy differs from its original. To add a bench
to the crossings, copy its entry into `benches/crossings.toml` and add its name to
CROSSING_BENCHES in the Makefile.

## Pseudo-differential benches

The decks in `pd/` belong to `signoff/optrx_pd.toml`. Each one places `optrx_pd` under the same
conditions as the single-ended decks, with a blind dummy photodiode on ind: the same capacitance as
the photodiode on in beside a current source that stays at zero, and 1 pF on outd as on out. Every
figure is taken on vod = out - outd under the same name as its single-ended twin, so the locked rows
read them unchanged.

| Bench | Figures | Difference from the single-ended deck |
|---|---|---|
| ac_l, ac_s, step_l, step_s, thd | as single-ended | Measured on vod |
| noise_l | in_rms_na | `.noise` at v(out,outd) |
| psrr | psrr_db, psrr_100m_db, each also per range, and the matched and single-output figures | The dummy runs matched, dtol high and dtol low (dtol = 3%), each an alter of one circuit. psrr_db and psrr_100m_db take the worse side and range at 10 and 100 MHz. |
| idle | power_mw | Both channels and the shared blocks |
| func | eye_pct | `scripts/eye.py --output vod` reads the vod column |
| startup | settle_us, settle_vod_us | The later of vod, out and outd settling, because the common part of the power-up cancels in vod |
| stab | as single-ended | The Rcomp probe sits in the lit channel (`optrx_pd_probe.inc`, written by `python3 scripts/probe_top.py spice/channel.spice spice/optrx_pd.spice benches/pd/optrx_pd_probe.inc`). The refbuf loop carries both channels. |
| crosstalk | crosstalk_db, per range too | Largest ratio of outd to out from 1 kHz to 100 MHz for a photocurrent on in |
| dark | offset_abs_mv, offset_mv | Operating point in the dark |

The step decks of both versions and the func decks of `pd/` use the KLU solver, which runs the two-channel matrix about a sixth
faster and gives the same figures to the printed digits (the `.noise` deck keeps the default solver).
Without mismatch the two channels are identical, so the matched figures of psrr print round-off
(above 200 dB) at a nominal corner. They mean something only in the sampled runs.
