# Supply ripple reached X through the M3 mirror input

With a PMOS mirror on the M3 side, as the plan first drew it, 1 V of ripple on vdd at 10 MHz
moved X by 23 mV with Y held by an ideal source at tt. The receiver's supply rejection was 15 to
18 dB at tt, against the 20 dB limit. Ripple on X becomes photocurrent through Cpd, and at 10 MHz
the 10 pF photodiode and the 10 kohm transimpedance multiply it by about 6.3.

**Cause.** Two paths gave about half each. The drain of M3 sat on the diode of the PMOS mirror, one
Vsg below vdd, so the output conductance of M3 carried the ripple to X. The cascoded source of M2
was near triode, because the Y window is narrow at ss_cold and Y sat at its centre.

**Fix.** The M3 side is folded. M3 drains into f, which a cascoded PMOS source holds up and the
common-gate Mfg ties to y, so f follows the quiet y and not vdd. The fold current is returned to Z
by a matched source, so the fold adds no offset. The reference divider in refbuf now sits 0.6 of
the way down the Y window, which leaves the source of M2 more room. In the signoff run of commit
faceaa8 the supply rejection is 22.6 dB at tt and 23.4 to 24.7 dB at the fast corners. The slow
corners still miss the limit (19.2 dB at ss_hot, 11.9 dB at ss_cold) and stay on the pending list.
