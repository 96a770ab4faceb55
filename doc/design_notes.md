# TOMET design notes

Each design failure met so far is kept here with its cause and its fix, in the order in which it was found. Figures are from schematic simulations unless a note says otherwise, and each names the bench or command that made it.

## 1 Core and pre-charge

**1.1 The NMOS pair alone regenerates little.** With the header 0.2 ns after EVA, a 1 mV start had grown only to about 3 mV when the PMOS pair came on (scratch core bench, tt). The common mode falls from 0.63 V to near threshold within about 50 ps of release, and the gain of that fall is only a few e-folds. Most of the decision is therefore made near threshold, where Id/gm is close to n·UT (about 33 mV) rather than the 0.14 V that the plan's budget assumes. This sets the trim unit (2.3 % of a side, not 0.46 %) and means the PMOS pair's mismatch is divided by a small gain. Not fixed in the first cut. The 40-seed offset rows measure the result.

**1.2 The pre-charge switches have a dead zone at ss_cold.** In the first cut a mirror fed VPC and the PMOS pre-charge switches passed its current to A and B. At 1.08 V and -40 C a level near 0.55 V is out of reach of both halves of a switch (the PMOS needs about 0.58 V of Vsg with body effect, the NMOS has 0.53 V of Vgs against about 0.5 V). The node that the last decision left low was not charged, and 27 mV of the last bit was still on A - B at the end of pre-charge (resolve deck, ss_cold). The tile returned 64 of 128 bits at ss_cold (tile deck, first whole run). Fix: each node has its own PMOS source, switched at the VDD side where its switch has full gate drive. VPC now only ties the nodes to VDD in the baseline and floats in the sub-VDD setting.

**1.3 The PMOS equaliser alone leaves the last bit on the nodes.** At the sub-VDD level the PMOS equaliser has little overdrive, so the tail of the differential decays slowly. At tt the nodes still held -0.7 mV of the last decision when the next input was stepped, and a +1 mV input decided the wrong way (resolve deck). Fix: the equaliser is a transmission gate, with an NMOS on PCH.

**1.4 Load mismatch behind the equaliser.** The first loads were 0.5 um by 0.18 um, with a threshold sigma of about 13 mV each. With the equaliser's finite resistance a few mV of that stayed on A - B at release, and the sub-VDD setting spread more than the VDD baseline (7.68 mV against 6.69 mV over 40 seeds at tt, first whole run, so a ratio of 1.15 against the 0.9 goal). Fix: loads of 1 um by 2 um, whose W/L keeps the pre-charge level near 0.5 V and whose area holds the mismatch down. The ratio then came out at 4.43 mV over 5.89 mV, 0.75 (offset and offset_vdd benches, 40 seeds, tt, schematic).

**1.5 Memory of the last bit at ss_cold.** After the fixes above, 1.8 mV of the last decision is still on A - B at the end of pre-charge at ss_cold, and it decays with a time constant near 0.8 ns, much slower than the node's own RC (resolve deck). Part of it is that EVA falls 0.65 ns after CLK at ss_cold, which shortens pre-charge to about 4 ns. Not closed in the first cut, see 6.1.

## 2 Trim legs

**2.1 Legs switched at the source kicked the far node.** The first leg ran node, latch-side device, weight device and side switch to TAIL. TAIL floats to about 0.55 V in pre-charge, so the inner nodes of the legs that the code turns on fall by 0.55 V at release. Through the latch-side gate this kicks the far node down, and the kick outweighed the leg current: at code +63 the nodes split by -24 mV within 50 ps of EVA, and code +63 gave +15 mV where -30 mV was meant (scratch core bench with the bisection script, tt). A plain 6 um extra pull-down on one side showed the same kick (-11 mV on the far node before its current took over). Fix: the latch-side source of every leg is held at VSS through its weight and side devices and never swings. A switch clocked by EVA on each side opens the legs of A and B together.

**2.2 One-sided switches next to a node unbalance it.** With a shared side switch between node B and the legs, code 0 gave +27 mV of offset. The node-side switch adds about 20 fF to one node, and the sensitivity is about 1.3 mV per fF of imbalance, because the nodes fall at a rate set by current over capacitance. Fix: the only switch next to a node is the EVA switch, present on both sides at every code.

**2.3 Floating inner nodes set a history-dependent start.** With the EVA switch and nothing else, the inner nodes of the legs that are off floated at a level set by leakage and by the side switch, so code 0 gave -6.1 mV and code -1 gave +6.8 mV. No code could trim an offset between the two. Fix: a minimum NMOS on PCH empties each side's inner node in pre-charge. Codes 0 and -1 then sit 0.25 mV apart.

**2.4 Width-scaled bits did not scale.** With each bit drawn as one finger of width 2^k units, the step at the 31 to 32 carry was 7.9 mV and at 15 to 16 was 3.6 mV (tt, nominal). Narrow unit fingers behave differently from wide ones in the kit's model. Fix: each bit is drawn as 2^k unit fingers (ng = 2^k), which is also how the layout will draw them. The carry steps then fell to 0.56 to 0.75 mV.

**2.5 Side switches shared under the legs.** A side switch shared by the six legs of a side left the far side's legs to fill one large node (about 80 um of junction) at release as soon as any weight was on. That charge cancelled the first legs' current, and the transfer came out S-shaped, with 0.21 mV from code 0 to 1 and 1.05 mV near code 16. Fix: each leg has its own side switch below its weight, so the filled nodes scale with the code.

**2.6 Minimum-length units do not follow their width.** With the decision made near threshold, the narrow minimum-length unit (0.22 um by 0.13 um) was set by narrow-width and short-channel effects. Scaling its width by 0.61 left the range at 42 mV and the steps at 1.1 to 1.5 mV (trim_dac bench, tt). A unit at the pull-down's length followed the plan's law, about u times Id/gm of the pull-down, with steps of 2.7 mV at 0.3 um by 0.18 um. The unit is now set by its W/L at a long length (0.15 um by 0.6 um gave 0.88 mV for the first code and 34 mV at code 63).

**2.7 The shared EVA switch compresses the transfer.** The top codes are compressed by the drop across the shared EVA switch as well as by the logarithmic law: with a 64 um switch the range at code 63 rose from 34 mV to 54 mV at the same first step. A wider switch loads EVA by about 250 fF and was not taken. The first cut has 34 mV of range and a largest step of 1.11 mV at tt, and 26 mV of range and kappa of -0.28 at ff_hot (trim_dac bench, first whole run).

**2.8 Unit mismatch sets the largest steps.** A 0.15 um by 0.6 um unit has a threshold sigma of about 13 mV, so the step at a carry can differ from one unit by more than half a unit. One seed of 40 at tt was left with 0.70 mV after trim (limit 0.6 mV, offset bench). The unit was enlarged to 0.2 um by 0.8 um, at the same W/L and 1.8 times the area, and the worst residual of the same 40 seeds fell to 0.61 mV (offset bench, tt, with the residual bracket still at 0.094 mV). The residual bisection now stops at 0.05 mV.

**2.10 The transfer is uneven and its range is short.** With the larger unit, the faster equaliser and the larger loads together, the low bits act too little and the high bits too much: code 1 moves the offset by +0.04 mV (the wrong way), bit 1 by 0.35 mV, and the carries near code 16 step by 1.25 mV, while code 63 reaches only 16.7 mV (trim_dac bench, tt). The charge that the legs of both sides draw at release, which is not in proportion to the code, is the likely cause. The legs need a rework (unit cells, and the inner-node charge taken out of the trim) together with the bias cell. Rows trim_step, trim_range_up and trim_range_down stay pending.

**2.9 Gate load over budget.** The 63 latch-side unit gates on each node come to about 85 fF against the plan's 20 fF. The node is about 150 fF in all, from the coupling ratio of 0.086 measured by the offset bench. The noise estimate at codes 0 and +-63 is 0.30 to 0.38 mV rms (noise bench, first whole run). Not fixed.

## 3 Output latch

**3.1 Low common mode decided wrongly.** At 0.15 V the first sense stage returned the previous bit, because the NAND latch loaded its two outputs differently with the held bit. Fix: set and reset drive the bottom NMOS of each stack, where the load is the same in either state.

**3.2 Static current from the low common-mode pair.** The PMOS input pair drew about 4 uA for the rest of evaluate once a core node sat at 0. Fix: a NAND of the two sense outputs switches its supply off once either output has fallen.

**3.3 Delay that did not track the core.** Long-channel NMOS stages alone gave about the same delay at ff_hot as at tt (0.95 and 0.96 ns), because hot mobility loss cancels the lower threshold. Fix: each slow stage has a shorter NMOS in parallel, driven one threshold below its input. EVA to SAE is then 0.65, 0.83 and 1.32 ns at ff_hot, tt and ss_cold (outlatch bench).

**3.4 Slow SAE to BIT path.** It took 0.56 ns at ss_cold. Fix: the SAE inverter trips early with limited crowbar current, and BIT is a second copy of the latch's set gate, one gate shorter.

**3.5 Offset from the output gate's load.** That copy loaded the set output only, and every 20 mV case failed. Fix: a matching gate load on the reset output.

## 4 Clock generator

**4.1 CLK to EVA was 0.55 ns at ss_cold.** PCH took four stages behind a small input inverter. Fix: PCH comes from one NAND and one inverter, and the input inverter favours its falling edge.

**4.2 Power over the 30 uW budget.** The first cut drew 33 uW at tt, 20 uW of it in its own nodes. Fix: two fingers on every device of 1 um or more, PCHB pulled up early through an always-on transmission gate in place of a series stack, and one feedback inverter shared by the header and pre-charge paths (29.3 uW).

**4.3 Gap spread over the corners.** Short inverters spread the non-overlap gap too far between ss_cold and ff_hot. Fix: the gap is set by one long-channel inverter (0.32 um), whose delay grows with temperature.

**4.4 Header enable late at ss_cold.** EVA to HDRB was 0.31 to 0.33 ns. Fix: a short-channel feedback inverter and a wider NOR PMOS (0.29 ns).

**4.5 Wire estimates moved CLK to EVA to 0.500 ns at ss_cold.** Fix: a shorter gap inverter and two feedback inverters fewer. The margin is small: at ss and 125 C CLK to EVA is 0.493 ns (clkgen bench, run once outside CI).

**4.6 EVA carries more than its bench load.** The clock generator was sized with a 24 um footer and one small inverter on EVA. In the tile EVA also drives the trim's two 32 um EVA switches and the output latch's delay, about three times that gate area. Resized in 6.3.

## 5 Benches and measurement

**5.1 The shared library ignores SPICE_USERINIT_DIR.** libngspice reads .spiceinit only from the working folder or the home folder, so the kit's OSDI models did not load. Fix: the session changes into that folder around the library's start-up and fails when no .spiceinit is there.

**5.2 Operating points that converge only by source stepping.** The tile's operating point fails dynamic and true gmin stepping and then converges by source stepping. The session first treated the intermediate "stepping failed" notes as errors. Fix: such a note counts only when no later stepping completes. An operating point that no stepping finds still ends in a transient op, which is an error.

**5.3 Temperature inside one process.** `option temp=` takes effect without a reset, and a reset restores the deck's own temperature. The offset bench therefore changes supply, trim pins and input with `alter` and the temperature with `option`, and never resets, so one mismatch draw serves the trim point and the corner.

**5.4 Control-language traps.** In a deck's control section a `.param` is not a vector (the decks use `.csparam`), vectors made by `meas` are lost when the next analysis makes a new plot (values are carried in `set` variables), and `<` is read as a redirection (the tile deck uses `lt`).

**5.5 BIT read before it settled.** At the ss process the first offset runs failed with BIT mid-rail, because near the flip point the sense stage takes up to 3.4 ns from EVA there and BIT was read at 2.2 ns. Fix: a mid-rail BIT gets one run to 4.5 ns after EVA, still inside evaluate, and only a BIT mid-rail after that fails. The number of such decisions is printed as slow_decisions.

**5.6 Operating points that do not converge.** For two seeds of 40 at ss_cold (seeds 7 and 12 in the first whole run) the operating point at -40 C and 1.08 V failed every stepping. Seed 12 was tried again by hand, and failed the same way after a reset to the deck's own -40 C, with larger iteration limits, with a larger gmin, without the flip-flop and without the kit resistors. Seed 7 was not tried by hand. Not fixed.

**5.7 Command output read as figures.** Every `meas` result is printed as `name = value` and read as a figure. The clock generator and output latch benches send their measurements to /dev/null.

## 6 Corners and mismatch, second cut

