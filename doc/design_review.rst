.. ============================================================================
.. design_review.rst    plan review findings and their cover
.. ============================================================================

TOMET plan review
=================

1 Scope
-------

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by reading,
and simulated nothing. Each finding below has its failing case, its severity,
the change made or the reason for none, and the test or run that covers it.
No limit of the specification was eased. The second table holds the cases of
a second reading of the plan, the third the faults found in the first
transistor-level cut, the fourth the review of that cut over the corners, the
fifth the review of the drawn core and the model with its revised budgets, and
the sixth the review of the decision in the NMOS phase with a reading of its
revised trim, model and start-up plans.

2 Findings of the plan review
-----------------------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pre-charge PMOS fighting a diode load lets the start overdrive follow
       VDD - Vtp. Sized for 0.28 V at 1.2 V it drifts by 15 % with supply and
       by 30 % at the corners, so the worst of 40 residuals reaches 2.7 to
       3 mV (limit 2.5 mV) and the worst-corner entropy falls to 0.3 to 0.6.
     - serious
     - Drift budget of 0.08 at every corner. VPC is fed from a current source
       and the loads are diode-connected replicas of the pull-down. The
       first cut has a simple mirror whose current follows VDD. The
       threshold-referenced bias cell with its start-up bench is not built yet
       and is listed as pending.
     - trim_dac prints kappa at every corner; offset rows residual and
       residual_typ (40 seeds); start-up bench (pending).
   * - R2
     - The PMOS pair conducts through the release in the sub-VDD setting,
       raising both nodes by 50 to 200 mV in the gap, so the nodes do not
       float for the injection and PMOS mismatch enters.
     - serious
     - The PMOS pair sits on a header driven by HDRB, which falls 0.1 to
       0.3 ns after EVA.
     - resolve prints cm_drift_mv at every corner; row header_delay on the
       clock generator; offset rows at ff_hot.
   * - R3
     - The trim transfer is not linear, so a rounded code leaves 0.66 mV
       (limit 0.6 mV) and a linear model misses by over 0.4 mV above code 19.
     - serious
     - The code is found by a sign search on the transistors and the residual
       is bisected at the code and its neighbour, keeping the smaller.
     - tests of the search on a known logarithmic transfer; row residual_typ;
       row model_agreement (pending with the model).
   * - R4
     - A 0.4 % unit leg needs a long latch-side device, so 63 units load each
       node with about 210 fF, lowering noise and entropy and raising power.
     - serious
     - Latch-side devices are minimum length unit fingers, and the weight sits
       on series devices. The gate load came out at about 40 fF a node
       against a 20 fF budget, because a unit must carry 2.3 % of a side (see
       F3 below).
     - noise bench at codes 0 and +-63; row power.
   * - R5
     - Extraction splits the length error over the drawn fingers, so a
       four-finger pull-down lowers the sub-VDD to VDD ratio to about 0.9.
     - serious
     - Each pull-down is drawn as two 10 um by 0.18 um instances in the
       schematic, as the layout will be.
     - offset and offset_vdd at 40 seeds on the schematic; the extracted core
       is pending.
   * - R6
     - A min-entropy claim of 0.5 bit with alpha = 2^-20 alarms a compliant
       part within its first window.
     - serious
     - Claim 0.25 bit with alpha = 2^-40, cutoffs 161 and 938 of 1024, as
       parameters.
     - health-test bench cases (pending with the health test).
   * - R7
     - A bisection that never checks its bracket returns a constant on a dead
       tile, so sigma reads 0 and the rows pass.
     - moderate
     - Both ends are decided first and must differ in the right sense. A
       bracket that does not flip, an offset beyond it or a mid-rail BIT
       raises, and the bench exits non-zero.
     - tests of the bisection with a stuck decision, +80 mV and a mid-rail
       read.
   * - R8
     - BIT timing is promised from CLK but budgeted from EVA, so BIT can land
       3.4 ns after CLK at ss_cold.
     - moderate
     - The resolve bench prints both times. EVA to BIT is the locked row and
       CLK to BIT has a project row at 2.5 ns.
     - rows resolve_time and clock_to_bit at every corner.
   * - R9
     - The planted faults and a full-code trim bench push CI past 30 minutes.
     - moderate
     - Sign searches, narrow brackets after the first bisection, trim_dac on
       the carries and end points only, and the planted fault on a row that
       runs at one corner. The CPU time of one transient and of the whole run
       is recorded in the design notes.
     - timed CI run.

