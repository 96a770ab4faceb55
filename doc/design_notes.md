# TOMET design notes

Each design failure met so far is kept here as a short note with its cause and its fix, in the order in which it was found, and each series of attempts at a missed limit as a table. Figures are from schematic simulations unless a section or note says otherwise, and each names the bench or command that made it.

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

**2.9 Gate load over budget.** The 63 latch-side unit gates on each node come to about 85 fF against the plan's 20 fF. The node is about 150 fF in all, from the coupling ratio of 0.086 measured by the offset bench. The noise estimate at codes 0 and +-63 is 0.30 to 0.38 mV rms (noise bench, first whole run). Not fixed.

**2.10 The transfer is uneven and its range is short.** With the larger unit, the faster equaliser and the larger loads together, the low bits act too little and the high bits too much: code 1 moves the offset by +0.04 mV (the wrong way), bit 1 by 0.35 mV, and the carries near code 16 step by 1.25 mV, while code 63 reaches only 16.7 mV (trim_dac bench, tt). The charge that the legs of both sides draw at release, which is not in proportion to the code, is the likely cause. The legs need a rework (unit cells, and the inner-node charge taken out of the trim) together with the bias cell. Rows trim_step, trim_range_up and trim_range_down stay pending.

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

These notes were met while the corners were closed. Figures are from `signoff sim signoff/tomet.toml BENCH --corner C` with the extracted core, or from scratch copies of those decks under /tmp, on one nominal part, unless a note says otherwise.

**6.1 Memory of the last bit at ss_cold (closes 1.5).** The resolve deck held -21 mV of the last decision at the end of pre-charge at ss_cold (time constant about 1.5 ns), and -40 mV after the bias cell (6.4) raised the pre-charge level from about 0.50 V to 0.55 V, where the NMOS equaliser is below threshold. A 10 um NMOS alone gave 0.73 ns, and the 14 um NMOS with a 10 um PMOS now used gives 0.45 ns (scratch resolve deck, schematic). The resolve deck now prints the imprint of a 0 and of a 1, 0.004 mV at every corner.

**6.2 A large equaliser turned the trim transfer around.** With the 14 um NMOS equaliser on the first-cut legs, the codes up to 16 moved the offset the wrong way, +0.54 mV at code +1 (trim_dac, tt). Its channel charge drops the common mode by about 50 mV when PCH falls, and the enabled legs' gate load on one node turns that into up to 3 mV of differential before EVA (scratch offset deck, codes 0 and +8). The PMOS half halved the drop, and the legs of 6.6 load both nodes alike.

**6.3 The clock generator drove three times its bench load.** With the tile's blocks as load, CLK to EVA was 0.558 ns and EVA to HDRB 0.315 ns at ss_cold (clkgen). An EVA driver of 10 um PMOS and 3 um NMOS, a 3 um NAND, a 3 um PCH driver and a wider gap-inverter PMOS give 0.485 ns at ss_cold, and a gap of 0.154 ns and EVA to HDRB of 0.108 ns at ff with -40 C and 1.32 V (limits 0.5, 0.15 and 0.1 ns). The bench now loads the phases with the tile's own cells.

**6.4 Bias cell.** Feeds mirrored from a resistor followed VDD (143 %/V) and the corner (-44 % at ss_cold, +88 % at ff_hot). tomet_bias sets an rhigh's current to a moderate-inversion NMOS's gate-source voltage over its resistance, so the drifts cancel to first order, and gives 9.20 uA at tt, -13.3 % to +14.2 % over the corners and six crossings, 5.3 %/V and 4.81 uW (startup bench and scratch decks, schematic). A start-up pulling VBP to ground held it off at tt, so the start-up device now feeds the resistor node from the diode, and it stays although the cell also started from leakage within 2 us at tt and ss_cold.

**6.5 EVA to BIT at ss_cold.** The resolve deck gave 2.63 ns at ss_cold (limit 2.5 ns), with regeneration at 0.37 ns around 0.42 V and 0.8 ns in the output latch after SAE, because the winning node rose slowly through the 2 um PMOS pair. A 4 um pair in two fingers and an 8 um header give EVA to BIT 2.0 ns and CLK to BIT 2.49 ns, but halved the range of the first reworked legs (14.3 mV at tt, trim_dac).

**6.6 Trim legs, three attempts.** The legs tried are listed below (trim_dac at tt, ss_cold and ff_hot unless stated).

| Attempt | Legs | Largest step (mV) | Range (mV) | Kappa, ss_cold / ff_hot | Kept |
|---|---|---|---|---|---|
| first cut | first-cut legs, code-0 shift -8.08 mV at ss_cold | | 16.7 at tt | +0.80 / -0.27 | no |
| 1 | two 0.15 um by 0.3 um devices in series a unit, weight below, side bit decoded into each weight | 0.92, 0.63, 1.02 | 28.8, 14.8, 33.6 | -0.26 / -0.10 | no |
| 1 | weight above the units | 2.58 with three stacked units, 2.55 with six, a charge step | | | no |
| 1 | on the core of 6.1 and 6.5 | | 14.3, 12.6, 11.1 | +0.16 / -0.39 | no |
| 2 | one device a unit, 0.25, 0.32 or 0.4 um long, with a lower threshold (DC sweep), scratch probe at codes 0, +-8, +-16 | about 1.1 a code at tt | | -0.09, +0.04, +0.07 / 0.00, -0.11, -0.23 | no |
| 3 | single 0.27 um units, 20 um pull-down fingers, shared-diffusion junctions | 1.37 at the 31 to 32 carry, 0.58 to 0.88 a unit from bit 0 to bit 5 at ff_hot | | | no |
| 3 | junctions per unit | 0.93, 0.70, 1.18 | 41.9, 30.9, 52.0 | -0.037 / -0.031 | yes, second cut |
| 3 | 48 um evaluate switch | 1.62 at ss_cold | top codes no longer compressed | | no |

The process spreads the step about 1.7 to 1 between ff and ss, and the unit step grows by 40 % from bit 0 to bit 5 at ff_hot, so 1 mV at ff_hot and 30 mV of range at ss_cold do not fit together. Row trim_step stays pending with 1.18 mV.

**6.7 Code-0 shift at ss_cold.** With the core of 6.1 and 6.5 and attempt 3 of 6.6 the nominal code-0 offset moved by -0.375 mV to ss_cold and 0.000 mV to ff_hot (trim_dac, row 0.05 mV). The probes below trace it to the output latch, whose latch and output PMOS give setb and resetb a gate charge that depends on the bit held, which reaches the decision at ss_cold because the sense stage fires before the core has split far, so each bit there depended on the last by about 0.56 mV against 0.18 mV of noise. Buffering setb and resetb would cost two gate delays with CLK to BIT at 2.49 ns against 2.5 ns, so the held bit is cleared each cycle instead (6.15), which leaves +0.19 mV.

| Probe, nominal part | Figure (mV) | Run |
|---|---|---|
| first-cut core, no legs | offset -0.016 at the trim point, -0.203 at ss, -40 C, 1.08 V | scratch offset deck, first-cut core |
| the same with 40 fF on each node | offset -1.17 at ss, -40 C, 1.08 V | scratch offset deck, first-cut core |
| ss part, code 0 to 0.01 mV | shift -0.369 | scratch injection-bench script, extracted core |
| the same, A and B swapped at the output latch | shift +0.363 | the same |
| the same, schematic core | shift -0.387 | the same, schematic core |
| latch holding 1, as in every bench's operating point | offset +0.032 at the trim point, -0.337 at ss_cold | not named |
| latch forced to 0 by an initial condition | offset +0.032 at the trim point, +0.220 at ss_cold | not named |

**6.8 Noise at the metastable point.** With CLK held high, .noise integrates the node noise through the released latch's negative conductance at its balanced point (0.39 V at tt) to a kT/C-like figure, at code 0 only and without the noise of the common-mode fall. With 20 um fingers and the 24 um equaliser (about 240 fF, coupling ratio 0.057 at tt) it is 0.20, 0.18 and 0.24 mV at tt, ss_cold and ff_hot against 0.35 mV budgeted (noise_precharge_mv 0.21 to 0.24 mV), so q over sigma_n from trim_dac's mean step (range over 63 codes) is 3.3, 2.7 and 3.4 against 1.7. Not closed.

**6.9 Layout.** layout/tomet_core.py draws a mirrored cross-quad of the four pull-down fingers with dummies. The first GDS failed DRC on Metal1 area under lone vias, pSD spacing in the PMOS rows, a lone Metal2 in the TAIL stack and off-grid rows, and a one-finger 4 um PMOS pair shorted A to HDRB, so the pair has two fingers with the node on the middle strip. Unequal PCH coupling is an offset, since the nodes float when PCH falls, and the couplings are listed below.

| Layout | A to B (fF) | PCH to A / B (fF) | Run |
|---|---|---|---|
| first clean GDS, trunks 0.26 um apart | 14.5 | 0.18 / 0.69 | signoff extract |
| outer trunks at 3.3 um, PCH out at the top of the equaliser | 4.7 | within 0.01 | signoff extract, before the 20 um core's last changes |
| final 20 um core | 9.9 | | final extraction |
| 6 um core of section 10 | 5.05 | 0.165 / 0.177 | whole run of 2026-12-24 |

**6.10 Residual against correction (make fit).** The fit of the 40 frozen-trim residuals against each seed's correction (whole run of 2026-12-23, extracted core) is listed below, kappa being the slope and the scatter the part's own drift, which no trim can follow.

| Corner | Parts | Kappa | Shift (mV) | Scatter rms (mV) | Residual rms (mV) | Worst residual (mV) | Drift of the untrimmed offset, sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 40 | 0.000 | 0.000 | 0.000 | 0.205 | 0.459 | 0.000 |
| ss_cold | 32 | +0.053 | -0.255 | 0.757 | 0.835 | 1.581 | 0.781 |
| ff_hot | 40 | -0.101 | +0.148 | 0.697 | 0.791 | 1.930 | 0.695 |

The scatter meets the 0.8 mV rms budget of the 2.5 mV row (1.9 mV at ff_hot in the first cut) but is three times the 0.25 mV of the worst-corner entropy budget, and was not split further.

**6.11 Operating points that still did not converge.** Seeds 8, 12, 28, 29, 30, 32, 33 and 37 failed their first operating point at ss_cold in every stepping (whole run of 2026-12-23), though the trim point had converged, and the changes tried are listed below (scratch operating points and scratch copies of the offset bench).

| Change | Result | Kept |
|---|---|---|
| 1 Tohm on every node | all eight converge | probe |
| shunts of 10 Gohm to 10 Tohm compared | only leakage defines hdr_mid (header-enable NOR) and eva_mid (evaluate NAND), between two off devices in pre-charge | probe |
| 1 Tohm on hdr_mid alone | seven converge | probe |
| 0.15 um PMOS holding hdr_mid at VDD while PCHB is low, 0.15 um NMOS holding eva_mid at VSS while PCH is high | seed 12 still fails | yes |
| 1 Tohm on any one of nine hard-driven clock-generator nodes | seed 12 converges, a Newton path and no missing DC state | probe |
| option noopiter, skipping the plain Newton attempt whose end seeds gmin stepping | all eight converge, with either clock generator | yes |

With both kept, all 40 seeds simulate at ss_cold, with an untrimmed sigma of 3.23 mV and a worst residual of 1.74 mV (`signoff sim ... offset --corner ss_cold`, 45 CPU minutes on 6 cores, extracted core).

**6.12 The sub-VDD setting lost its advantage.** Over 40 seeds at tt the untrimmed sigma is 2.98 mV sub-VDD and 2.87 mV in the baseline (whole run of 2026-12-23, extracted core), a ratio of 1.04 against 0.9 where the first cut gave 0.68 (4.8 and 7.1 mV), since the 20 um fingers halve the threshold term and the 4 um PMOS pair's gm divides every current term. The split below keeps mismatch on one group at a time (mm_ok=0 elsewhere, 12 seeds a group and setting, offset to 0.05 mV, scratch script on the offset bench's code, tt, extracted core, clock generator of 6.11).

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

The sub-VDD fingers give their threshold term alone (3.9 mV um over the root of 20 um by 0.18 um is 2.06 mV), so the suppressed current-factor term is about 0.8 mV, not the plan's 4.8 mV, because both settings decide at the same metastable common mode once the header is on (review item C2), and with no trim mismatch the ratio would still be about 0.94. Deciding at the pre-charge level, for example by a longer NMOS-only phase, costs resolve time that ss at 125 C and 1.08 V lacks (CLK to BIT 2.545 ns), and was not tried.

**6.13 Crossings.** `make crossings`, run once on two cores with a scratch output folder, gave the figures below (five benches at each crossing, extracted core).

