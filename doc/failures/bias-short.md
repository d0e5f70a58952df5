# A zero-ohm element starved the reference diode

The first bias cell joined ibias and vbn with a resistor of 0 ohm. At tt the reference diode Mn0
then carried 0.9 uA instead of 20 uA, and every bias line was wrong, while ngspice reported no
error.

**Cause.** ngspice does not treat a zero-ohm resistor as a short that can be relied on, and the
operating point it found had the 20 uA going elsewhere.

**Fix.** vbn is now taken from ibias through Rf (res_high_po, about 20 kohm) with C1 to vss. The
pair filters the noise of the reference current, so the element has a purpose as well as a value.
