# TOMET design notes

Each design failure met so far is kept here with its cause and its fix, in the order in which it was found. Figures are from schematic simulations unless a note says otherwise, and each names the bench or command that made it.

## 1 Core and pre-charge

**1.1 The NMOS pair alone regenerates little.** With the header 0.2 ns after EVA, a 1 mV start had grown only to about 3 mV when the PMOS pair came on (scratch core bench, tt). The common mode falls from 0.63 V to near threshold within about 50 ps of release, and the gain of that fall is only a few e-folds. Most of the decision is therefore made near threshold, where Id/gm is close to n·UT (about 33 mV) rather than the 0.14 V that the plan's budget assumes. This sets the trim unit (2.3 % of a side, not 0.46 %) and means the PMOS pair's mismatch is divided by a small gain. Not fixed in the first cut. The 40-seed offset rows measure the result.

**1.2 PMOS pre-charge switches at the sub-VDD level.** The pre-charge and equaliser PMOS pass a level near 0.6 V with their gates at 0, so their overdrive is VPC minus |Vtp|, about 0.15 V at tt and at ss_cold (with |Vtp| of 0.52 V there). They are sized at 3 um so that the nodes settle within the pre-charge half cycle. At tt VPC sits 58 mV above the nodes.

## 2 Trim legs

**2.1 Legs switched at the source kicked the far node.** The first leg ran node, latch-side device, weight device and side switch to TAIL. TAIL floats to about 0.55 V in pre-charge, so the inner nodes of the legs that the code turns on fall by 0.55 V at release. Through the latch-side gate this kicks the far node down, and the kick outweighed the leg current: at code +63 the nodes split by -24 mV within 50 ps of EVA, and code +63 gave +15 mV where -30 mV was meant (scratch core bench with the bisection script, tt). A plain 6 um extra pull-down on one side showed the same kick (-11 mV on the far node before its current took over). Fix: the latch-side source of every leg is held at VSS through its weight and side devices and never swings. A switch clocked by EVA on each side opens the legs of A and B together.

**2.2 One-sided switches next to a node unbalance it.** With a shared side switch between node B and the legs, code 0 gave +27 mV of offset. The node-side switch adds about 20 fF to one node, and the sensitivity is about 1.3 mV per fF of imbalance, because the nodes fall at a rate set by current over capacitance. Fix: the only switch next to a node is the EVA switch, present on both sides at every code.

**2.3 Floating inner nodes set a history-dependent start.** With the EVA switch and nothing else, the inner nodes of the legs that are off floated at a level set by leakage and by the side switch, so code 0 gave -6.1 mV and code -1 gave +6.8 mV. No code could trim an offset between the two. Fix: a minimum NMOS on PCH empties each side's inner node in pre-charge. Codes 0 and -1 then sit 0.25 mV apart.

**2.4 Width-scaled bits did not scale.** With each bit drawn as one finger of width 2^k units, the step at the 31 to 32 carry was 7.9 mV and at 15 to 16 was 3.6 mV (tt, nominal). Narrow unit fingers behave differently from wide ones in the kit's model. Fix: each bit is drawn as 2^k unit fingers (ng = 2^k), which is also how the layout will draw them. The carry steps then fell to 0.56 to 0.75 mV.

**2.5 Gate load over budget.** A leg that moves the offset by 0.6 mV must add about 2.3 % of a side's current (see 1.1), so the 63 latch-side unit gates total about 3 um² and load each node by about 40 fF against the plan's 20 fF. The noise estimate at codes 0 and +-63 is 0.35 mV rms (noise bench, tt). Not fixed.

## 3 Output latch

**3.1 Low common mode decided wrongly.** At 0.15 V the first sense stage returned the previous bit, because the NAND latch loaded its two outputs differently with the held bit. Fix: set and reset drive the bottom NMOS of each stack, where the load is the same in either state.

**3.2 Static current from the low common-mode pair.** The PMOS input pair drew about 4 uA for the rest of evaluate once a core node sat at 0. Fix: a NAND of the two sense outputs switches its supply off once either output has fallen.

**3.3 Delay that did not track the core.** Long-channel NMOS stages alone gave about the same delay at ff_hot as at tt (0.95 and 0.96 ns), because hot mobility loss cancels the lower threshold. Fix: each slow stage has a shorter NMOS in parallel, driven one threshold below its input. EVA to SAE is then 0.65, 0.83 and 1.32 ns at ff_hot, tt and ss_cold (outlatch bench).

**3.4 Slow SAE to BIT path.** It took 0.56 ns at ss_cold. Fix: the SAE inverter trips early with limited crowbar current, and BIT is a second copy of the latch's set gate, one gate shorter.

**3.5 Offset from the output gate's load.** That copy loaded the set output only, and every 20 mV case failed. Fix: a matching gate load on the reset output.

## 4 Benches and measurement

**4.1 The shared library ignores SPICE_USERINIT_DIR.** libngspice reads .spiceinit only from the working folder or the home folder, so the kit's OSDI models did not load. Fix: the session changes into that folder around the library's start-up and fails when no .spiceinit is there.

**4.2 Operating points that converge only by source stepping.** The tile's operating point fails dynamic and true gmin stepping and then converges by source stepping. The session first treated the intermediate "stepping failed" notes as errors. Fix: such a note counts only when no later stepping completes. An operating point that no stepping finds still ends in a transient op, which is an error.

**4.3 Temperature inside one process.** `option temp=` takes effect without a reset, and a reset restores the deck's own temperature. The offset bench therefore changes supply, trim pins and input with `alter` and the temperature with `option`, and never resets, so one mismatch draw serves the trim point and the corner.

**4.4 Control-language traps.** In a deck's control section a `.param` is not a vector (the decks use `.csparam`), vectors made by `meas` are lost when the next analysis makes a new plot (values are carried in `set` variables), and `<` is read as a redirection (the tile deck uses `lt`).

## 5 CPU time

One bisection transient of the whole tile (3 ns after an operating point) takes about 1.0 s of CPU: 0.26 s for the operating point and 0.6 s for the transient (offset bench at tt, nominal). An untrimmed bisection over +-64 mV to 0.1 mV takes 13 transients, the trim search 7, and a narrow bisection 6 to 9.