| Crossing | Largest step (mV) | Range up, down (mV) | Kappa | Code-0 shift (mV) | CLK to EVA (ns) | Gap (ns) | EVA to HDRB (ns) | EVA to BIT (ns) | CLK to BIT (ns) | Feed (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| sf, 27 C, 1.2 V | 0.93 | 38.3, 38.3 | 0 | 0 | 0.329 | 0.220 | 0.166 | 1.186 | 1.511 | 9.88 |
| fs, 27 C, 1.2 V | 1.03 | 45.5, 45.5 | 0 | 0 | 0.338 | 0.233 | 0.165 | 1.156 | 1.491 | 8.50 |
| ss, 125 C, 1.08 V | 0.99 | 44.4, 44.4 | +0.385 | -0.094 | 0.515 | 0.348 | 0.263 | 2.036 | 2.545 | 8.49 |
| ff, 125 C, 1.08 V | 1.33 | 59.1, 59.1 | +0.102 | 0 | 0.355 | 0.244 | 0.166 | 1.201 | 1.553 | 10.35 |
| ss, -40 C, 1.32 V | 0.51 | 19.1, 19.1 | -0.403 | 0 | 0.302 | 0.199 | 0.159 | 1.120 | 1.418 | 8.09 |
| ff, -40 C, 1.32 V | 1.06 | 44.4, 44.4 | -0.173 | 0 | 0.228 | 0.155 | 0.109 | 0.707 | 0.933 | 10.43 |
| ss, -40 C, 1.08 V, fast passives | 1.39 | 45.9, 45.9 | -0.159 | -0.281 | 0.489 | 0.323 | 0.269 | 1.953 | 2.437 | 11.81 |
| ff, 125 C, 1.32 V, slow passives | 0.86 | 34.1, 34.1 | -0.091 | 0 | 0.260 | 0.178 | 0.119 | 0.882 | 1.139 | 4.64 |

Kappa misses its 0.05 budget because a higher supply weakens the legs (larger gm of the 4 um PMOS pair) while heat strengthens them, and the feed current (-50 % and +28 % from tt with the passives against the MOS corner) leaves the corners' +-15 %. CLK to EVA, CLK to BIT and the output latch's own bench (2.015 ns against 2.0 ns) missed their project rows at ss with 125 C and 1.08 V, where the locked EVA to BIT read 2.04 ns, and were mended (6.15, 6.16), while the imprint stays at most 0.0055 mV and the start-up error 0.0006 %, and the other misses stand in the pending list under crossings.

**6.14 Uneven carries from the trim units' own mismatch.** After the clock generator of 6.11 put two devices ahead of the core in the netlist every seed drew another part, and seed 19 at tt kept 0.727 mV after trim against 0.6 mV, the other 39 at most 0.47 mV (`signoff sim ... offset --corner tt`, 2026-12-23, extracted core). Its 4.66 mV offset lies between codes 7 and 8, where code 8 reads beyond -0.73 mV (a carry over 1.45 mV), and bisection gives a 1.5 mV carry against a 0.66 mV unit and the nominal part's 0.78 mV (codes 0, +-2^k, +-63, 7 and 8 to 0.05 mV, scratch injection-bench script), as a 0.15 um by 0.27 um unit has a threshold sigma of about 19 mV. A carry from 2^k - 1 to 2^k units errs by about r q times the root of 2^(k+1) - 1 for a unit sigma r, and the residual passes 0.6 mV where a carry passes 1.2 mV, but halving r takes four times the area, about 100 fF more on 240 fF nodes (13 fF per square micron) with 0.08 ns left at ss_cold, and a smaller q needs more than the 31 mV of range at ss_cold against 30 mV. Not fixed, so the model check of section 9 misses such parts by up to 0.72 mV (6 of 40 beyond 0.4 mV), the tt residuals spread 1.38 times the entropy bench's even spread, and residual_typ, model_agreement and the tt spread goal stay pending.

**6.15 The held bit cleared each cycle (closes C10).** BIT is sampled on CLK's rising edge, 0.26 to 0.49 ns before EVA rises (clkgen), so the output latch now sets q to 0 and qb to 1 for three gate delays from EVA, well before SAE at 0.65 to 1.32 ns (outlatch). A NAND of EVA and its delayed inverse drives a 0.8 um PMOS on qb and two 0.6 um NMOS in series pull q down, with a long-channel 0.6 um PMOS middle stage for a pulse of about 275 ps at tt (q to 0 V, qb to 1.2 V), where three minimum inverters and the NMOS alone gave about 110 ps and left q at 0.29 V against the 0.3 um hold PMOS (scratch outlatch deck). Every decision now starts from the same latch state and a 0 is read where resetb falls, with the figures below (work tree, extracted core, 2026-12-23).

| Figure | tt | ss_cold | ff_hot | Crossings | Bench |
|---|---|---|---|---|---|
| BIT's fall after EVA when a 1 is cleared (ns) | 0.16 | 0.26 | 0.12 | | outlatch |
| q and qb at SAE after a 1 against after a 0 (mV), a full supply before | at most 0.016 | at most 0.016 | at most 0.016 | at most 0.029 | resolve, new row held_state, and `signoff sim benches/crossings.toml resolve outlatch` |
| CLK to BIT (ns) | 1.455 | 2.418 | 1.110 | 2.483 at ss, 125 C, 1.08 V, was 2.545 | resolve |
| Output latch's sense time (ns) | | | | 1.971 at ss, 125 C, 1.08 V, was 2.015 | outlatch |
| Code-0 offset of the nominal ss part (mV) | | +0.223, -0.332 without the clear | | | scratch injection-bench script, to 0.01 mV |
| Power (uW) | 105.8, was 103.2 | | | | power |
| Bits right of 128 | 128 | 128 | 128 | | tile |

A 0 no longer flips the latch and is read one gate early, the +0.223 mV equals what 6.7 found with 0 held, and the trim ranges and step hold within 0.05 mV (trim_dac). The attempts at the remaining shift at ss_cold are listed below.

| Attempt | Change | Figure at ss_cold (mV) | Run | Kept |
|---|---|---|---|---|
| 1 | the clear itself | shift from -0.375 to +0.1875 | trim_dac | yes |
| 2 | copies of setb's pull-ups (0.8 um set PMOS, BIT's 0.6 um PMOS), whose drains start low where resetb's start high, on resetb onto a node held low in pre-charge, in place of the reset PMOS | shift +0.1875, 2.9 uW more at tt | work tree | no |
| probe | output latch's inputs swapped | shift -0.195 against +0.188 | scratch script, nominal ss part | |
| 3 | resetb's lower latch NMOS drained to VSS, since setb's sits on q through the on upper device, and qb pulled down by the q-gated NMOS alone | offset +0.2227, to 0.01 mV | scratch injection bench, nominal ss part | no |
| 4 | decision-detect NAND made symmetric with a second stack | moved by +0.008 | scratch injection bench, nominal ss part | no |

The swap shows the latch's own asymmetry in its cleared state, but what tells setb from resetb at the decision was not found, and the row stays pending.

**6.16 CLK to EVA at ss with 125 C and 1.08 V.** The clear's gates made CLK to EVA 0.518 ns there against 0.5 ns (`signoff sim benches/crossings.toml clkgen --corner ss_hot_low`), and the gap, 0.351 ns there, had no room, being 0.155 ns at ff with -40 C and 1.32 V against 0.15 ns. A wider clkb NMOS (1.8 to 2.4 um), pchb_lead PMOS (2.4 to 3.2 um) and PCH NMOS (3 to 4 um) put PCHB 10 ps behind PCH, which a 3.6 um pull-up from clkb_tg in place of 2.8 um brought to 2.4 ps. CLK to EVA is now 0.483 ns there and 0.458 ns at ss_cold, the gap 0.152 ns at ff with -40 C and 1.32 V and CLK to BIT 2.450 and 2.388 ns (clkgen and resolve, eight crossings and three corners, work tree), with 106.4 uW at tt (0.6 uW more) and 128 of 128 bits at the corners.

**6.17 Larger trim units, three attempts for residual_typ.** Every unit of the twelve legs was redrawn at one larger size, with junctions per unit, to cut the scatter of 6.14 (trim_dac and resolve, `signoff sim ... --corner tt,ss_cold,ff_hot` in scratch work trees, extracted core, 2026-12-23), as listed below.

| Attempt | Unit (area against 0.15 um by 0.27 um) | Largest step (mV) | Range (mV) | Kappa, ss_cold / ff_hot | CLK to BIT, ss_cold (ns) | Other | Kept |
|---|---|---|---|---|---|---|---|
| 1 | 0.15, 0.18 or 0.21 um by 0.33 or 0.38 um (1.2 to 2 times) | 1.008 at ff_hot | 36.4 to 38.6 at tt against 41.8, at least 33.3 | +0.043 / -0.131 | 2.418 | step, kappa, CLK to BIT and the 33.3 mV with 0.18 um by 0.33 um | no |
| 2 | 0.24 um by 0.38 um (2.25 times) | at most 0.891, 0.879 at tt, 0.861 at ss_cold | at least 33.4 | +0.105 / -0.213 | 2.474 | worst of 40 after trim 0.305 mV at tt, frozen trim up to 4.13 mV at ss_cold and 3.37 mV at ff_hot against 2.5 mV (offset bench, 40 seeds a corner), code-0 shift +0.31 mV | no |
| 3 | 0.27 um by 0.43 um (2.9 times) | | 27.0 at ff_hot | | 2.515 | | no |

Attempt 2 would meet trim_step and residual_typ, but longer units move kappa as in 6.6, while the step at ff_hot and the range at ss_cold need them short. A unit between attempts 1 and 2 with kappa held by other means, such as a leg length that tracks the pull-down's, is left open.

## 7 CPU time

The CI budget is 180 CPU minutes, with at most 100 in the offset bench. The whole runs are listed in the following table, with the wall time, the user and system time of the whole script and the offset bench's own CPU figure. Clean-clone runs are .ci/run on a clean clone with an empty HOME on 8 cores, with the extracted core.

| Run | Tile and benches | Wall (min) | CPU (min) | Offset bench (min) |
|---|---|---|---|---|
| whole run, every search bisecting a fixed bracket | second cut | | 224 | 131 |
| clean clone, 2026-12-23, commit "Searches step out from each guess", SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | second cut | 29.3 | 162.8 | 90.1 |
| work tree, `make signoff` with both configurations, after the clear of 6.15 | second cut | 23.9 | 142 | |
| work tree, after the clock-generator change of 6.16 | second cut | 23.4 | 140 | |
| clean clone, commit 8222b30, 2026-12-24 | section 10 and the bench changes of 10.10 | 26.7 | 163 | 94.9 |
| clean clone, commit 55269c1 | same circuits and benches | 32.1 | 202 (201.2 user and 1.0 system) | 117.9 |
| clean clone, commit d8d69e7 | same, only the Makefile's print of the pending list and documents changed | 32.8 | 198.7 | 108.5 |
| clean clone, commit 0e97dc4 | same | 31.2 | 192 | 109.6 |
| clean clone, commit 669ebe0 | same | 28.5 | 173 | 95.5 |
| clean clone, commit db1aa81 | trim evaluate switches of 10.17 | 31.4 | 194 (192.9 user and 1.0 system) | 109.3 |
| clean clone, commit 8eba9ba | same, only documents, plots and the pending list changed | 31.5 | 199 | 118.6 |
| clean clone, commit 1cbae6d | same, only comments in the trim cell changed | 31.3 | 189 | 102.7 |
| clean clone, commit 0d6c822, 2026-12-25, on 5 cores (taskset), stopped by SIGNOFF FAIL before the core's configuration | model from bit weights with the correction's own move (11.1, 11.2), noise on the nominal part (9.2.4) | 38.7 | 156.6 (155.6 user and 0.9 system) | 79.3, its transients alone |
| clean clone, commit 4d5fcaf, 2026-12-25, SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | same circuits and benches, documents and the pending list changed | 24.7 | 147.2 (146.3 user and 0.9 system) | 78.6, its transients alone |
| clean clone, commit 2547110, 2026-12-26, SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | clocked injection benches on 1 fF and the node capacitors (section 12) | 35.4 | 194.7 (192.3 user and 2.4 system) | 75.6, its transients alone |
| clean clone, commit 51640ca, 2026-12-26, SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | same, with the cuts listed below | 34.2 | 188.2 (185.9 user and 2.4 system) | 75.9, its transients alone |
| clean clone, commit a662036, 2026-12-26, SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | same circuits and benches, documents changed | 33.2 | 178.1 (175.9 user and 2.2 system) | 70.8, its transients alone |
| clean clone, commit b15d0fd, 2026-12-26, SIGNOFF OPEN for the tile and SIGNOFF PASS for the core | same, documents and the pending list changed | 34.1 | 183.1 (180.8 user and 2.3 system) | 72.5, its transients alone |

The five runs from 8222b30 to 669ebe0 gave the same 452 figures with the same transient count in every bench, and 8eba9ba and 1cbae6d gave the same figures as db1aa81. The CPU time of the main benches is listed below from their own figures (minutes, at tt, ss_cold and ff_hot where three are given).