The notes below were met while the corners were closed. Unless a note says otherwise, the figures come from `signoff sim signoff/tomet.toml BENCH --corner C` on the tile with the extracted core, or from scratch copies of those decks under /tmp, on one nominal part.

**6.1 Memory of the last bit at ss_cold (closes 1.5).** The resolve deck at ss_cold still held -21 mV of the previous decision at the end of pre-charge, decaying with a time constant of about 1.5 ns. The NMOS equaliser's gate drive there is below threshold once body effect is counted, and the bias cell (6.4) lifted the pre-charge level from about 0.50 V to 0.55 V, which doubled the memory to -40 mV. A 10 um NMOS alone gave 0.73 ns with the bias cell. Fix: a 14 um NMOS and a 10 um PMOS in the equaliser, 0.45 ns at ss_cold (scratch copy of the resolve deck, schematic). The resolve deck now prints the imprint of a 0 and of a 1 on A - B when PCH falls, 0.004 mV at every corner.

**6.2 A large equaliser turned the trim transfer around.** With the 14 um NMOS equaliser on the first-cut legs, code +1 moved the offset by +0.54 mV the wrong way, and the first codes did so up to code 16 (trim_dac, tt). The equaliser's channel charge drops the common mode by about 50 mV when PCH falls, and the legs that a code enables give one node more gate capacitance than the other, so the drop splits into a differential of up to 3 mV before EVA (scratch copy of the offset deck at codes 0 and +8). The PMOS half of the equaliser injects charge of the other sign and halved the drop. The reworked legs (6.6) keep both nodes' loads alike at every code.

**6.3 The clock generator drove three times its bench load.** With the tile's own blocks as its load, CLK to EVA was 0.558 ns and EVA to HDRB 0.315 ns at ss_cold (clkgen bench). Fix: EVA driver of 10 um PMOS and 3 um NMOS, a 3 um NAND, a 3 um PCH driver for the 14 um equaliser and a wider gap inverter PMOS. CLK to EVA is now 0.485 ns at ss_cold, the gap 0.154 ns at ff and -40 C with 1.32 V, and EVA to HDRB 0.108 ns there, against limits of 0.5, 0.15 and 0.1 ns. The clkgen bench now loads the phases with the core, load, bias, trim and output latch cells themselves.

**6.4 Bias cell.** The feeds mirrored a resistor from VBP, so their current followed VDD (143 %/V) and the corner (-44 % at ss_cold, +88 % at ff_hot). tomet_bias forces the current of an rhigh resistor to the gate-source voltage of a moderate-inversion NMOS over its resistance, whose drifts cancel to first order. The feed current is 9.20 uA at tt and stays within -13.3 % and +14.2 % over the three corners and six crossings, with 5.3 %/V at tt and 4.81 uW in the cell (startup bench and scratch decks, schematic). A start-up that pulled VBP to ground held the cell off at tt. The start-up device now draws current from the diode into the resistor node. With the start-up device removed the cell still started from leakage within 2 us at tt and ss_cold, so the startup bench alone cannot show that the device is needed. It stays, because a leakage start is not assured for every part.

**6.5 EVA to BIT at ss_cold.** With the memory gone the resolve deck gave 2.63 ns at ss_cold (limit 2.5 ns). The core regenerated with a time constant of 0.37 ns around a common mode of 0.42 V, and the output latch took 0.8 ns after SAE because the winning node rose slowly through the 2 um PMOS pair. Fix: a 4 um PMOS pair in two fingers and an 8 um header. EVA to BIT is 2.0 ns at ss_cold and CLK to BIT 2.49 ns. The 4 um pair also divides the legs' current by a larger gm, so the first reworked legs lost half their range with it (14.3 mV at tt, trim_dac), which set the next trim attempt.

**6.6 Trim legs, three attempts.** The legs of the first cut gave 16.7 mV of range at tt, kappa +0.80 at ss_cold and -0.27 at ff_hot, and a code-0 shift of -8.08 mV at ss_cold. Each attempt was run with trim_dac at tt, ss_cold and ff_hot.
- Attempt 1, units of two 0.15 um by 0.3 um devices in series, the weight below the units and the side bit decoded into each weight, so that no inner node sits between two off devices and both sides are in the same state at code 0. On the first-cut core the step was 0.92, 0.63 and 1.02 mV and the range 28.8, 14.8 and 33.6 mV, with kappa -0.26 at ss_cold and -0.10 at ff_hot. A weight above the units made the step charge rather than current (three stacked units 2.58 mV, six 2.55 mV). With the repaired core of 6.1 and 6.5 the range fell to 14.3, 12.6 and 11.1 mV and kappa became +0.16 and -0.39.
- Attempt 2, one device a unit. A DC sweep of a 0.15 um device against the pull-down showed that units longer than 0.18 um have a lower threshold (reverse short-channel effect), so their share of current falls with temperature while Id/gm rises. Single units of 0.25, 0.32 and 0.4 um gave kappa of -0.09, +0.04 and +0.07 at ss_cold and 0.00, -0.11 and -0.23 at ff_hot (scratch probe at codes 0, +-8 and +-16), but about 1.1 mV a code at tt, too strong for the 1 mV step.
- Attempt 3, single units of 0.27 um against pull-down fingers of 20 um, which halves the unit's share, with each unit's junctions given as if drawn apart. With the kit's shared-diffusion junctions each larger bit stepped further a unit (0.58 to 0.88 mV at ff_hot from bit 0 to bit 5), and the 31 to 32 carry reached 1.37 mV. With per-unit junctions the largest step is 0.93 mV at tt, 0.70 mV at ss_cold and 1.18 mV at ff_hot, the range 41.9, 30.9 and 52.0 mV, and kappa -0.037 at ss_cold and -0.031 at ff_hot. The spread of the step between ss and ff is the process's own, about 1.7 to 1, and the per-unit step still grows by 40 % from bit 0 to bit 5 at ff_hot, so a step of at most 1 mV at ff_hot and 30 mV of range at ss_cold do not fit together. A wider evaluate switch (48 um) removed the top-code compression but raised the ss_cold step to 1.62 mV. Row trim_step stays pending at ff_hot with 1.18 mV.

**6.7 Code-0 shift at ss_cold.** With no trim legs, the nominal code-0 offset moves from -0.016 mV at the trim point to -0.203 mV at ss, -40 C and 1.08 V, and a plain symmetric 40 fF on each node moves it to -1.17 mV (scratch copies of the offset deck, first-cut core). A symmetric load cannot make an offset, so it exposes an asymmetry that the slower decision at ss_cold lets through, most likely the output latch's, whose sense enable fires before the core has split far at that corner. With the repaired core and attempt 3 the shift is -0.375 mV at ss_cold and 0.000 mV at ff_hot (trim_dac), down from -8.08 mV, against the row's 0.05 mV. The source was then located on a nominal ss part with the offset bench's own code, bisected to 0.01 mV at code 0 (scratch script on the injection bench, extracted core). Swapping A and B at the output latch's inputs turned the shift from -0.369 mV to +0.363 mV, and the schematic core gave -0.387 mV, so the shift is the output latch's and not the drawn core's. Every bench decision starts from an operating point in which the set-reset latch holds 1. With the latch forced to hold 0 by an initial condition, the ss_cold offset is +0.220 mV instead of -0.337 mV, while at the trim point both give +0.032 mV. The latch and output PMOS on setb and resetb present a gate charge that depends on the level of their drains, that is on the bit held, and at ss_cold the sense stage fires while the core has split little, so that load difference reaches the decision. This is also a dependence of each bit on the previous one at ss_cold, about 0.56 mV against a noise estimate of 0.18 mV. Isolating setb and resetb from the latch with a matched pair of inverters would remove it, at the cost of two gate delays on BIT, and CLK to BIT is already 2.49 ns at ss_cold against the project row's 2.5 ns. The held bit is now cleared at the start of every evaluate phase (6.15), which removes the dependence on the previous bit and leaves a shift of +0.19 mV at ss_cold.

**6.8 Noise at the metastable point.** The noise bench now holds CLK high, so its operating point is the released latch's balanced point with footer and header on (common mode 0.39 V at tt). The differential mode has a negative conductance there, and .noise integrates the node noise through it to a kT/C-like figure. The estimate leaves out the noise added while the common mode falls from the pre-charge level, and it is taken at code 0 only, because a trimmed latch has no balanced point. With the 20 um fingers and the 24 um equaliser the node is about 240 fF (coupling ratio 0.057 at tt), and the estimate is 0.20, 0.18 and 0.24 mV at tt, ss_cold and ff_hot, below the 0.35 mV that the entropy budget asks for. The pre-charge figure, kept as noise_precharge_mv, is 0.21 to 0.24 mV. With the mean step of trim_dac (range over 63 codes) q over sigma_n is 3.3 at tt, 2.7 at ss_cold and 3.4 at ff_hot, against 1.7 in the entropy budget. Not closed.

**6.9 Layout.** The core is drawn by layout/tomet_core.py as a cross-quad of the four pull-down fingers with dummies, mirrored about its axis. The first clean GDS coupled A to B by 14.5 fF because the trunks of a half ran 0.26 um apart, and PCH coupled 0.18 fF to A against 0.69 fF to B, which is an offset because the nodes float when PCH falls. The outer trunks were moved out to 3.3 um and PCH is taken out at the top of the equaliser, giving 4.7 fF between the nodes and PCH within 0.01 fF of balance (signoff extract). That 4.7 fF was read before the last changes of the 20 um core, whose final extraction coupled A to B by 9.9 fF. The redrawn 6 um core of section 10 couples them by 5.05 fF, and PCH by 0.165 fF to A against 0.177 fF to B (extracted netlist of the whole run of 2026-12-24). Minimum Metal1 area under lone vias, pSD spacing inside the PMOS rows, a lone Metal2 in the TAIL stack and off-grid rows were DRC faults of the first GDS. A 4 um PMOS pair of one finger shorted A to HDRB in the floor plan, so the pair is two fingers with the node on the middle strip.

**6.10 Residual against correction (make fit).** The fit of the 40 residuals after a frozen trim against each seed's trim correction, from the whole sign-off run of 2026-12-23 (extracted core), is listed below. Kappa is the fitted slope, and the scatter is what remains about the line, the part's own drift that no trim at the trim point can follow.

| Corner | Parts | Kappa | Shift (mV) | Scatter rms (mV) | Residual rms (mV) | Worst residual (mV) | Drift of the untrimmed offset, sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 40 | 0.000 | 0.000 | 0.000 | 0.205 | 0.459 | 0.000 |
| ss_cold | 32 | +0.053 | -0.255 | 0.757 | 0.835 | 1.581 | 0.781 |
| ff_hot | 40 | -0.101 | +0.148 | 0.697 | 0.791 | 1.930 | 0.695 |

The scatter meets the 0.8 mV rms budget of the 2.5 mV row at both corners, against the first cut's 1.9 mV at ff_hot, and is three times the 0.25 mV that the worst-corner entropy budget asks for. Its source was not split further into the current-factor terms and the PMOS pair's share.

**6.11 Operating points that still did not converge.** Seeds 8, 12, 28, 29, 30, 32, 33 and 37 at ss_cold failed their first operating point at -40 C and 1.08 V in every stepping (whole run of 2026-12-23), while the trim point of the same process had converged. A shunt of 1 Tohm on every node let all of them converge, so scratch operating points at ss_cold were compared with shunts of 10 Gohm to 10 Tohm to find the nodes that only leakage defines. Two were in the clock generator, each between two off devices of a stack in pre-charge: hdr_mid (the header-enable NOR) and eva_mid (the evaluate NAND). A 1 Tohm shunt on hdr_mid alone let seven of the eight seeds converge. Fix: a 0.15 um PMOS holds hdr_mid at VDD while PCHB is low, and a 0.15 um NMOS holds eva_mid at VSS while PCH is high, both at the level that the node already has when its stack next conducts. Seed 12 still failed, and a 1 Tohm shunt on any one of nine clock-generator nodes that a gate drives hard let it converge, which is a Newton path rather than a missing DC state. ngspice starts gmin stepping from the point where its first plain Newton attempt ended, and the option noopiter, which skips that attempt, let every one of the eight seeds converge with the old and the new clock generator alike (scratch copies of the offset bench). The offset bench now sets noopiter as well. With both changes all 40 seeds at ss_cold simulate, with an untrimmed sigma of 3.23 mV and a worst residual of 1.74 mV (`signoff sim ... offset --corner ss_cold`, 45 CPU minutes on 6 cores, extracted core).

