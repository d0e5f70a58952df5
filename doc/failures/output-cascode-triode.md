# The Z output cascodes sat in triode

The block bench of the ccii showed the cascodes of the Z and X' mirror outputs (Mnc, Mfk and their
replicas) 24 mV to 64 mV into triode at every corner.

**Cause.** The local cascode bias was made by diodes at a higher current density than the mirror
and cascode fingers, so it placed the mirror output drains about 90 mV above the input diode. Z,
the input of the TIA, sat only one Vgs of Mt above ground, which left the cascodes too little.

**Fix.** Mbd and Mbc now run at the densities of Mnd and Mnc, so the output drains sit at the
input diode's voltage, and Mt runs at 40 uA/um, which lifts Z by about 0.1 V. The cascodes have
about 110 mV to 150 mV of margin at tt.
