# The output took 5.3 us to settle after power-up

With the reference current ramping up with vdd, the startup bench gave 5.3 us at tt against the
5 us limit. vref was still rising by 90 mV/us at 5 us.

**Cause.** The two RC sections that filter the vref target (100 kohm and 5 pF each) settle slowly,
and X follows vref. While X moves, Cpd draws a current that the TIA turns into an output error, so
the output waits for the filter's tail.

**Fix.** The sections now use 2.5 pF each, which doubles their corner frequency. (With the
about 67 kohm resistors of the design now, the two sections are 3 dB down at 360 kHz.) The half of the
window's top end that comes from vdd is taken off yt by C0 (10 pF), so the faster filter passes no
more ripple than before. The settling time is at most 4.7 us (ff_hot) in the signoff run of commit
faceaa8.
