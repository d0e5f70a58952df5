# vref carried supply ripple through the bias tracking error

The reference buffer alone passed 7.6 mV of each volt of vdd ripple at 10 MHz to vref at tt, and
12 mV at ss_cold. vref moves Y and X together, so this ripple counts in full at X.

**Cause.** The current source of the follower, Mfs, takes its gate from vbp, which tracked vdd only
to 99% at 10 MHz. The 1% left across its gate and source changed its current, and that change
appeared at vref through 1/gm of Mf1.

**Fix.** The decoupling of vbp and vbpc to vdd was raised from 1.8 pF to 10.8 pF each, so the lines
track vdd to 0.2%, and Mfs got the cascode Mfc. The buffer alone then carried about 3 mV for each volt at tt. Later changes for stability
(refbuf-stability.md) traded some of this back.