3 Second reading of the plan
----------------------------

The case of the second reading is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The agreement row compares the model with each seed's own transistor
       transfer at typical, so the calculated offset spread and kappa that
       set the entropy rows never enter it. With half the true spread and a
       kappa of 0.2 at ss_cold, the model reports a median entropy of 0.80
       where the part gives 0.49, and every row passes.
     - serious
     - The model must also predict, at each corner and with the entropy
       bench's own parameters, the spread of the 40 transistor residuals, and
       fail when the two differ by more than the sampling error. The model is
       not built yet, so the rule stands in the pending list.
     - pending item model-spread.

4 Faults found in the first cut
-------------------------------

These faults were found by simulation of the first transistor-level cut.
They changed the trim legs and the core ports, so they are reviewed here
too. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Legs switched at their source start from the floating TAIL level. When
       TAIL falls at release, the legs that the code turns on kick the far
       node down through their gates, which outweighs their current. At code
       +63 the nodes split by -24 mV within 50 ps, and the trim moves the
       offset the wrong way.
     - serious
     - Every latch-side source sits at VSS through its weight device and
       never swings. A switch clocked by EVA on both sides opens the legs of
       A and B together.
     - trim_dac at every corner (sign and steps of the transfer).
   * - F2
     - A side switch or weight device next to a node adds capacitance to one
       node only. About 1.3 mV of offset follows from each fF of imbalance,
       so a shared side switch on the node gave 27 mV at code 0.
     - serious
     - The node-side switch is the EVA switch, present on both sides. Side
       and weight switches sit below the latch-side device.
     - trim_dac offset_code0_mv; offset rows.
   * - F3
     - Inner leg nodes left floating start each cycle from a level set by
       leakage, so code 0 and code -1 differed by 12.9 mV and a band of
       offsets could not be trimmed.
     - serious
     - A minimum NMOS on PCH empties the inner node of each side in
       pre-charge.
     - trim_dac steps across the sign change (codes -1 and 0).
   * - F4
     - Width-scaled single-finger bits did not scale as 2^k (the step at the
       31 to 32 carry was 7.9 mV).
     - serious
     - Each bit is drawn as 2^k unit fingers.
     - row trim_step at every corner.
   * - F5
     - A shared side switch under the legs of a side leaves the far side's
       legs to fill one large node at release once any weight is on. The
       transfer was S-shaped, 0.21 mV for the first code and 1.05 mV near
       code 16.
     - serious
     - Each leg has its own side switch below its weight.
     - row trim_step at every corner.
   * - F6
     - At ss_cold a level near 0.55 V is in the dead zone of the PMOS
       pre-charge switches, so the node left low by the last decision stays
       low. 27 mV of the last bit was left on A - B, and the tile returned 64
       of 128 bits.
     - serious
     - Each node has its own PMOS source switched at VDD. VPC only ties the
       nodes to VDD in the baseline, and floats in the sub-VDD setting.
     - row tile at every corner; resolve deck.
   * - F7
     - The PMOS equaliser alone leaves 0.7 mV of the last bit at tt, so a
       +1 mV input decided the wrong way.
     - serious
     - The equaliser is a transmission gate, with an NMOS on PCH. The
       latch-side source of each leg is emptied on PCH, so it cannot
       discharge into the losing node in pre-charge.
     - rows resolve_time and tile.
   * - F8
     - The first loads (0.5 um by 0.18 um) carried 13 mV of threshold sigma,
       and part of it stayed on A - B behind the equaliser. The sub-VDD
       setting spread more than the baseline (ratio 1.15 against 0.9).
     - serious
     - Loads of 1 um by 2 um.
     - goal precharge_sigma_ratio; rows offset_sigma_typ and
       offset_sigma_vdd_precharge.
   * - F9
     - The unit leg's own mismatch makes the step at a carry differ from one
       unit by more than half a unit, so a seed can be left above 0.6 mV
       after trim.
     - serious
     - Unit of 0.2 um by 0.8 um, at the same W/L as before and 1.8 times the
       area. The trim's range, compression and drift over the corners are
       open with the bias cell.
     - rows residual_typ, trim_step, trim_range_up and trim_range_down.