| Run | offset | offset_vdd | trim_dac | entropy |
|---|---|---|---|---|
| 2026-12-23 | 21.9, 34.5, 33.7 | 9.4 | 3.4, 6.1, 4.3 | 3.7, 5.4, 5.1 |
| 8222b30 | 30.7, 37.5, 26.7 | 8.5 | 3.1, 5.5, 4.0 | 3.7, 6.2, 5.4 |
| 55269c1 | 34.4, 45.5, 38.0 | 11.9 | 4.2, 6.6, 5.1 | 4.5, 7.1, 5.8 |
| d8d69e7 | 33.9, 41.0, 33.5 | 9.5 | 16.3 | 21.2 |
| 669ebe0 | 28.7, 36.1, 30.6 | 9.8 | 14.0 | 17.6 |
| db1aa81 | 28.4, 42.6, 38.2 | 9.8 | 15.4 | 19.1 |
| 8eba9ba | 35.0, 47.4, 36.1 | | | |
| 1cbae6d | 31.3, 39.9, 31.5 | | | |
| 0d6c822 | 29.3, 27.1, 22.9 | 7.8 | 2.9, 5.7, 3.8 | 4.0, 9.9, 8.0 |
| 4d5fcaf | 27.2, 27.7, 23.7 | 6.6 | 2.7, 5.1, 3.3 | 3.7, 8.8, 7.0 |
| 2547110 | 26.9, 25.9, 22.7 | 6.8 | 9.7, 12.3, 10.2 | 5.1, 11.5, 10.6 |
| 51640ca | 27.5, 26.3, 22.1 | 7.6 | 9.1, 11.8, 9.8 | 5.0, 11.2, 10.4 |
| a662036 | 26.3, 23.6, 20.9 | 6.1 | 9.0, 12.0, 9.3 | 4.5, 11.1, 10.6 |
| b15d0fd | 26.4, 24.5, 21.6 | 6.2 | 9.1, 12.2, 9.7 | 4.8, 11.6, 10.7 |

In the run of 2026-12-23 the tile bench took about 2 minutes a corner (one 128-cycle run each), the resolve, noise, power, clkgen, outlatch and startup benches under 0.4 each (3 runs each, power 1), tomet_core.toml (DRC, LVS, extraction, core deck, fault) and logic (Icarus Verilog, both testbenches) about 0.5 each, and flow (Yosys and the stock OpenROAD flow, two threads) about 1.6. A decision transient of the whole tile took 1.16 to 1.52 s of CPU there (mean per bench and corner), of which the operating point is about 0.3 s. The transients of each bench are listed below (at tt, ss_cold and ff_hot, a part for offset and offset_vdd).

| Run | offset | offset_vdd | trim_dac | entropy |
|---|---|---|---|---|
| fixed bracket | 36 at tt, 54 to 57 at the corners | | | |
| 2026-12-23 | 25.4, 38.7, 34.8 (20 to 50) | 9.2 (7 to 14) | 148, 252, 206 | 159, 240, 266 |
| work tree after 6.15 | 25 to 39 on average | | | |
| 8222b30 to 669ebe0 | 27.6, 35.9, 33.0 | 9.5 | 150, 243, 199 | 175, 285, 279 |
| db1aa81 | 27.1, 35.8, 33.4, within 2 % of the earlier trim | | | |
| 0d6c822 and 4d5fcaf | 37.2, 35.8, 33.4 | 9.4 | 142, 257, 193 | 195, 478, 434 |

Each search now steps out from the part's best guess by 1, 2, 4 ... times a first step until BIT flips and bisects the last step, from zero in 1 mV steps for the untrimmed offset, from the code that it and a 0.66 mV unit predict for the trim code, from the trim point's residual in 0.4 mV steps for the corner's, from the moved residual in 0.25 mV steps for the corner's untrimmed offset, and from the first reading in 0.05 mV steps for the repeat. Decisions are kept by conditions, code and input, so the gap run's or code search's decision at zero is not run again, and a change of conditions forgets them. The checks against the fixed bracket are listed below.

| Check | Fixed bracket | Stepping out |
|---|---|---|
| offset, seeds 1 to 4 at ss_cold (`signoff sim ... offset --corner ss_cold --samples 4`) | 55 to 60 transients | 33 to 41, same trim codes and trim-point residuals, corner figures within the 0.1 mV resolution |
| trim_dac at ss_cold | 7.2 minutes | 5.1 minutes, every code within 0.05 mV |
| entropy at ss_cold | 320 transients | 240, same median entropy to 1e-4 |

The same work varies in CPU time by about a quarter between runs on this machine, for a cause not found in the project. A transient took 7 to 42 % more CPU per bench and corner in the run of 55269c1 than in that of 8222b30, with no other job of this project running, and seed 1 at tt took 2.12 s a transient in the run of 8222b30, 1.84 s in that of 55269c1 and 1.44 to 1.57 s alone afterwards (`signoff sim ... offset --corner tt --samples 2`). The 163 minutes of 8222b30 left too little margin, two of the five runs of the earlier trim met both budgets while their mean of 186 CPU minutes does not, and db1aa81 missed both. The runs of 0d6c822 and 4d5fcaf, with the same figures and transient counts, took 157 and 147 CPU minutes with the offset bench's transients at 79.3 and 78.6, a transient taking 1.1 to 1.2 s of CPU against 1.3 to 1.5 s in the runs of 2026-12-24, for a cause not found in the project. The run of 4d5fcaf meets both budgets with 33 CPU minutes to spare, more than a sixth, so the budget has left the pending list. The offset bench's noise estimates and its Python work are not timed on their own. A two-seed run at tt took 101 s of user time against 94 s in its transients (`signoff sim ... offset --corner tt --samples 2`, work tree), about 4 s a part, which over 120 parts would add some 8 minutes to the 78.6.

By rusage on one part at tt the operating point takes 278 of the about 1030 Newton iterations of a decision (27 %), and the matrix load 94 % of the analysis time. The bench already skips the plain Newton attempt (6.11) and goes straight to dynamic gmin stepping. The cuts tried are listed below (scratch scripts on the injection bench).

| Change | Part | Figure |
|---|---|---|
| gmin factor of 100 or 1000 | seed 1 at tt | 398 and 598 iterations |
| source stepping alone | seed 1 at tt | 784 iterations |
| reltol = 1e-3 | nominal tt part | transient from 1.03 to 0.73 s, but the offset at codes +20 and -40 moved by 0.38 and 1.4 mV |
| reltol = 5e-4 | nominal tt part | offset at codes +20 and -40 still moved by 0.19 and 0.37 mV |
| KLU or the sparse solver | nominal tt part | same time |
| stop 0.7 ns earlier | nominal tt part | 4 % saved |
| .nodeset on every node from a spawned operating point of the same seed at 27 C, 1.2 V and code 0, plain Newton allowed | seed 1, decisions at codes 0, +20 and -40 at the trim point, at -40 C and 1.08 V and at 125 C and 1.32 V | the same nine offsets to 0.05 mV; 0.84 to 0.98 s a decision where the conditions and code match the nodeset and at both corners at code 0, against 1.18 to 1.31 s, but 1.38 to 1.50 s at codes +20 and -40 at 27 C and -40 C, whose trim nodes the nodeset puts on the wrong rail |
| the same without the trim's nodes, or on the bias, load, core and reference nodes alone | as above | 1.07 to 1.39 s and 1.44 to 1.66 s a decision |
| plain Newton attempt, no nodeset | seed 1, six decisions at tt | 1.63 s against 1.51 s a decision |
| operating point by a transient (optran, 20 ps or 50 ps steps for 1 or 2 ns) | seed 1, as above | offsets moved by up to 7 mV and the output latch started low; with 20 ps a decision stayed open at the long read |

The tolerance stays at reltol = 1e-4. ngspice has no interactive command to change a nodeset or an initial condition in a running session, and a deck loaded again in the same process draws another mismatch, so a nodeset helps only the conditions and code it was made at, which in the offset bench are about a third of a part's decisions. No cut was kept, and the operating point's share of the time stays (scratch scripts on the injection bench, 2026-12-25, extracted core of the old trim legs).

From 2547110 on, trim_dac reads every code in a clocked run of its own and the entropy bench reads seven codes a condition so (section 12.1), and its figure above is its simulations', forked decisions included. The run of 2547110 went over the 180 CPU minutes. Benches run alone at tt on the work tree of 2026-12-26 took 260 s (tile), 58 s (clkgen), 18 s (outlatch), 17 s (power), 15 s (resolve), 4 s (noise) and 2.5 s (startup) of user time, flow 58 s and logic 24 s, and a clocked cycle of the injection bench about 1.65 s, 275 time points of which about 75 are the release and 110 the return to pre-charge. The cuts tried are listed below.

| Cut | Check | Figure | Kept |
|---|---|---|---|
| clkgen steps at most 10 ps, where its 2 ps time step had set the limit | clkgen at the three corners | 58 to 20 s a corner; gap, CLK to EVA and EVA to HDRB moved by 0.4 to 1.3 ps | yes |
| tile deck steps at most 200 ps, as the injection bench's (12.1), in place of 50 ps | tile at tt and ff_hot | 260 to 225 s at tt; 128 bits right | yes |
| the injection's return ramped over 1 ns in pre-charge, in place of 40 ps | trim_dac at tt, alone | 534 to 496 s; ranges the same, the largest step 0.812 to 0.820 mV | yes |
| reltol = 1e-3 set in a halted run for the cycles before a decision | one cycle at tt | 259 against 270 time points and the same CPU time, so the option is not taken up on resume | no |
| noise sweep at 10 or 5 points a decade in place of 20 | entropy's noise deck at ss_cold | 0.56 against 0.61 s, the estimate within 0.1 % at 10 points and 1 % at 5 | no |
| BIT read from 0.95 ns after EVA in steps of 0.2 to 0.3 ns, as the output latch commits 0.9 to 1.0 ns after EVA at ff_hot, 1.1 to 1.3 ns at tt and 1.5 to 1.6 ns at ss_cold | offset, seeds 1 and 2 at ss_cold, run beside the same without it | 70.5 against 70.9 s, the same figures, since after it commits the latch costs few time points | no |

With the kept cuts the runs of 51640ca, a662036 and b15d0fd, with documents alone changed between them and every figure the same, took 188.2, 178.1 and 183.1 CPU minutes, a mean of 183.1 against the 180 budgeted, and the budget stands in the pending list.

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

The model draws 500 parts (fixed seed) with an untrimmed offset from N(0, sigma_offset) about the nominal code-0 offset and trims each to the code with the least residual on the transfer at the trim point. At the corner the residual is the untrimmed offset plus the nominal shift, the part's drift (drift_gain times its offset plus an independent scatter) and the frozen code's change on the corner's own transfer. The bit probability is p = Phi(V_res / sigma_n), and the bench returns the median and the mean of H(p) and the sigma of the residuals. The parameters come from the entropy bench's own simulations at the corner on one part (nominal unless the run has samples) in one ngspice process, as listed below.

| Parameter | Source |
|---|---|
| sigma_n | .noise on A - B at the released latch's balanced point (CLK high), an estimate |
| trim transfer at the trim point | offsets at codes 0, +-1, +-2, ..., +-32, +-31 and +-63 at 27 C and 1.2 V, each bisected to 0.05 mV out from a linear read |
| trim transfer and shift at the corner | the same codes at the corner, same process, guessed from the trim point's offsets |
| sigma_offset | one-sigma moves of threshold, current factor (with the width error) and length of every kit MOS device with a drain or source on A or B, each read at the trim point |
| drift_gain, drift_scatter | the same moves read again at the corner, the drift of each term being its corner move less its trim-point move |

The transfer on each side is built from the bits' own weights w_k (offset at +-2^k less that at code 0), each normalised by a smooth expansion E of the number of units on, T(c) = E(n) times the sum over the set bits of w_k / E(2^k), with n = abs(c) and ln E = a x + b x^2, x = n / 63. Only the shape of E counts, so a and b are fitted exactly to the changes at code 31 and at full scale. A single bit is then its own weight, so a bit drawn short shows as a step of its own size at its carry. Code 31 holds every bit below the top one, so the 31 to 32 carry is exact, and an error in any measured code moves the change at codes up to 25 by at most half of it (up to 1.7 times for a midpoint of 21 and 0.95 times for 42). Kappa at +-63, at +-2 and +-8, and at the codes where the drawn parts land are printed from the two transfers, but no single kappa enters the model.

### 9.2 Failures met

**9.2.1 The trim transfer is not additive in bits.** On the nominal part at tt code 31 changes the offset by 21.97 mV against 20.07 mV for the sum of bits 0 to 4, codes 15 and 7 lie 1.14 and 0.33 mV above their bit sums and code 63 1.03 mV below (trim_dac, tt, extracted core, whole run of 2026-12-23), so a bit-additive model puts a 2 mV step at the 15 to 16 carry that the transistors lack. The model's change at code c is c times the strength per unit, interpolated in log2 |c| between the measured codes +-2^k and +-63, which reproduces codes 3, 7, 15, 31 and 62 of that run within 0.2 mV.

**9.2.2 Linear reads broke on unequal time steps.** The calibration releases at +1 and -1 mV returned 161 and 163 time points, so the gain could not be formed (entropy bench, tt), and the second is now interpolated onto the first one's times.

**9.2.3 A read at the corner started 7 mV off.** At ss_cold the read at code +-63 was guessed from a 0.6 mV unit against a full scale of about 31 mV, past the split's linear range, and had not settled after three releases (entropy bench). The corner's reads now start from the trim point's offsets of the same codes and fall back to a bisection in a 4 mV bracket.

**9.2.4 A mismatched part's noise operating point settled resolved.** The offset bench first estimated each seed's noise on its own part at its frozen code, and the DC operating point with the latch held in evaluate settled resolved (A - B beyond 1 mV) on 15 of the 120 runs, on 7 of those 15 at code 0 as well, so those offset runs failed (fallback whole run of commit 236c960, 4 cores, extracted core). A nodeset of A and B at 0.3 to 0.75 V did not help seed 18 at tt, and on the parts that balanced the estimate moved by under 0.3 % from part to part. The bench now takes the nominal part's estimate at the run's corner, on a copy of the header with the kit's nominal sections.

