# Trim legs, design failures and attempts

Every figure below is from a schematic simulation. trim_dac runs are `signoff sim signoff/tomet.toml trim_dac --corner C`. The scratch runs use the trim_dac injection bench (the whole tile, one ngspice process) driven by a short script that bisects chosen codes at the trim point and then at the corner's temperature and supply, with the corner's process throughout, as trim_dac does.

## Starting point

The first-cut legs gave step_mv 1.251, least_step_mv -0.041, range_up_mv 16.69, range_down_mv 17.14 and offset_code0_mv -0.016 (trim_dac, tt, 221 s of CPU).

## Findings

**T1 Inner nodes that join the node at release set the step.** With the weight device above the latch-side units (node, evaluate switch, weight, stack to VSS) a stack of three 0.15 um by 0.18 um units moved the offset by 2.58 mV for code 1, and a stack of six by 2.55 mV (scratch, tt). The current halved and the step did not, so the step was the charge that the weight's channel and the inner node draw from the node when they are connected at release (about 0.6 fF charged to 0.5 V on a 160 fF node). Fix: the weight sits below the latch-side units, so the node meets the same junctions at every code.

**T2 Minimum-width units at the pair's length weaken as it gets cold.** With the weight below, a stack of three 0.15 um by 0.18 um units moved the offset by 0.23 mV for code 1 and 0.33 mV more for code 2 (scratch, tt). A DC sweep (tt, Vgs 0.35 V, Vds 0.3 V) gives the current of a 0.15 um wide device per unit W/L against the 10 um by 0.18 um pull-down:

| L (um) | -40 C | 27 C | 125 C |
|---|---|---|---|
| 0.18 | 0.42 | 0.60 | 0.86 |
| 0.25 | 2.16 | 2.01 | 1.83 |
| 0.30 | 4.11 | 3.13 | 2.39 |
| 0.40 | 8.57 | 5.17 | 3.24 |
| 0.80 | 23.0 | 10.2 | 4.89 |

A leg corrects in proportion to this ratio times Id/gm of the pair, about n UT near threshold. At 0.18 um the ratio rises with temperature as n UT does, so both add (the product moves by -46 % at -40 C and +90 % at 125 C). Longer units have a lower threshold than the pull-down (reverse short-channel effect), and their ratio falls with temperature. At 0.3 um the product is within 2 % at -40 C and 125 C for Vgs 0.35 V, and within 13 % at 0.45 V. The first cut's 0.8 um units were on the far side of that point, which is the sign of its kappa (+0.80 at ss_cold, -0.27 at ff_hot).

**T3 Units of 0.15 um by 0.4 um.** One unit a code, weight below (scratch). At ss, 27 C and 1.2 V the transfer was even, 1.23 mV for code 1 and -58.98 mV at code +63 (+58.95 mV at -63). At -40 C and 1.08 V the first eight codes moved the offset by 1.87 mV each against 1.27 mV at the trim point (kappa about +0.47), and code 0 moved by -3.34 mV. At ff and 27 C a code moved the offset by 2.05 mV and +63 was beyond the 64 mV bracket. The unit is too strong and too long.

**T4 Code-0 offset follows the node load at ss_cold.** At ss, a tile with no trim legs moved its code-0 offset from -0.016 mV at 27 C and 1.2 V to -0.203 mV at -40 C and 1.08 V. With a plain 40 fF capacitor on each node instead, and nothing else changed, it moved to -1.172 mV (scratch, ss). The load is symmetric, so the asymmetry that it exposes is outside the trim cell, in blocks that see A and B (core, load, output latch). The trim legs add to it as node load (T3, -3.34 mV).

**T5 Coupling ratio read at the last code.** trim_dac read the coupling ratio at the corner with code -63 still set. The legs' gates load the two nodes unequally at a nonzero code, so the corner's ratio was not that of code 0. Fix: trim_dac returns to code 0 before it moves to the corner.

## Attempts

**Attempt 1, units of two 0.15 um by 0.3 um devices in series.** Weight below the units, enables through transmission gates with the other side's enable held low, so both sides are in the same state at code 0 and no node sits between two off devices. The results are listed in the following table (trim_dac).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_mv | 0.924 (31 to 32) | 0.627 | 1.016 (31 to 32) |
| least_step_mv | 0.277 (62 to 63) | 0.168 | 0.422 |
| range_up_mv | 28.81 | 14.80 | 33.61 |
| range_down_mv | 28.84 | 14.17 | 33.64 |
| kappa | 0 | -0.261 | -0.101 |
| code0_shift_mv | 0 | -2.50 | -0.031 |
| CPU time | 240 s | 389 s | 275 s |

At tt a code moves the offset by 0.49 mV (bit 0) to 0.58 mV (bit 2) a unit, and the carry steps grow to 0.92 mV because the transfer compresses once many units conduct (code 31 gives 16.05 mV against 17.45 mV from its bits alone, code 63 28.8 mV against 33.0 mV). The stack weakens when cold, unlike the single device of T2, so kappa is -0.26 at ss_cold, and the range there is half of the 30 mV needed. Code 0 still moves by -2.5 mV at ss_cold (T4), and holds within 0.05 mV at ff_hot. This is the cell as it stands.

**Attempt 2, one 0.15 um by 0.3 um device a unit (scratch, ss).** Eight codes moved the offset by 11.56 mV at 27 C and 1.2 V and by 10.03 mV at -40 C and 1.08 V (kappa about -0.13), and code 0 moved by -2.06 mV. With T3 (0.4 um, about +0.47) this puts the temperature-neutral single unit near 0.32 um, but at 1.45 mV a code at ss it is too strong for the 1 mV step, and stacking it to halve the step turns kappa back to -0.26. Not taken.

## Open

Attempt 1 meets trim_step at tt and ss_cold and misses it at ff_hot by 0.016 mV, and misses trim_range_up and trim_range_down at tt and ss_cold, kappa at ss_cold and ff_hot, the 10 % evenness of the carries and code0_shift at ss_cold. The crossings were not run, and the 40-seed operating points at ss_cold were not rerun. Two ways remain. A unit that is temperature-neutral on its own (one device near 0.32 um) needs a smaller current per code than one 0.15 um device gives, for example a weaker weight in series. The code-0 shift at ss_cold must be taken out where T4 places it, outside the trim cell.