5 Review of the first cut over the corners
------------------------------------------

The first cut was read as netlists and waveforms, and its resolve and trim_dac
benches were rerun at tt, ss_cold and ff_hot. The items are listed in the
following table, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold -21 mV of the last decision is left on A - B at the end of
       pre-charge (time constant about 1.7 ns), so successive bits are
       correlated.
     - serious
     - Equaliser of a 14 um NMOS and a 10 um PMOS, 0.45 ns at ss_cold with
       the bias cell's pre-charge level.
     - resolve prints imprint_mv at every corner (project row imprint, at
       most 0.05 mV); rows resolve_time, clock_to_bit and tile.
   * - C2
     - The bit is decided at the latch's metastable point near threshold, so a
       current leg's correction follows Id/gm there (kappa +0.80 at ss_cold,
       -0.27 at ff_hot).
     - serious
     - Units of 0.27 um, whose threshold sits about n UT below the pull-down's,
       so their share of current falls with temperature as Id/gm rises. Three
       attempts are recorded in the design notes (6.6).
     - trim_dac prints kappa at every corner (-0.037 at ss_cold, -0.031 at
       ff_hot); make crossings (-0.40 to +0.39, missed, design notes 6.13);
       rows residual and residual_typ.
   * - C3
     - The plan's entropy budget was wrong, and the first transfer was uneven
       (bit 0 0.03 mV, bit 5 10.4 mV).
     - serious
     - One unit a code, each bit 2^k units with per-unit junctions. The
       noise budget of 0.35 mV is not met (0.18 to 0.24 mV).
     - trim_dac step_mv and least_step_mv at every corner; q over sigma_n
       in the design notes (6.8); noise bench.
   * - C4
     - The noise was integrated at the pre-charged balance point.
     - moderate
     - The noise bench holds the latch released and balanced; the pre-charge
       figure is kept as noise_precharge_mv.
     - noise bench at every corner.
   * - C5
     - The nominal code-0 offset is -8.08 mV at ss_cold, a shift that every
       part shares.
     - serious
     - The leg enables are decoded per side, so both sides are in the same
       state at code 0. -0.375 mV is left at ss_cold, which a symmetric node
       load also shows, so its source lies outside the trim (design notes
       6.7).
     - trim_dac prints code0_shift_mv (project row code0_shift, pending).
   * - C6
     - Each part's own untrimmed offset moves between the trim point and the
       corner (rms 1.9 mV at ff_hot).
     - serious
     - The offset bench prints each seed's signed residual, its correction
       and its drift, and make fit fits the residuals against the
       corrections at each corner.
     - rows residual and residual_typ; make fit, recorded in the design
       notes.
   * - C7
     - Same-length minimum units step at least 1.35 mV.
     - serious
     - The unit was chosen from trim_dac runs (design notes 6.6).
     - rows trim_step, trim_range_up and trim_range_down.
   * - C8
     - EVA drives three times its bench load, 8 of 40 seeds find no operating
       point at ss_cold, and CI takes 183 CPU minutes.
     - moderate
     - Clock generator resized and its bench loaded with the tile's own
       blocks. No inner trim node sits between two off devices. The offset
       bench reuses each condition's gap and ratio, bisects the second code
       of the trim pair only where it can win, and reads the corner's
       untrimmed offset near the moved residual. The two clock-generator
       stack nodes that only leakage defined in pre-charge are held, and the
       bench skips ngspice's first plain Newton attempt (design notes 6.11),
       so all 40 seeds simulate at ss_cold. Every search steps out from the
       part's own best guess and bisects the last step, and a decision taken
       once at the same conditions, code and input is not run again, so the
       offset bench takes 90 CPU minutes and .ci/run 163 (design notes 7).
     - clkgen rows at every corner; offset_sigma at ss_cold over 40 seeds;
       CPU time per bench in the design notes.
   * - C9
     - At ss, 1.08 V and 125 C EVA to BIT is 2.504 ns.
     - moderate
     - The 4 um PMOS pair (design notes 6.5). The output latch's sense time
       there is 1.971 ns, and CLK to BIT 2.450 ns and CLK to EVA 0.483 ns since the held bit is
       cleared and the clock generator's turn-off path was widened (design
       notes 6.15 and 6.16).
     - make crossings, recorded in the design notes.
   * - C10
     - At ss_cold the output latch's held bit moves the decision point by
       0.56 mV on a nominal part (-0.337 mV with 1 held, +0.220 mV with 0
       held), because the latch and output PMOS on setb and resetb load them
       according to the levels of their drains. Each bit there depends on
       the previous one, and the code-0 shift row sees it.
     - serious
     - The output latch clears q to 0 and qb to 1 for a pulse after each EVA
       edge, after the flip-flop has sampled BIT and before SAE fires, so
       every decision starts from the same latch state (design notes 6.15).
       The q and qb levels at SAE differ by at most 0.016 mV after a 1 and
       after a 0 at the corners and 0.029 mV at the crossings. The latch's
       remaining asymmetry in the cleared state still shifts the nominal
       code-0 offset by +0.19 mV at ss_cold.
     - row held_state at every corner; row code0_shift, still pending.