### 9.3 Linear read

A release is linear in its input while the split is small, V(A) - V(B) = G (x - V_os), so one release at the time where G reaches 20 (333 ps after EVA at tt, nominal, set from two releases at +-1 mV) gives the offset. Against bisection on the nominal part at tt it reads as listed below (scratch script on the injection bench).

| Move | Linear read (mV) | Bisection at 0.02 mV (mV) |
|---|---|---|
| 2 % current factor of one pull-down finger | 0.823 | 0.847 |
| 2 nm length | 0.735 | 0.759 |
| 10 mV threshold | 5.17 | 5.54 |

The perturbations are therefore kept at one sigma, within the split's linear range.

### 9.4 Offset spread from sensitivities

The sensitivity runs at tt (nominal, extracted core) found 18 devices with a drain or source on A or B and gave sigma_offset = 2.76 mV, against 2.98 mV over 40 seeds by bisection in the last whole run, with the largest terms below (offset for one sigma, mV).

| Device | Threshold | Current factor | Length |
|---|---|---|---|
| pull-down finger (each of four) | 1.13 | 0.10 | 0.70 |
| evaluate switch of the trim (each side) | 0.04 | 0.01 | 0.41 |
| PMOS pair finger (each of four) | 0.11 | 0.03 | 0.12 |
| feed source (each side) | 0.11 | 0.03 | 0.02 |
| diode load (each side) | 0.07 | 0.02 | 0.00 |

Devices with only a gate on A or B (the output latch's inputs, the trim units) and the rest of the tile are left out.

### 9.5 Model check in the offset bench

At the trim point the offset bench applies the model's transfer law to the part's own codes. It bisects the chosen code's own bits to 0.1 mV, the side's other bits and code 31 to 0.2 mV and bit 5 and full scale to 1 mV, coarser because these reach the result only through the fit of E, and model_error_mv is the distance of the model's residual (code-0 offset plus the law's change) from the bisected one. A code that is itself a bit, 31 or 63 is exact by the law and costs no decision. This tests the transfer law and the residual sum on every part, but not the offset spread or the choice of code. On seeds 1 to 8 at tt the worst error was 0.068 mV against 0.197 mV with the interpolation in log2 that it replaces, at 35.9 decisions a part against 27.1 (offset bench, work tree, extracted core, old trim legs).

### 9.6 Model spread against the transistors

Rows are judged at their own corner and a goal can combine rows, so each corner has two unbounded rows, residual_spread_CORNER (sigma of offset.residual_signed_mv over the 40 seeds) and model_spread_CORNER (entropy.residual_sigma_mv), and a goal model_spread_ratio_CORNER that holds their ratio within 0.78 to 1.22. The offset rows reuse the 40-seed runs, at no cost.

The spread can agree while the entropy does not, because the transistors' residuals are not normal (at ss_cold a few large-offset parts drift far while the median part moves little). The offset bench therefore also prints, for each seed at each corner, the entropy H(p) of its own frozen-trim residual, with the nominal part's noise estimate at the run's corner (one operating point and one .noise on a copy of the run's header with the kit's nominal sections, in a process of its own). A mismatched part's own operating point settled resolved on 15 of 120 runs at its code (9.2.4). signoff's sample statistics are the mean, sigma and their ratios, so the rows transistor_entropy_CORNER take the mean over the 40 seeds, the rows model_entropy_CORNER the model's mean over its 500 parts, and the goals model_entropy_difference_CORNER hold their difference within 0.155. That band is 1.96 times the standard error of a mean of 40 entropies whose sigma is at most 0.5. The median over the seeds, which the entropy row judges, and its 90 % bootstrap band are printed by make fit from the same run, beside d and its fit on the part's own offset and on the correction.

### 9.7 Results

The entropy bench gave the figures below (`signoff sim signoff/tomet.toml entropy --corner CORNER`, model, parameters from the extracted core and schematic blocks), with the rms residual of the last whole run's 40 seeds (extracted core) for the transistors, close to their sigma as the mean is small.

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

The entropy rows miss at every corner, with a step of about 3.3 sigma_n at tt and, at the corners, the part's own drift of about 0.7 mV rms, four times the noise, as the plan's budget of 0.25 mV rms foresaw. The predicted spread agrees with the transistors within the sampling band at all three corners, but the goals were not yet run against a 40-seed offset run of this code.

### 9.8 Planted fault