**6.12 The sub-VDD setting lost its advantage.** Over the same 40 seeds at tt the untrimmed sigma is 2.98 mV in the sub-VDD setting and 2.87 mV in the VDD baseline (whole run of 2026-12-23, extracted core), a ratio of 1.04 against the 0.9 goal, where the first cut gave 0.68. Both sigmas fell from 4.8 and 7.1 mV, because the 20 um fingers halve the pair's threshold term and the 4 um PMOS pair divides every current term by a larger gm, so the pair's current-factor term that the sub-VDD pre-charge suppresses no longer dominates the baseline. The contributors were then split by runs in which only one group of devices kept its mismatch (mm_ok=0 on every other instance), 12 seeds a group and setting, the untrimmed offset bisected to 0.05 mV at the trim point (scratch script on the offset bench's own code, tt, extracted core, clock generator of 6.11). The rms offsets are listed below.

| Devices with mismatch | Sub-VDD (mV) | VDD baseline (mV) |
|---|---|---|
| every device | 2.91 | 2.79 |
| pull-down fingers | 2.08 | 2.23 |
| trim (units, weights, enables, EVA switches) | 1.08 | 1.30 |
| PMOS pair | 0.41 | 0.15 |
| rest of the core (footer, header, pre-charge, equaliser) | 0.04 | 0.15 |
| loads and feeds | 0.23 | 0.10 |
| output latch | 0.04 | 0.06 |
| clock generator | 0.04 | 0.06 |

The pull-down fingers give 2.08 mV in the sub-VDD setting, their threshold term alone (3.9 mV um over the root of 20 um by 0.18 um is 2.06 mV), and only 2.23 mV in the baseline, so the current-factor term that the sub-VDD pre-charge suppresses is about 0.8 mV where the plan expected 4.8 mV. Both settings decide at the same metastable common mode once the header is on (review item C2), and the baseline's descent from VDD to that point lasts too short a time to build much of a current-factor differential. The sub-VDD setting also carries the loads and a larger share of the PMOS pair. Even with no trim mismatch at all the ratio would be about 0.94, so no sizing of the trim or the loads reaches 0.9. The goal needs the decision to be taken at the pre-charge level, for example a longer NMOS-only phase before the header, which costs resolve time that ss at 125 C and 1.08 V does not have (CLK to BIT 2.545 ns). No such change was tried. The goal stands pending.

**6.13 Crossings.** The command of `make crossings`, run once with two cores and a scratch output folder, ran its five benches at each crossing (extracted core). The step, ranges and kappa are listed below. The three corners are the ones where temperature and supply pull kappa in opposite directions: a higher supply weakens the legs (larger gm of the 4 um PMOS pair at a higher common mode) and a higher temperature strengthens them, so at ss with -40 C and 1.32 V the range falls to 19.1 mV, and at ss with 125 C and 1.08 V kappa is +0.39. The kappa budget of 0.05 is missed at the crossings.

| Crossing | Largest step (mV) | Range up, down (mV) | Kappa | Code-0 shift (mV) |
|---|---|---|---|---|
| sf, 27 C, 1.2 V | 0.93 | 38.3, 38.3 | 0 | 0 |
| fs, 27 C, 1.2 V | 1.03 | 45.5, 45.5 | 0 | 0 |
| ss, 125 C, 1.08 V | 0.99 | 44.4, 44.4 | +0.385 | -0.094 |
| ff, 125 C, 1.08 V | 1.33 | 59.1, 59.1 | +0.102 | 0 |
| ss, -40 C, 1.32 V | 0.51 | 19.1, 19.1 | -0.403 | 0 |
| ff, -40 C, 1.32 V | 1.06 | 44.4, 44.4 | -0.173 | 0 |

| ss, -40 C, 1.08 V, fast passives | 1.39 | 45.9, 45.9 | -0.159 | -0.281 |
| ff, 125 C, 1.32 V, slow passives | 0.86 | 34.1, 34.1 | -0.091 | 0 |

The other benches of `make crossings` gave the figures below. The feed current follows the resistor corner against the MOS corner: 4.64 uA (-50 % from tt) with ff MOS and slow passives and 11.8 uA (+28 %) with ss MOS and fast passives, out of the +-15 % that the bias cell holds at the corners. At ss, 125 C and 1.08 V, CLK to EVA is 0.515 ns (project row 0.5 ns), CLK to BIT 2.545 ns (project row 2.5 ns) and the output latch's own bench 2.015 ns (project row 2.0 ns), while EVA to BIT, the locked row, is 2.04 ns. The imprint of the last bit is at most 0.0055 mV at every crossing and the start-up error at most 0.0006 %.

| Crossing | CLK to EVA (ns) | Gap (ns) | EVA to HDRB (ns) | EVA to BIT (ns) | CLK to BIT (ns) | Feed (uA) |
|---|---|---|---|---|---|---|
| sf, 27 C, 1.2 V | 0.329 | 0.220 | 0.166 | 1.186 | 1.511 | 9.88 |
| fs, 27 C, 1.2 V | 0.338 | 0.233 | 0.165 | 1.156 | 1.491 | 8.50 |
| ss, 125 C, 1.08 V | 0.515 | 0.348 | 0.263 | 2.036 | 2.545 | 8.49 |
| ff, 125 C, 1.08 V | 0.355 | 0.244 | 0.166 | 1.201 | 1.553 | 10.35 |
| ss, -40 C, 1.32 V | 0.302 | 0.199 | 0.159 | 1.120 | 1.418 | 8.09 |
| ff, -40 C, 1.32 V | 0.228 | 0.155 | 0.109 | 0.707 | 0.933 | 10.43 |
| ss, -40 C, 1.08 V, fast passives | 0.489 | 0.323 | 0.269 | 1.953 | 2.437 | 11.81 |
| ff, 125 C, 1.32 V, slow passives | 0.260 | 0.178 | 0.119 | 0.882 | 1.139 | 4.64 |

These misses are not yet rows of their own, and are listed in signoff/pending under crossings. The CLK to EVA, CLK to BIT and sense-time misses at ss, 125 C and 1.08 V were mended since (6.15 and 6.16), and the others stand.
**6.14 Uneven carries from the trim units' own mismatch.** The clock-generator change of 6.11 added two devices ahead of the core in the netlist, so every seed draws another part. In the new draws seed 19 at tt keeps 0.727 mV after trim against the 0.6 mV row, while the other 39 keep at most 0.47 mV (`signoff sim ... offset --corner tt`, 2026-12-23, extracted core). Its offset of 4.66 mV falls between codes 7 and 8, and code 8 reads beyond -0.73 mV, so the 7 to 8 carry steps by more than 1.45 mV where the nominal part steps by 0.78 mV. A 0.15 um by 0.27 um unit has a threshold sigma of about 19 mV, so the eight units of bit 3 and the seven of bits 0 to 2 differ by a large share of a step on some parts. The model check of section 9 interpolates between the codes +-2^k and misses such parts by up to 0.72 mV (6 of 40 beyond 0.4 mV), and the spread of the tt residuals is 1.38 times the even spread that the entropy bench predicts. Larger units lower this scatter but raise the step, which trim_step already misses at ff_hot (6.6). The sizes trade as follows. If one unit's strength has a relative sigma r, a carry from 2^k - 1 to 2^k units steps by the nominal unit q plus an error of about r q times the root of 2^(k+1) - 1, and the residual after trim exceeds 0.6 mV where a carry's step exceeds 1.2 mV. On seed 19 the 7 to 8 carry is 1.5 mV against a unit of 0.66 mV (offsets bisected to 0.05 mV at codes 0, +-2^k, +-63, 7 and 8, scratch script on the injection bench). Halving r takes four times the unit's gate area, and the units' gates load A and B, so with 63 units of 0.15 um by 0.27 um on each node (about 13 fF per square micron of gate) that adds about 100 fF to nodes of about 240 fF and slows a decision that has 0.08 ns left at ss_cold. A smaller unit q with the same r needs more range per code at ss_cold, which has 31 mV against the 30 mV row, the trade that the three attempts of 6.6 met for trim_step. Not fixed, and rows residual_typ and model_agreement and the tt spread goal stand pending.

**6.15 The held bit cleared each cycle (closes C10).** The flip-flop samples BIT on the rising CLK edge, and EVA rises 0.26 to 0.49 ns later at the corners (clkgen bench), so the bit latch need only hold its bit until then. The output latch now clears q to 0 and qb to 1 for a pulse that starts when EVA rises and ends three gate delays later, the middle one a 0.6 um PMOS: a NAND of EVA and the delayed inverse of EVA drives a 0.8 um PMOS that lifts qb, and a stack of two 0.6 um NMOS gated by EVA and the delayed inverse pulls q down. The pulse ends well before SAE fires (0.65 to 1.32 ns after EVA at the corners, outlatch bench). Every decision then meets the same latch state, and BIT returns to 0 after each EVA edge, so a 1 is a rising BIT and a 0 is read where resetb falls and commits the latch. The runs below are `signoff sim signoff/tomet.toml BENCH --corner C` in a work tree with the change (extracted core, 2026-12-23).
- A first pulse of three minimum inverters with the NMOS stack alone lasted about 110 ps at tt and moved q only to 0.29 V against the 0.3 um hold PMOS, so the latch held its 1 (scratch copy of the outlatch deck). The long-channel middle stage and the PMOS on qb gave a pulse of about 275 ps at tt that takes q to 0 V and qb to 1.2 V.
- BIT falls 0.16, 0.26 and 0.12 ns after EVA at tt, ss_cold and ff_hot when a 1 is cleared (outlatch bench, BIT's fall before the bench read a 0 at resetb).
- The q and qb levels when SAE fires differ by at most 0.016 mV after a 1 and after a 0 at the corners and 0.029 mV at the eight crossings (new row held_state, resolve deck; `signoff sim benches/crossings.toml resolve outlatch`), where the old latch held them a full supply apart.
- On the nominal ss part at -40 C and 1.08 V, whose operating point holds a 1, the code-0 offset is +0.223 mV with the clear (bisected to 0.01 mV, scratch script on the injection bench), the value that 6.7 found with 0 held, against -0.332 mV without it.
- CLK to BIT is 1.455, 2.418 and 1.110 ns (resolve deck), and 2.483 ns at ss with 125 C and 1.08 V where it was 2.545 ns, because a 0 no longer has to flip the latch and is read one gate ahead of where BIT would fall. The output latch's own sense time there is 1.971 ns (was 2.015 ns). Power is 105.8 uW at tt (power deck, 103.2 uW before). The tile returns 128 of 128 bits at every corner, and the trim ranges and step are unchanged within 0.05 mV (tile and trim_dac benches).
- Code-0 shift, attempt 1: the clear itself, which moved the ss_cold shift from -0.375 to +0.1875 mV (trim_dac). Attempt 2: in the cleared state setb's pull-ups (the 0.8 um set PMOS and BIT's 0.6 um PMOS) start each decision with their drains low, while resetb's reset PMOS and dummy have theirs high. Copies of both on resetb, onto a node held low in pre-charge, in place of the reset PMOS that the clear makes redundant, left the shift at +0.1875 mV and cost 2.9 uW more at tt, so they were removed. With the output latch's inputs swapped the shift is -0.195 mV, against +0.188 mV (scratch script, nominal ss part), so the rest is still the latch's own asymmetry in its cleared state. Attempt 3: setb's lower latch NMOS has its drain tied through the on upper device to q, while resetb's sits on an isolated node, so resetb's NMOS was given its drain on VSS and qb's pull-down became the q-gated NMOS alone; the ss_cold offset stayed at +0.2227 mV to 0.01 mV. A fourth probe made the decision-detect NAND symmetric with a second stack in the other order, and moved it by +0.008 mV. Neither was kept (scratch copies of the injection bench, nominal ss part). What distinguishes setb from resetb at the moment the sense stage decides is therefore not found, and the row stays pending.

**6.16 CLK to EVA at ss with 125 C and 1.08 V.** After the clear of 6.15 added its gates to EVA, CLK to EVA there was 0.518 ns against the 0.5 ns row (clkgen bench, `signoff sim benches/crossings.toml clkgen --corner ss_hot_low`). The gap from PCH falling to EVA rising is 0.351 ns there and only 0.155 ns at ff with -40 C and 1.32 V, where the gap row needs 0.15 ns, so the gap itself had no room. The path ahead of it did: the clkb NMOS went from 1.8 to 2.4 um, the pchb_lead PMOS from 2.4 to 3.2 um and the PCH NMOS from 3 to 4 um. That moved PCHB 10 ps behind PCH at ss with 125 C, and PCHB's pull-up from clkb_tg went from 2.8 to 3.6 um to bring it back to 2.4 ps. CLK to EVA is now 0.483 ns at ss with 125 C and 1.08 V and 0.458 ns at ss_cold, the gap 0.152 ns at ff with -40 C and 1.32 V, and CLK to BIT 2.450 and 2.388 ns (clkgen and resolve at the eight crossings and the three corners, work tree). Power at tt rose by 0.6 uW to 106.4 uW, and the tile returns 128 of 128 bits at the three corners.

**6.17 Larger trim units, three attempts for residual_typ.** Units of more gate area lower the mismatch that makes the carries uneven (6.14). Every unit of the twelve legs was redrawn at one size, with junctions per unit as before, and run with trim_dac and resolve (`signoff sim ... --corner tt,ss_cold,ff_hot` in scratch work trees, extracted core, 2026-12-23).
- Attempt 1, 0.15, 0.18 or 0.21 um wide and 0.33 or 0.38 um long (1.2 to 2 times the area). The longer units are weaker at tt, 36.4 to 38.6 mV of range against 41.8 mV. At 0.18 um by 0.33 um the ranges are at least 33.3 mV, CLK to BIT 2.418 ns at ss_cold and kappa -0.131 at ff_hot and +0.043 at ss_cold, but the largest step is 1.008 mV at ff_hot.
- Attempt 2, 0.24 um by 0.38 um (2.25 times the area). The step is flat over the corners, at most 0.891 mV (0.861 at ss_cold, 0.879 at tt), with at least 33.4 mV of range, and over the 40 seeds at tt the worst residual after trim is 0.305 mV, so trim_step and residual_typ would both be met. But kappa is -0.213 at ff_hot and +0.105 at ss_cold, and the frozen trim leaves up to 4.13 mV at ss_cold and 3.37 mV at ff_hot against the 2.5 mV of the main row (offset bench, 40 seeds at each corner). CLK to BIT is 2.474 ns at ss_cold and the code-0 shift +0.31 mV. Not kept.
- Attempt 3, 0.27 um by 0.43 um (2.9 times the area): 27.0 mV of range at ff_hot and CLK to BIT 2.515 ns at ss_cold, both missed.
Longer units move kappa as in 6.6, where the step at ff_hot and the range at ss_cold need them short. A unit between attempts 1 and 2 with kappa held near zero by another means, for example a leg length that tracks the pull-down's, is the direction left open.

## 7 CPU time

The CPU time of each bench in the .ci/run of 2026-12-23 on a clean clone with an empty HOME (8 cores, extracted core, commit "Searches step out from each guess") is listed below, from the benches' own transient counts and CPU figures. That run took 29.3 minutes of wall time and 162.8 CPU minutes (user and system time of the whole script), and ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the core. A decision transient of the whole tile took 1.16 to 1.52 s of CPU (mean per bench and corner), of which the operating point is about 0.3 s.

| Bench | Runs | Transients | CPU (min) |
|---|---|---|---|
| offset | 40 seeds at tt, ss_cold, ff_hot | 25.4, 38.7 and 34.8 a part (20 to 50) | 21.9, 34.5 and 33.7, 90.1 in all |
| offset_vdd | 40 seeds at tt | 9.2 a part (7 to 14) | 9.4 |
| trim_dac | tt, ss_cold, ff_hot | 148, 252 and 206 | 3.4, 6.1 and 4.3 |
| entropy | tt, ss_cold, ff_hot | 159, 240 and 266 | 3.7, 5.4 and 5.1 |
| tile | tt, ss_cold, ff_hot | one 128-cycle run each | about 2 each |
| resolve, noise, power, clkgen, outlatch, startup | 3 each (power 1) | | under 0.4 each |
| tomet_core.toml (DRC, LVS, extraction, core deck, fault) | 1 | | about 0.5 |
| logic (Icarus Verilog, both testbenches) | 1 | | about 0.5 |
| flow (Yosys and the stock OpenROAD flow, two threads) | 1 | | about 1.6 |

The whole run before, with every search bisecting a fixed bracket, took 224 CPU minutes, 131 of them in the offset bench at 36 transients a part at tt and 54 to 57 at the corners. Each search now starts from the best guess that the part already gives and steps out by 1, 2, 4 ... times a first step until BIT flips, then bisects that last step. The untrimmed offset starts from zero with 1 mV steps, the trim code from the code that the untrimmed offset and a 0.66 mV unit predict, the corner's residual from the trim point's with 0.4 mV steps, the corner's untrimmed offset from the moved residual with 0.25 mV, and the repeat from the first reading with 0.05 mV. The bench also keeps each decision for its conditions, code and input, so the decision at zero that the gap run already made, or that the code search made, is not run again, and a change of conditions forgets them. On seeds 1 to 4 at ss_cold the new searches took 33 to 41 transients against 55 to 60, with the same trim codes and trim-point residuals and the corner figures within the 0.1 mV resolution (`signoff sim ... offset --corner ss_cold --samples 4`, before and after). The trim transfer and the entropy bench's bisections step out from their guesses the same way: trim_dac at ss_cold read every code within 0.05 mV of the old search in 5.1 against 7.2 minutes, and the entropy bench at ss_cold took 240 against 320 transients with the same median entropy to 1e-4.

The whole sign-off in the work tree after the output latch's clear (6.15), `make signoff` with both configurations, took 23.9 minutes of wall time and 142 CPU minutes on 8 cores, with 25 to 39 offset transients a part on average as above, and after the clock-generator change of 6.16 23.4 minutes and 140 CPU minutes.

The clean-clone .ci/run of 2026-12-24 (commit 8222b30, empty HOME, 8 cores) took 26.7 minutes of wall time and 163 CPU minutes, with the redesigned tile of section 10 and the bench changes of 10.10. Its benches are listed below, from their own transient counts and CPU figures.

| Bench | Runs | Transients | CPU (min) |
|---|---|---|---|
| offset | 40 seeds at tt, ss_cold, ff_hot | 27.6, 35.9 and 33.0 a part | 30.7, 37.5 and 26.7, 94.9 in all |
| offset_vdd | 40 seeds at tt | 9.5 a part | 8.5 |
| trim_dac | tt, ss_cold, ff_hot | 150, 243 and 199 | 3.1, 5.5 and 4.0 |
| entropy | tt, ss_cold, ff_hot | 175, 285 and 279 | 3.7, 6.2 and 5.4 |

The clean-clone .ci/run of commit 55269c1 later on 2026-12-24 (empty HOME, 8 cores) ran the same circuits and benches. Its 452 figures and every bench's transient count were the same as in that run, but it took 32.1 minutes of wall time and 202 CPU minutes (201.2 user and 1.0 system), so it missed the 180 CPU minutes budgeted for CI and the 100 for the offset bench. Its benches are listed below.

| Bench | Runs | Transients | CPU (min) |
|---|---|---|---|
| offset | 40 seeds at tt, ss_cold, ff_hot | 27.6, 35.9 and 33.0 a part | 34.4, 45.5 and 38.0, 117.9 in all |
| offset_vdd | 40 seeds at tt | 9.5 a part | 11.9 |
| trim_dac | tt, ss_cold, ff_hot | 150, 243 and 199 | 4.2, 6.6 and 5.1 |
| entropy | tt, ss_cold, ff_hot | 175, 285 and 279 | 4.5, 7.1 and 5.8 |

The CPU time of a transient was 7 to 42 % higher per bench and corner with the same work, and no other job of this project ran during the run. Seed 1 at tt gave 2.12 s a transient in the earlier run, 1.84 s in this one and 1.44 to 1.57 s when run alone afterwards (`signoff sim ... offset --corner tt --samples 2`). The clean-clone .ci/run of the next commit, d8d69e7, which changed only the Makefile's print of the pending list and documents, gave the same 452 figures in 32.8 minutes and 198.7 CPU minutes, 108.5 of them in the offset bench (33.9, 41.0 and 33.5 at tt, ss_cold and ff_hot), 9.5 in offset_vdd, 16.3 in trim_dac and 21.2 in entropy. The CPU time of the same work therefore varies by about a quarter between runs on this machine, for a cause that was not found in the project, and the earlier run's 163 minutes left too little margin for that. The budget stays open in the pending list; what would bring it back with margin, and has not been tried, is fewer transients a part in the offset bench or a shorter decision transient that leaves every figure where it is.

Two more clean-clone runs of the same work followed on 2026-12-24, and all five gave the same 452 figures with the same transient count in every bench. Their times are listed in the following table (wall time and user plus system time of the whole script, offset bench from its own CPU figures).

| Commit | Wall (min) | CPU (min) | Offset bench (min) |
|---|---|---|---|
| 8222b30 | 26.7 | 163 | 94.9 |
| 55269c1 | 32.1 | 202 | 117.9 |
| d8d69e7 | 32.8 | 199 | 108.5 |
| 0e97dc4 | 31.2 | 192 | 109.6 |
| 669ebe0 | 28.5 | 173 | 95.5 |

The run of 669ebe0 took 28.7, 36.1 and 30.6 CPU minutes in the offset bench at tt, ss_cold and ff_hot, 9.8 in offset_vdd, 14.0 in trim_dac and 17.6 in entropy. Two of the five runs met both budgets, and their mean of 186 CPU minutes does not, so the budget stays open in the pending list.

The clean-clone .ci/run of commit db1aa81, with the trim's evaluate switches of 10.17, took 31.4 minutes of wall time and 194 CPU minutes (192.9 user and 1.0 system). Its offset bench took 27.1, 35.8 and 33.4 transients a part and 28.4, 42.6 and 38.2 CPU minutes at tt, ss_cold and ff_hot, 109.3 in all, offset_vdd 9.8, trim_dac 15.4 and entropy 19.1 CPU minutes. The transient counts are within 2 % of those of the earlier trim, and the run missed both budgets. The clean-clone .ci/run of the next commit, 8eba9ba, which changed only documents, plots and the pending list, gave the same 452 figures in 31.5 minutes and 199 CPU minutes, 118.6 of them in the offset bench (35.0, 47.4 and 36.1 at tt, ss_cold and ff_hot). That of commit 1cbae6d, which changed only comments in the trim cell, gave the same figures in 31.3 minutes and 189 CPU minutes, 102.7 of them in the offset bench (31.3, 39.9 and 31.5).

The operating point of each decision was looked at as a cut that would leave the figures in place. rusage on one part at tt gives 278 of the about 1030 Newton iterations of a decision to the operating point (27 %), and the matrix load takes 94 % of the analysis time. The bench skips the plain Newton attempt (6.11) and goes straight to dynamic gmin stepping. A gmin factor of 100 or 1000 took 398 and 598 iterations, and source stepping alone 784 (scratch script on the injection bench, seed 1 at tt). No way was found to start a transient in a running session from a stored operating point, so this part of the time stays.

A lower ngspice tolerance was tried first. reltol = 1e-3 cut a transient from 1.03 to 0.73 s but moved the offset at codes +20 and -40 of the nominal part by 0.38 and 1.4 mV, and 5e-4 still by 0.19 and 0.37 mV, so reltol stays at 1e-4. KLU and the sparse solver gave the same time, and stopping 0.7 ns earlier saved 4 % (scratch scripts on the injection bench, nominal tt part).

## 8 Health test and its flow

The health test is checked by a self-checking Icarus Verilog testbench against a behavioural model of the repetition count and adaptive proportion tests (NIST SP 800-90B, sections 4.4.1 and 4.4.2) and by a reset test, both run by the command bench logic. The cutoffs recomputed from the binomial tail for p = 2^-0.25 and alpha = 2^-40 are 161 and 938 in a window of 1024, as the RTL holds. The planted fault late_repetition_alarm, which compares the run length with the cutoff itself, gave 19 failures on a patched copy (logic bench through `signoff sim`), so row logic_bench catches it.

**8.1 A reserved word.** A task argument named matches stopped Icarus with a syntax error, because matches is reserved in SystemVerilog. It was renamed.

**8.2 A sticky mismatch was counted in the next case.** The last cycle of a case is compared on the next falling edge, and a mismatched sticky alarm stays so until reset. Each case now waits for that compare and asserts reset before it counts.

**8.3 FAIL lines printed the expected result.** They now print only the counts of failed expectations and mismatched cycles.

**8.4 Times in picoseconds under an ns label.** `%0t` prints in the simulation precision unless a time format is set. Both testbenches set `$timeformat` to ns first.

**8.5 Wire margin of the flow.** The flow's extraction rules for ihp-sg13g2 are nominal, so the same parasitics serve the slow and fast corners, and the 5 % early and late derate is the only wire margin.

**8.6 Port budgets before the clock tree.** Port delays count from the clock's mean arrival, which before the tree exists is the ideal clock. Timing repair is therefore skipped in the flow's clock-tree step and run in its post-tree hook after the constraints are read again, with the constraint file passed under its own variable because the flow unsets SDC_FILE by then.

**8.7 Deprecated antenna report flag.** check_antennas warned that -report_violating_nets is deprecated, so the report reads the command's return value, the count of violating nets. The figure violations is the router's DRC count, the antenna nets and the slew, capacitance and fanout violations at both corners.

The flow gave 0 violations, a worst setup slack of 5.38 ns at the slow corner, a worst hold slack of 0.125 ns at the fast corner and 3099 um2 in 182 cells with 32 flip-flops (`signoff sim signoff/tomet.toml flow`, two runs with the same figures).

## 9 Model and entropy

The notes below cover the Python model (tomet/model.py), the entropy bench (benches/entropy.py) and the model check in the offset bench. Figures are from `signoff sim` runs with the extracted core and the other blocks as schematics, unless a note says model.

### 9.1 Model

The model draws 500 parts (fixed seed) with an untrimmed offset from N(0, sigma_offset) about the nominal code-0 offset. Each part's code is the one that minimises its residual on the model's own transfer at the trim point. The residual at the corner is the untrimmed offset plus the nominal shift, plus the part's drift (drift_gain times its offset plus an independent scatter), plus (1 + kappa) times the frozen correction. The bit probability is p = Phi(V_res / sigma_n) and the entropy H(p). The bench returns the median over the 500 parts and the sigma of the residuals.

The entropy bench takes every parameter from its own simulations at the corner, on one part (nominal unless the run has samples) held in one ngspice process. The parameters are listed below.

| Parameter | Source |
|---|---|
| sigma_n | .noise on A - B at the released latch's balanced point (CLK high), an estimate |
| trim transfer | offsets at codes 0, +-1, +-2, ..., +-32 and +-63 at 27 C and 1.2 V, each bisected to 0.05 mV in a 0.2 mV bracket centred on a linear read |
| kappa, shift | offsets at 0 and +-63 at the corner against the trim point, same process |
| sigma_offset | one-sigma moves of threshold, current factor (with the width error) and length of every kit MOS device with a drain or source on A or B, each read at the trim point |
| drift_gain, drift_scatter | the same moves read again at the corner; the drift of each term is its corner move less its trim-point move |

### 9.2 Failures met

**9.2.1 The trim transfer is not additive in bits.** On the nominal part at tt the offset change at code 31 is 21.97 mV, while the single-bit changes of bits 0 to 4 add up to 20.07 mV. Code 15 is 1.14 mV and code 7 0.33 mV above their bit sums, and code 63 is 1.03 mV below (trim_dac bench, tt, extracted core, whole run of 2026-12-23). A bit-additive model puts a 2 mV step at the 15 to 16 carry that the transistors do not have. Fix: the model's change at code c is c times the strength per unit, interpolated in log2 |c| between the measured codes +-2^k and +-63. It reproduces codes 3, 7, 15, 31 and 62 of the same run within 0.2 mV.

**9.2.2 Linear reads broke on unequal time steps.** The two calibration releases at +1 and -1 mV returned 161 and 163 time points, and the gain could not be formed (entropy bench, tt). Fix: the second release is interpolated onto the first one's times.

**9.2.3 A read at the corner started 7 mV off.** At ss_cold the read at code +-63 was guessed from a 0.6 mV unit, while the corner's full scale is about 31 mV, and the split was past its linear range. The read had not settled after three releases (entropy bench, ss_cold). Fix: the corner's reads start from the trim point's offsets of the same codes, and a read that does not settle falls back to a bisection in a 4 mV bracket.

### 9.3 Linear read

A release is linear in its input while the split is small: V(A) - V(B) = G (x - V_os). The read time is where G reaches 20, set from two releases at +-1 mV (333 ps after EVA at tt, nominal). One release then gives the offset. On the nominal part at tt a 2 % current-factor move of one pull-down finger read 0.823 mV by this method and 0.847 mV by bisection at 0.02 mV resolution, and a 2 nm length move 0.735 mV against 0.759 mV (scratch script on the injection bench). A 10 mV threshold move read 5.17 mV against 5.54 mV, so the perturbations are kept at one sigma, where the split stays within its linear range.

### 9.4 Offset spread from sensitivities

The sensitivity runs at tt (nominal, extracted core) found 18 devices with a drain or source on A or B and gave sigma_offset = 2.76 mV, against 2.98 mV measured by bisection over 40 seeds in the last whole run. Their largest terms are listed below (move of the offset for one sigma, mV).

| Device | Threshold | Current factor | Length |
|---|---|---|---|
| pull-down finger (each of four) | 1.13 | 0.10 | 0.70 |
| evaluate switch of the trim (each side) | 0.04 | 0.01 | 0.41 |
| PMOS pair finger (each of four) | 0.11 | 0.03 | 0.12 |
| feed source (each side) | 0.11 | 0.03 | 0.02 |
| diode load (each side) | 0.07 | 0.02 | 0.00 |

Devices with only a gate on A or B (the output latch's inputs, the trim units) and the rest of the tile are left out.

### 9.5 Model check in the offset bench

At the trim point the offset bench reads, on the part itself, the offsets at the one or two measured codes that bracket the chosen code, by linear reads about the part's code-0 offset. The model's residual is the code-0 offset plus the interpolated change, and model_error_mv is its distance from the bisected residual at the chosen code. This tests the model's transfer law and its residual sum on every part, but not its offset spread or its choice of code. Over seeds 1 to 4 at tt the error was 0.021 to 0.175 mV (limit 0.4 mV), and the check added 3 to 5 transients a part (37 to 41 in all). It runs at the trim point only, so the corners get no extra work.

### 9.6 Model spread against the transistors

Signoff rows can only be judged at their own corner, and a goal can combine rows. Each corner therefore has two unbounded rows, residual_spread_CORNER (sigma of offset.residual_signed_mv over the 40 seeds) and model_spread_CORNER (entropy.residual_sigma_mv), and a goal model_spread_ratio_CORNER that holds their ratio within 0.78 to 1.22. The offset rows share the runs of the existing 40-seed offset rows, so they cost nothing.

### 9.7 Results

The entropy bench gave the figures below (`signoff sim signoff/tomet.toml entropy --corner CORNER`, model, with parameters from the extracted core and schematic blocks). The transistor column is the rms residual of the 40 seeds of the last whole run (extracted core), which is close to their sigma because the mean residual is small.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| median entropy (limit 0.9 at tt, 0.7 at every corner) | 0.755 | 0.006 | 0.086 |
| noise estimate sigma_n (mV) | 0.202 | 0.178 | 0.243 |
| sigma_offset (mV) | 2.76 | 2.70 | 2.82 |
| kappa | 0 | -0.046 | -0.031 |
| nominal shift (mV) | 0 | -0.337 | +0.055 |
| drift scatter (mV) | 0 | 0.701 | 0.730 |
| predicted residual sigma (mV) | 0.182 | 0.740 | 0.823 |
| transistor residual rms, 40 seeds (mV) | 0.205 | 0.835 (32 seeds) | 0.791 |
| largest step of the model's transfer (mV) | 0.770 | 0.575 | 1.009 |
| transients, CPU | 219, 229 s | 320, 304 s | 347, about 320 s |

The entropy rows miss at every corner. At tt the step is about 3.3 sigma_n, and at the corners the part's own drift of about 0.7 mV rms is four times the noise, as the plan's budget of 0.25 mV rms foresaw. The predicted residual spread agrees with the transistors within the sampling band at all three corners on these figures, but the goals have not been run against a 40-seed offset run made with this code.

### 9.8 Planted fault

tests/faults/short_trim_bit.patch draws the latch-side device of trim bit 3 on side B with the width, fingers and junctions of bit 2. Row model_step (largest step between adjacent codes of the model's transfer at the trim point, at most 1.0 mV, tt only) catches it. On a patched scratch copy the entropy bench at tt gave a bit 3 weight of -2.30 mV on side B (-5.10 mV clean), a largest model step of 1.32 mV (0.770 mV clean), a median entropy of 0.590 (0.755 clean) and a nominal code-0 offset of +4.64 mV (+0.009 mV clean), from the unbalanced junctions at code 0. The fault reruns the entropy bench at tt only, 231 transients.

### 9.9 Model against the transistors on each seed, three attempts

Row model_agreement holds the model's residual at the chosen code within 0.4 mV of the transistor bisection on each of the 40 seeds at tt. Three transfer laws were tried.
- Attempt 1, the sum of the single-bit changes of the code's bits (9.2.1). It misses the nominal part's code 31 by 1.9 mV, because each unit's share grows with the number of units switched on.
- Attempt 2, the change per unit interpolated in log2 |c| between the codes +-2^k and +-63, the law in use. It reproduces the nominal part within 0.2 mV, but it takes a code's strength from the bracketing single-bit codes, whose units are other devices than the code's own. In the whole runs of 2026-12-23, 6 of 40 seeds at tt lay beyond 0.4 mV, worst 0.72 mV, all at carries such as 7 to 8 (6.14).
- Attempt 3, the sum of the code's own single-bit changes, each scaled by a smooth per-unit growth from the bit's own unit count to the code's (a line or a parabola in log2 of the unit count, fitted to the six single-bit strengths weighted by their unit counts, and the growth to 63 above 32). It was judged offline on transistor offsets bisected to 0.05 mV at codes 0, +-2^k and +-63 and at both codes of each part's trim pair, for seeds 1, 2, 3, 5, 7, 11, 19 and 23 at tt (scratch script on the injection bench), and on the nominal part's codes 3, 7, 15, 31 and 62 on both sides (trim_dac at tt). With the line, seeds 19 and 7 fell from -0.60 and +0.61 mV to +0.03 and +0.20 mV, but the nominal part's code 31 missed by 0.42 and 0.51 mV, because the smooth line cannot follow the growth's own bend near 16 units. With the parabola the nominal part stayed within 0.32 mV and the worst seed missed by 0.40 mV. Neither was adopted: the per-bit mismatch of the units and the bend of the growth cannot both be taken from the six single-bit codes of one part.

The row stays pending with its best figure from the whole run. Reading more codes of each part would test the model less, and smaller unit mismatch needs larger units, which raise the step that trim_step already misses (6.6).

## 10 Decision in the NMOS phase, third cut

The review of the drawn core found that the bit was decided at the latch's own metastable point after the PMOS pair came on, on nodes of about 225 fF, and that each part's drift came from devices outside the pair's thresholds (review items D1 to D4). The notes below record the redesign that moves the decision to the NMOS pair at the gate drive that the pre-charge level sets. Figures marked scratch come from copies of the named deck in /tmp on the schematic core, the others from `signoff sim signoff/tomet.toml BENCH --corner C` in the work tree on the extracted core, as each note says.

**10.1 TAIL at release.** With the 24 um footer against 80 um of pull-down, TAIL stayed near its pre-charge level while the pair drew the footer's current. With the pull-down cut to two 6 um fingers a side (10.3) the same footer is twice the pair, and TAIL is within 16 mV of VSS 50 ps after EVA crosses half the supply at every corner in the sub-VDD setting, and within 55 mV in the baseline (resolve deck, extracted core, rows tail_release and tail_release_vdd). The pair therefore starts at the pre-charge level less one threshold, with no pre-charge current through it. TAIL still falls from about 0.4 V at the EVA edge, and its fall pulls both nodes down through the pair's gate-source capacitance, which costs common mode but no differential.

**10.2 The NMOS phase gains linearly in time.** Once the common mode is below threshold the pair's current falls as n UT C over the time since release, so the split grows in proportion to time whatever the pair's width. With the header held off by a large capacitor on its enable, the split from a 1 mV input grew 2.0, 3.4, 5.6, 8.1 and 10.3 times at 0.1, 0.2, 0.4, 0.6 and 0.8 ns after EVA with 8 um fingers, and 9.2 and 8.2 times at 0.8 ns with 12 um and 16 um fingers (scratch resolve deck, tt, light trim). A 2 um PMOS pair, 1 um pre-charge switches or a 48 um footer changed it by less than 0.2. What sets the rate is the starting overdrive: loads of 0.6 um in place of 1 um raised the pre-charge level from 0.48 to 0.53 V and the gain at 0.8 ns from 8.3 to 10.8 at tt and from 7.4 to 10.2 at ss_cold (same deck). A gain of 10 within the timing budget therefore needs both a pre-charge level near 0.6 V and a header that comes on 0.5 to 0.8 ns after EVA.

**10.3 Node capacitance and noise.** The node was about 225 fF, of which the four 20 um fingers gave about 100 fF and the trim's far gates and 32 um switches about 60 fF. With 8 um fingers, the new trim (10.6) and a 6 um NMOS and 4 um PMOS equaliser the noise estimate was 0.338 mV at tt, and with 6 um fingers 0.376 mV (scratch noise deck, schematic core). The fingers stay two a side at 0.18 um, as the ratio goal needs, and are 6 um wide. The coupling ratio of the 13.5 fF bench capacitor is 0.148 at tt, about 78 fF on each node, and the equaliser still clears the last bit to under 0.03 mV at every corner (resolve deck, extracted core).

**10.4 Header enable from a current ramp, three attempts.** HDRB must fall once the NMOS pair has gained 10, and CLK to BIT must stay within 2.5 ns at ss_cold and at ss with 125 C and 1.08 V.
- Attempt 1, capacitance on the enable node (40 to 100 fF). It gave the gain at tt (8.8 at 0.58 ns with 100 fF) but 1.0 ns at ss_cold, where CLK to BIT reached 2.48 ns, because an RC delay spreads 1.7 times from tt to ss_cold while the NMOS phase spreads about 1.2 times (scratch resolve deck).
- Attempt 2, a PMOS copy of the feed current from VBP below the enable stack. Its source node dropped to ground through pre-charge, and the first charge it drew at EVA set most of the delay, so a wider source gave no shorter delay. Its gate charge also kicked VBP once a cycle, and the pre-charge level rose from 0.54 to 0.59 V through the feeds. The enable node itself was kicked 0.33 V below ground by the gate charge of the 0.3 um pull-down on evab_fb.
- Attempt 3, the current source at VDD above the stack, a 1 um by 0.5 um PMOS capacitor on the ramp, a minimum pull-down on evab_fb and two inverters ahead of the HDRB driver to sharpen the edge. EVA to HDRB is 0.50, 0.76 and 0.36 ns at tt, ss_cold and ff_hot, and 0.73 ns at ss with 125 C and 1.08 V, and the gain 16.5, 16.6 and 17.0 (clkgen and resolve decks, extracted core). HDRB still rises before EVA falls. Row header_delay takes the window of the revised timing budget, 0.1 to 0.8 ns, in place of 0.1 to 0.3 ns, because the header may now only come on after the NMOS phase.

**10.5 Loads and feeds set VPC only, three attempts.** The loads and feeds left their mismatch current across the equaliser, whose two halves sit near threshold at 0.5 V with 1.08 V and -40 C (1.1 kOhm at 0.50 V against 170 Ohm at tt, DC sweep on the schematic core). The loads' group drifted by 0.51 mV and the feeds' by 0.29 mV from the trim point to ss_cold (entropy bench, extracted core, before the change).
- Attempt 1, a clock phase LDEN that opens the loads two gates ahead of PCH. The loads' drift stayed at 0.44 to 0.48 mV at ss_cold. With an ideal edge on the loads it fell to 0.28, 0.18, 0.08 and 0.01 mV for a lead of 0.25, 0.5, 1 and 2 ns, so about 1.3 ns of lead would be needed, where PCH falls 0.15 ns after CLK (scratch copies of the entropy bench). A window that closes the loads inside pre-charge would leave them off in the operating point from which every injection bench releases.
- Attempt 2, the feeds' switch on the node side, opened by CLK. The feeds' drift fell from 0.26 to 0.019 mV at ss_cold, but a load switch on the node side sits in the same dead zone and left the node at 0.61 V (2 um) or 0.975 V (4 um) at ss_cold.
- Attempt 3, the loads and feeds on VPC alone, with two 4 um NMOS switches on LDEN joining VPC to A and B. Once the common mode has settled no current flows between VPC and either node, so the mismatch of the loads and feeds moves only the common mode. The loads' group, switches included, drifted by 0.010 mV at ss_cold and 0.009 mV at ff_hot, and the feeds have no device on A or B (entropy bench, extracted core, loads of 1 um). This is the design. The loads are 0.7 um by 2 um, which sets VPC near 0.6 V (10.2), and row drift_loads holds their drift to 0.05 mV.

**10.6 Trim legs as current units.** Each unit is a 0.15 um by 1.5 um NMOS whose gate line is switched between a static reference VG and VSS, so only the units' drains meet an inner node, and an evaluate switch on each node (2 um NMOS on EVA with a 0.5 um PMOS on its inverse) joins the inner node at EVA. The inner nodes are held at VDD until EVA, so an enabled unit is already in saturation at release. The trim then puts about 15 fF on each node after EVA and 2 fF before it, against about 60 fF for the old legs. Bit k is one instance of 2^k fingers. The findings below were made on the 8 um core (trim_dac and scratch probes, schematic core).
- With the inner node emptied to VSS in pre-charge, an enabled unit sat in triode and gave part of its channel charge to the node at EVA: a 1 um unit stepped 1.19 mV and a 2 um unit 1.29 mV at half the current, so about 0.46 mV a unit was charge.
- With the inner node at VDD and an NMOS switch alone, the switch hardly conducted from 1.08 V towards 0.5 V at ss_cold, and code 16 gave 2.1 mV against 15.4 mV at code 63. The PMOS half fixed it.
- A unit's relative strength sigma r is 7.4 % at 0.8 uA (threshold 6.8 %, width 2.7 %, current factor 1.1 %), within the 10 % that the 15 to 16 carry allows.
- Enabled units draw their current through the reset PMOS throughout pre-charge, so the power grows with the code (10.8).

**10.7 Kappa of current legs, two knobs.** A flat leg current drifts against the latch's trim gain: at tt with a flat current alone kappa was +0.066 at -40 C, -0.104 at 125 C, +0.070 at 1.08 V and -0.096 at 1.32 V (scratch probes, 8 um core). VG is therefore the drain of a four-unit diode that takes a flat current from VBP and a current through an rhigh from VDD, which rises with VDD and temperature. On the 6 um core with VPC loads, trim_dac at ss_cold and ff_hot gave the kappa listed below (work-tree copies, extracted core). The pre-charge level moves both corners the same way and the rhigh's share of the diode current moves them apart, so the two together reach both budgets.

| Loads | rhigh share | kappa ss_cold | kappa ff_hot | Range ss_cold (mV) |
|---|---|---|---|---|
| 0.4 um | 0.67 | +0.058 | -0.113 | 32.3 |
| 1 um | 0.67 | +0.138 | -0.076 | 39.5 |
| 0.7 um | 0.67 | +0.103 | -0.087 | 35.2 |
| 0.7 um | 1.0 | -0.065 | +0.046 | 28.8 |
| 0.55 um | 1.0 | -0.084 | +0.029 | 28.9 |
| 0.7 um | 0.83 | +0.029 | -0.032 | 35.8 |
| 0.7 um | 0.88 | +0.003 | -0.010 | 33.5 |

The design takes the last row, an rhigh of 0.5 um by 147 um and a 0.15 um by 3.7 um PMOS from VBP. With the header of 10.4 the largest step is 0.75, 0.67 and 0.84 mV, the range 38.7, 32.2 and 45.0 mV and kappa +0.007 and -0.011 at ss_cold and ff_hot (trim_dac, extracted core).

**10.8 Model check bisects its codes.** The offset bench's model check read the bracketing codes by a linear read of the early split. On seed 3 at tt (code -29) the model's residual was -2.41 mV against +0.26 mV bisected, because the legs' current acts through the whole decision and the split at a gain of 20 held only about 0.8 of its effect. The bracketing codes are now bisected to 0.05 mV, out from the chosen code's own per-unit step, at the cost of about 8 decisions a part at tt.

**10.9 Reads moved for what they measure.** The imprint of the last bit is now read where PCH starts to fall (90 % of the supply) rather than at its half swing. On the extracted 8 um core the half-swing read gave 0.076 mV after a 0 and after a 1 alike, which is the charge that the PCH edge was already injecting, and 30 ps earlier the same deck read 0.007 mV (scratch resolve deck, tt). The trim transfer's code-0 offset is bisected to 0.0125 mV, four times finer than the other codes, because row code0_shift holds its move to 0.05 mV and the 0.05 mV resolution gave only 0, 0.031 or 0.062 mV.

**10.10 CPU time of a decision.** The new core, trim, loads and header enable added 55 MOS devices to the 195 of the tile, and a decision transient took about 1.8 s of CPU against 1.35 s, with the same number of Newton iterations (ngspice rusage on the resolve deck: 4860 against 5088 transient iterations, 6.2 s against 5.3 s of matrix load). The whole sign-off took 211 CPU minutes, 122 of them in the offset bench, against the 180 and 100 allowed. Three changes were made to the benches, none to the circuits:
- The injection bench starts the clock 0.15 ns into each transient instead of 0.3 ns and limits the time step to 100 ps instead of 50 ps. On seeds 1 to 8 at tt every untrimmed offset, code and residual agreed with the old settings to the 0.1 mV and 0.05 mV resolution of their bisections, at 1.43 s a decision against 1.74 s (offset bench, work tree).
- The offset bench steps out from its guesses by the present unit (0.61 mV), drift (0.3 and 0.15 mV) and untrimmed spread (2 mV), and repeats the trim point only after a corner, since at tt no other conditions are visited. That took 31.8 decisions a part at tt to 27.0 (8 seeds).
- A decision whose read time was set from the part's own decision at zero input, with 0.6 ns to spare, was tried and not kept: the decisions near the flip point took longer, and 23 to 37 of the 40 to 78 decisions of a part were run again to the long read (seeds 1 to 8, tt and ff_hot).
Because BIT is cleared at each EVA edge, a latch still deciding at the read also showed a low BIT, which the bench took as a 0. The bench now reads a 0 only where resetb has fallen, and otherwise runs the decision again to the long read. On seeds 1 to 8 at tt and ff_hot no decision needed that (slow_decisions 0). In the first clean-clone .ci/run with these changes one decision of seed 26 at ss_cold still read BIT at 0.148 V at the long read, so the bench failed there. An input at the flip point to far within the bisection's resolution can hold the latch open through evaluate, so such a tie is now decided 1 uV above it, far below the 0.05 mV resolution, and only a BIT that is mid-rail after that fails.

**10.11 The ratio goal.** Over the same 40 seeds at tt the untrimmed sigma is 5.46 mV in the sub-VDD setting and 4.69 mV in the VDD baseline, a ratio of 1.16 against 1.04 before (whole run of 2026-12-24, extracted core). The entropy bench's split of the sub-VDD setting at tt gives 4.35 mV for the pull-down thresholds, 1.49 mV for their lengths, 1.15 mV for the trim's evaluate switches and 0.42 mV for their current factor. The four 6 um by 0.18 um fingers alone draw 3.75 mV of threshold offset, so a release near threshold weighs threshold mismatch by about 1.16, and the sub-VDD threshold term is already 0.93 of the baseline's whole sigma. Even without the trim switches and the length term the ratio would be about 0.93. The baseline keeps every device and timing of the sub-VDD setting and decides from VDD at full gate drive, as the plan asks, and was not made worse. A 16-seed scratch run of the 8 um core with the first trim and the loads still on the nodes gave 4.86 against 4.26 mV (1.14). Three attempts aimed at it followed (10.16).

**10.12 Planted trim fault.** With the new legs, bit 3 of side B drawn at four units moves its single-bit change from about -4.3 to -2.12 mV and the model's largest step from 0.697 to 0.930 mV (fault run of the whole run of 2026-12-24), under row model_step's 1.0 mV, because the model interpolates each code's change in log2 between the codes +-2^k and spreads a short bit over the codes around it. Bit 4 at eight units gave 0.997 mV (scratch copy, entropy bench, tt). The case stays as a listed miss.

**10.13 Trim evaluate switches, three attempts, not kept.** The entropy bench's split put 0.47 mV of the drift to ss_cold and 1.15 mV of the untrimmed spread at tt in the evaluate switches of the trim (whole run of 2026-12-24, extracted core). Scratch copies of the entropy bench's sensitivity method on the extracted core, with the inner nodes' reset switches listed as well, split it by device: at ss_cold the NMOS switches' thresholds drifted by 0.29 mV a side and the PMOS halves' by 0.13 mV. A transient with the NMOS switch's threshold 10 mV higher showed the cause. The inner node, held at VDD, empties into the node through the NMOS switch as a source follower for about 150 ps into the NMOS phase, so the switch's threshold sets when and how much of that charge reaches the node. The move was about 0.07 mV for each mV of threshold whatever the switch's width (0.64 mV a sigma at 2 um and 0.73 mV at 1 um).
- Attempt 1, the inner node held at an ideal 0.6 V or 0.8 V with the same switches, the switches closed at the start of the gap by PCHB, or the units switched at their sources. The NMOS switch's threshold still moved the offset by 0.47, 0.63 and 0.55 mV a sigma at tt. Closing at the gap made the trim 2.2 times stronger, with kappa +0.16 at ss_cold. With the units switched at their sources their 1.5 um channels did not form within the NMOS phase, and code 63 moved the offset by 0.2 mV at tt.
- Attempt 2, the inner node held below the node and released by an NMOS switch on a new clock EVAB, one gate before EVA, with an NMOS evaluate switch alone. With the switch's source on the lower side it closes fully whatever its threshold. With an ideal level of 0.3, 0.4 and 0.45 V the group's move at tt was 0.14, 0.08 and 0.05 mV and its drift to ss_cold 0.10, 0.12 and 0.05 mV. The node then gives charge to its inner node at EVA instead of taking it, and the NMOS gain fell from 16.5 to 6.3 at tt; loads of 0.3 um in place of 0.7 um raised the pre-charge level from 0.60 to 0.77 V and brought it back.
- Attempt 3, the level VX made in the trim cell by a follower that copies a level-shift diode on a load replica, with the whole diode current through the rhigh and a unit at a fifth of the diode. VX sat 0.13 V below the nodes at tt and 0.27 V below them at 1.08 V and -40 C, where the replica's PMOS has too little headroom. Work-tree runs of the entropy bench gave a trim-switch drift of 0.082 and 0.023 mV to ss_cold and ff_hot, and a model entropy of 0.944, 0.857 and 0.613 at tt, ss_cold and ff_hot.

A clean-clone .ci/run of attempt 3 (2026-12-24, extracted core) did not pass, and the change was not kept; it stays on the side branch trimswitch. Row model_agreement read 0.659 mV on seed 28 at tt (code 15), against 0.287 mV on this design. The residual's spread over the 40 seeds was 0.555 mV at ss_cold and 0.954 mV at ff_hot, against 0.277 and 0.702 mV in the model (goal model_spread_ratio 2.00 and 1.36 against 1.22), and the sign-off took 180.6 CPU minutes against the 180 allowed. The untrimmed drift did fall, from 0.565 to 0.282 mV sigma at ss_cold, but the correction itself moved: the offset bench's 40 parts fit a kappa of -0.111 at ss_cold and +0.096 at ff_hot (scratch fit of the slope of the correction's change on the trim-point correction, from the bench's printed figures), against -0.007 and +0.020 on this design. The trim_dac bench reads kappa from codes -63 and +63 only, where it was -0.014 and -0.009. A scratch bisection of the nominal part's span at several codes (extracted core of that run) showed why:

| Code pair | ss_cold, attempt 3 | ff_hot, attempt 3 | ss_cold, this design | ff_hot, this design |
|---|---|---|---|---|
| +-2 | -0.155 | +0.127 | -0.021 | +0.039 |
| +-8 | -0.149 | +0.113 | -0.016 | +0.033 |
| +-32 | -0.071 | +0.072 | -0.014 | +0.013 |
| +-63 | -0.014 | -0.009 | +0.006 | -0.010 |

The variant's transfer rose by 42 % per unit from code 2 to code 63 at the ss trim point, against 14 % on this design. A part of the correction grows faster than the code, and it drifts in the other direction from the part that follows the unit current. More capacitance on the inner nodes shrank it, which fits the enabled units pulling their inner node below VX in the gap between EVAB and EVA; no run went further to prove that. The rhigh share had been set to null kappa at code 63, where both parts add, so at the codes where parts land (a sigma of about 8 codes) kappa was 0.11 to 0.16. Adding 20 fF and 40 fF on each inner node shrank the faster-growing part (per-unit rise 21 % and 16 %) and made kappa at +-8 worse, -0.155 and -0.191 at ss_cold, so the unit current's own share is the one to flatten. A next attempt of this kind needs the leg current's drift set at the codes where parts land, the gap's charge removed or made proportional to the code, and the carry from 15 to 16 read on the new units. On this design too the nominal kappa at +-2 to +-8 (0.033 to 0.039 at ff_hot) is larger than at +-63, while the same fit over the 40 parts gives +0.020.

**10.14 Crossings of the third cut.** `make crossings` ran on a fresh clone of commit c5f13f8 (2026-12-24, 8 cores, 8.6 minutes and 55 CPU minutes, extracted core). Its figures at the eight crossings are listed in the following table (rows of the clkgen, resolve, outlatch, trim_dac and startup benches; the trim gain change is the trim_dac bench's kappa at codes -63 and +63).

| Figure | Limit | sf | fs | ss_hot_low | ff_hot_low | ss_cold_high | ff_cold_high | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|---|---|---|---|
| CLK to EVA (ns) | at most 0.5 | 0.279 | 0.288 | 0.438 | 0.299 | 0.256 | 0.193 | 0.418 | 0.218 |
| PCH falling to EVA rising (ns) | 0.15 to 0.4 | 0.199 | 0.209 | 0.314 | 0.218 | 0.180 | 0.139 | 0.293 | 0.158 |
| EVA to HDRB (ns) | 0.1 to 0.8 | 0.493 | 0.509 | 0.734 | 0.467 | 0.507 | 0.355 | 0.713 | 0.491 |
| NMOS gain before HDRB | at least 10 | 18.1 | 15.6 | 17.7 | 13.6 | 21.1 | 25.6 | 23.7 | 15.2 |
| CLK to BIT, 1 mV (ns) | at most 2.5 | 1.388 | 1.327 | 2.343 | 1.404 | 1.294 | 0.844 | 2.149 | 1.052 |
| Output latch sense (ns) | at most 2.0 | 1.152 | 1.073 | 1.971 | 1.151 | 1.077 | 0.711 | 1.779 | 0.871 |
| TAIL at release, baseline (V) | stretch, at most 0.05 | 0.022 | 0.023 | 0.074 | 0.029 | 0.017 | 0.015 | 0.054 | 0.027 |
| Largest trim step (mV) | at most 1.0 | 0.668 | 0.850 | 0.681 | 0.841 | 0.559 | 0.826 | 1.042 | 0.870 |
| Trim range, 0 to +63 (mV) | at least 30 | 34.4 | 43.5 | 35.2 | 44.5 | 30.5 | 44.3 | 43.1 | 46.2 |
| Trim gain change from the trim point | budget 0.02 | +0.000 | +0.000 | +0.094 | -0.021 | -0.049 | -0.026 | +0.154 | +0.167 |
| Last decision left (mV) | at most 0.05 | 0.0282 | 0.0281 | 0.0242 | 0.0230 | 0.0328 | 0.0283 | 0.0242 | 0.0231 |
| Bias start-up error (%) | at most 5 | 0.0002 | 0.0006 | 0.0004 | 0.0003 | 0.0006 | 0.0004 | 0.0002 | 0.0002 |

Three figures miss, and one stretch row. The gap is 0.139 ns at ff with -40 C and 1.32 V. The largest trim step is 1.042 mV at ss with -40 C, 1.08 V and fast passives, from code -62 to -63, where the lower rhigh sheet (1020 against 1360 Ohm a square) gives more unit current (range 43.1 mV against 32.3 mV at ss_cold) and the transfer's rise per unit at the top codes adds to it. The baseline's TAIL is 0.074 V at ss with 125 C and 1.08 V (a stretch row). The trim gain moves by up to +0.167 with the passives against the MOS corner and +0.094 at ss with 125 C and 1.08 V, outside the 0.02 budget; no run has yet split why the passives' corner moves kappa at fixed MOS corner, since the rhigh's share alone would move it the other way at ss with -40 C. The header, CLK to BIT, sense time, imprint and start-up rows hold at every crossing.

Three tries at the gap, none kept (clkgen bench at the three corners and eight crossings for each, resolve at the eight crossings for the last two and at the three corners for the last, schematic clock generator, extracted core, scratch copies):
- The gap inverter's PMOS at 0.5 um in place of 0.6 um gave 0.149 ns there and pushed CLK to EVA at ss with 125 C and 1.08 V to 0.463 ns.
- An rppd of about 3 kOhm in series with that PMOS gave 0.156 ns there, CLK to EVA 0.467 ns and CLK to BIT 2.372 ns at ss with 125 C and 1.08 V, but the NMOS gain fell from 25.6 to 17.9 at ff with -40 C and 1.32 V and from 15.2 to 11.8 with ff MOS and slow passives, and the trim_dac bench at ss with fast passives stopped on a decision still running at its long read. An rhigh on the gap inverter's input (about 9 kOhm) gave 0.181 ns and a gain of 9.8 with ff MOS and slow passives, and 12.8 at ff_hot against 17.0.

The NMOS gain falls steeply as the gap grows at the fast corners. A likely cause, which no run has checked, is that the nodes float for the gap and their common mode, which sets the pair's overdrive at release, falls with it. The gap's lower limit and the gain's are therefore at odds at the fast corners with this clock generator; a gap that lengthens only at the cold fast corner would be needed. The clock generator stays as it was.

The trim gain's move with the passives was split afterwards by corners that change one passive's corner at a time (trim_dac bench, a scratch configuration that includes signoff/tomet.toml, work-tree copy of commit 669ebe0, extracted core). The kappa of each run is listed below, against +0.006 at ss_cold and -0.009 at ff_hot with typical passives in the clean-clone .ci/run of 669ebe0.

| MOS corner and conditions | Resistors moved | Capacitors moved | Both (make crossings) |
|---|---|---|---|
| ss, -40 C, 1.08 V, fast passives | no result | +0.043 | +0.154 |
| ff, 125 C, 1.32 V, slow passives | +0.168 | +0.084 | +0.167 |

The resistors' corner makes the move at ff with 125 C, and the capacitors' corner adds a smaller one that does not sum with it. The run with fast resistors alone at ss with -40 C and 1.08 V stopped on a decision whose BIT was still at 0.857 V at the long read, so that corner gave no figure. The bias cell's feed current is Vgs/R, so a slower rhigh lowers it and with it the pre-charge level, and a lower pre-charge level raised kappa at ss_cold in 10.15 (+0.006 to +0.047 with 1.0 um loads). That fits the resistors' share; no run has yet tested it by holding the feed current while the resistors move.

**10.15 Drift at ff_hot split by condition.** The pull-down lengths are the largest drift term at ff_hot (0.49 mV of 0.57 mV in the entropy bench of the clean-clone .ci/run of 2026-12-24). Scratch copies of the entropy bench's sensitivity method (ff process, extracted core of that run) moved the temperature and the supply one at a time from the trim point:

| Conditions | Length term a finger (mV) | Its drift a finger (mV) | Current-factor term a finger (mV) | Drift of the four pull-downs, all terms (mV) |
|---|---|---|---|---|
| 27 C, 1.2 V (trim point) | -0.671 | | -0.226 | |
| 27 C, 1.32 V | -0.636 | +0.035 | | 0.085 |
| 125 C, 1.2 V | -0.467 | +0.204 | -0.296 | 0.432 |
| 125 C, 1.32 V | -0.427 | +0.244 | | 0.514 |

Temperature makes nearly all of it. The length term is a threshold part and a current-factor part of opposite sign. With sigma(L) of 2 nm on a 0.18 um finger (1.11 %) against a current-factor sigma of 0.48 % on a 6 um by 0.18 um finger, the current-factor term of -0.226 mV puts the length's current-factor part at about +0.52 mV and its threshold part at about -1.19 mV at the trim point. At 125 C the current-factor weight grows by 31 % (-0.296 mV, so about +0.68 mV), while the threshold part stays within 0.04 mV. The weight, about half the pair's effective overdrive at release, goes from about 47 to 62 mV. The feeds carry a flat current, so the loads' overdrive, and with it VPC less the pair's threshold, rises as the mobility falls. A next attempt at the ff_hot entropy would hold that overdrive over temperature, for example with a feed current that follows the mobility, and would set kappa again afterwards, because the trim's gain follows the same overdrive.

A lower pre-charge level was tried for it in a scratch copy (loads of 1.0 um in place of 0.7 um, nothing else changed; resolve and entropy benches, extracted core). At ff_hot the length drift fell from 0.49 to 0.42 mV and the drift sigma from 0.57 to 0.54 mV, and the model's entropy rose from 0.664 to 0.727. But the NMOS gain fell to 12.5 to 13.4 at the three corners and to 10.7 at ff with 125 C and 1.08 V, the entropy at tt fell from 0.945 to 0.917, and at ss_cold kappa rose from +0.006 to +0.047, the drift sigma from 0.56 to 0.65 mV and the entropy from 0.451 to 0.204. With a 1.4 um load the gain was 9.7 at tt. The loads stay at 0.7 um; the overdrive's growth with temperature, not its level, is the term to remove.

A fifth attempt at the entropy held that overdrive. Each load got an rhigh of 0.5 um by 8 um in series on its drain side, and the loads were widened to 3 um by 2 um, so the pre-charge level is the load's gate-source voltage at a low current density plus the rhigh's drop, and both fall with temperature. A DC deck of the bias cell, two feeds and the two loads, with a 6 um by 0.18 um finger biased from VPC as a probe, puts the finger's 2Id/gm at 125 C at 1.01 times its value at 27 C with ff models, against 1.34 with the present loads, with VPC at 0.651 V against 0.629 V at tt and 27 C (scratch deck). The entropy and resolve benches were run at the three corners in a work-tree copy (extracted core), and the figures are listed below.

| Figure | Present loads | Loads with rhigh |
|---|---|---|
| Drift sigma at ff_hot (mV) | 0.569 | 0.522 |
| Pull-down length drift at ff_hot (mV) | 0.487 | 0.325 |
| PMOS pair drift at ff_hot (mV) | 0.165 | 0.344 |
| Loads' drift at ff_hot (mV) | 0.014 | 0.056 |
| Drift sigma at ss_cold (mV) | 0.562 | 0.572 |
| Kappa at ss_cold and ff_hot | +0.006 and -0.009 | -0.275 and +0.289 |
| NMOS gain before HDRB at ff_hot | 17.0 | 11.4 |
| Median entropy at ff_hot (model) | 0.664 | 0.063 |

The length term's drift fell by a third, but with VPC 0.45 V at ff and 125 C the NMOS phase gained less before the header came on, and the PMOS pair's drift doubled, so the drift sigma at ff_hot fell by only 8 %. The trim's gain did not follow the new pre-charge level, so kappa moved by 0.28 at both corners in opposite directions, which is what set the entropy. The rhigh share of the trim's reference would need to move far below the range of 10.7 to bring kappa back, and the drift at ss_cold, which the trim's evaluate switches set, did not move. The change was not kept.


**10.16 The ratio goal, three attempts.** The entropy bench's sensitivity method was run on the nominal part at tt in both settings, by a scratch script that calls the bench's own functions (extracted core of the clean-clone .ci/run of commit 669ebe0; the sub-VDD column equals that run's entropy bench). The groups are listed in the following table, as rms offset moves for one sigma of each term.

| Group | Sub-VDD (mV) | Baseline (mV) |
|---|---|---|
| Pull-down thresholds | 4.35 | 3.91 |
| Pull-down current factor | 0.42 | 0.70 |
| Pull-down lengths | 1.49 | 0.63 |
| Trim evaluate switches | 1.15 | 0.35 |
| Pre-charge switches | 0.09 | 0.28 |
| PMOS pair | 0.10 | 0.12 |
| All terms | 4.76 | 4.05 |

The sensitivity ratio is 1.17, against 1.16 from the 40 seeds. The sub-VDD setting does lower the current-factor weight, to 43 mV a finger for a unit of relative current factor against 72 mV in the baseline. Three terms work against the goal. The thresholds weigh 1.16 against 1.04. The length term is larger, because its threshold part and its current-factor part have opposite sign (10.15) and the baseline, which weighs the current factor more, cancels more of it. The trim's evaluate switches give 1.15 against 0.35 mV.

The attempts changed the pair's finger length at equal area, the trim's evaluate path, or both (scratch script as above, schematic core with the sizes changed, nominal part at tt). Attempt 3 reuses the trim of 10.13, attempt 3, with the inner nodes held below the nodes. Its results are listed below.

| Case | Pair finger | Trim | Thresholds, sub-VDD / baseline (mV) | Lengths (mV) | Sub-VDD sigma (mV) | Baseline sigma (mV) | Ratio |
|---|---|---|---|---|---|---|---|
| Reference | 6 um by 0.18 um | this design | 4.40 / 3.92 | 1.51 / 0.60 | 4.85 | 4.06 | 1.19 |
| Attempt 1 | 4.32 um by 0.25 um | this design | 4.47 / 3.96 | 0.38 / 0.47 | 4.74 | 4.13 | 1.15 |
| Attempt 2 | 3.09 um by 0.35 um | this design | 4.49 / 3.98 | 0.20 / 1.01 | 4.82 | 4.33 | 1.11 |
| Attempt 3 | 6 um by 0.18 um | inner nodes held below | 3.94 / 3.83 | 1.23 / 0.63 | 4.18 | 3.96 | 1.06 |
| Attempt 3 with 0.35 um | 3.09 um by 0.35 um | inner nodes held below | 3.94 / 3.83 | 0.32 / 0.91 | 4.07 | 4.11 | 0.99 |

Longer fingers turn the length term into a current-factor term that the sub-VDD setting suppresses, and the trim of attempt 3 brings the threshold weight down to 1.03 of the baseline's, which fits the inner nodes' charge at EVA acting against the input in the sub-VDD setting. Over 40 seeds the clean-clone run of attempt 3 (commit 7e46fea on the side branch, extracted core) gave 4.67 against 4.53 mV, a ratio of 1.03. No case was kept. The trim of attempt 3 failed row model_agreement and made the entropy at ff_hot worse (10.13), and the longer fingers were not carried through the resolve, noise and entropy benches.

The pair's thresholds are the same devices in both settings, and no case weighed them less in the sub-VDD setting than in the baseline. A ratio of 0.9 therefore needs the baseline's other terms to reach at least 0.48 of its threshold term, even if the sub-VDD setting removed its own other terms entirely. The best case reached 0.39 (1.49 against 3.83 mV), while the sub-VDD setting still kept 1.00 mV of its own. With the kit's area coefficients a finger's current-factor sigma is 0.128 % for each mV of its threshold sigma, so at 72 mV a unit the current-factor term is about 0.09 of the threshold term at any area. Only the absolute length and width errors of short or narrow fingers raise it, and they raise the threshold sigma with it. The goal stays pending as out of reach on this kit with the decision in the NMOS phase, with its best figure of 0.99 (sensitivity, schematic core, not kept).

**10.17 Trim evaluate switches of equal halves, sixth attempt at the entropy.** The evaluate switches' drift to ss_cold (0.47 mV, 10.13) came from the 2 um NMOS half, whose threshold set how much of the inner node's charge reached the node. Variants of the switch pair and the leg reference were run in work-tree copies of commit 9ba44fd (entropy, trim_dac and resolve benches at the named corners, and the offset bench's 40 seeds for two of them, extracted core). The share is the rhigh's part of the reference diode's current at the trim point. Their figures are listed in the following table.

| Switches (NMOS / PMOS) | Reference | Drift sigma at ss_cold (mV) | Trim switches' drift at ss_cold (mV) | Kappa at +-63, ss_cold / ff_hot | Range at ss_cold (mV) | Last bit left at ss_cold (mV) | Model entropy, ss_cold / ff_hot |
|---|---|---|---|---|---|---|---|
| 2 um / 0.5 um (before) | share 0.875, 147 um | 0.562 | 0.470 | +0.006 / -0.009 | 32.3 | 0.024 | 0.451 / 0.664 |
| none / 2 um | share 0.875, 147 um | 0.201 | 0.145 | +0.074 / -0.035 | 23.9 | 0.096 | 0.587 / 0.809 |
| none / 2 um | share 1.0, 95 um | | | +0.012 / +0.006 | 27.4 | | |
| none / 1 um | share 1.0, 95 um | | | | | 0.052 | |
| 0.5 um / 1 um | share 1.0, 95 um | 0.389 | 0.328 | -0.019 / no result | 47.5 | 0.039 | 0.724 / |
| 1 um / 1 um | share 1.0, 95 um | 0.339 | 0.256 | -0.013 / no result | 47.8 | 0.031 | 0.755 / |
| 1 um / 1 um | share 1.0, 125 um | 0.339 | 0.256 | -0.022 / -0.040 | 34.9 | | 0.756 / 0.768 |
| 1 um / 1 um | share 1.0, 138 um | 0.339 | 0.256 | -0.025 / -0.023 | 31.4 | 0.031 | 0.802 / 0.742 |
| 1 um / 1 um | share 1.0, 150 um | 0.339 | 0.256 | -0.027 / -0.011 | 28.7 | | 0.812 / 0.736 |
| 1 um / 1 um (kept) | share 0.875, 157 um | 0.338 | 0.256 | +0.046 / -0.070 | 34.6 | 0.032 | 0.545 / 0.725 |

The PMOS alone cut the drift most, but the last bit left on the nodes grew with its width (0.096 mV at 2 um with an inverter four times stronger on its gate, 0.100 mV with the present one), which fits a kick at its turn-off that depends on the bit. Its transfer also compressed (0.8 mV a unit at the first codes and 0.4 mV at the last at ff_hot) and the range fell, which fits a PMOS that conducts less as the nodes fall. An NMOS half of equal width brought the last bit left down to 0.031 mV and the range back, and still halved the switches' drift. With 95 um the offset at code 63 at ff_hot lay outside the trim_dac bench's bracket of +-64 mV, so that corner gave no result.

The kappa at +-63, which the trim_dac and entropy benches read, is not the kappa where the parts land. A scratch bisection of the nominal part's span at codes +-2 and +-8 (extracted core) gave the following.

| Reference | ss_cold, +-2 | ss_cold, +-8 | ff_hot, +-2 | ff_hot, +-8 |
|---|---|---|---|---|
| share 1.0, 138 um | -0.092 | -0.077 | +0.053 | +0.039 |
| share 0.875, 157 um (kept) | -0.040 | -0.023 | -0.008 | -0.009 |
| before (10.13) | -0.021 | -0.016 | +0.039 | +0.033 |

With share 1.0 and 138 um the offset bench's 40 seeds spread by 0.356 mV at ss_cold and 0.711 mV at ff_hot, against 0.325 and 0.520 mV in the model, so goal model_spread_ratio read 1.37 at ff_hot, outside 0.78 to 1.22. With share 0.875 and 157 um, the design kept, they spread by 0.493 and 0.637 mV against 0.525 and 0.536 mV in the model (ratio 0.94 and 1.19), against 0.594 and 0.715 mV before. The model reads kappa at +-63, which is pessimistic at ss_cold and optimistic at ff_hot for this design. Applied to the offset bench's own spread with the same noise, the model's entropy formula gives about 0.60 at ss_cold and 0.65 at ff_hot, against about 0.48 and 0.58 before (median of a normal residual over the noise estimate, by hand). The clean-clone .ci/run of commit db1aa81 (2026-12-24, extracted core) gave the same figures as these work-tree runs. The entropy row still misses at ss_cold (0.545, model), with 0.929 at tt and 0.725 at ff_hot, and the row stays pending. At tt the untrimmed sigma fell from 5.46 to 5.16 mV and the baseline's from 4.69 to 4.63 mV, so the ratio goal reads 1.11 in place of 1.16. Row model_agreement reads 0.351 mV against 0.287 mV before (at most 0.4), the worst corner residual 1.734 mV at ss_cold against 1.547 mV, and the largest trim step 0.754 mV at ff_hot. The planted short of bit 3 now moves the model's largest step from 0.705 to 0.965 mV, still under row model_step's 1.0 mV, and stays a listed miss.

`make crossings` on the clean clone of db1aa81 (8.8 minutes and 66 CPU minutes, extracted core) missed the same figures as in 10.14. The gap is 0.138 ns at ff with -40 C and 1.32 V, the largest trim step 1.038 mV at ss with -40 C, 1.08 V and fast passives, and the baseline's TAIL 0.066 V at ss with 125 C and 1.08 V (stretch row). The trim gain moves by +0.196 and +0.127 with fast and slow passives and by -0.095 at ff with 125 C and 1.08 V, against +0.154, +0.167 and -0.021 with the earlier trim. The trim range is at least 32.6 mV, the NMOS gain at least 13.1 and CLK to BIT at most 2.341 ns at every crossing.
