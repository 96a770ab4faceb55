# TOMET metastability entropy tile datasheet

## 1 Design

TOMET is a true random number entropy source for IHP SG13G2 (sg13_lv devices, 1.2 V). A cross-coupled NMOS latch is pre-charged while CLK is low, released when CLK rises and left to resolve on its own thermal noise, and a StrongARM output latch captures the result on BIT. The NMOS pair decides alone at the gate drive that the pre-charge level sets, and the PMOS pair on a delayed header restores full levels once the NMOS pair has gained more than 10. In the sub-VDD setting (SUBVDD = 1) clocked diode-connected NMOS loads fed from a threshold-referenced bias set VPC, and with it the pre-charged nodes, near 0.6 V instead of VDD. A 7-bit sign-magnitude trim word adds binary-weighted NMOS legs to one side of the latch to cancel its offset, and a 13.5 fF MIM capacitor on each latch node sets the node capacitance against which the legs are sized. The code is chosen once per part at 27 C and 1.2 V and then frozen. The health test in SystemVerilog watches the bit stream and raises a sticky alarm.

Every analog block is a transistor-level SPICE subcircuit on the PDK. The latch core is drawn, checked by KLayout DRC and netgen LVS and extracted, and every tile testbench simulates its extracted netlist. The other blocks are simulated as schematics with junction areas and estimated wire loads.

## 2 Ports

The tile ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 100 MHz clock, high is evaluate |
| SUBVDD | input, static | 1 selects sub-VDD pre-charge, 0 the VDD baseline |
| T6..T0 | input, static | trim code c, sign-magnitude |
| BIT | output | 1 when A resolves high, valid from the decision until the next EVA edge, sampled on the next rising CLK edge |
| A, B | analog | latch nodes, for characterisation only, left open in a product instance |
| VDD, VSS | supply | 1.08 to 1.32 V |

The health test's ports are listed in the following table. All outputs are registered.

| Port | Direction | Function |
|---|---|---|
| clk | input | bit clock, the tile's CLK |
| rst_n | input | asynchronous reset, active low, the only way to clear an alarm |
| sample_valid | input | sample is taken on the rising clk edge while high |
| sample | input | the tile's BIT |
| rct_alarm | output | repetition count test failed, sticky |
| apt_alarm | output | adaptive proportion test failed, sticky |
| alarm | output | rct_alarm or apt_alarm |

## 3 Operation

### 3.1 Cycle

While CLK is low the clock generator asserts PCH and LDEN, the equaliser shorts A to B and both nodes are pre-charged from VPC. LDEN falls with CLK rising and disconnects VPC, and PCH falls next, and EVA rises 0.15 to 0.4 ns later, inside which window A and B float and the testbenches couple their input onto them. EVA turns on the footer and joins the trim legs to the nodes, and HDRB falls 0.36 to 0.76 ns after EVA, once the NMOS pair has gained more than 10, to enable the PMOS pair. The output latch fires a tracking delay after EVA and holds BIT through the next pre-charge. When EVA rises again, after CLK has clocked BIT into the flip-flop, the latch is cleared to 0 for a short pulse, so BIT returns to 0 0.12 to 0.26 ns after EVA and every decision starts from the same latch state.

### 3.2 Pre-charge setting

SUBVDD = 1 is the product setting. The nodes start about one NMOS threshold above ground, where current-factor mismatch of the pull-downs acts less on the decision than from VDD. SUBVDD = 0 removes the loads and the feeds and pre-charges to VDD. That setting serves only as the baseline against which the sub-VDD pre-charge is measured.

### 3.3 Trim word

T6 selects the side and T5..T0 the magnitude. A positive code adds legs on side B and lowers the offset by about 0.65 mV a code at tt (41.1 mV over 63 codes, read in the eighth clock cycle, clean-clone run of a662036), and a negative code does the same on side A. Code 0 enables no leg on either side. The code is chosen on each part at 27 C and 1.2 V as the one of the two codes either side of the sign change whose residual is smaller, that is whose share of ones lies nearer one half, and is not changed over supply or temperature.

| T6 | T5..T0 | Code | Legs enabled |
|---|---|---|---|
| 0 | m | +m | m units on side B |
| 1 | m | -m | m units on side A |

### 3.4 Health test

The health test implements the repetition count test and the adaptive proportion test of NIST SP 800-90B, section 4.4, for binary samples. Its cutoffs follow from a claimed min-entropy H of 0.25 bit per sample and a false-alarm probability alpha of 2^-40. The repetition cutoff is 1 + ceil(-log2(alpha) / H) = 161 equal samples in a run. The proportion cutoff is the smallest count C for which a binomial count of 1024 draws with probability 2^-H = 0.841 reaches C with probability at most alpha, which is 938 in a window of 1024. The parameters are listed in the following table.