tests/faults/short_trim_bit.patch draws the units of trim bit 3 on side B with the width and fingers of bit 2, and row model_step (largest adjacent step of the model's transfer at the trim point, at most 1.0 mV, tt only) must catch it. With the interpolation in log2 between the codes +-2^k the short bit was spread over its neighbours and the largest step rose only from 0.705 to 0.965 mV, so the fault was a listed miss (10.12). With the transfer from the bits' own weights (9.1) a patched scratch copy gave a bit 3 weight of -2.20 mV on side B against -4.38 mV and a largest model step of 3.069 mV against 0.785 mV clean, so the row fails (entropy bench, tt, work tree, extracted core, old trim legs). The fault reruns the entropy bench at tt only.

### 9.9 Model against the transistors on each seed, four attempts

Row model_agreement holds the model's residual at the chosen code within 0.4 mV of the transistor bisection on each of the 40 seeds at tt, and the transfer laws tried are listed below.

| Attempt | Transfer law | Figures | Run | Kept |
|---|---|---|---|---|
| 1 | sum of the single-bit changes of the code's bits (9.2.1) | code 31 of the nominal part missed by 1.9 mV, as a unit's share grows with the units on | trim_dac, tt (9.2.1) | no |
| 2 | change per unit interpolated in log2 abs(c) between the codes +-2^k and +-63, taken from single-bit codes whose units are not the code's own | nominal part within 0.2 mV, 6 of 40 seeds at tt beyond 0.4 mV, worst 0.72 mV, all at carries such as 7 to 8 (6.14) | whole runs of 2026-12-23 | replaced by 4 |
| 3 | the code's own single-bit changes, each scaled by a smooth per-unit growth from the bit's unit count to the code's, a line in log2 of the count fitted to the six single-bit strengths weighted by unit count, growth to 63 above 32 | seeds 19 and 7 from -0.60 and +0.61 mV to +0.03 and +0.20 mV, but the nominal code 31 missed by 0.42 and 0.51 mV, the line missing the growth's bend near 16 units | offline, offsets to 0.05 mV at codes 0, +-2^k, +-63 and each trim pair of seeds 1, 2, 3, 5, 7, 11, 19 and 23 at tt (scratch injection-bench script), and nominal codes 3, 7, 15, 31 and 62 both sides (trim_dac, tt) | no |
| 3 | the same with a parabola | nominal part within 0.32 mV, worst seed 0.40 mV | as above | no |
| 4 | the bits' own weights, each normalised by a smooth expansion E of the units on, ln E = a x + b x^2 in x = n / 63, fitted exactly at code 31 and at full scale on the part itself (9.1) | nominal codes 3, 7, 15 and 62 within 0.017 mV, largest step 0.763 mV against 0.751 mV on the transistors; worst of seeds 1 to 8 at tt 0.068 mV; the same law in log2 n missed codes 7 and 15 by about 0.23 mV with a largest step of 0.97 mV | trim_dac and offset bench at tt, 8 seeds, work tree, extracted core | yes, the form in n |

Attempts 1 to 3 took each code's change from single-bit codes alone, so they could not separate the units' per-bit mismatch from the growth's bend. Attempt 4 measures the bend on the part at code 31 and full scale as well, and row model_agreement is met with it (section 11).

## 10 Decision in the NMOS phase, third cut

The review of the drawn core (items D1 to D4) found the bit decided at the latch's metastable point after the PMOS pair came on, on nodes of about 225 fF, and each part's drift outside the pair's thresholds, so the third cut decides in the NMOS pair at the gate drive that the pre-charge level sets. Scratch figures are from copies of the named deck under /tmp on the schematic core, the others from `signoff sim signoff/tomet.toml BENCH --corner C` in the work tree on the extracted core, unless a note says otherwise.

**10.1 TAIL at release.** With the 24 um footer against 80 um of pull-down, TAIL stayed near its pre-charge level. With two 6 um fingers a side (10.3) the footer is twice the pair, and TAIL is within 16 mV of VSS 50 ps after EVA's mid-swing at every corner sub-VDD and within 55 mV in the baseline (resolve deck, rows tail_release and tail_release_vdd), so the pair starts one threshold below the pre-charge level with no pre-charge current. TAIL's fall from about 0.4 V still pulls both nodes down, in common mode only.

**10.2 The NMOS phase gains linearly in time.** Below threshold the pair's current falls as n UT C over the time since release, so the split grows linearly in time at a rate set by the starting overdrive, whatever the width, as listed below (gain from 1 mV, header held off by a large capacitor, scratch resolve deck, tt, light trim).

| Case | Gain |
|---|---|
| 8 um fingers, at 0.1, 0.2, 0.4, 0.6 and 0.8 ns after EVA | 2.0, 3.4, 5.6, 8.1, 10.3 |
| 12 um and 16 um fingers, at 0.8 ns | 9.2, 8.2 |
| 2 um PMOS pair, 1 um pre-charge switches or 48 um footer | change under 0.2 |
| loads of 1 um (0.48 V), at 0.8 ns, tt and ss_cold | 8.3, 7.4 |
| loads of 0.6 um (0.53 V), at 0.8 ns, tt and ss_cold | 10.8, 10.2 |

A gain of 10 therefore needs a pre-charge level near 0.6 V and a header 0.5 to 0.8 ns after EVA.

**10.3 Node capacitance and noise.** Of a node's 225 fF the four 20 um fingers gave about 100 fF and the trim's far gates and 32 um switches about 60 fF. With 8 um fingers, the trim of 10.6 and a 6 um NMOS and 4 um PMOS equaliser the noise estimate was 0.338 mV at tt, and 0.376 mV with 6 um fingers (scratch noise deck). The fingers are 6 um by 0.18 um, two a side as the ratio goal needs, the 13.5 fF bench capacitor's coupling ratio is 0.148 at tt (about 78 fF a node), and the last bit is cleared to under 0.03 mV at every corner (resolve deck).

**10.4 Header enable from a current ramp, three attempts.** HDRB must fall once the pair has gained 10, with CLK to BIT within 2.5 ns at ss_cold and at ss with 125 C and 1.08 V, and the attempts are listed below.

| Attempt | Change | Figures | Run | Kept |
|---|---|---|---|---|
| 1 | 40 to 100 fF on the enable node | gain 8.8 at 0.58 ns with 100 fF at tt, but 1.0 ns and CLK to BIT 2.48 ns at ss_cold (an RC spreads 1.7 times from tt to ss_cold, the NMOS phase 1.2) | scratch resolve deck | no |
| 2 | PMOS copy of the feed current from VBP below the enable stack | delay set by the first charge from its grounded source whatever its width, VBP kicked and the pre-charge level raised from 0.54 to 0.59 V, enable node kicked 0.33 V below ground by the 0.3 um pull-down on evab_fb | not named | no |
| 3 | source at VDD above the stack, 1 um by 0.5 um PMOS ramp capacitor, minimum pull-down on evab_fb, two inverters before the HDRB driver | EVA to HDRB 0.50, 0.76, 0.36 ns at tt, ss_cold, ff_hot and 0.73 ns at ss, 125 C, 1.08 V, gain 16.5, 16.6, 17.0 | clkgen and resolve decks | yes |

HDRB still rises before EVA falls. Row header_delay takes the revised window of 0.1 to 0.8 ns (was 0.1 to 0.3 ns), as the header may only come on after the NMOS phase.

**10.5 Loads and feeds set VPC only, three attempts.** The loads' and feeds' mismatch current crossed the equaliser, whose halves sit near threshold at 0.5 V with 1.08 V and -40 C (1.1 kOhm against 170 Ohm at tt, DC sweep, schematic core), and drifted by 0.51 and 0.29 mV to ss_cold (entropy bench, before the change), so the attempts below were made.

| Attempt | Change | Figures at ss_cold | Run | Kept |
|---|---|---|---|---|
| 1 | clock phase LDEN opens the loads two gates ahead of PCH | loads' drift 0.44 to 0.48 mV, and with an ideal edge 0.28, 0.18, 0.08, 0.01 mV for 0.25, 0.5, 1, 2 ns of lead, so about 1.3 ns needed where PCH falls 0.15 ns after CLK | scratch entropy bench | no |
| 2 | feeds' switch on the node side, on CLK | feeds' drift 0.26 to 0.019 mV, but a node-side load switch sits in the same dead zone and left the node at 0.61 V (2 um) or 0.975 V (4 um) | not named | no |
| 3 | loads and feeds on VPC alone, joined to A and B by two 4 um NMOS on LDEN, so that their mismatch moves only the common mode | loads and switches 0.010 mV, 0.009 mV at ff_hot, feeds off the nodes | entropy bench, loads of 1 um | yes |

Closing the loads inside pre-charge would leave them off in the injection benches' operating point. The loads are 0.7 um by 2 um for VPC near 0.6 V (10.2), and row drift_loads holds their drift to 0.05 mV.

**10.6 Trim legs as current units.** Each unit is a 0.15 um by 1.5 um NMOS with its gate switched between a static reference VG and VSS, bit k is one instance of 2^k fingers, and an evaluate switch on each node (2 um NMOS on EVA, 0.5 um PMOS on its inverse) joins the inner node, held at VDD until EVA so that enabled units start in saturation. The trim puts about 15 fF on a node after EVA and 2 fF before (about 60 fF for the old legs), and its power grows with the code through the reset PMOS in pre-charge. The inner-node variants are listed below (8 um core, trim_dac and scratch probes, schematic core).

| Inner node and switch | Figures | Kept |
|---|---|---|
| emptied to VSS in pre-charge | units in triode gave channel charge at EVA, 1.19 mV for a 1 um unit and 1.29 mV for a 2 um unit at half the current, about 0.46 mV a unit | no |
| at VDD, NMOS switch alone | hardly conducts from 1.08 V towards 0.5 V at ss_cold, code 16 2.1 mV against 15.4 mV at code 63 | no |
| at VDD, NMOS and PMOS | unit sigma r 7.4 % at 0.8 uA (threshold 6.8 %, width 2.7 %, current factor 1.1 %), within the 10 % that the 15 to 16 carry allows | yes |

**10.7 Kappa of current legs, two knobs.** A flat leg current gave kappa +0.066 at -40 C, -0.104 at 125 C, +0.070 at 1.08 V and -0.096 at 1.32 V from tt (scratch probes, 8 um core), so VG is a four-unit diode fed a flat current from VBP plus an rhigh's current from VDD. The pre-charge level moves both corners alike and the rhigh's share moves them apart, as listed below (trim_dac, 6 um core, VPC loads, work-tree copies).

| Loads | rhigh share | kappa ss_cold | kappa ff_hot | Range ss_cold (mV) | Kept |
|---|---|---|---|---|---|
| 0.4 um | 0.67 | +0.058 | -0.113 | 32.3 | no |
| 1 um | 0.67 | +0.138 | -0.076 | 39.5 | no |
| 0.7 um | 0.67 | +0.103 | -0.087 | 35.2 | no |
| 0.7 um | 1.0 | -0.065 | +0.046 | 28.8 | no |
| 0.55 um | 1.0 | -0.084 | +0.029 | 28.9 | no |
| 0.7 um | 0.83 | +0.029 | -0.032 | 35.8 | no |
| 0.7 um | 0.88 | +0.003 | -0.010 | 33.5 | yes |

The kept row is an rhigh of 0.5 um by 147 um with a 0.15 um by 3.7 um PMOS from VBP, and with the header of 10.4 it gives steps of 0.75, 0.67 and 0.84 mV, ranges of 38.7, 32.2 and 45.0 mV and kappa +0.007 and -0.011 (trim_dac).

**10.8 Model check bisects its codes.** On seed 3 at tt (code -29) the model check's linear read of the bracketing codes gave a residual of -2.41 mV against +0.26 mV bisected, because the legs act through the whole decision and the split at a gain of 20 held only about 0.8 of their effect. The bracketing codes are now bisected to 0.05 mV from the chosen code's own per-unit step, for about 8 decisions a part at tt.

**10.9 Reads moved for what they measure.** The imprint read at PCH's half swing gave 0.076 mV after a 0 and a 1 alike, the PCH edge's own charge, against 0.007 mV 30 ps earlier (scratch resolve deck on the extracted 8 um core, tt), so it is now read where PCH starts to fall (90 % of the supply). The code-0 offset is bisected to 0.0125 mV, because at 0.05 mV code0_shift could read only 0, 0.031 or 0.062 mV against its 0.05 mV row.

**10.10 CPU time of a decision.** The third cut's 55 extra MOS devices (195 before) raised a decision to about 1.8 s of CPU from 1.35 s at the same Newton iterations (rusage on the resolve deck, 4860 against 5088 transient iterations, 6.2 s against 5.3 s of matrix load), and the sign-off to 211 CPU minutes, 122 in the offset bench, against 180 and 100. The bench changes are listed below, none to the circuits.

| Change | Figures | Run | Kept |
|---|---|---|---|
| clock started 0.15 ns into a transient instead of 0.3 ns, step limit 100 ps instead of 50 ps | seeds 1 to 8 at tt agree in every untrimmed offset, code and residual to 0.1 and 0.05 mV, at 1.43 s a decision against 1.74 s | offset bench, work tree | yes |
| steps out by the present unit (0.61 mV), drift (0.3, 0.15 mV) and spread (2 mV), trim point repeated only after a corner | 31.8 to 27.0 decisions a part at tt, 8 seeds | not named | yes |
| read time from the part's own decision at zero, 0.6 ns to spare | decisions near the flip point took longer, and 23 to 37 of a part's 40 to 78 decisions reran to the long read | seeds 1 to 8, tt and ff_hot | no |

A latch still deciding at the read showed the cleared 0, so a 0 is now read only where resetb has fallen and the decision otherwise reruns to the long read (slow_decisions 0, seeds 1 to 8, tt and ff_hot). In the first clean-clone .ci/run one decision of seed 26 at ss_cold still read BIT at 0.148 V at the long read, because an input at the flip point far within the bisection's resolution can hold the latch open through evaluate, so such a tie is now decided 1 uV above it and only a BIT still mid-rail after that fails.

**10.11 The ratio goal.** Over 40 seeds at tt the untrimmed sigma is 5.46 mV sub-VDD and 4.69 mV in the baseline (whole run of 2026-12-24, extracted core), a ratio of 1.16 against 1.04 before, and a 16-seed scratch run of the 8 um core with the first trim and the loads on the nodes gave 4.86 against 4.26 mV (1.14). The four fingers alone draw 3.75 mV of threshold offset, so a release near threshold weighs threshold mismatch by about 1.16, and the sub-VDD threshold term is already 0.93 of the baseline's whole sigma, the ratio left without the trim switches and length term (split in 10.16). The baseline keeps every device and timing and decides from VDD at full gate drive, as the plan asks.

**10.12 Planted trim fault.** Bit 3 of side B drawn at four units moves its single-bit change from about -4.3 to -2.12 mV and the model's largest step from 0.697 to 0.930 mV (fault run of the whole run of 2026-12-24), and bit 4 at eight units gives 0.997 mV (scratch entropy bench, tt), under model_step's 1.0 mV because the model's log2 interpolation between the codes +-2^k spreads a short bit over its neighbours. The case stays a listed miss.

**10.13 Trim evaluate switches, three attempts, not kept.** The evaluate switches held 0.47 mV of the drift to ss_cold and 1.15 mV of the spread at tt (entropy bench, whole run of 2026-12-24, extracted core), with 0.29 mV a side from the NMOS switches' thresholds and 0.13 mV from the PMOS halves at ss_cold (scratch sensitivity method with the reset switches, extracted core). A transient with that threshold 10 mV higher showed the inner node, at VDD, emptying through the NMOS switch as a source follower for about 150 ps, so the threshold sets that charge, about 0.07 mV a mV at any width (0.64 mV a sigma at 2 um, 0.73 mV at 1 um), and the attempts below aimed at it.

| Attempt | Change | Figures | Run | Kept |
|---|---|---|---|---|
| 1 | inner node at an ideal 0.6 or 0.8 V, same switches | NMOS threshold still 0.47 mV a sigma at tt | not named | no |
| 1 | switches closed at the gap's start by PCHB | 0.63 mV a sigma, trim 2.2 times stronger, kappa +0.16 at ss_cold | not named | no |
| 1 | units switched at their sources | 0.55 mV a sigma, the 1.5 um channels not formed in the NMOS phase, code 63 0.2 mV at tt | not named | no |
| 2 | inner node below the node at an ideal 0.3, 0.4 or 0.45 V, released on a new clock EVAB one gate before EVA, NMOS switch alone, which closes fully with its source low | group 0.14, 0.08, 0.05 mV at tt and drift 0.10, 0.12, 0.05 mV to ss_cold, but the node now charges its inner node and the NMOS gain fell from 16.5 to 6.3 | not named | no |
| 2, loads of 0.3 um in place of 0.7 um | | pre-charge level 0.60 to 0.77 V, gain restored | not named | no |
| 3 | VX from a follower copying a level-shift diode on a load replica, whole diode current through the rhigh, a unit at a fifth of the diode | VX 0.13 V below the nodes at tt and 0.27 V at 1.08 V and -40 C (replica PMOS short of headroom), switch drift 0.082 and 0.023 mV to ss_cold and ff_hot, model entropy 0.944, 0.857, 0.613 | entropy bench, work tree | no, side branch trimswitch |

Attempt 3's clean-clone .ci/run (2026-12-24, extracted core) did not pass, and its figures are listed below against this design's.

| Figure | Attempt 3 | This design |
|---|---|---|
| row model_agreement at tt (mV, at most 0.4) | 0.659, seed 28, code 15 | 0.287 |
| residual spread of the 40 seeds, and the model's, ss_cold / ff_hot (mV) | 0.555 / 0.954, model 0.277 / 0.702 | |
| goal model_spread_ratio, ss_cold / ff_hot (at most 1.22) | 2.00 / 1.36 | |
| CPU minutes of the sign-off (at most 180) | 180.6 | |
| untrimmed drift sigma at ss_cold (mV) | 0.282 | 0.565 |
| kappa of the 40 corrections, ss_cold / ff_hot (scratch fit on the bench's printed figures) | -0.111 / +0.096 | -0.007 / +0.020 |

trim_dac reads kappa at codes -63 and +63 only, and a scratch bisection of the nominal part's span (extracted core of that run) gave the kappa below, with the transfer's rise a unit from code 2 to 63 at the ss trim point.

| Trim | ss_cold, +-2 | ss_cold, +-8 | ss_cold, +-32 | ss_cold, +-63 | ff_hot, +-2 | ff_hot, +-8 | ff_hot, +-32 | ff_hot, +-63 | Rise a unit |
|---|---|---|---|---|---|---|---|---|---|
| attempt 3 | -0.155 | -0.149 | -0.071 | -0.014 | +0.127 | +0.113 | +0.072 | -0.009 | 42 % |
| attempt 3, 20 fF on each inner node (run not named) | | -0.155 | | | | | | | 21 % |
| attempt 3, 40 fF on each inner node (run not named) | | -0.191 | | | | | | | 16 % |
| this design | -0.021 | -0.016 | -0.014 | +0.006 | +0.039 | +0.033 | +0.013 | -0.010 | 14 % |

Part of attempt 3's correction grows faster than the code and drifts against the part that follows the unit current, and with the rhigh share nulling kappa at code 63, where both add, kappa was 0.11 to 0.16 where parts land (a sigma of about 8 codes). More inner-node capacitance shrank that part, which fits enabled units pulling their inner node below VX between EVAB and EVA, but worsened kappa at +-8, so a next attempt must flatten the unit current's own drift where parts land, remove the gap's charge or scale it with the code, and read the 15 to 16 carry on the new units.

**10.14 Crossings of the third cut.** `make crossings` on a fresh clone of commit c5f13f8 (2026-12-24, 8 cores, 8.6 minutes and 55 CPU minutes, extracted core) gave the figures below, the trim gain change being trim_dac's kappa at codes -63 and +63.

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

The gap, the largest step and the trim gain change miss, and the baseline's TAIL misses its stretch row. The step falls from code -62 to -63 with fast passives, whose lower rhigh sheet (1020 against 1360 Ohm a square) gives more unit current (range 43.1 against 32.3 mV at ss_cold), and the rhigh's share alone would move kappa the other way at ss with -40 C. Three tries at the gap are listed below (scratch copies, schematic clock generator, extracted core, clkgen at the corners and crossings, resolve at the crossings for the last two and at the corners for the last).

| Try | Gap at ff, -40 C, 1.32 V (ns) | Other figures | Kept |
|---|---|---|---|
| gap inverter's PMOS 0.5 um in place of 0.6 um | 0.149 | CLK to EVA 0.463 ns at ss, 125 C, 1.08 V | no |
| rppd of about 3 kOhm in series with that PMOS | 0.156 | CLK to EVA 0.467 ns and CLK to BIT 2.372 ns at ss, 125 C, 1.08 V, NMOS gain 25.6 to 17.9 at ff, -40 C, 1.32 V and 15.2 to 11.8 with ff MOS and slow passives, trim_dac with fast passives stopped on a decision still running at the long read | no |
| rhigh of about 9 kOhm on the gap inverter's input | 0.181 | NMOS gain 9.8 with ff MOS and slow passives, 12.8 at ff_hot against 17.0 | no |

The gain falls steeply as the gap grows at the fast corners, likely because the floating nodes' common mode, which sets the overdrive at release, falls during the gap (not checked). The clock generator stays as it was, and a gap that lengthens only at the cold fast corner would be needed.

The trim gain's move with the passives was split by moving one passive's corner at a time (trim_dac, a scratch configuration including signoff/tomet.toml, work-tree copy of 669ebe0, extracted core), against +0.006 at ss_cold and -0.009 at ff_hot with typical passives in the clean-clone .ci/run of 669ebe0, as listed below.

| MOS corner and conditions | Resistors moved | Capacitors moved | Both (make crossings) |
|---|---|---|---|
| ss, -40 C, 1.08 V, fast passives | no result, BIT at 0.857 V at the long read | +0.043 | +0.154 |
| ff, 125 C, 1.32 V, slow passives | +0.168 | +0.084 | +0.167 |

The resistors make the move at ff with 125 C, and the capacitors add a smaller one that does not sum with it. A slower rhigh lowers the feed current (Vgs/R) and the pre-charge level, and a lower level raised kappa at ss_cold in 10.15 (+0.006 to +0.047 with 1.0 um loads), which fits, though no run has yet held the feed current while the resistors move.

**10.15 Drift at ff_hot split by condition.** The pull-down lengths make 0.49 mV of the 0.57 mV drift at ff_hot (entropy bench of the clean-clone .ci/run of 2026-12-24), and scratch copies of the sensitivity method (ff, extracted core of that run) moved temperature and supply one at a time, as listed below.

| Conditions | Length term a finger (mV) | Its drift a finger (mV) | Current-factor term a finger (mV) | Drift of the four pull-downs, all terms (mV) |
|---|---|---|---|---|
| 27 C, 1.2 V (trim point) | -0.671 | | -0.226 | |
| 27 C, 1.32 V | -0.636 | +0.035 | | 0.085 |
| 125 C, 1.2 V | -0.467 | +0.204 | -0.296 | 0.432 |
| 125 C, 1.32 V | -0.427 | +0.244 | | 0.514 |

Temperature makes nearly all of it. With sigma(L) of 2 nm on 0.18 um (1.11 %) against 0.48 % of current factor on a 6 um by 0.18 um finger, the -0.226 mV term puts the length's current-factor part at about +0.52 mV and its threshold part at about -1.19 mV, and at 125 C the current-factor weight, about half the overdrive at release, grows by 31 % from about 47 to 62 mV (-0.296 mV, about +0.68 mV) while the threshold part moves under 0.04 mV. The feeds' flat current lets the loads' overdrive, and VPC less the pair's threshold, rise as mobility falls, and a fix that holds it, such as a feed current that follows the mobility, must set kappa again.

The attempts are listed below, a lower level (loads only, scratch copy, resolve and entropy, extracted core) and, as the fifth attempt at the entropy, loads that hold the overdrive over temperature (work-tree copy, entropy and resolve at the corners, extracted core, with a scratch DC deck of the bias cell, feeds and loads probed by a 6 um by 0.18 um finger on VPC).

| Loads | Length drift ff_hot (mV) | Drift sigma ss_cold / ff_hot (mV) | PMOS pair drift ff_hot (mV) | Loads' drift ff_hot (mV) | Kappa ss_cold / ff_hot | NMOS gain | Model entropy tt / ss_cold / ff_hot | DC deck, 2Id/gm at 125 C over 27 C (ff), VPC at tt | Kept |
|---|---|---|---|---|---|---|---|---|---|
| 0.7 um | 0.487 | 0.562 / 0.569 | 0.165 | 0.014 | +0.006 / -0.009 | 17.0 at ff_hot | 0.945 / 0.451 / 0.664 | 1.34, 0.629 V | yes |
| 1.0 um | 0.42 | 0.65 / 0.54 | | | +0.047 at ss_cold | 12.5 to 13.4 at the corners, 10.7 at ff, 125 C, 1.08 V | 0.917 / 0.204 / 0.727 | | no |
| 1.4 um | | | | | | 9.7 at tt | | | no |
| 3 um by 2 um with a 0.5 um by 8 um rhigh in series on the drain | 0.325 | 0.572 / 0.522 | 0.344 | 0.056 | -0.275 / +0.289 | 11.4 at ff_hot | 0.063 at ff_hot | 1.01, 0.651 V | no |

A lower level costs gain and ss_cold entropy, and with the rhigh, whose drop and the load's low-density gate-source voltage both fall with temperature, VPC was 0.45 V at ff with 125 C, so the NMOS phase gained less, the PMOS pair's drift doubled and the ff_hot drift sigma fell by only 8 % for a third less length drift. The trim's gain did not follow, so kappa moved by 0.28 at both corners in opposite directions, which set the entropy and would need the rhigh share far below the range of 10.7, and the ss_cold drift, set by the trim's evaluate switches, did not move.

**10.16 The ratio goal, three attempts.** The sensitivity method run in both settings on the nominal part at tt, by a scratch script calling the entropy bench's own functions (extracted core of the clean-clone .ci/run of 669ebe0, whose entropy bench the sub-VDD column equals), gives the groups below as rms offset moves for one sigma of each term.

| Group | Sub-VDD (mV) | Baseline (mV) |
|---|---|---|
| Pull-down thresholds | 4.35 | 3.91 |
| Pull-down current factor | 0.42 | 0.70 |
| Pull-down lengths | 1.49 | 0.63 |
| Trim evaluate switches | 1.15 | 0.35 |
| Pre-charge switches | 0.09 | 0.28 |
| PMOS pair | 0.10 | 0.12 |
| All terms | 4.76 | 4.05 |

The sensitivity ratio is 1.17 against 1.16 from the 40 seeds. The sub-VDD setting lowers the current-factor weight to 43 mV a finger for a unit of relative current factor against 72 mV in the baseline, but the thresholds, the same devices in both settings, weigh 1.16 against 1.04, the baseline cancels more of the length term, whose threshold and current-factor parts have opposite sign (10.15), and the trim's evaluate switches give 1.15 against 0.35 mV. A ratio of 0.9 needs the baseline's other terms at 0.48 of its threshold term even with none left in the sub-VDD setting, while the kit's area coefficients give a finger 0.128 % of current-factor sigma for each mV of threshold sigma, so at 72 mV a unit that term is about 0.09 of the threshold term at any area, raised only by the absolute length and width errors of short or narrow fingers, which raise the threshold sigma too. The goal is therefore out of reach on this kit with the decision in the NMOS phase. The attempts changed the finger length at equal area, the trim's evaluate path, or both (scratch script as above, schematic core, nominal part at tt, attempt 3 with the trim of 10.13, attempt 3), as listed below.

| Case | Pair finger | Trim | Thresholds, sub-VDD / baseline (mV) | Lengths (mV) | Sub-VDD sigma (mV) | Baseline sigma (mV) | Ratio | Kept |
|---|---|---|---|---|---|---|---|---|
| Reference | 6 um by 0.18 um | this design | 4.40 / 3.92 | 1.51 / 0.60 | 4.85 | 4.06 | 1.19 | |
| Attempt 1 | 4.32 um by 0.25 um | this design | 4.47 / 3.96 | 0.38 / 0.47 | 4.74 | 4.13 | 1.15 | no |
| Attempt 2 | 3.09 um by 0.35 um | this design | 4.49 / 3.98 | 0.20 / 1.01 | 4.82 | 4.33 | 1.11 | no |
| Attempt 3 | 6 um by 0.18 um | inner nodes held below | 3.94 / 3.83 | 1.23 / 0.63 | 4.18 | 3.96 | 1.06 | no |
| Attempt 3, 40 seeds, clean-clone run of 7e46fea on the side branch, extracted core | 6 um by 0.18 um | inner nodes held below | | | 4.67 | 4.53 | 1.03 | no |
| Attempt 3 with 0.35 um | 3.09 um by 0.35 um | inner nodes held below | 3.94 / 3.83 | 0.32 / 0.91 | 4.07 | 4.11 | 0.99 | no |

Longer fingers turn the length term into a current-factor term that the sub-VDD setting suppresses, and the trim of attempt 3 lowers the threshold weight to 1.03 of the baseline's, but the best case reached 0.39 of the threshold term (1.49 against 3.83 mV) with 1.00 mV still on the sub-VDD side. No case was kept, because that trim failed row model_agreement and worsened the entropy at ff_hot (10.13) and the longer fingers were not carried through resolve, noise and entropy, so the goal stays pending with 0.99 as its best figure (sensitivity, schematic core).

**10.17 Trim evaluate switches of equal halves, sixth attempt at the entropy.** The switches' drift to ss_cold (0.47 mV, 10.13) came from the 2 um NMOS half, whose threshold set how much inner-node charge reached the node. The variants below were run in work-tree copies of 9ba44fd (entropy, trim_dac and resolve at the named corners and the offset bench's 40 seeds for two, extracted core), the share being the rhigh's part of the reference diode's current at the trim point.

| Switches, NMOS / PMOS | Reference | Drift sigma ss_cold (mV) | Switches' drift ss_cold (mV) | Kappa at +-63, ss_cold / ff_hot | Range ss_cold (mV) | Last bit left ss_cold (mV) | Model entropy ss_cold / ff_hot |
|---|---|---|---|---|---|---|---|
| 2 um / 0.5 um, before | share 0.875, 147 um | 0.562 | 0.470 | +0.006 / -0.009 | 32.3 | 0.024 | 0.451 / 0.664 |
| none / 2 um | share 0.875, 147 um | 0.201 | 0.145 | +0.074 / -0.035 | 23.9 | 0.096, gate inverter four times stronger, 0.100 with the present one | 0.587 / 0.809 |
| none / 2 um | share 1.0, 95 um | | | +0.012 / +0.006 | 27.4 | | |
| none / 1 um | share 1.0, 95 um | | | | | 0.052 | |
| 0.5 um / 1 um | share 1.0, 95 um | 0.389 | 0.328 | -0.019 / code 63 beyond trim_dac's +-64 mV | 47.5 | 0.039 | 0.724 at ss_cold |
| 1 um / 1 um | share 1.0, 95 um | 0.339 | 0.256 | -0.013 / code 63 beyond trim_dac's +-64 mV | 47.8 | 0.031 | 0.755 at ss_cold |
| 1 um / 1 um | share 1.0, 125 um | 0.339 | 0.256 | -0.022 / -0.040 | 34.9 | | 0.756 / 0.768 |
| 1 um / 1 um | share 1.0, 138 um | 0.339 | 0.256 | -0.025 / -0.023 | 31.4 | 0.031 | 0.802 / 0.742 |
| 1 um / 1 um | share 1.0, 150 um | 0.339 | 0.256 | -0.027 / -0.011 | 28.7 | | 0.812 / 0.736 |
| 1 um / 1 um, kept | share 0.875, 157 um | 0.338 | 0.256 | +0.046 / -0.070 | 34.6 | 0.032 | 0.545 / 0.725 |

The PMOS alone cut the drift most, but the last bit left grew with its width, as a turn-off kick that depends on the bit would, and its transfer compressed (0.8 mV a unit at the first codes, 0.4 mV at the last at ff_hot) with less range, while an NMOS half of equal width restored both and still halved the drift. The kappa at +-63 that trim_dac and the entropy bench read is not the kappa where parts land, as a scratch bisection of the nominal part's span at +-2 and +-8 (extracted core) shows below.

| Reference | ss_cold, +-2 | ss_cold, +-8 | ff_hot, +-2 | ff_hot, +-8 |
|---|---|---|---|---|
| share 1.0, 138 um | -0.092 | -0.077 | +0.053 | +0.039 |
| share 0.875, 157 um, kept | -0.040 | -0.023 | -0.008 | -0.009 |
| before (10.13) | -0.021 | -0.016 | +0.039 | +0.033 |

The offset bench's 40 seeds and the model compare as listed below, with the entropy that the model's formula gives on the bench's own spread and noise (median of a normal residual over the noise estimate, by hand).

| Reference | Offset bench spread, ss_cold / ff_hot (mV) | Model spread (mV) | Goal model_spread_ratio | Entropy from the bench's spread |
|---|---|---|---|---|
| before | 0.594 / 0.715 | | | about 0.48 / 0.58 |
| share 1.0, 138 um | 0.356 / 0.711 | 0.325 / 0.520 | 1.37 at ff_hot, outside 0.78 to 1.22 | |
| share 0.875, 157 um, kept | 0.493 / 0.637 | 0.525 / 0.536 | 0.94 / 1.19 | about 0.60 / 0.65 |

The model's kappa at +-63 is pessimistic at ss_cold and optimistic at ff_hot for this design. The clean-clone .ci/run of db1aa81 (2026-12-24, extracted core) gave the same figures as these work-tree runs, and its other changes from the trim before are listed below.

| Figure | Before | db1aa81 |
|---|---|---|
| Median entropy at tt (model) | | 0.929 |
| Untrimmed sigma at tt, sub-VDD / baseline (mV), and ratio | 5.46 / 4.69, 1.16 | 5.16 / 4.63, 1.11 |
| Row model_agreement (mV, at most 0.4) | 0.287 | 0.351 |
| Worst corner residual (mV) | 1.547 | 1.734 at ss_cold |
| Largest trim step (mV) | | 0.754 at ff_hot |
| Model's largest step, clean and with bit 3 of side B short (mV) | | 0.705, 0.965 |

The entropy row still misses at ss_cold and stays pending, and the short stays a listed miss under model_step's 1.0 mV. `make crossings` on the clean clone of db1aa81 (8.8 minutes and 66 CPU minutes, extracted core) missed the figures of 10.14, now a gap of 0.138 ns at ff with -40 C and 1.32 V, a largest step of 1.038 mV at ss with -40 C, 1.08 V and fast passives, the baseline's TAIL at 0.066 V at ss with 125 C and 1.08 V (stretch row), and trim gain moves of +0.196 and +0.127 with fast and slow passives and -0.095 at ff with 125 C and 1.08 V. The trim range is at least 32.6 mV, the NMOS gain at least 13.1 and CLK to BIT at most 2.341 ns at every crossing.
## 11 Frozen trim at the worst corner, fourth cut

The review of the third cut (items F1 to F7 and G1 to G5) found the drift at ss_cold set by the trim's evaluate switches, which open at every EVA whatever the code, and a model that agreed with the transistors' spread only because a kappa read at full scale stood in for drift that its sensitivities missed. This cut builds the model's trim transfer from the bits' own weights (9.1), gives the model the correction's own move from the trim legs and the devices that scale them, prints the entropy of the transistors' own residuals beside the model's (9.6), and tries trim switches that stay off at code 0. Figures are from the extracted core with the other blocks as schematics.

### 11.1 Model transfer from bit weights

The transfer of 9.1 replaced the interpolation in log2 between the codes +-2^k, which spread a short bit over its neighbours (10.12). Row model_agreement and the planted fault short_trim_bit are met with it, as 9.8 and 9.9 give. Codes 1 to 8 on each side are taken from the linear reads of the entropy bench, each scaled by that side's read share (the read change of codes 16 and 32 over their bisected change, 0.973 at the trim point and 0.955 at ss_cold), because a bisected change under 4 mV carries its 0.05 mV resolution twice, as large at the corner as the trim gain's move on the first bits. This took kappa at +-2 at ss_cold from -0.049 to -0.029 (entropy bench, work tree), and left the model's median at tt at 0.931 and its largest step at 0.754 mV (11.4).

### 11.2 The correction's own move

The offset bench's fit splits the transistors' residual by term (make fit on the 40 seeds of the clean-clone .ci/run of commit 4d5fcaf, the same figures as a work-tree run of commit c202361), as listed below with each term's share of the variance.

| Term | Sigma at ss_cold (mV) | Share | Sigma at ff_hot (mV) | Share |
|---|---|---|---|---|
| residual at the trim point | 0.154 | 0.13 | 0.162 | 0.15 |
| drift that follows the part's own offset | 0.223 | 0.30 | 0.134 | 0.00 |
| drift scatter | 0.256 | 0.31 | 0.537 | 0.81 |
| trim gain's move | 0.067 | 0.09 | 0.102 | -0.01 |
| correction scatter | 0.171 | 0.17 | 0.123 | 0.04 |
| residual, all terms | 0.487 | | 0.629 | |

The model had no correction scatter. The trim legs' drains are on the trim's inner nodes, not on A or B, and the legs are off at code 0, so their mismatch never entered the sensitivities. The model now draws each part's correction move as

    dC = sum over set bits k of s_k z_k + g y T(c)

where s_k is the root sum of squares of the moves of bit k's legs (threshold and current factor, one sigma each) from the trim point to the corner, read at code 2^k, g is the gain move of the devices that scale every leg (the leg gate diode, its flat source from VBP and the evaluate switches of side B, less the switches' move at code 0), read at code 16, and z_k and y are unit normal draws of the part. Side A takes side B's sigmas. Each read is one linear read on the nominal part, 40 transients at a corner and none at tt, where every move is zero. The attempts and diagnoses are listed below (entropy bench at the corner on the nominal part, and the offset bench's 40 seeds of commit c202361 for the transistors, work tree, extracted core).

