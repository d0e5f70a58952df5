# The model's range S bandwidth was low at every corner

The model bench fitted every block response from 1 MHz to 200 MHz, about twice the range L
bandwidth. In range S the model's bandwidth came out 8 to 12% under the transistors' (95.5 against
108.5 MHz at ff_hot, in the model bench at commit b928521), so the model predicted a bw_s miss
that the transistors did not have, and its range S overshoot was 0.34% against 3.77%.

**Cause.** The range S bandwidth lies near 110 to 150 MHz, so a band that ends at 200 MHz holds
little of the roll-off that sets it. The poles of the mirror and the TIA that lie above 200 MHz
were fitted without data near them.

**Fix.** Each range is fitted up to two to three times its own bandwidth, 200 MHz for range L and
400 MHz for range S (scripts/model_params.py), and the model bench runs ac_s on the transistors and
prints bw_s_err_pct, which the own row model_bw_s holds to 15%. On the same block data at ff_hot the
range S error fell to 2.7%, and in the runs recorded in the README it is at most 3.8% (ss_cold).

## Bands not kept

Fitted on the same block data at ff_hot.

| Range S band end | Model bw_s | Why it was not kept |
|---|---|---|
| 300 MHz | 100.3 MHz | 7.6% low |
| 500 MHz | 105.9 MHz | No better than 400 MHz |
| 600 MHz | 101.9 MHz | 6.1% low |
