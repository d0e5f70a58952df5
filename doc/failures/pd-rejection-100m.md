# The pseudo-differential rejection at 100 MHz missed 20 dB in two samples

The own row psrr_pd_100m holds the rejection of vod at 100 MHz at 20 dB or more, with the dummy
photodiode 3% off its twin on the worse side and 30 mismatch samples at every corner. The `signoff
sim` run of the psrr bench of `signoff/optrx_pd.toml` at ss_cold with 30 samples (commit d459b80 for
the deck, extracted core, repeated by CI at 43ac57a) gave 19.39 dB in range L at sample 21, against
24.2 dB with nominal devices. The other 29 samples lie between 20.1 and 24.7 dB. The run of every
corner gave 19.93 dB at ff_cold, sample 21, as the only other miss. The rejection at 10 MHz holds
29.4 dB or more in the same runs.

**Cause.** At 100 MHz one channel passes 2.75 V/V of supply ripple to its output in range L at
ss_cold (-8.8 dB), and most of it is ripple at X driving the photodiode capacitance. A scratch AC
run of the nominal ss_cold deck put 57 mV/V on X, 44 mV/V on yc and 25 mV/V on vref at 100 MHz. The
two outputs cancel only as far as the two channels match. In sample 21 the device mismatch alone
leaves 25.0 dB with a matched dummy, and the 3% dummy adds about as much again in phase, so vod
falls to 19.4 dB. The part that does not cancel comes from inside the channels, because the shared
nets carry the same ripple into both.

**Attempts.** Both were run with plain ngspice on the deck that signoff wrote for sample 21, edited
by hand. Neither is kept.

| Attempt | psrr_100m_l_db, sample 21 |
|---|---|
| None (the design as built) | 19.39 dB |
| 108 pF more MIM from vref to vss in the pseudo-differential top, twice the reference decoupling | 19.64 dB |
| 21.6 pF more MIM from vbp and from vbpc to vdd and from vbn to vss in the top | 19.39 dB |

Two more runs of the same deck locate the ripple. With the reference buffer on a separate clean
supply, one output passes -16.8 dB instead of -8.8 dB and vod falls to 14.4 dB. With the bias
block on a clean supply, vod falls to 12.7 dB. The ripple that the shared blocks put on vref and on
the bias lines partly cancels ripple that enters the channel itself, through the large PMOS
sources of the conveyor (Ms2, Mfs and Mrs at L 2 um) whose drains and n-wells face vdd. Decoupling
in the top can only weaken that cancellation, so it cannot reach 20 dB.

**Status.** Not fixed. Less ripple at X needs a change inside the channel cell (the conveyor's
supply path to X and yc), and the channel is the single-ended receiver's own signal path, whose
rows this version must leave as they are. The row is listed in `signoff/pending` with its figure.
`make dummy-tolerance` records the tolerance at which 20 dB holds over the samples.