| Attempt | Change or diagnosis | Figures | Kept |
|---|---|---|---|
| 1 | leg scatter and gain scatter, moves as read | model spread 0.372 mV at ss_cold against 0.493 mV (ratio 1.33), median 0.776, 478 transients against 438; ff_hot 0.542 mV against 0.637 mV (1.18), median 0.742 against the transistors' 0.550 | yes |
| 2 | seed 40 (code +11) at ss_cold, devices reset to nominal group by group in one process (scratch script) | correction move +0.187 mV mismatched, +0.150 mV with the legs reset, -0.075 mV with the rest of the trim cell reset as well, so the trim's non-leg devices carry +0.225 mV of it | |
| 3 | evaluate switch XMEB at +-1 sigma of threshold, nominal part, ss_cold, bisected to 25 uV at codes 8, 16 and 32 | gain -0.0176, -0.0174 and -0.0127 a sigma against -0.0127 read at code 16, with an even part under 0.003, so the model's switch gain is up to a quarter low at small codes | |
| 4 | small codes from the linear reads (11.1), with attempt 1 | model spread 0.378 mV at ss_cold (ratio 1.30), median 0.760 inside the transistors' band of 0.684 to 0.859, mean 0.664 against 0.661; ff_hot 0.547 mV (1.16), median 0.729 outside the band of 0.435 to 0.608, mean 0.644 against 0.547 | yes |
| 5 | seed 3 at ss_cold (untrimmed -15.0 mV, code -29), reset by groups in two orders | residual +1.73 mV, correction move -0.94 mV where the model's transfer gives -0.15 mV; of the excess, -0.45 mV in the side-A switches and the leg diode, -0.15 to -0.23 mV in the legs and -0.15 to -0.23 mV in the latch core, each 1.5 to 2.2 sigma of the model's own terms and all of one sign | |
| 6 | the ss_cold seeds without seed 3 | transistor spread 0.403 mV (ratio 1.08), correction scatter 0.104 against the model's 0.096 mV, correction slope -0.001 against -0.005 | |
| 7 | ff_hot seeds 11 and 28, reset by blocks | code-0 drift -1.22 and -0.92 mV, of which the latch core makes -1.0 and -0.86 mV and every other block under 0.2 mV | |
| 8 | linear read against bisection at 3 sigma, nominal part, tt and ss_cold | pull-down threshold 0.97 of the bisection, current factor 0.97 to 0.98, XMEB 1.01, so the latch's sensitivities read about 3 % low at both conditions and the codes' read share cannot stand in for theirs | |

