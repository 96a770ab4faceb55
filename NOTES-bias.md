# Bias cell notes

## 1 Design

tomet_bias sets VBP for the two pre-charge feeds of tomet_load. The loop forces the current in an rhigh resistor to the gate-source voltage of XMN1 over its resistance. The fall of that voltage with temperature (about -0.55 mV/K at the operating point, from G at -40 and 125 C for ss and for ff) and the resistor's own coefficient of -2300 ppm/K cancel to first order, and the rhigh's process corner (wcs at ss, bcs at ff) partly follows the threshold shift. XMN2 follows D1 and carries the resistor current out of the diode XMP3, which is a quarter-width copy of a feed with a replica of its switch. XMP4 returns 0.56 of the reference current into XMN1. The cell has no amplifier of its own. A weak pull-up (XMU2) against a copy of XMN1 (XMU3) turns on XMU1, which draws current from the diode into the resistor node until the loop runs.

The cell needs no port beyond VBP, VDD and VSS. It stays on in the VDD baseline (SUBVDD = 0), where the feeds are switched off.

## 2 Results

The figures below are from the schematic, with the load (tomet_load and tomet_core held in pre-charge, SUBVDD = 1) as the next stage. The feed current and the cell's power come from the startup bench (`signoff sim signoff/tomet.toml startup`, with `--at` for the crossings and a scratch copy of the deck with the kit's mos_sf and mos_fs sections for sf and fs). The pre-charge level is the static level of node A and the saturation margin is Vsd minus the model's Vdsat of the feed XMCA, both from a scratch operating-point deck with the same cells.

The next table lists every case.

| Case | Feed (uA) | Against tt | Bias cell (uW) | Start-up error (%) | Static level of A (V) | Feed margin (V) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 9.198 | | 4.81 | 0.0002 | 0.572 | 0.343 |
| ss_cold (ss, 1.08 V, -40 C) | 7.973 | -13.3 % | 3.74 | 0.0001 | 0.587 | 0.256 |
| ff_hot (ff, 1.32 V, 125 C) | 10.503 | +14.2 % | 5.99 | 0.0009 | 0.581 | 0.393 |
| sf, 1.2 V, 27 C | 9.880 | +7.4 % | 5.22 | 0.0004 | 0.609 | 0.299 |
| fs, 1.2 V, 27 C | 8.495 | -7.6 % | 4.40 | 0.0000 | 0.534 | 0.388 |
| ss, 1.08 V, 125 C | 8.493 | -7.7 % | 3.89 | 0.0005 | 0.637 | 0.106 |
| ff, 1.08 V, 125 C | 10.346 | +12.5 % | 4.84 | 0.0000 | 0.579 | 0.153 |
| ss, 1.32 V, -40 C | 8.090 | -12.0 % | 4.68 | 0.0001 | 0.587 | 0.499 |
| ff, 1.32 V, -40 C | 10.431 | +13.4 % | 6.27 | 0.0006 | 0.525 | 0.539 |
| tt, 1.08 V, 27 C | 9.132 | -0.7 % | 4.30 | 0.0002 | 0.572 | 0.222 |
| tt, 1.32 V, 27 C | 9.250 | +0.6 % | 5.33 | 0.0004 | 0.572 | 0.464 |

The feed current stays within -13.3 % and +14.2 % of its tt value, and its supply sensitivity at tt is 5.3 %/V. The first-cut reference (68 kOhm rhigh from VBP, same scratch deck) gave 7.02 uA at tt, -44 % at ss_cold, +88 % at ff_hot and 143 %/V. The cell draws 4.81 uW at tt. Over 1.08 to 1.32 V at -40 C and ss, the feed leaves at least 0.256 V above its saturation voltage.

The supply ramps start the cell at every case above. At tt the feed passes 1 uA 0.53 us into the 1 us ramp (VDD near 0.64 V) and at 0.49 V of the 1 ms ramp. At ss_cold the same points are 0.82 us and 0.57 V. A 50 mV supply step with a 1 ns edge on both supplies leaves the feed current at its final value to four digits 50 ns after the edge (scratch deck, tt, ss_cold, ff_hot and ff at -40 C, 1.32 V).

The startup bench takes 0.7 to 0.8 s of ngspice CPU at a corner (tt 0.71 s, ss_cold 0.78 s, sf and fs 0.74 s each), both ramps included.

The whole tile was run again with the bias cell against the unchanged branch. The next table lists the figures.

