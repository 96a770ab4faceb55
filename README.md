# TOMET metastability entropy tile

TOMET is a true random number entropy tile for IHP SG13G2 (sg13_lv devices, 1.2 V) that feeds key and nonce generation in a security processor. A cross-coupled latch is pre-charged, released once every 100 MHz clock cycle and left to resolve on its own thermal noise, and the bit is captured on BIT. In the sub-VDD setting (SUBVDD = 1) clocked diode-connected NMOS loads hold the pre-charged nodes one threshold plus a small overdrive above ground, and the NMOS pair decides alone at that gate drive before the PMOS pair is enabled, so current-factor mismatch biases the bits less than in the VDD baseline (SUBVDD = 0). A 7-bit sign-magnitude trim word on static pins cancels the remaining offset. It is chosen once per part at 27 C and 1.2 V and then frozen.

Every block is a hand-written SPICE subcircuit on the PDK, and the tile is simulated as a whole in ngspice. The core is drawn by a klayout.db script, checked by KLayout DRC and netgen LVS in its own configuration, and every tile bench simulates its extracted netlist. A Python model takes its parameters from block simulations at each corner and predicts the entropy of trimmed parts, and a SystemVerilog health test watches the bits. doc/datasheet.md is the datasheet.

## 1 Blocks

The tile contains six analog leaf blocks, which the top level only wires, and the health test watches BIT in logic.

```
 CLK ──► tomet_clkgen ── PCH, PCHB, EVA, HDRB ─────────────────┐
 tomet_bias ── VBP ─┐                                          │
 SUBVDD ─► tomet_load ── VPC ──► tomet_core ◄──────────────────┤
           feeds, loads ═════════ A ═══ B ═══ tomet_trim ◄─ T[6:0]
                                  │     │                      │
                                  └─► tomet_outlatch ◄─ EVA ───┘ ──► BIT ──► tomet_health ──► alarm
```

The blocks are listed in the following table.

| Block | File | Content |
|---|---|---|
| tomet_core | cells/tomet_core.spice, layout/tomet_core.py | cross-coupled NMOS pull-downs (two 6 um / 0.18 um fingers a side on a common centroid), 24 um footer on EVA, 4 um PMOS pair on a header enabled by HDRB, PMOS pre-charge from VPC, transmission-gate equaliser (6 um NMOS, 4 um PMOS) on PCH and PCHB |
| tomet_load | cells/tomet_load.spice | two diode-connected loads and two PMOS feeds from VBP that set VPC near 0.6 V when SUBVDD = 1, and NMOS switches on LDEN that join VPC to A and B in pre-charge; VPC tied to VDD when SUBVDD = 0, and a 13.5 fF MIM capacitor on each node |
| tomet_bias | cells/tomet_bias.spice | threshold-referenced current in an rhigh resistor with its start-up, setting VBP for the feeds, the trim reference and the header ramp |
| tomet_trim | cells/tomet_trim.spice | six binary-weighted legs a side of 2^k current units (0.15 um / 1.5 um) whose gates are switched between a static reference VG and VSS from T5..T0 and T6, behind an evaluate switch on each node |
| tomet_outlatch | cells/tomet_outlatch.spice | delay from EVA to a sense enable, StrongARM sense stage on A and B, set-reset latch that holds BIT through pre-charge, output buffer |
| tomet_clkgen | cells/tomet_clkgen.spice | input buffer, non-overlapping PCH, PCHB and EVA, the load enable LDEN, and the header enable HDRB from a current ramp 0.5 to 0.8 ns after EVA |
| tomet_tile | cells/tomet_tile.spice | top level |
| tomet_health | rtl/tomet_health.sv | repetition count and adaptive proportion tests on BIT, sticky alarm, in standard cells |

The tile ports are listed in the following table. A and B are brought out only for the injection capacitors of the testbenches and are left open in a product instance.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 100 MHz clock, high is evaluate |
| SUBVDD | input, static | 1 selects sub-VDD pre-charge, 0 the VDD baseline |
| T6..T0 | input, static | trim code c in sign-magnitude, T6 = 1 for c < 0; c > 0 adds legs on side B and lowers the offset |
| BIT | output | 1 when A resolves high, valid from the decision until the next EVA edge |
| A, B | analog | latch nodes, for characterisation only |

## 2 Results