The ss_cold spread goal still misses because of one part whose correction moves by 0.8 mV more than the model's terms give, a sum of several terms of 1.5 to 2.2 sigma, one of which, the latch core's move at the part's own code, the model lacks, since it reads the latch's devices at code 0 only. At ff_hot the model's spread agrees, but the drift scatter is 0.537 mV on the transistors against 0.488 mV in the model, and the transistors' 40 residuals are flatter than a normal one (median absolute residual 0.80 of their sigma against 0.674, about one sigma of sampling), with a mean of -0.118 mV against the model's shift of -0.023 mV. A normal residual with the transistors' whole sigma would still give a median entropy of about 0.645, outside the band. That drift is the pull-down lengths' (10.15).

### 11.3 Trim switches off at code 0, 21 attempts, not kept

The trim's two evaluate switches open at every EVA whatever the code, and at ss_cold they make 0.256 mV of the nominal part's 0.338 mV drift (review item F1). Per-bit switches were tried that close on A and B together only while bit k is set on either side, with identical inner nodes held at VPC in pre-charge, so that nothing switches on A or B at code 0 and the trim's capacitance stays common mode. The attempts are listed below (side branch trim-code0, not merged, commits 3debad4 for attempt 15 and 4270bef for attempt 21, trim_dac and resolve by `signoff sim` and scratch copies of the resolve deck, extracted core). The NMOS gain at +-63 is read with both inputs in the same cycle at the code's own flip point.

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1 | per-bit NMOS switches (0.15 um times 2^k) gated by EVA through a transmission gate enabled by the bit, inner nodes held at VPC through LDEN | NMOS gain 6.5 at tt, VPC 0.20 V at +-63 | no |
| 2 | MIM capacitors from EVA to A and B as a release lift, 1.5, 2 and 2.5 um squares | NMOS gain 10.3, 13.4 and 17.7 at tt | 2.5 um |
| 3 | PMOS feed copies that return the enabled units' current to VPC | 12.3 to 30.1 uA returned against 31.0 uA drawn | yes |
| 4, 5 | holds on EVB in place of LDEN, and a transmission gate in place of a NAND for the switch gate | first cut, below | yes |
| 6 | 1 um switches, and switches of half the first size | range 14.2 mV with steps going backwards, and 44.0 mV with a 0.70 mV step | no |
| 7 | decoupling capacitor on the feed copies' reference | VPC at +-63 from 0.338 V back to 0.618 V | yes |
| first cut | attempts 2 to 5 and 7 | NMOS gain at code 0 17.55, 18.55 and 15.85 at tt, ss_cold and ff_hot, CLK to BIT 1.364, 2.204 and 1.045 ns, step 0.64 mV at tt, range 32.9 mV at tt, 15 to 16 step 0.34 mV against a mean of 0.52 mV, and trim_dac at ss_cold stopped on a decision still open at the long read | |
| 8 | diagnosis of the first cut with an equaliser joining each bit's inner nodes in pre-charge | the bench's gain of 2.7 at +63 against 15.6 at -63 is its own reading, since with no trim a -30 mV and a +30 mV input gave 0.09 and 15.3 whatever was swapped from A to B, and EVA to HDRB is 5.6 ps longer in the bench's second cycle; at ss_cold and code +62 the core decided A 2.65 ns after EVA, but B led when the output latch sensed (1.4 ns), because the units' current, on through the PMOS phase, turned the decision back | |
| 9 | switch gates from EVA and HDRB, so the units act in the NMOS phase alone | no open decision at ss_cold, NMOS gain 7.15 and 7.41 at +63 and -63 against 18.4 at code 0, range 25.4 mV at tt and 17.0 mV at ss_cold, 15 to 16 carry +17 % at tt | no |
| 10 | as 9, unit a third of the diode | step 0.989 mV and range 43.6 mV at tt, the transfer expansive (0.56 mV a unit at code 1, 0.69 mV at 63) | no |
| 11 | as 9, diode current from the bias cell alone | range 29.8 mV at tt, 36.9 mV at ss_cold and 21.0 mV at ff_hot, kappa -0.316 at ff_hot | no |
| 12 | as 11, PMOS copies returning half the enabled units' current to A and B while the switches are closed | NMOS gain 20.4 at +63, but range 19.4 mV and a 15 to 16 step of 0.644 mV against a mean of 0.307 mV | no |
| 13 | as 9, diode current 0.7 from the bias cell, rhigh 190 um | range 31.2, 32.1 and 27.9 mV at tt, ss_cold and ff_hot | no |
| 14 | as 12, return copies 5.4 um long | common mode at HDRB 0.443 V at +63 against 0.327 V at code 0, lifted by the copies' channel charge, range 18.8 mV | no |
| 15 | as 9, diode current about 0.6 from the bias cell, rhigh 115 um | step 0.726, 0.664 and 0.638 mV, range 34.0, 31.1 and 33.2 mV, 15 to 16 carry within 3, 6 and 7 %, kappa +0.083 and -0.149 at ss_cold and ff_hot; NMOS gain 5.5 and 5.7 at +63 and -63, the common mode at HDRB 0.254 V against 0.325 V at code 0 at tt | base of 16 to 21 |
| 15, benches | every tile bench at the three corners | model median entropy 0.937, 0.833 and 0.732 (entropy bench), trim switches' drift 0.0009 mV at ss_cold against 0.256 mV, drift sigma 0.211 mV at ss_cold with the pull-down lengths largest (0.182 mV) and 0.484 mV at ff_hot, tile 128 of 128 at every corner, power 99.7 uW; the trim switches' move at code 0 read 0.937 mV at ff_hot against 0.002 mV at tt and ss_cold, not explained, and that run's folder was lost | |
| 16 | as 15, return copies with switched gates and no series switch | NMOS gain 4.5 at +63, the copies' gates lifting PD when they join it | no |
| 17 | as 15, MIM lift from bits 4 and 5 to A and B | NMOS gain 9.2 at +63, but the 15 to 16 and 31 to 32 steps went backwards by 0.75 and 1.47 mV, since the common mode also sets each bit's weight | no |
| 18 | check of 15 in steady state | VPC at +63 at the end of the second pre-charge 0.300 V at ss_cold against 0.551 V at code 0, from the emptied inner nodes recharged every cycle, which trim_dac, starting each decision from the operating point, does not see | |
| 19 | as 15, holds and feed copies on for as long as the window is closed | VPC at +63 0.524 V at ss_cold, but range 16.1 mV at tt, the holds still on when the switches close | no |
| 20 | as 19, holds from a NAND of their own so that they let go first | VPC at +63 0.517 V at ss_cold, NMOS gain 18.4, 19.1 and 16.9 at code 0, CLK to BIT 1.362, 2.203 and 1.042 ns, imprint 0.022, 0.019 and 0.021 mV, range 29.6 mV at ss_cold | no |
| 21 | as 20, rhigh 101 um | step 0.828, 0.760 and 0.694 mV, range 36.7, 31.4 and 37.1 mV, 15 to 16 carry -1 % and -9 % at tt and -10.2 % at ff_hot, kappa +0.025 and -0.129 at ss_cold and ff_hot | best, not merged |

The window of attempt 9 removes the switches' drift and meets every trim_dac and resolve row, but a one-sided unit current pulls the release common mode down before HDRB, so the NMOS phase gains only about 5.5 at full scale, and every return of the current that restored the gain also broke the carries. A return in proportion to each enabled unit, from a stiff gate reference, was not tried. The offset bench, offset_vdd and make crossings were not run on any variant, so the trim stays as it was and F1 stays open in the pending list.

### 11.4 Transistors' own entropy and the model

