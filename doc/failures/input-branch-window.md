# The Y window closed at ss_cold

With a cascoded PMOS source above M2, the input branch stacked five elements. At ss_cold and
1.71 V the floor of Y (Vgs1 plus the Vdsat of Ms1) and its ceiling (vdd less Vsg2 and the Vdsat of
Ms2 and Mc2) left a window of -1 mV. Mc2 sat at -83 mV in triode and p2 carried 0.050 V/V of
supply ripple, so the supply rejection was 11.9 dB.

**Cause.** One gate drop and two source saturation voltages too many for 1.71 V.

**Fix.** Ms2 is one long device (L 2 um) on vbp with no cascode, M1 and M2 run at lower density,
and the M4 mirror input runs at lower density so that dn sits lower. The reference target now
sits a little above the middle of the window. The worst margin of block_ccii_op is 50.5 mV
(Mf1 at ff_hot) in the signoff run recorded in the README.
