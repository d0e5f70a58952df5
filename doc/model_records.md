# Model records

The records on this page come from the real-number model of laith-optrx, not from transistors. The
model (`model/optrx_model.sv`) follows the receiver block by block: the input impedance that the
photodiode sees, the Z mirror, the TIA and the source follower, each a small linear filter on a
static curve, a polynomial of order 7. Its parameters are fitted to the block benches at one corner,
and here that corner is tt. They are read from `build/model/spec/model/tt/optrx_params.sv`, which
the model bench writes. Verilator 5.046 runs the testbench `model/optrx_records_tb.sv` around the
model at the model's own 2 ps step.

The figures below are from the run of `make model-records` at commit 5a4d75a. You can remake them
with `make model-records`, which runs the model bench at tt
(`signoff sim signoff/optrx.toml model --corner tt --samples 0 --out build/model`) and then
`scripts/model_records.py`. The script keeps one run folder for each record under
`build/model_records/` and rewrites this page and its four eye plots. The target is too long for CI,
which never runs it.

## Distortion

A 1 MHz sine photocurrent swings from 0 to the amplitude A, as the thd bench drives 0 to 10 uA. The
photocurrent is held at A/2 for 1 us before the sine starts, two periods are left for the output to
settle, and the next 4 whole periods are analysed. THD is the root-sum-square of harmonics 2 to 9
over the fundamental, in percent. The table also gives the amplitude of the output's fundamental.

| A (uA) | Fundamental, range L (mV) | THD, range L (%) | Fundamental, range S (mV) | THD, range S (%) |
|---|---|---|---|---|
| 1 | 5.10 | 0.0057 | 5.10 | 0.00564 |
| 2 | 10.20 | 0.0129 | 10.20 | 0.0128 |
| 5 | 25.48 | 0.04 | 25.48 | 0.0399 |
| 10 | 50.87 | 0.0941 | 50.87 | 0.0939 |
| 20 | 101.28 | 0.226 | 101.29 | 0.226 |
| 30 | 151.04 | 0.433 | 151.05 | 0.433 |
| 40 | 199.63 | 0.821 | 199.64 | 0.821 |

The thd bench takes only the last period, interpolated onto 1000 points by ngspice's `fourier`.
Applied to the model's record at 10 uA in range L, that method gives 0.09399%, against 0.09408% from
4 periods.

Note that the static curves of the model are fits to the block benches' DC sweeps, which reach 45 uA
into the mirror and 40 uA out of Z into the TIA. The mirror passes about four fifths of the
photocurrent to Z, so the 40 uA record stays inside both sweeps, and the model must not be driven
beyond them. The distortion is that of the fits, so the thd bench on the transistors remains the
figure for the receiver, and the datasheet gives both.

## Eye

A PRBS-15 pattern (x^15 + x^14 + 1, 32767 bits, with its first 16 bits repeated at the end) keys the
photocurrent between 0 and 10 uA with 1 ns edges, as the func bench does with PRBS-7. Before the
pattern the photocurrent is held at 10 uA and then at 0 for 1 us each, and the output at the end of
each hold gives the settled 10 uA step. `scripts/eye.py` measures the vertical opening over the
pattern as a share of that step. The record keeps one sample for every hundredth of a bit, which is
the phase step of the sweep in eye.py, so the decimation does not change the opening.

| Range | Bit rate (Mb/s) | Bits measured | 10 uA step (mV) | Eye opening (%) |
|---|---|---|---|---|
| L | 100 | 32767 | 101.73 | 99.97 |
| L | 200 | 32767 | 101.73 | 78.04 |
| S | 100 | 32767 | 101.73 | 100.00 |
| S | 200 | 32767 | 101.73 | 99.52 |

Each plot draws every two-bit trace of the pattern from the photocurrent's mid-level crossing, with
the settled dark and 10 uA levels dashed.

![Eye of the model at tt, range L, 100 Mb/s](plots/eye_l_100.png)
![Eye of the model at tt, range L, 200 Mb/s](plots/eye_l_200.png)
![Eye of the model at tt, range S, 100 Mb/s](plots/eye_s_100.png)
![Eye of the model at tt, range S, 200 Mb/s](plots/eye_s_200.png)