The results below come from the .ci/run of 2026-12-26 on a clean clone with an empty HOME (commit a662036, 8 cores, 33.2 minutes and 178 CPU minutes), which ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the core. Every tile bench simulates the extracted core (capacitance only) with the other blocks as schematics carrying the kit's junction areas and estimated wire loads. The injection benches clock the tile at 100 MHz through a kit buffer, with BIT into a kit flip-flop, and couple their input onto A and B through 1 fF capacitors, about 1.3 % of a node. trim_dac reads every code in the eighth cycle of a run of its own from the operating point, the offset and offset_vdd benches read the first decision after the operating point, and the entropy bench reads its transfer in the eighth cycle at codes 0, +-8, +-31 and +-63 and its mismatch and correction moves in the first decision. The first entropy row comes from the Python model and the second from the offset bench's own residuals, each with the nominal part's noise estimate at its corner, by make fit. Offset figures are over 40 fixed mismatch seeds, with the trim code chosen at 27 C and 1.2 V and frozen. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 125 C). The rows are listed in the following table, which the datasheet repeats with its plots.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Untrimmed offset sigma, sub-VDD (mV) | at most 8 | 3.96 | 3.92 | 3.78 | extracted | met |
| Untrimmed offset sigma, VDD baseline (mV) |  | 3.47 |  |  | extracted | measured |
| Sub-VDD over baseline sigma | at most 0.9 | 1.14 |  |  | extracted | missed |
| Residual at 27 C and 1.2 V, worst of 40 (mV) | at most 0.6 | 0.297 |  |  | extracted | met |
| Residual at the corner, code frozen, worst of 40 (mV) | at most 2.5 | 0.297 | 0.740 | 1.458 | extracted | met |
| Residual's move from the trim point, sigma of 40 (mV) |  |  | 0.301 | 0.641 | extracted | measured |
| Largest adjacent trim step (mV) | at most 1.0 | 0.820 | 0.869 | 0.913 | extracted | met |
| Largest step from code 60 to 63, both sides (mV) | at most 1.0 |  |  | 0.913 | extracted | met |
| Trim range, code 0 to +63 (mV) | at least 30 | 41.1 | 36.8 | 49.1 | extracted | met |
| Trim range, code 0 to -63 (mV) | at least 30 | 41.3 | 38.0 | 49.2 | extracted | met |
| Nominal code-0 shift from the trim point (mV) | within 0.05 | +0.000 | +0.039 | -0.016 | extracted | met |
| NMOS gain before HDRB, 1 mV input | at least 10 | 13.9 | 13.6 | 11.8 | extracted | met |
| TAIL 50 ps after EVA, sub-VDD (V) | at most 0.05 | 0.0060 | 0.0060 | 0.0113 | extracted | met |
| TAIL 50 ps after EVA, VDD baseline (V) | stretch, at most 0.05 | 0.0195 | 0.0575 | 0.0209 | extracted | stretch, missed at ss_cold |
| EVA to HDRB (ns) | 0.1 to 0.8 | 0.502 | 0.760 | 0.357 | extracted | met |
| EVA to BIT, 1 mV input (ns) | at most 2.5 | 1.069 | 1.755 | 0.822 | extracted | met |
| CLK to BIT, 1 mV input (ns) | at most 2.5 | 1.349 | 2.168 | 1.035 | extracted | met |
| Last decision left on A - B after pre-charge (mV) | at most 0.05 | 0.0237 | 0.0232 | 0.0225 | extracted | met |
| Drift of the loads and node switches (mV) | at most 0.05 | 0.0000 | 0.0098 | 0.0155 | extracted | met |
| Tile, bits right of 128 at +-2.5 mV | 128 | 128 | 128 | 128 | extracted | met |
| Whole-tile power (uW) | at most 120 | 82.0 |  |  | extracted | met |
| Bias start-up error (%) | at most 5 | 0.00065 | 0.00013 | 0.00029 | extracted | met |
| Noise estimate at the metastable point (mV rms) | stretch, at least 1.2 | 0.335 | 0.286 | 0.408 | extracted | stretch, missed |
| Median entropy of 500 trimmed parts | 0.9 at tt, 0.7 at every corner | 0.924 | 0.675 | 0.576 | model | missed at ss_cold and ff_hot |
| Median entropy of the 40 seeds' own residuals, 90 % bootstrap band (make fit) |  | 0.920 (0.886 to 0.952) | 0.765 (0.654 to 0.886) | 0.504 (0.343 to 0.756) | extracted | measured, below 0.7 at ff_hot |
| Residual spread of the 40 seeds over the model's | 0.78 to 1.22 | 0.96 | 0.71 | 0.95 | extracted over model | missed at ss_cold |
| Largest step of the model's transfer (mV) | at most 1.0 | 0.779 |  |  | model | met |
| Model against transistor residual, worst of 40 (mV) | at most 0.4 | 0.092 |  |  | model and extracted | met |
| Health-test bench failures | 0 | 0 |  |  | RTL | met |
| Unknown outputs after reset | 0 | 0 |  |  | RTL | met |
| Flow violations | 0 | 0 |  |  | routed netlist | met |
| Setup slack, slow and fast, 5 % derate (ns) | at least 0 | 5.383 |  |  | routed netlist | met |
| Hold slack, slow and fast, 5 % derate (ns) | at least 0 | 0.125 |  |  | routed netlist | met |

