# Design failures

Each note records one failure met while the receiver was designed, with its cause and its fix.
The figures that describe a failure come from prototype netlists simulated with plain ngspice
and the PDK's continuous models at the corner named, or from `signoff sim` runs of the benches on
intermediate schematics. Those working files are not kept in the project. Figures that describe
the state after a fix name the signoff run that made them.

| Note | Block | Failure |
|---|---|---|
| [bias-short](bias-short.md) | bias | A zero-ohm element starved the reference diode |
| [refbuf-follower-triode](refbuf-follower-triode.md) | refbuf | The flipped voltage follower sat in triode |
| [z-offset](z-offset.md) | ccii | Mirror offset at Z pushed the output into the follower's source |
| [tia-ringing](tia-ringing.md) | tia | The TIA rang by 20% on its own |
| [supply-ripple-at-x](supply-ripple-at-x.md) | ccii | Supply ripple reached X through the M3 mirror input |
| [refbuf-ripple](refbuf-ripple.md) | refbuf, bias | vref carried supply ripple through the bias tracking error |
| [mirror-noise](mirror-noise.md) | ccii | Wide mirrors in weak inversion exceeded the noise limit |
| [fold-bandwidth](fold-bandwidth.md) | ccii | A lean fold current put a slow pole in the M3 path |
| [range-s-peaking](range-s-peaking.md) | tia, ccii | Junction areas and wire loads added peaking in range S |
| [follower-orientation](follower-orientation.md) | sf | The follower was drawn with drain and source swapped |
| [refbuf-stability](refbuf-stability.md) | refbuf | The reference buffer had 18 degrees of phase margin |
| [startup-time](startup-time.md) | refbuf | The output took 5.3 us to settle after power-up |
| [output-cascode-triode](output-cascode-triode.md) | ccii | The Z output cascodes sat in triode |
| [range-switch](range-switch.md) | rcomp | The range switch was a quarter of its leg at ss_cold |
| [input-branch-window](input-branch-window.md) | ccii | The Y window closed at ss_cold |
| [p2-ripple](p2-ripple.md) | ccii | The long M2 source carried ripple onto p2 |
| [fold-return-mismatch](fold-return-mismatch.md) | ccii | The fold and return sources did not cancel |
| [z-cascode-headroom](z-cascode-headroom.md) | ccii | The Z output cascodes ran out of room |
| [tia-phase-margin](tia-phase-margin.md) | tia, ccii | The TIA lost its phase margin |
| [startup-filter-charge](startup-filter-charge.md) | refbuf | The reference filter charged too slowly at power-up |
| [refbuf-level-shift](refbuf-level-shift.md) | refbuf | The level shift of the reference buffer sat in triode |
| [noise-band-edge](noise-band-edge.md) | benches | The noise bench stopped short of 50 MHz |
| [noise-ss-hot](noise-ss-hot.md) | ccii, refbuf | The input-referred noise was over its limit at ss_hot |
| [range-s-low-supply](range-s-low-supply.md) | rcomp, tia | Range S lost its bandwidth at low supply |
| [follower-bias-margin](follower-bias-margin.md) | ccii, sf | The follower's bias device had little room at ss_cold with high passives |
| [m4-crossing-margin](m4-crossing-margin.md) | xstage, ccii | M4 has little room at ff, 85 C and 1.71 V |
| [dark-output-spread](dark-output-spread.md) | ccii, tia | The dark output spread took the follower's bias device out of saturation |
| [z-noise-degeneration](z-noise-degeneration.md) | ccii, tia | The bias currents summed at z set most of the noise |
| [refbuf-impedance](refbuf-impedance.md) | refbuf | The reference buffer broke its impedance line |
| [range-s-crossing-bandwidth](range-s-crossing-bandwidth.md) | ccii | Range S lost its bandwidth at the fast, hot, low-supply crossing |
| [model-range-s-band](model-range-s-band.md) | model | The model's range S bandwidth was low at every corner |
| [pd-dummy-sides](pd-dummy-sides.md) | benches | The vod rejection deck ran every dummy side at one capacitance |
| [pd-startup-figure](pd-startup-figure.md) | benches | The start-up figure of vod was negative |
| [pd-rejection-100m](pd-rejection-100m.md) | channel | The vod rejection at 100 MHz missed 20 dB in two samples |
| [dcloop-cap-multiplier](dcloop-cap-multiplier.md) | dcloop | The integrating capacitor came out eleven times too large |
| [dcloop-hot-leakage](dcloop-hot-leakage.md) | dcloop | Hot leakage took over the loop's integrator |
| [dcloop-source-ripple](dcloop-source-ripple.md) | dcloop | The loop's source carried supply ripple into in |
| [dcloop-threshold-knee](dcloop-threshold-knee.md) | dcloop | The loop took part of the eye's 10 uA reference step |
| [dcloop-floating-bias](dcloop-floating-bias.md) | dcloop | One sample found a dead operating point under light |
| [dcloop-model-fit](dcloop-model-fit.md) | model, dcloop | The loop bent the model's static curves |