The clean-clone .ci/run of commit 0d6c822 (2026-12-25, 5 cores, extracted core) gave the figures below, with make fit on its offset run for the transistors, and that of commit 4d5fcaf (8 cores) gave the same figures. The first ended SIGNOFF FAIL only because the pending row of the ss_cold spread goal named the goal without its bound, which signoff reports as model_spread_ratio_ss_cold/max, and the row was renamed.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model median entropy (row entropy, at least 0.9 at tt and 0.7 at every corner) | 0.931 | 0.760 | 0.729 |
| transistors' median entropy, 40 seeds, with its 90 % bootstrap band | 0.937 (0.911 to 0.969) | 0.778 (0.684 to 0.859) | 0.550 (0.435 to 0.608) |
| mean entropy, transistors and model (goal: difference within 0.155) | 0.918, 0.918 | 0.661, 0.664 | 0.547, 0.644 |
| residual spread, transistors and model (goal: ratio 0.78 to 1.22) (mV) | 0.164, 0.162 | 0.493, 0.378 | 0.637, 0.547 |
| d, the residual's rms move from the trim point (mV) | 0 | 0.447 | 0.551 |
| noise estimate (mV) | 0.368 | 0.315 | 0.442 |
| drift slope on the part's own offset, and scatter (mV) | | -0.044, 0.256 | -0.027, 0.537 |
| correction slope, and scatter (mV) | | +0.013, 0.171 | -0.020, 0.123 |
| model's largest step, clean and with the planted short bit (mV) | 0.754, 3.037 | | |
| row model_agreement, worst of 40 (mV) | 0.109 | | |

Row entropy is met by the model. The model agrees with the transistors' median within the bootstrap band at tt and ss_cold, and its mean within 0.155 at every corner, but at ff_hot the transistors' median of 0.550 lies below 0.7 and the model's 0.729 outside its band, and the spread goal misses at ss_cold (11.2). Both stay pending. The band is the 5th to 95th percentile of the medians of 2000 resamples of the 40 seeds with replacement (fixed seed), computed by tomet/fit.py.

### 11.5 Not attempted in this cut

The trim gain that follows the part's own offset over the corners and the passive corners (review items F3 and F5) and a smaller pull-down length drift at ff_hot were not attempted, because the trim's switches came first and were not kept. make crossings was not rerun, because no circuit has changed since commit db1aa81, whose crossings 10.17 gives.

## 12 Clocked tile on the product's node, fifth cut

Until section 11 the injection testbenches coupled their input through 13.5 fF kit capacitors behind rppd resistors and decided in the first cycle after the operating point. A product instance has neither: A and B carry only the tile's own capacitance, and every decision follows many clocked cycles. Figures below are from `signoff sim` runs of the work tree or of scratch work trees on 2026-12-25 and 26 (extracted core, other blocks as schematics), unless a note names the sign-off run.

### 12.1 The clocked testbench

tomet/tilebench.py holds one part in one ngspice process. A run starts from the operating point at one code and one set of conditions, is clocked at 100 MHz through the kit buffer and halts before its decision cycle, and every decision of the run is that cycle, taken in a forked copy of the halted process. The cycles before it are injected 25 mV either side of the expected flip point, so that they decide alternately as a trimmed part's random bits would, and the last of them always decides the same way. The injection capacitors are 1 fF, about 1.3 % of a node (the kit's smallest MIM capacitor is about 2.1 fF, so they are ideal). The step limit is 200 ps, which moved the nominal code-63 offset at ff_hot by 0.012 mV against 100 ps at 0.95 times the CPU time, and BIT is first read 1.2 ns after EVA. The findings that set this design are listed below (nominal part, ff_hot unless stated, offsets to 0.01 mV).

| Finding | Figures |
|---|---|
| cycles from the operating point, code 63, no input before the decision | offset -51.57, -54.43, -56.91, -58.89, -59.67, -60.18, -60.30 and -60.33 mV after 0, 1, 2, 4, 7, 15, 31 and 63 cycles, VBP settling 37 mV above its DC level in about five cycles, and at tt the legs' gate reference VG rising 4.6 mV over more than 20 |
| the same at code 0, tt | -0.19 to -0.20 mV after 0 to 31 cycles |
| four mismatched parts at code 0 | first decision against the eighth up to 0.41 mV apart at ss_cold, the second against the eighth up to 0.24 mV |
| code changed in a running tile, 0 to 16 | 0.49, 0.43 and 0.01 mV short of a run of its own after 1, 2 and 4 cycles; at ss_cold still 0.15 mV short after 15, as VG dips when a bit's gates join it |
| decisions before the eighth, code 63 | alternating against none moved the offset by 0.76 mV; the last decision one way against the other by 0.40 mV, by 0.006 mV at code 16 |
| a device parameter or the temperature altered in a halted run | no effect on resume, as both are read when an analysis starts |

Every code is therefore read in a run of its own, after seven cycles at that code. Such a reading costs about 13 s of CPU where a first decision costs under 1 s. trim_dac reads all its codes so (8 to 11 CPU minutes a corner), and the entropy bench reads its transfer so at codes 0, +-8, +-31 and +-63, scaling the first decision's changes between them by a line in the code. The clocked-over-first ratio is 1.04 to 1.07 at tt, and the line misses the read codes by at most 0.14 mV. The offset bench, offset_vdd and the entropy bench's mismatch and correction moves still decide in the first cycle, since a clocked run for each code of 40 parts at three corners would cost about 190 CPU minutes against the 100 that the offset bench may take, and about 150 device runs a corner about 35 CPU minutes. Both stand in the pending list.

### 12.2 The fault on the clocked reading

Read with the input on 1 fF and every code after seven clocked cycles, the circuit of the fourth cut steps as listed below (trim_dac with every code in a run of its own, scratch work tree).

| Corner | Largest step (mV) | Range up, down (mV) | Kappa |
|---|---|---|---|
| tt | 1.076 | 51.6, 51.8 | |
| ss_cold | 1.076 | 46.5, 47.6 | +0.083 |
| ff_hot | 1.061 (top codes) | 58.5, 58.6 | -0.057 |
| ss, -40 C, 1.08 V, fast passives | 1.420 | 54.4, 55.1 | +0.201 |

Row trim_step_top reads the steps from code 60 to 63 on both sides at ff_hot on this reading and held 1.061 mV against 1.0 mV there.

### 12.3 Legs against the node, five attempts

The attempts are listed below (trim_dac and the entropy bench in scratch work trees, the entropy bench with its transfer read in the clocked tile at every code).

| Attempt | Change | Largest step tt, ss_cold, ff_hot (mV) | Range at ss_cold (mV) | Model entropy ss_cold | Kept |
|---|---|---|---|---|---|
| 1 | leg diode of five units, a unit a fifth of it | 0.80, 0.78, 0.89 | 35.7 | 0.651, the trim switches' drift 0.32 mV | no |
| 2 | as 1, 1 pF PMOS decoupling on VBP | 1.07 at ff_hot, from 62 to 63 | 33.0 | | no |
| 3 | as 1, the legs' gate line cut from VG while HDRB is low | | 33.8, and 28.9 with the decoupling of 2 | | no |
| 4 | 13.5 fF MIM capacitor on each node in the load cell, legs as drawn | 0.82, 0.87, 0.91 | 36.8 | 0.701, the trim switches' drift 0.23 mV | yes |
| 5 | as 4, leg diode of five units | 0.58 at ss_cold | 28.8 | 0.689 | no |

Attempt 4 gives the node the capacitance for which the legs were sized, and also lowers every charge-driven mismatch term and the noise estimate (0.313 to 0.286 mV at ss_cold). With it the clocked tile's transfer lies 4 to 7 % above the first decision's at tt, where the fourth cut's lay about 16 % above it at code 63 at ff_hot. The NMOS gain before HDRB reads 13.9, 13.6 and 11.8 at tt, ss_cold and ff_hot, against 15.3, 14.1 and 16.4 on the earlier injection. With that network the node step was still rising through the 40 ps before EVA in which the resolve deck reads the input (0.98 to 1.65 mV at ff_hot), so the earlier gain was read high; the cap in the load cell, with the earlier network, read 16.7. The baseline's TAIL 50 ps after EVA rises from 0.035 to 0.057 V at ss_cold with the capacitors, and misses its stretch row.

The listed misses that a circuit change could worsen were compared on the same reading (1 fF, first decision for the offset benches, every trim code clocked) before and after attempt 4, as listed below. None worsens.

| Miss | Before | After | Runs |
|---|---|---|---|
| sub-VDD over baseline sigma, tt | 1.165 | 1.144 | offset and offset_vdd, 40 seeds, work tree before; clean-clone run of 2547110 after |
| transistors' median entropy at ff_hot, 90 % band | 0.304 (0.224 to 0.739) | 0.504 (0.343 to 0.756) | offset at ff_hot, 40 seeds, make fit, scratch work tree of 2547110 without the capacitors before; clean-clone run of 2547110 after |
| largest step at ss, -40 C, 1.08 V, fast passives (mV) | 1.420 | 1.107 | make crossings, work tree (12.5) |

### 12.4 Entropy on the clocked reading, three attempts

On the clocked reading the model's median entropy at ss_cold and ff_hot falls below 0.7 with either node (attempts 1 and 4 of 12.3: 0.651 and 0.684 at ss_cold, 0.576 at ff_hot with attempt 4, sign-off run of the work tree). The terms found are listed below.

| Term | Figures | Run |
|---|---|---|
| trim gain where parts land, clocked, codes +-8 and +-16 | +0.00 to +0.02 at ss_cold, +0.05 to +0.06 at ff_hot, against offset moves of -0.041 and -0.017 in the entropy bench | scratch probe, attempt 4 |
| offset drift to the corner, 12 seeds, clocked against first decision | ss_cold 0.53 against 0.25 mV rms, slope on the offset -0.094 against -0.012, single parts up to 0.92 mV apart; ff_hot 0.66 against 0.74 mV, parts within 0.2 mV | scratch probe, attempt 4 |
| the trim switches' drift at ss_cold | 0.32 mV with the first node, 0.23 mV with attempt 4, 0.26 mV on the earlier reading | entropy bench |

The trim gain, which the rhigh share and the pre-charge level set, was tried as listed below (clocked probe at codes 0, +-8 and +-16, trim point and corner in one process).

| Attempt | Change | Trim gain's move ss_cold / ff_hot | Kept |
|---|---|---|---|
| base | attempt 4 of 12.3 | +0.00 to +0.02 / +0.05 to +0.06 | yes |
| 1 | 1 pF PMOS decoupling on VBP | +0.00 to +0.02 / +0.08 to +0.09 | no |
| 2 | loads of 0.5 um in place of 0.7 um | -0.05 to -0.02 / +0.08 | no |
| 3 | the legs a fifth weaker, attempt 5 of 12.3 | range 28.8 mV at ss_cold | no |

Both changes raised the trim gain's move at ff_hot while it held or fell at ss_cold, where both corners need it to fall by 0.05 to 0.08, so neither reaches the offset's move. The rhigh share, which moves the two corners apart on the first decision (10.7), was not tried. The clocked drift at ss_cold, which the first decision does not show, points to the pre-charge common mode, which in the clocked tile is still settling at release, but it was not split further. Row entropy at ss_cold and ff_hot, the spread goal at ss_cold and the trim gain stand in the pending list.

### 12.5 Crossings

`make crossings` on the work tree with the node capacitors (2026-12-26, 8 cores) gave the figures below for trim_dac and the resolve deck, every trim code read clocked in a run of its own.

| Crossing | Largest step (mV) | Range up, down (mV) | Trim gain change | NMOS gain | CLK to BIT (ns) | Baseline TAIL (V) |
|---|---|---|---|---|---|---|
| sf, 27 C, 1.2 V | 0.711 | 36.5, 36.6 | 0 | 15.0 | 1.386 | 0.019 |
| fs, 27 C, 1.2 V | 0.951 | 45.9, 46.3 | 0 | 13.2 | 1.327 | 0.020 |
| ss, 125 C, 1.08 V | 0.821 | 41.0, 41.8 | +0.213 | 16.5 | 2.341 | 0.076 |
| ff, 125 C, 1.08 V | 0.841 | 47.5, 47.9 | -0.038 | 12.6 | 1.403 | 0.027 |
| ss, -40 C, 1.32 V | 0.630 | 32.0, 32.1 | -0.061 | 14.4 | 1.295 | 0.014 |
| ff, -40 C, 1.32 V | 0.986 | 50.5, 50.3 | +0.017 | 15.0 | 0.848 | 0.012 |
| ss, -40 C, 1.08 V, fast passives | 1.107 | 41.0, 42.1 | +0.187 | 20.4 | 2.149 | 0.053 |
| ff, 125 C, 1.32 V, slow passives | 0.976 | 50.7, 51.0 | +0.160 | 8.9 | 1.056 | 0.022 |

The largest step with fast passives fell from 1.420 mV before the node capacitors to 1.107 mV, still over 1.0 mV. The NMOS gain with slow passives reads 8.9, and 8.2 before the capacitors on the same reading, where the earlier injection network read 15.2. The gap at ff with -40 C and 1.32 V is 0.138 ns as before. In one earlier run of trim_dac with fast passives a decision at code -62 and 40.81 mV of input stayed mid-rail 4.5 ns after EVA and 1 uV past that input, which stopped the bench; the runs above took other inputs there.