The model's trim transfer takes each bit's own weight, normalised by a smooth expansion of the units on that is fitted at code 31 and at full scale, so a bit drawn short shows as a step of its own size, and the planted short_trim_bit fault fails row model_step (3.04 mV against 0.779 mV clean). The model also draws each part's own correction move from the trim legs and the devices that scale them. Row entropy misses at ss_cold and ff_hot, where the model gives 0.675 and 0.576 against 0.7. It takes the clocked tile's transfer, whose trim gain grows by about 6 % from the trim point to ff_hot where the parts land while their offset shrinks by about 2 %, and at ss_cold the trim's evaluate switches drift by 0.226 mV against a noise estimate of 0.286 mV. The model lies inside the bootstrap band of the seeds' own median at all three corners. The seeds' own median at ff_hot is 0.504, set by the pull-down lengths' drift to 125 C, and the spread goal misses at ss_cold, where the model's transfer is read in the clocked tile and the seeds' residuals in the first decision. The trim's evaluate switches still open at every EVA whatever the code, and 21 attempts at switches that stay off at code 0 did not keep the NMOS gain at full scale (design notes 11.3). All of these stand in the pending list.

The sub-VDD setting lowers the pull-downs' current-factor weight as intended, to 43 mV a finger for a unit of relative current factor against 72 mV in the VDD baseline (the entropy bench's sensitivity method on the nominal part at tt, extracted core of the clean-clone .ci/run of commit 669ebe0, design notes 10.16). The sigma ratio still misses, because with the PDK's area coefficients a finger's current-factor sigma is only about 0.09 of its threshold sigma at 72 mV, whatever the area, so the setting has little to remove. The pair's thresholds, the same devices in both settings, weigh 1.16 in the sub-VDD setting against 1.04 in the baseline (same run), which leaves the ratio at 1.14 in the run above and the 0.9 goal out of reach with the decision in the NMOS phase.

The drawn core is signed off on its own by `signoff run signoff/tomet_core.toml` (SIGNOFF PASS in the same run): zero KLayout DRC errors, an LVS match, 481 um2. Every row not met stands in signoff/pending with its reason, and doc/design_notes.md records each failure met and the attempts made.

## 3 Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with its shared library, the IHP SG13G2 PDK under $PDK_ROOT, KLayout with the kit's PCells, Magic and netgen (used by signoff's LVS), Icarus Verilog, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, GNU make and Python 3.11 with numpy, pytest and matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The tile at the typical corner is run, and its results printed, by

    make tile

The tests (pytest, then a print of the pending list, `signoff run signoff/tomet.toml` on every bench at every corner and `signoff run signoff/tomet_core.toml` on the drawn core) are run by

    make test

which is also what CI runs, through .ci/run. On a clean clone with an empty HOME the last run took 34.1 minutes and 183 CPU minutes on 8 cores (2026-12-26, commit b15d0fd), about 72 of them in the offset bench's transients, 31 in trim_dac and 27 in the entropy bench's simulations, and ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the core. That is over the 180 CPU minutes budgeted for CI and within the 100 for the offset bench. The runs of a662036 and 51640ca gave the same figures in 178 and 188 CPU minutes, as the same work varies by about a sixth to a quarter in CPU time between runs (design notes, section 7), and the budget stands in the pending list. The datasheet plots are made by `make plots` from the last run. The crossings of the specified ranges are run outside CI by `make crossings`, and the residual fit of the last run by `make fit`.

## 4 Files

The project is laid out as follows.

| Folder | Content |
|---|---|
| cells/ | the blocks and the top level |
| layout/ | the klayout.db script that draws the core, and the picture doc/tomet_core.png that it makes (make png) |
| benches/ | ngspice testbenches with their shared tile_bench.inc, the offset and trim benches in Python, and crossings.toml for make crossings; benches/tile.sp is generated by benches/make_tile.py |
| tomet/ | measurement code: ngspice session, bisection and trim search, injection bench, residual fit (make fit), datasheet plots (make plots) |
| rtl/ | the health test in SystemVerilog and its two Icarus Verilog testbenches |
| flow/ | the script, constraints and hooks that run the stock OpenROAD flow on the health test |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations of the tile and of the drawn core, the locked limits and the pending list |
| doc/ | plan review (design_review.rst) and design notes (design_notes.md) |
