Design review
=============

The plan was reviewed before design work started, and a second reading of the plan added case S1.
Each row gives the failing case, its severity, the fix that the design carries (or the reason for
none) and the test or run that covers it. Rows named in the last column are the locked rows of the
specification unless they are marked as the project's own. Unless a row names another run, the
figures in its fix column come from the signoff run at commit c8f7db9 recorded in the README, with
the drawn core extracted, and the crossing figures from ``make crossings`` at the same commit
(doc/crossings.md).

Changes made since the review are listed after the table. They were not reviewed by anyone who
had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1
     - M16 and M17 drawn as copies of M3 and M4 with their sources on X' = Y. Their gates sit at
       fixed offsets from Y, so the replica current is zero and Rcomp does nothing.
     - high
     - M16 and M17 are fifth fingers of the X stage. They share gate and source (x) with M3 and
       M4, and their drains reach xp through one finger of each NMOS mirror.
     - ``make blocks`` (block_ccii_op prints I(X')/Ix, block_zin prints Zin), rows
       overshoot_l_mismatch and overshoot_s_mismatch
   * - R2
     - At ss_cold and 1.71 V the Y window closes and X leaves its window between the mirror inputs.
     - high
     - vref is built from replicas of M1 and M2 in refbuf and placed 0.6 of the way down the Y
       window. The M3 side is folded, so the top of the X window is one cascoded source below vdd
       instead of one PMOS Vsg.
     - ``make blocks`` (block_ccii_op at five corners), row function at every corner
   * - R3
     - Body effect on M3 and M4 moves the X-stage current several times across corners.
     - high
     - Every loop device has its well or p-well on its own source (M3, M16, M4 and M17 on x, M1 on
       n1, M2 on p2). The NMOS wells on x sit over deep n-well tied to x, not to vdd.
     - ``make blocks`` (X-stage current of block_ccii_op at five corners, within 13% of tt)
   * - R4
     - With Ai' = 1 the Rcomp and Zref lines ask for a few ohms up to 300 MHz, and the gain margin
       of the Rcomp loop falls to 5.8 dB.
     - high
     - The replica is one finger in five, so Rcomp is about 140 ohm (range L) and 130 ohm
       (range S) at tt. vref has 108 pF of MIM decoupling. The gain margin of the Rcomp loop is at
       least 17.7 dB (ff_cold). The magnitude of Zref was 13 ohm to 97 ohm below 300 MHz, over the
       14 ohm line of the plan, until G9 below brought it under the line.
     - row stability_rcomp, ``make blocks`` (block_zref)
   * - R5
     - vbp and vbpc decoupled to vss inject ripple through every PMOS source.
     - high
     - vbp and vbpc are decoupled to vdd with 10.8 pF each, vbn to vss.
     - row psrr
   * - R6
     - The supply rejection budget missed capacitance from vdd to X.
     - high
     - No n-well at vdd touches x. The budget is held at the corner with the highest
       transimpedance.
     - rows psrr and psrr_stretch
   * - R7
     - Unfiltered vref noise takes the total over 160 nA.
     - high
     - The vref target passes two RC sections of about 100 kohm and 5 pF before the follower.
     - row noise_l
   * - R8
     - The shared TIA overshoots 8.8% at its 60 degree floor and limits range S.
     - high
     - One TIA for both ranges with Cf of about 64 fF across Rf.
     - rows bw_s, overshoot_l, overshoot_s, stability_tia
   * - R9
     - Rcomp sized as if it halved Zin puts the X pole near 100 MHz at ss_hot.
     - medium
     - rx was sized for bandwidth at ss_hot with the reduced cancellation there.
     - row bw_l at ss_hot
   * - R10
     - Mismatch rows without corners run only at tt.
     - medium
     - Both mismatch rows list all five corners in the locked limits.
     - rows overshoot_l_mismatch and overshoot_s_mismatch
   * - R11
     - A single 100 kHz RC on the vref target settles too slowly for the 5 us start-up row.
     - medium
     - Two sections near 300 kHz.
     - row startup
   * - R12
     - The power and CI-time estimates were off.
     - low
     - Power is measured by the idle bench, and the CI time is reported by the CI run.
     - row power, the CI log
   * - S1
     - Typical corner, range L, 10 MHz, 1 V of ripple on vdd: the translinear loop passes about
       -30 dB of ripple to X, so the supply rejection misses 20 dB.
     - high
     - Held for the plan. A ccii-only run at tt with Y on an ideal source showed 23 mV at X for
       1 V on vdd, and the receiver's rejection was 15 to 18 dB. The drain of M3 on the PMOS
       mirror diode and the near-triode source of M2 gave about half each. The M3 side is now
       folded onto a node that follows y, the drain of M1 is shielded by Mc1 with its gate on p2,
       the source of M2 is cascoded and has more room, and vbp and vbpc track vdd more closely.
       The rejection was 22.6 dB at tt in the signoff run of commit faceaa8, with the slow corners
       still under 20 dB. With the changes of G1 and G9 every corner holds 31.5 dB or more.
     - row psrr, and the project's own row psrr_case_tt (range L at tt, at least 20 dB)

   * - F1
     - Five elements in the input branch closed the Y window at ss_cold (-1 mV), put the M2
       source cascode in triode (-83 mV) and carried 0.050 V/V of ripple onto p2. M4 and M17 were
       in triode at ss_hot and ff_hot.
     - high
     - Ms2 is one L 2 um source on vbp, M1 and M2 run at lower density, the M4 mirror input runs
       at lower density, and the reference target sits a little above the middle of the window.
       The worst margin over the signal path is 52.7 mV (ss_cold) on the extracted core.
     - project row sat_margin (block_ccii_op), row psrr, ``make crossings``
   * - F2
     - The fold source and its return into z had different drain voltages (0.36 V against 0.67 V
       at ss_cold), so 12.6 uA/V of ripple current reached z.
     - high
     - Neither source has a cascode. The return drains into rg, the source of a common-gate Mrg
       with its gate on y, so rg follows y as f does. rg sits 68 mV (ss_cold) to 108 mV (ff_hot)
       above f, because Mrg carries the whole fold current at the width of Mfg. A Mrg wide
       enough to match the two drains put too much capacitance on z for the TIA
       (doc/failures/tia-phase-margin.md). The worst rejection is 24.9 dB (ff_hot), and 21.1 dB at
       the crossing ss, -40 C, 1.71 V with high passives.
     - row psrr
   * - F3
     - The output follower's bias device had 0.218 V across it at ss_cold and gave 0.076 V/V of
       output ripple.
     - medium-high
     - Mb is two L 1.5 um devices and the TIA input device is wider, so the output sits lower. The
       M4 mirror output Mno is trimmed to 9.875 um, which takes most of the dark offset current off
       z and lowers the output further (doc/failures/follower-bias-margin.md). Mb has 81 mV of
       margin at ss_cold and 64 mV at the crossing with high passives. The 0.3 V of the fix
       direction is not met, because a lower output needs a wider Ms or Mt, and both cost TIA phase
       margin. The rejection is 25.1 dB at ss_cold.
     - row psrr, psrr_stretch printed
   * - F4
     - The level shift of the reference buffer had 27 mV across it at ss_cold through the body
       effect of its shield, and the magnitude of Zref reached 97.5 ohm.
     - high
     - The shield Mlc sits in its own p-well on dl, and the follower's source is one long device.
     - project row sat_margin (the reference buffer's devices are in it), rows stability_refbuf
       and psrr, ``make blocks`` (block_zref)
   * - F5
     - The top cell carried no wire load, and with estimated loads the TIA phase margin fell to
       59.3 deg at ss_hot.
     - high
     - Every net of the top cell carries an estimated load scaled by a parameter wire. A 2.6 kohm
       gate resistor in front of the follower device Ms cancels its negative input resistance,
       and Cf is 5.9 um square (doc/failures/tia-phase-margin.md). The margin is 70.2 deg with
       the loads and 66.7 deg with twice the loads, both at ss_hot.
     - rows stability_tia and overshoot_s, project row stability_tia_wire2 (wire = 2)

Review of the changed input branch
----------------------------------

The changed input branch, fold, mirrors, reference buffer, TIA and follower were written up as a
plan and read by one reviewer who had only the specification, the locked limits and that plan.
The reviewer built the circuit from the plan with stand-ins for the bias and the target and ran
it at the corners. The plan it read still had Mrg at 190 um, Ms at 600 um and Mt at 20 um.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - C1
     - The TIA phase margin was 44 to 52 deg at every corner, from the Mrg drains on z and the
       wide Ms gate on tout.
     - high
     - Fixed before the review ended: Mrg is 60 um in four fingers, Ms 200 um and Mt 17 um. With
       the later gate resistor of Ms (F5), the margin is 70.2 deg at ss_hot.
     - rows stability_tia, project row stability_tia_wire2
   * - C2
     - Rcomp acts weakly. X' carries a fifth, so Rcomp referred is about 26 ohm against rx near
       160 ohm, and Zin falls by only about 15%.
     - medium
     - No change to the ratio. The bandwidth rows are met with 58% (range L) and 8% (range S) of
       margin, and a larger Rcomp raises the range L overshoot. Rl was shortened from 2.3 to 1.6
       um and then to 1.2 um (doc/failures/range-s-low-supply.md), and the range L overshoot is
       3.32% with mismatch.
     - rows bw_l, overshoot_l_mismatch, stability_rcomp
   * - C3
     - M4 and M17 keep 56 mV at ff, 85 C, 1.71 V and M1 57 mV at ff_hot, because the x offset
       from y moves by 0.3 V over the corners and the target ignores it.
     - low
     - The target was raised a little above the middle of the window, and dn was lowered with a
       wider Mnd. M4 keeps 56.5 mV at ss_hot, but 26 mV at ff, 85 C, 1.71 V with high passives,
       under the 50 mV aim. Three attempts to raise it broke noise_l, bw_s or the rejection
       (doc/failures/m4-crossing-margin.md). With the M4 mirror on 1.5 kohm (G1) M4 keeps 42.1 mV
       there (doc/failures/range-s-crossing-bandwidth.md), and the aim is listed in
       signoff/pending.
     - project row sat_margin, ``make crossings``
   * - C4
     - With 10 uA flowing into x the output rises to 1.485 V at ss_cold and Mb keeps 0.225 V.
     - low
     - The photodiode draws its current out of in, so light lowers the output and Mb gains room.
       In the dark Mb keeps 0.18 V and 66 mV of margin at ss_cold (F3).
     - project row sat_margin
   * - C5
     - Mrg1 at 60 um leaves rg1 72 mV above f1 at ss_cold, so 4.2 nA/mV of ripple is not
       cancelled at xp.
     - low
     - No change. Mrg1's Vds is its own Vsg, and at 190 um it fell to 41 mV of margin at ff_hot.
       The residue reaches Y through Rcomp as about 0.1 mV/V.
     - row psrr
   * - C6
     - Mf1 of the reference buffer is close to triode at ff_hot (17 mV in the reviewer's model).
     - low
     - Mls runs dense with its body on vss, which lifts d, and Mf1 is now 400 um. The reference
       buffer keeps 56.8 mV at ff_hot.
     - project row sat_margin

Changes since the review
------------------------

* The M3 side of the X stage is folded, as the plan allowed when X leaves its window. The fold
  source is returned to Z and X' by a matched source, and every mirror is now NMOS.
* vbnc is not made. The bias cell has the ports vdd, vss, ibias, vbn, vbp and vbpc, and only the
  TIA's cascode takes vbpc.
* The Z and X' mirror outputs have no cascode (F1 to F3 moved z down, see doc/failures). z is the
  virtual ground of the TIA and the NMOS outputs are referenced to vss.
* The X stage with its replica fingers is the drawn leaf xstage, instantiated from the top beside
  the ccii.
* Six leaf schematics (bias, xstage, rcomp, refbuf, tia and sf) were redrawn by hand in xschem,
  and their netlists matched those of the earlier generated sheets in netgen. The ccii sheet
  stayed the generated grid without wires until G7 below, although this page said until then
  that every leaf was drawn by hand.
* The source follower has a gate resistor Rg in front of Ms, inside the sf cell, so its ports
  are unchanged.

Findings of the model and datasheet stage
-----------------------------------------

These were found while the model, the datasheet and the crossings were built. They were not read
by anyone who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - N1
     - The noise deck's decade sweep ended at 47.9 MHz, so its integral left out the top of the
       band. Integrated to exactly 50 MHz, noise_l was 162.7 nA at ss_hot, over the limit.
     - high
     - The deck integrates the density to 50 MHz itself (doc/failures/noise-band-edge.md), and
       Mf1 of the reference buffer is twice as wide (doc/failures/noise-ss-hot.md). noise_l is
       158.8 nA at ss_hot. The degenerated Z mirrors of G1 bring it to 140.5 nA, under the
       152 nA aim.
     - row noise_l
   * - N2
     - bw_s was 98.8 MHz at ff, 85 C, 1.71 V with high passives, and the range L overshoot with
       mismatch was 4.09% against the 4% aim.
     - medium
     - Rl 1.2 um, Rs 30 um and Cf 5.9 um square with the follower's gate resistor
       (doc/failures/range-s-low-supply.md). bw_s is 103.7 MHz at that crossing and the mismatch
       overshoot 3.32%.
     - rows bw_s and overshoot_l_mismatch, ``make crossings``
   * - N3
     - With twice the wire loads the TIA phase margin was 60.65 deg at ss_hot, under the 65 deg
       aim, because the follower's input showed a negative resistance near crossover.
     - medium
     - See F5. 66.7 deg at ss_hot with twice the loads.
     - project row stability_tia_wire2
   * - N4
     - The follower's bias device kept 43.5 mV at ss, -40 C, 1.71 V with high passives.
     - low
     - See F3. 64 mV at that crossing.
     - ``make crossings`` (block_ccii_op)
   * - N5
     - A real-number model built from one fit of the whole chain would hide which block moved.
     - medium
     - The model takes each block from its own bench (block_zin, block_mirror, block_tia) at the
       corner of the run, and the model bench holds its range L bandwidth to the chain's. The
       worst error is 5.0% (ff_hot). A planted Rcomp leg of three times its length is caught by the
       model's predicted overshoot (fault_rcomp_leg).
     - rows model_bw and model_overshoot_l (own), fault_rcomp_leg

Review of the drawn core
------------------------

The design with its X stage drawn and extracted was read by one reviewer with the
specification, the netlists, the layout script, the extracted core, the model and the sign-off
logs. G6 to G8 came from a clean clone run as a new user runs it and from reading the sources
against the README, and G9 from the review of the plan of the pseudo-differential version. The
figures in the fix column come from ``signoff sim`` runs of every bench at every corner on the
design of commit 6e34db3, with 30 fixed-seed samples for the sampled rows, the X stage extracted
and the other leaves on their schematics. Since the signal path became the channel cell, the
devices draw their mismatch in another order, so the sampled figures of the README's run differ
from these by up to 0.02 dB, 0.01 points of overshoot and 0.3 mV of margin. The nominal figures are
unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - G1
     - Transimpedance with mismatch fell to 77.43 dB at ss_cold (seed 4), because the dark offset
       current summed at z lifted the output by up to 77 mV and left the follower's bias device
       Mb 3 mV of room.
     - high
     - Mfg is 20 um, so f sits at rg and the fold and return sources share their drain voltage.
       The Z and X' mirrors are degenerated with res_high_po (1.5 kohm under the M4 mirror, 5 kohm
       under the fold mirror), and the Z mirror outputs are trimmed for the level of z. The X'
       mirrors are not trimmed (H5). Mt is 25 um, which
       lowers the dark output by about 60 mV (doc/failures/dark-output-spread.md). The
       transimpedance over the samples is 78.40 to 81.62 dB, and the worst saturation margin over
       the samples is 63.8 mV (ff_hot). The same change takes noise_l from 158.8 to 140.5 nA at
       ss_hot (doc/failures/z-noise-degeneration.md).
     - project rows zt_l_mismatch, zt_s_mismatch and sat_margin_mismatch
   * - G2
     - The model's range S bandwidth was 8 to 12% low at every corner, because the fit band ended
       at 200 MHz.
     - medium
     - Each range is fitted up to two to three times its own bandwidth (range S to 400 MHz). The
       range S error is at most 3.8% (ss_cold), and range L at most 4.3% (ff_hot).
     - project row model_bw_s
   * - G3
     - The two Rcomp settings barely differed, and Rcomp pulled Zin only 16% below the bare
       conveyor's.
     - medium
     - Each leg was chosen from ``make rcomp-sweep`` (doc/rcomp_sweep.md) by one rule: the
       highest worst-corner bandwidth that keeps 3.5% nominal overshoot and 8 dB of gain margin.
       Rl is 2.0 um (about 186 ohm) and Rs 6 um, which puts range S at about 130 ohm. Rcomp buys
       17.5 to 26.1% of range L bandwidth over the swept corners, under the 30% aim, because a
       longer leg takes the overshoot over 4% first.
     - rows bw_l, bw_s, overshoot rows, stability_rcomp, the sweep record (listed in
       signoff/pending for the 30% aim)
   * - G4
     - The X-stage gates were contacted at one end, about 1.0 kohm per PMOS finger and 0.53 kohm
       per NMOS finger.
     - medium
     - Every finger is contacted at both ends, about 250 ohm (PMOS) and 130 ohm (NMOS) per
       finger, given beside the devices in layout/xstage.tcl. The cell is 33.25 um by 60.55 um.
     - every row on the redrawn core, signoff/optrx_core.toml
   * - G5
     - signoff labels every row of the mixed run "schematic", and only the extracted noise was
       held.
     - low
     - A pending row whose reason starts with 'tool:' records the label, and the README gives each
       row's view. signoff/optrx_schematic.toml holds the noise with every leaf on its schematic
       (140.1 nA at ss_hot against 140.5 nA extracted).
     - own row noise_l_schematic, signoff/pending
   * - G6
     - ``make`` failed on a fresh clone, because the benches ran before the layout was drawn.
     - high
     - The typical benches depend on the layout, and .ci/run runs ``make`` and then ``make test``
       on the clean clone.
     - .ci/run
   * - G7
     - xschem/ccii.sch was still the generated grid with no wires.
     - high
     - The sheet is drawn by hand with wires and a size note beside each device. Before any size
       change, its netlist was equal to the old one line for line, and netgen reported "Circuits
       match uniquely" with no property errors. The degeneration of G1 was then put onto the
       drawn sheet and matched to its prototype netlist the same way.
     - netgen against the netlists, doc/schematics/ccii.png
   * - G8
     - The 4% overshoot aim with mismatch was missed (4.22%) and in no list.
     - medium
     - Every missed aim is in signoff/pending with its figure. The overshoot with mismatch is now
       at most 3.73% (range S, ss_hot) and 3.29% (range L, ff_hot).
     - rows overshoot_l_mismatch and overshoot_s_mismatch, signoff/pending
   * - G9
     - abs(Zref) was 17 to 46 ohm at 1 kHz and peaked at up to 94 ohm near 4 MHz (ff_hot).
     - medium
     - The reference buffer is a folded flipped voltage follower with a MOS capacitor beside the
       MIM on vref (doc/failures/refbuf-impedance.md). The largest abs(Zref) up to 300 MHz is
       10.8 ohm (ff_hot), and the buffer's phase margin at least 63.1 deg.
     - project row zref_peak, row stability_refbuf


Review of the pseudo-differential plan
--------------------------------------

The plan of the pseudo-differential version was read by one reviewer with the specification, the
plan, the earlier findings and the netlists and records of the single-ended design, by reading
only. P5 also holds for the single-ended receiver and was fixed there as G9. The figures in the fix
column come from ``signoff sim`` runs of every bench of ``signoff/optrx_pd.toml`` at every corner,
with 30 fixed-seed samples for the sampled rows, the X stage extracted in both channels and the
other leaves on their schematics. The README names the signoff run that repeats them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P1
     - Two channels of today's conveyor give about 218 nA on vod at ss_hot against 160 nA. Each
       channel must fall to 113 nA.
     - high
     - Not met. vod carries 190.6 nA at ss_hot and 170.4 nA at tt. A per-device split of the
       ``.noise`` run at ss_hot puts half on each channel and nothing measurable on the shared bias
       and vref, so a channel gives 134.8 nA, and its conveyor (ccii) 86% of that. A channel of
       113 nA needs the conveyor's part cut from about 125 to 101 nA, which is 1.5 times the
       overdrive of its mirrors and sources, beyond the attempts of
       doc/failures/z-noise-degeneration.md. The row stays listed in signoff/pending.
     - row noise_l of signoff/optrx_pd.toml
   * - P2
     - A dummy photodiode 10% off its twin leaves about 18 dB at 100 MHz before any mismatch.
     - high
     - The rejection rows run with the dummy 3% off on the worse side, with the samples.
       ``make dummy-tolerance`` sweeps the tolerance: 20 dB at 100 MHz holds over the samples up
       to 2.5% in range L and 7% in range S, which the datasheet states as the tolerance of use.
       At 3% the worst sample gives 29.4 dB at 10 MHz and 19.39 dB at 100 MHz (ss_cold), so the
       100 MHz row is listed (doc/failures/pd-rejection-100m.md).
     - own rows psrr_pd_mismatch and psrr_pd_100m, ``make dummy-tolerance``
   * - P3
     - With one channel at G1's worst sample, the two supply transfers differ enough to leave 18 to
       24 dB on vod at ss_cold.
     - high
     - G1 was closed on the single-ended receiver first. With both channels drawn for every
       sample and the dummy at 3%, vod keeps 29.4 dB at 10 MHz (ss_cold, sample 24), and 29.5 dB
       with the dummy matched.
     - own row psrr_pd_mismatch
   * - P4
     - A dark offset of 25 mV on vod cannot be reached without slowing the fold mirror below bw_s.
     - medium
     - The target was dropped. The offset is printed by the stretch row dark_offset_pd, at most
       83.3 mV (ff_hot, sample 12), and the datasheet tells the baseband to AC-couple vod or to
       track its threshold.
     - own stretch row dark_offset_pd
   * - P5
     - The crosstalk budget took abs(Zref) as 16 ohm, while the buffer gave up to 94 ohm.
     - medium
     - G9 brought abs(Zref) under 11 ohm. The response at outd is at most -36.4 dB against out
       up to 100 MHz (ss_cold, range L).
     - own row crosstalk_pd, project row zref_peak


Review of the quieter conveyor and of the ambient-light plan
------------------------------------------------------------

The landed design of the margins work was read by one reviewer, who ran single benches and own
scratch decks, and found that no bench ran under steady light (H1 to H5). The plan of the
ambient-light loop that answers H1 and H2 was then read by one reviewer by reading only (A1 to
A5), and the plan was changed before the loop was built. The figures in the fix column come from
the ``signoff run`` of CI at commit a37618a, with 30 fixed-seed samples for the sampled rows, the X
stage extracted and the other leaves on their schematics, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - H1
     - Steady photocurrent inside the datasheet's 0 to 40 uA crushed range S: 64.7 MHz at 40 uA at
       ff_hot, an eye of 49.1%, and 76.58 dB of transimpedance in one sample, because Rf carried the
       whole steady current and Mt left saturation.
     - high
     - Each channel carries dcloop, which holds the current in Rf at 13 to 15 uA and sources the
       rest from vdd into in. Over 10, 40 and 100 uA: bw_l 81.8 MHz (ff_hot), bw_s 103.5 MHz (ff_hot), transimpedance
       78.35 to 81.51 dB with the samples, eye 85.2% (ff_hot). The fast, hot, low-supply crossing gives 99.75 MHz in range
       S under light (doc/crossings.md), listed in signoff/pending.
     - own rows bw_l_ambient, bw_s_ambient, zt_l_ambient_mismatch, zt_s_ambient_mismatch,
       function_ambient, ``make crossings``
   * - H2
     - Supply rejection under 40 uA fell to 19.22 dB in one sample at ss_cold.
     - high
     - The loop returns the conveyor to its dark point, and its source keeps vdd ripple out of in:
       its cascode gate follows vdd under light and turns the cascode off in the dark
       (doc/failures/dcloop-source-ripple.md). Under 10 to 100 uA with the samples: 23.8 dB single-ended (ss_cold, sample 3) and 25.7 dB on vod (ss_cold, sample 26). The
       ripple sources inside ccii and refbuf were left as they are.
     - own row psrr_ambient_mismatch, both versions
   * - H3
     - The power line of the pseudo-differential plan was out of date.
     - medium
     - The loop draws about 3 uA a channel in the dark. Power at tt is 3.91 mW single-ended and
       6.98 mW for optrx_pd.
     - row power of both configurations
   * - H4
     - The 100 MHz rejection of the pseudo-differential version sat at its edge.
     - medium
     - Unchanged in kind. With the dummy 3% off and the samples, 19.24 dB at ss_cold, sample 26 (listed in
       signoff/pending). The datasheet keeps the dummy tolerance of 2.5% (L) and 7% (S).
     - own row psrr_pd_100m
   * - H5
     - Records that no longer held: the X' mirror trims of G1, the drawn-core review's "40 uA keeps
       every device saturated", no tolerance for the reference current, a zref_peak line above 10% of
       the range S leg, and a 40 uA step overshooting 3.99% where the rows step 10 uA.
     - low
     - G1 now says that the X' mirrors are not trimmed. Under light the loop holds the TIA near
       13 to 15 uA, and with 100 uA the worst saturation margin of the signal path is 67.6 mV
       (ff_hot) over the five corners (a scratch copy of block_ccii_op with the light on, not
       kept, on the design of commit a37618a). The datasheet gives 18 to 22 uA into ibias,
       covered by the own rows bw_l_iref, bw_s_iref and zt_iref (78.5 and 104.7 MHz at ff_hot, 78.43 to 81.53 dB). zref_peak is held at 13 ohm
       (10.8 ohm at ff_hot). The datasheet states that the overshoot figures are for 10 uA steps.
     - design review page, datasheet, own rows zref_peak, bw_l_iref, bw_s_iref, zt_iref
   * - A1
     - A loop that nulled the current in Rf at zero would be on in the dark in about 40% of parts
       and hold their start-up for milliseconds.
     - high
     - The threshold is 13 to 15 uA, beyond the dark spread of -4.9 to 5.0 uA over 150 samples
       (sigma 2.3 to 2.5 uA, a scratch deck of the Rf current before the loop was built). In the
       dark the source carries under 1 nA at every corner. Start-up with the samples: 4.28 us (ff_cold, sample 29).
     - own row startup_mismatch, ``make crossings``
   * - A2
     - Settling and corner rows could not both hold from an off rail.
     - high
     - A clamp at the replica's gate, a fast mode once the error passes about 10 uA and a release
       once the current in Rf falls to zero. Tracking corner at 100 uA 1.8 to 3.7 kHz (lower near the threshold), with 88.4 deg or more of phase margin, settling from dark to 100 uA at most 184.9 us (ss_hot).
     - own rows dcloop_corner, ambient_settle_on
   * - A3
     - Light to dark took milliseconds, and no row covered it.
     - high
     - The release sources I2 - 4*I1 into g, so out is back within 5 mV of its dark level in
       at most 7.2 us (ss_hot).
     - own row ambient_settle_off
   * - A4
     - A settling bench with the OOK on top would take 35 to 45 minutes a corner.
     - medium
     - ambient_settle runs the light step alone on a 300 ns step (about 10^4 points). The record
       with the PRBS-7 on top is ``make ambient-records`` (doc/ambient_records.md).
     - CI duration, ``make ambient-records``
   * - A5
     - The lit source and the loop's amplifier add noise and supply ripple that do not cancel in
       vod.
     - medium
     - Rs degenerates the source, the cascode is W 10, and the source's output conductance is
       0.15 to 0.54 uS at 100 uA over the five corners (a scratch operating-point deck, not kept). Noise under light 152.6 nA (ss_hot) single-ended.
       On vod 200.3 nA (ss_hot), which misses 160 nA as the dark figure does (signoff/pending).
     - own rows noise_l_ambient and psrr_ambient_mismatch of both versions
