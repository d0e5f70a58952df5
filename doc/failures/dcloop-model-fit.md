# The loop bent the model's static curves

With the loop in the channel, the single-ended model bench gave a bandwidth error of 12.8% in
range L and 13.8% in range S at tt, against 4.1% and 2.5% before, and the model's transimpedance
was 76.96 dBohm against 80.18 dBohm on the transistors. Before that, the bench had stopped outright,
because the light section of the ac decks printed zt_ref four times and the bench refuses a figure
printed twice.

**Cause.** The model's block benches sweep DC current up to 40 uA into z (block_tia) and 45 uA of
photocurrent (block_mirror). Above about 13 uA in Rf the loop starts to source current into in,
so the static curves that the model is fitted to flattened, although the loop is off at every AC
point of those benches.

**Fix.** The model describes the signal path without the slow loop, so block_tia and block_mirror
of both versions run on copies of the tops without dcloop (benches/optrx_noloop.inc and
benches/pd/optrx_pd_noloop.inc, checked against the tops by tests/test_datasheet_plots.py). The
ac decks give each light level's measures their own names. The model bench then gives 4.3% and 2.7%
(single-ended) and 3.0% and 2.1% (pseudo-differential) at tt.
