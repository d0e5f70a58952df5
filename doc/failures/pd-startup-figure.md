# The start-up figure of vod was negative

The first start-up deck of the pseudo-differential version took the time until vod stayed within
2 mV of its powered operating point, as the single-ended deck does for out. At tt its `signoff sim`
run (commit 5aa1325) printed settle_us = -0.9, because vod never left the band: both channels power
up alike, and their common ramp cancels in vod. The figure meets the 5 us row only by its sign.

**Cause.** vod alone cannot show start-up. out and outd each take 3.8 us at tt to reach their
operating points, while their difference stays inside 2 mV from the first nanosecond.

**Fix.** The deck now takes the latest of three times, vod, out and outd each within 2 mV of its
final value, and clamps that at zero before the supply reaches 90%. It prints settle_us (the row's
figure) and settle_vod_us beside it. At tt they are 3.79 us and 0 us, and the worst corner is
ff_cold at 4.56 us (the CI run at commit 43ac57a).