6 Review of the drawn core and the model
----------------------------------------

The findings of the review of the drawn core and the model, and of the check of
its revised budgets, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - While the footer was off TAIL charged through the pair and held 0.39 V
       (sub-VDD) and 1.03 V (baseline) at EVA, so both settings released the
       pair near threshold and the 24 um footer set the descent.
     - serious
     - Pull-down fingers of 6 um, so the 24 um footer is twice the pair. TAIL
       is within 16 mV of VSS 50 ps after EVA in the sub-VDD setting and within
       55 mV in the baseline, with no pre-charge current through the pair
       (design notes 10.1).
     - Rows tail_release (every corner) and tail_release_vdd (stretch), printed
       by the resolve deck, which runs the baseline in the same run.
   * - D2
     - The NMOS pair alone gained only 4 from a 1 mV input before HDRB.
     - serious
     - HDRB comes from a current ramp once the pair has gained about 12, 0.50
       to 0.76 ns after EVA, with the pre-charge level near 0.6 V. The gain is
       16.5 to 17.0 at the corners and 17.7 and 21.1 at the two ss crossings
       run (design notes 10.2, 10.4).
     - Row nmos_gain at every corner; rows clock_to_bit, resolve_time,
       header_delay; the ss crossings run for clkgen and resolve.
   * - D3
     - Each part drifted by about 0.7 mV rms from devices outside the pair's
       thresholds, the loads and feeds first at ss_cold.
     - serious
     - Loads and feeds set VPC only, joined to the nodes by NMOS switches, so
       their drift is 0.014 mV at most. The trim's evaluate switches are equal
       1 um halves, which cut their drift at ss_cold from 0.47 to 0.26 mV. The
       pull-down lengths (0.41 mV at ff_hot) are left, and d is 0.45 and
       0.56 mV (design notes 10.5, 10.10, 10.17).
     - Row drift_loads; drift of every device group printed by the entropy
       bench; residual_move_mv per seed and its rms by make fit; row entropy,
       pending.
   * - D4
     - The step was 3.3 times the noise, on nodes of about 225 fF.
     - serious
     - Node of about 78 fF: 6 um fingers, smaller equaliser and current-type
       trim legs. The noise estimate is 0.368 mV at tt and q over sigma_n 1.51
       at tt, 1.50 at ss_cold and 1.43 at ff_hot (design notes 10.3).
     - Noise deck at every corner; q_over_noise printed by the entropy bench;
       row entropy_typ, met at 0.929.
   * - D5
     - Documents behind the netlists: finger comment, A to B coupling, CI
       figure.
     - minor
     - The core's comments give the 6 um fingers, the design notes the 9.9 fF
       of the old core and the 5.05 fF of the new one, and the README the
       present CI run.
     - Reading of the documents against the netlists and the CI run.
   * - D6
     - Health test against a separate reading of the standard.
     - none
     - No fault.
     - Logic bench rows.
   * - D7
     - make tile failed on a fresh clone, because it did not build the drawn
       core.
     - serious
     - make tile depends on the decks and the layout and says what it runs.
     - make tile run on a fresh clone before landing.
   * - E1
     - The far side's 63 unit gates put about 75 fF on a 75 fF node.
     - serious
     - Units gated from a static line VG, so only their drains meet an inner
       node behind the evaluate switch, about 15 fF on each node after EVA. The
       unit's relative sigma r was 7.4 % at 0.8 uA on the 8 um core, before
       the reference was scaled to the 6 um core (design notes 10.6).
     - Noise deck; row residual_typ, met at 0.278 mV in the clean-clone
       .ci/run of 2026-12-24; trim_dac at every corner.
   * - E2
     - Legs to TAIL with no switch on the node cancel their own correction.
     - serious
     - The evaluate switch stays on the node side (1 um NMOS and 1 um PMOS),
       its inner node held at VDD until EVA. Its drift is printed as its own
       group.
     - Group trim_switches of the entropy bench; trim_dac.
   * - E3
     - At 75 fF the step is 1.87 sigma_n, so entropy_typ fails often.
     - serious
     - Trim gain spread of 1.14 from tt to ss_cold (39.5 against 34.6 mV), and
       q taken where parts land: 0.555 mV at tt against 0.368 mV of noise with
       the bench capacitors on the node (noise deck states it).
     - Row entropy_typ, met at 0.929; row trim_range at ss_cold.
   * - E4
     - The ratio goal rests on the length term that the drift budget shrinks.
     - serious
     - The pair keeps two 0.18 um instances a side. Its length drift is 0.41 mV
       at ff_hot, over the 0.3 mV budget, and the ratio is 1.11, limited by the
       sub-VDD threshold term (design notes 10.11 and 10.17). With 0.35 um fingers the
       length term does act as a current factor that the sub-VDD setting
       suppresses, but three attempts reached 0.99 at best, because the
       current-factor terms are about 0.09 of the threshold term on this kit
       (design notes 10.16).
     - Goal precharge_sigma_ratio, pending; drift of the pull-down length group
       at ff_hot.
   * - E5
     - The worst-corner budget left out kappa.
     - moderate
     - The rhigh's share of the legs' reference and the pre-charge level
       together bring kappa to +0.007 and -0.011 (design notes 10.7).
     - trim_dac kappa at every corner; residual_move_mv.

