# Mirror offset at Z pushed the output into the follower's source

At ss_cold the first ccii sank about 18 uA more than it sourced at Z. The offset flowed through
Rf, lifted tout by 0.27 V and the output to 1.62 V, so the follower's current source left
saturation and the transimpedance fell by 5 dB.

**Cause.** The Z mirror outputs were cascoded from the shared bias lines, so their drain voltages
were far from those of the diode-connected inputs. The PMOS and NMOS halves then had different
systematic errors.

**Fix.** The NMOS mirror outputs now take their cascode gate from a local stack (Mbs, Mbc, Mbd)
that places the output drains at the input diode's voltage. In the prototype the residual
offset at Z was about 2 uA, or 30 mV at tout.
