# The noise bench stopped short of 50 MHz

The noise_l deck swept `dec 50 1k 50meg` and printed ngspice's `inoise_total`. A decade sweep with
50 points a decade from 1 kHz has no point at 50 MHz, so the last point was 47.9 MHz and the
integral left out the top 2.1 MHz of the band, where the input-referred density is highest. The
deck reported 158.1 nA at ss_hot. Integrated to exactly 50 MHz, the same circuit gave 162.7 nA,
over the 160 nA limit. The gap was found while the datasheet's noise plot was integrated over the
true band.

**Cause.** ngspice's sweep stops at the last grid point below the stop frequency, and the deck
trusted `inoise_total` to cover the band.

**Fix.** The deck sweeps to 60 MHz and integrates the squared input-referred density itself, with
the last segment interpolated to end at 50 MHz. A 1 kohm resistor at 27 C checks the method
against sqrt(4kT/R x 50 MHz) (28.79 nA, met to four digits). The circuit change that brought the
figure back under the limit is described in [noise-ss-hot](noise-ss-hot.md).