7 Review of the decision in the NMOS phase
------------------------------------------

The third cut, which decides in the NMOS phase, was read as netlists and
waveforms with a clean-clone .ci/run of commit 1bb021b (28.4 minutes and
179.8 CPU minutes on 8 cores, SIGNOFF OPEN for the tile and SIGNOFF PASS for
the core). Its revised trim, model and start-up plans were then read by hand
by a reviewer who had no part in them (G1 to G5). The ids are those of that
review and are not the faults of section 4. The items are listed in the
following table, each with the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The trim's evaluate switches open at every EVA whatever the code and
       pass a node near 0.5 V, which at 1.08 V and -40 C is close to both
       halves' thresholds. Their mismatch sets 0.80 mV of offset at the trim
       point, and at ss_cold they give 0.256 mV of the nominal part's
       0.338 mV rms drift, ahead of the pull-down thresholds (0.186 mV) and
       current factor (0.104 mV). The residual spreads by 0.525 mV against
       0.315 mV of noise (1.67 sigma_n) and the median entropy is 0.545, where
       0.7 needs about 1.3 sigma_n.
     - serious
     - Open. Per-bit switches that stay off at code 0 were tried in 21
       attempts on a side branch (design notes 11.3). The best closes a set
       bit's switches only from EVA to HDRB, brought the trim group's drift
       at ss_cold to 0.0009 mV and met every trim_dac and resolve row, but
       the NMOS gain at the +-63 flip point is 5.5 against 10 and the 15 to
       16 carry -10.2 % at ff_hot, so it was not merged. Pending as
       trim_code0.
     - Group trim_switches of the entropy bench at every corner, and row
       entropy.
   * - F2
     - With bit 3 of side B drawn at four units its single-bit change reads
       -2.20 mV, but the model's largest step only rises from 0.705 to
       0.965 mV, inside row model_step's 1.0 mV. The model interpolates each
       code's strength per unit in log2 between the codes +-2^k and so
       spreads a short bit over its neighbours, which leaves the planted
       fault a listed miss.
     - serious
     - Fixed: the transfer is built from the bits' own weights with the
       expansion of G2 (design notes 9.1). In the clean-clone run of
       4d5fcaf the planted short gives a largest model step of 3.04 mV
       against 0.754 mV clean, so row model_step catches it.
     - Row model_step, which the planted fault short_trim_bit must fail; row
       model_agreement; pytest known answers of the transfer.
   * - F3
     - Over the 40 seeds at ss_cold the frozen trim's residual moves by d =
       0.447 mV rms against a sigma_n of 0.315 mV. By a fit over the seeds,
       the untrimmed offset moves by 0.340 mV rms (-0.044 times the part's
       offset and 0.256 mV apart from it) and the correction by 0.183 mV rms
       (-0.013 times itself and 0.171 mV apart), so where the parts land the
       trim gain shrinks by 1.3 % while the offset it cancels shrinks by
       4.4 %. The gain's move also depends on the code (-0.040 at +-2,
       -0.023 at +-8, +0.046 at +-63, design notes 10.17), and the entropy
       bench reads it at +-63 only. A kappa of -0.03 would raise the model's
       entropy at ss_cold from 0.545 to 0.80, but its residual spread would
       fall to 0.32 mV against the transistors' 0.49 mV and fail
       model_spread_ratio, because the full-scale kappa now stands in for
       drift that the sensitivities miss. At ff_hot d is 0.548 mV, nearly
       all of it the untrimmed offset's own move (0.554 mV, slope -0.027),
       from the pull-down lengths.
     - serious
     - Open for the trim, done for the model. The model takes each
       corner's own bit weights and the correction's own move (design notes
       11.2). A trim gain that follows the part's own offset was not
       attempted in this cut. In the clean-clone run of 4d5fcaf d is
       0.447 mV at ss_cold and 0.551 mV at ff_hot against sigma_n of 0.315
       and 0.442 mV. Pending as trim_gain_follows_offset.
     - Offset bench residual_move and make fit (d and its fit on the
       untrimmed offset and on the correction) at each corner; goals
       model_spread_ratio at every corner.
   * - F4
     - The PDK draws a current-factor sigma of 0.5 % um against 3.9 mV um of
       threshold, so at the baseline's measured weight of 72 mV for a unit of
       relative current factor that term is about 0.09 of the threshold term
       at any area. The length term reached 0.39 of it at best, where 0.48 is
       needed even if the sub-VDD setting lost all of its own other terms.
       The sub-VDD setting does lower the current-factor weight to 43 mV, but
       the pair's thresholds, the same devices in both settings, weigh 1.16
       against 1.04. The best figures are 0.99 by sensitivity on the
       schematic core, 1.03 over 40 seeds on the side branch and 1.11 in the
       design.
     - out of reach
     - Analysis accepted, with no fix within the specification. The ratio is
       1.11 over 40 seeds at tt in the clean-clone run of db1aa81 (extracted
       core). A goal takes no out_of_reach key, so the goal stays in the
       pending list with a reason that starts with out of reach, and the
       README and datasheet give the measured weights and why the ratio
       misses (design notes 10.16).
     - Row offset_vdd and goal precharge_sigma_ratio, pending as out of
       reach.
   * - F5
     - make crossings gives kappa +0.196 at ss with fast passives, -40 C and
       1.08 V, +0.127 at ff with slow passives and -0.095 at ff with 125 C and
       1.08 V, against the 0.02 budgeted. A part with a 10 mV correction from
       such a lot moves by about 2 mV from its trim point, so its bits are
       nearly constant. The feed current is a gate-source voltage over an
       rhigh, so the resistor corner moves the pre-charge level and with it
       the trim gain's temperature coefficient.
     - serious, outside CI
     - Open, not attempted in this cut. Budget: kappa within +-0.05 at
       every crossing. make crossings was rerun on the node capacitors
       of H1 (design notes 12.5). Pending as crossings and
       trim_gain_follows_offset.
     - make crossings, which prints kappa at every crossing.
   * - F6
     - The design notes had grown to 529 lines, mostly narrative, where the
       field keeps each failure as a short note with its cause and fix and a
       series of attempts as a table. The README's CI figure names an
       earlier run than the last.
     - minor
     - Fixed: sections 6 to 10 of the design notes hold each failure as a
       short note and each series of attempts as a table, with every figure
       and its run kept, and section 11 follows that form. The README and
       datasheet name the run of this cut.
     - The design notes in this form; the README against the final CI run.
   * - F7
     - The entropy formula applied to the offset bench's own 40 residuals
       after a frozen trim, with each corner's noise estimate, gives medians
       of 0.937 at tt, 0.778 at ss_cold (90 % bootstrap 0.68 to 0.86) and
       0.550 at ff_hot (0.44 to 0.61), against the model's 0.929, 0.545 and
       0.725. The model is wrong by 0.23 and 0.17 in opposite directions
       while the spread goals pass (0.94 and 1.19), because the residuals
       are not normal. At ss_cold a few parts of 5 to 15 mV drift far (worst
       1.73 mV, correlation with the offset -0.65) while the median part
       moves little, and at ff_hot the median part moves by about sigma_n
       (mean -0.118 mV, no correlation) from the pull-down lengths' drift
       (0.41 mV), so there the transistors say the row misses. With no
       mismatch on the four evaluate switches (mm_ok = 0, offset bench,
       40 seeds, ss_cold) d fell from 0.447 to 0.271 mV and the
       transistor-implied median rose to 0.882, which confirms F1.
     - serious
     - Partly fixed. The offset bench prints each seed's entropy with the
       nominal part's noise estimate at its corner, and make fit prints the
       median with its 90 % bootstrap band: 0.937, 0.778 and 0.550 against
       the model's 0.931, 0.760 and 0.729 in the clean-clone run of
       4d5fcaf, which agree at tt and ss_cold but not at ff_hot. The length
       drift was not attempted. Pending as transistor_entropy_ff_hot and,
       since signoff has no median statistic, median_entropy_statistic.
     - The offset bench's entropy of its own residuals beside the model's at
       every corner, as a project row beside row entropy.
   * - G1
     - Both shared inner nodes now join A and B at every EVA, so their
       capacitance and charge are common mode. A switch opened only on the
       enabled side would put four inner nodes of about 1.5 fF each on B at
       code 15 and one at code 16, and at about 1.3 mV a fF of one-sided
       capacitance (design notes 2.2) the 15 to 16 step would reach 1.6 mV
       or more against 1.0 mV. Inner nodes held at VDD would also dump about
       4 mV onto B through bit 0 alone, and removing the dump at code 0 also
       removes the lift that it gives the release common mode, on which the
       NMOS gain depends (16.5 to 6.3 when that charge changed sign, design
       notes 10.13).
     - serious
     - Tried with F1 and not merged: bit k's switches close on A and B
       together whenever bit k is set on either side, with identical inner
       nodes held at VPC. The 15 to 16 carry stayed within 10 % at tt and
       ss_cold and was -10.2 % at ff_hot, and the NMOS gain at +-63 fell to
       5.5 (design notes 11.3).
     - trim_dac at every corner, and the resolve deck at codes 0 and +-63.
   * - G2
     - At ss_cold the bit sum is 14.452 mV at code 31 and 15.513 mV at code
       32, a step of 1.061 mV, because single bits are expanded too. One
       expansion that lifts the full-scale sum from 29.965 to 33.02 mV makes
       that step 1.1 to 1.2 mV where the transistors step about 0.5 mV, so
       row model_step would fail on every landing and could not tell the
       planted short from a healthy part.
     - serious
     - Fixed: each bit's weight is normalised by the expansion at its own
       unit count, T(c) = E(c) x (sum over the set bits of w_k / E(2^k)),
       with ln E quadratic in the units on, fitted at code 31 and at full
       scale (design notes 9.1). Row model_agreement's per-seed check
       bisects each seed's own set bits, and its worst seed is 0.109 mV in
       the clean-clone run of 4d5fcaf.
     - Row model_step; the planted fault short_trim_bit; row
       model_agreement; pytest known answers of the transfer.
   * - G3
     - A successive approximation of the start-up trim mode that keeps a bit
       only while the majority keeps the sign found at code 0 stops at the
       largest magnitude that has not crossed, so every residual lies between
       0 and q with the part's own sign. With q = 0.55 mV and sigma_n =
       0.35 mV the median residual is 0.275 mV, p = 0.784 and the median
       entropy 0.75, against 0.93 for the nearest code.
     - serious
     - Fix planned for the start-up trim mode: after T0 the search also takes
       N decisions at the next code and keeps whichever code's count lies
       nearer N/2.
     - Not built yet; the Icarus bench's final-code error and the model's
       entropy with the search.
   * - G4
     - A part with +2 mV of offset at tt overshoots at codes 32, 16 and 8 by
       at least 2.3 mV (6.6 sigma_n), and the three trials of N = 64 return
       192 equal bits in a row against the repetition cutoff of 161. About
       half the parts, those under about 3.3 mV, do this, and the sticky
       alarm comes back after each reset.
     - serious
     - Fix planned: no sample is valid or leaves the tile before DONE. The
       health test is reset at DONE and must pass a start-up window of 1024
       samples before the first output bit.
     - Not built yet; the Icarus bench with a part under 3 mV.
   * - G5
     - Enabling bit 5 charges 32 unit gates to VG from the decoupling device
       (about 0.8 pF) and a diode of about 1.7 uA, so VG dips by tens of mV
       and recovers with a C/gm of about 16 ns, several cycles, while a
       pre-charge lasts 4 ns. The first sample after each change is also
       decided under the old code, and with a small N these samples decide
       the vote. A transistor run of the search costs a few CPU minutes a
       corner, with CI already at 179.8 of 180.
     - moderate
     - Fix planned: after each change of code the search discards the stale
       sample and a settling count set from VG's recovery at ss_cold. CPU for
       the transistor runs is freed elsewhere in CI.
     - Not built yet; the transistor-in-the-loop bench at every corner.
   * - H1
     - Benches loaded each node with 13.5 fF and read the first decision;
       clocked on 1 fF, the top step read 1.06 mV.
     - moderate
     - 13.5 fF MIM capacitor on each node in the load cell (design notes 12).
     - Row trim_step_top.