| Bench, corner | Figure | First-cut reference | Bias cell |
|---|---|---|---|
| resolve, tt | v_precharge_v | 0.524 V | 0.525 V |
| resolve, tt | t_resolve_ns, t_clk_bit_ns | 1.399, 1.759 | 1.400, 1.760 |
| resolve, ff_hot | v_precharge_v | 0.591 V | 0.536 V |
| resolve, ff_hot | t_resolve_ns, t_clk_bit_ns | 1.037, 1.320 | 1.042, 1.325 |
| resolve, ss_cold | A - B 80 ps before pre-charge ends | -21 mV | -40 mV |
| resolve, ss_cold | t_resolve_ns | no BIT edge | no BIT edge |
| power, tt | power_uw | 98.3 | 95.5 |

The offset command bench also runs with the bias cell in its cell list (`--samples 0`, tt): it gives an untrimmed offset of -0.031 mV with no mismatch, in 45 transients at a mean of 0.92 s of CPU each.

Each resolve run takes about 8 s of CPU and the power run about 11.7 s (user time of signoff sim). The ss_cold figures of A - B come from a scratch copy of the resolve deck with two more measures.

## 3 Design failures

**3.1 Start-up that pulled VBP to ground held the cell off.** The first start-up device ran from VBP to VSS. At tt the operating point settled with VBP near ground and G at 0.04 V, because XMN2 then had no drain voltage left to lift G, so XMU3 never turned on (scratch operating-point deck, tt, schematic). Fix: XMU1 runs from VBP into the resistor node G, so that its current itself lifts G.

**3.2 Operating point at zero supply.** The supply sources of the startup bench had no DC value, so the operating point was taken at 0 V and the bench stopped on its own guard (startup bench, tt). Fix: the sources carry DC {vdd} for the operating point and ramp from 0 in the transients. The same guard (no figure, non-zero exit) stands for a cell that rests at zero current.

**3.3 A measure at the stop time.** A measure at exactly 1.002 ms, the stop time of the slow ramp, failed as out of interval (startup bench, tt). Fix: both transients run slightly past the point that they measure.

**3.4 XMP4 near the edge of saturation at ss_cold.** With XMN2 at 4 um by 0.5 um, D1 sat at 0.767 V at ss_cold, which left XMP4 only 0.076 V above its saturation voltage. XMN2 is in its linear region there, because VBP is only 0.03 V above G, so its width sets how high D1 must go. Fix: XMN2 at 8 um, D1 at 0.727 V and a margin of 0.116 V (scratch operating-point deck, ss_cold, schematic). At 1.0 V, below the specified range, XMP4 leaves saturation and the ss_cold feed current falls by 10 %.

**3.5 Weak pull-up stronger than meant.** The first pull-up (0.15 um by 20 um, gate at VSS) carried 0.14 to 0.53 uA over the cases. At 40 um it carries 0.07 to 0.27 uA (scratch operating-point deck, schematic).

**3.6 Reference in strong inversion runs out of headroom.** A long XMN1 (1 um by 4 or 8 um) with rppd in series, meant to run near the zero-temperature-coefficient point, put D1 at VDD because two gate-source voltages no longer fit under the PMOS, and the current then followed VDD at about 160 %/V (scratch operating-point deck, all cases). XMN1 stays in moderate inversion, where a W/L near 1.35 balances its drift against the rhigh. In the first sweep at 2 um length, W/L of 1 gave ff_hot +30 % and W/L of 2.5 gave -18 %.

**3.7 The startup bench does not show that XMU1 is needed.** With XMU1 removed, the cell still started from leakage within 2 us of the end of both ramps at tt and at ss_cold, and the bench passed (scratch copy of the startup deck). With VBP held at VDD through the ramps the bench gives 99.996 % and fails. The start-up device stays, because a leakage start is not assured for every part.

**3.8 More memory of the last bit at ss_cold.** The bias cell holds the ss_cold feed near 8 uA, where the first-cut reference gave 3.9 uA. 80 ps before the end of pre-charge A and B sit at 0.485 and 0.506 V with the first-cut reference and at 0.524 and 0.564 V with the bias cell, where the equaliser most likely has less gate drive, and the imprint of the last decision 80 ps before the end of pre-charge grows from -21 mV to -40 mV (scratch copy of the resolve deck, ss_cold, schematic). The resolve bench finds no BIT edge at ss_cold either way. Not fixed here. The repair of the core's memory must be checked with the bias cell in place.

## 4 Other changes

The fault patch tests/faults/swapped_sense_inputs.patch was refreshed, because its context named the old XCORE and XLOAD lines and it only applied with fuzz. It makes the same change.
