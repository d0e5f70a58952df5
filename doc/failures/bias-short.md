# A zero-ohm element starved the reference diode

The first bias cell joined ibias and vbn with a resistor of 0 ohm. At tt the reference diode Mn0
then carried 0.9 uA instead of 20 uA, and every bias line was wrong, while ngspice reported no
error.

**Cause.** A resistor of 0 ohm is not a short that ngspice handles safely. It accepted the
element without an error, and the operating point it found did not carry the reference current
into Mn0.

**Fix.** vbn is now taken from ibias through Rf (res_high_po, about 20 kohm) with C1 to vss. The
pair filters the noise of the reference current, so the element has a purpose as well as a value.
