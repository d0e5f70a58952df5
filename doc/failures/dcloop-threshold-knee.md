# The loop took part of the eye's 10 uA reference step

With a threshold of about 9 uA the eye of function_ambient read 117.6% at tt. The function row in
the dark takes its reference step the same way.

**Cause.** The func benches take the eye in percent of the output step between 0 and 10 uA of DC
photocurrent. A DC sweep settles the loop, and near its threshold the loop was already sourcing
(2 uA of 10 uA at tt), so the reference step came out short. The turn-on was also soft, because
the replica clamp let the source's own subthreshold current rise as the integrator's push fell,
and at ff_hot the low-Vt source leaked about 40 nA with its gate at vdd.

**Fix.** The threshold was raised to 13 to 15 uA (tail Mt to W 1.2), the clamp's replica current to
about 1 nA with a 1:1 clamp pair, and Msrc, Mrep and Mpc are standard-Vt devices. At 10 uA of DC the
source then carries 0.01 to 0.05 uA at tt, ss_cold and ff_hot (a scratch operating-point deck, not
kept), and the eye under light reads 96.3% at tt (`signoff sim` of func_ambient on the design of
commit ab379f2). The price is a larger level shift: under light out settles 0.12 to 0.18 V below
its dark level over the five corners (ambient_settle, same design).