| Parameter | Value | Meaning |
|---|---|---|
| RCT_CUTOFF | 161 | repetition alarm when a run of equal samples reaches this length |
| APT_WINDOW | 1024 | samples in an adaptive proportion window, the first being the reference |
| APT_CUTOFF | 938 | proportion alarm when the reference value reaches this count in a window |

Both counters saturate at their cutoff. An alarm stays asserted until rst_n is asserted.

## 4 Results

The results below come from the .ci/run of 2026-12-26 on a clean clone with an empty HOME (commit a662036, 8 cores, 33.2 minutes and 178 CPU minutes; three runs with the same figures took 178 to 188 CPU minutes against the 180 budgeted), which ended with SIGNOFF OPEN for the tile and SIGNOFF PASS for the core. Every tile testbench simulates the extracted core (capacitance only) with the other blocks as schematics carrying junction areas and estimated wire loads. The testbenches clock the tile at 100 MHz through a kit clock buffer, with BIT into a kit flip-flop, and couple their input onto A and B through 1 fF injection capacitors, about 1.3 % of a node's capacitance. The trim transfer rows are read in the eighth clock cycle after the operating point, each code in a run of its own. The offset rows, the residuals and the entropy of the seeds' own residuals are read in the first cycle after the operating point, and the model takes its transfer from the eighth cycle at codes 0, +-8, +-31 and +-63 and its mismatch terms from the first cycle. The first entropy row comes from the Python model with parameters simulated in the same run at the same corner, and the second from the offset testbench's own residuals with the nominal part's noise estimate at each corner (make fit). Offset figures are over 40 fixed mismatch seeds, with the trim code chosen at 27 C and 1.2 V and frozen. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 125 C). The rows are listed in the following table.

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

The model's trim transfer takes each bit's own weight, normalised by a smooth expansion of the units on that is fitted at code 31 and at full scale, so a bit drawn short shows as a step of its own size, and the planted short_trim_bit fault fails row model_step (3.04 mV against 0.779 mV clean). The model also draws each part's own correction move from the trim legs and the devices that scale them. Row entropy misses at ss_cold and ff_hot, where the model gives 0.675 and 0.576 against 0.7. In the clocked tile the trim gain grows by about 6 % from the trim point to ff_hot where the parts land while their offset shrinks by about 2 %, and at ss_cold the trim's evaluate switches drift by 0.226 mV against a noise estimate of 0.286 mV. The model lies inside the bootstrap band of the seeds' own median at all three corners. The seeds' own median at ff_hot is 0.504, set by the pull-down lengths' drift to 125 C, and the spread goal misses at ss_cold, where the model's transfer is read in the clocked tile and the seeds' residuals in the first decision. The trim's evaluate switches still open at every EVA whatever the code, and 21 attempts at switches that stay off at code 0 did not keep the NMOS gain at full scale (design notes 11.3). All of these stand in the pending list.

The sub-VDD pre-charge lowers the pull-downs' current-factor weight to 43 mV a finger for a unit of relative current factor, against 72 mV in the VDD baseline (sensitivity method of the entropy testbench on the nominal part at tt, extracted core of the clean-clone .ci/run of commit 669ebe0, design notes 10.16). With the PDK's area coefficients a finger's current-factor sigma is only about 0.09 of its threshold sigma at 72 mV, at any area, so the setting has little to remove. The pair's thresholds, the same devices in both settings, weigh 1.16 in the sub-VDD setting against 1.04 in the baseline (same run), so the sigma ratio is 1.14 in the run above and the 0.9 goal is out of reach with the decision in the NMOS phase.

The noise figure is an estimate from .noise at the released latch's balanced point and leaves out the noise added while the common mode falls. Every row that is not met stands in the project's pending list with its reason, and the design notes record each failure met and the attempts made. The crossings of the specified ranges are run outside CI by `make crossings`, and their misses are listed in the design notes.

## 5 Plots

The plots below were made by `make plots` (tomet/plots.py) from the values.csv of the clean-clone run of a662036, and from that run's own trim_dac logs and resolve waveform for the transfer and the decision.

![Untrimmed offset of the 40 seeds in both pre-charge settings](offset_untrimmed.png)

![Trim transfer of a nominal part at the three corners](trim_transfer.png)

![Residual after a trim frozen at 27 C and 1.2 V](residual.png)

![Median entropy at each corner](entropy.png)

![Decision of a 1 mV input](decision.png)

![Drawn core](tomet_core.png)

## 6 Area

The areas are listed in the following table. Only the core and the health test are laid out.

| Block | Area (um2) | Source |
|---|---|---|
| tomet_core | 481 | drawn by layout/tomet_core.py, DRC clean, LVS match |
| tomet_health | 3099 (182 cells, 32 flip-flops) | stock OpenROAD flow on sg13g2_stdcell, routed |
| other blocks | not drawn | schematic only |
