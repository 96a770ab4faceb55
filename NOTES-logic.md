# Health-test bench notes

The health test (rtl/tomet_health.sv) is checked by two Icarus Verilog testbenches, which benches/logic.py compiles and runs as the command bench logic. The self-checking bench compares the three alarm outputs with a behavioural model of NIST SP 800-90B, sections 4.4.1 and 4.4.2, on every falling clock edge, and the reset test counts unknown output bits from the assertion of reset onwards. The RTL was read against the same sections and no fault was found. The cutoffs were recomputed from the binomial tail for p = 2^-0.25 and alpha = 2^-40, which gives 161 for the repetition count and 938 in a window of 1024 for the adaptive proportion test, as the RTL holds.

## 1 Cases

The cases of the self-checking bench are listed in the following table. Every case starts from reset, and its failures are the failed expectations plus the cycles on which the DUT and the model differ.

| Case | Stimulus | Expected |
|---|---|---|
| stuck_at_zero, stuck_at_one | 1024 equal samples | repetition alarm exactly at sample 161, proportion alarm exactly at sample 938 |
| random_half | 10^6 Bernoulli(0.5) samples, seed 1 | no alarm, fraction of ones within 0.005 of 0.5 |
| random_biased | 10^6 Bernoulli(0.81) samples, seed 2 | no alarm, fraction of ones within 0.005 of 0.81 |
| rct_run_at_cutoff | random prefix, then a run of 161 zeros (and, after reset, of 161 ones) | alarm on the last sample of the run |
| rct_run_below_cutoff | alternating runs of 160, from both start values | no alarm, longest run 160 |
| apt_window_at_cutoff | an alternating window, then a window holding 938 of its reference value | alarm on sample 1024 of the second window |
| apt_window_below_cutoff | two windows with 937 of the reference value, then one with 939 of the value that is not its reference | no alarm, highest window count 937 |
| valid_low_holds | a run and a window of 938 broken by cycles with sample_valid low and the other value offered | repetition alarm exactly on the 161st valid sample of the run, proportion alarm on the last valid sample of the window |
| reset_clears_alarm | both alarms raised, reset asserted between clock edges | alarms low before the next clock edge, and both counts restart |

The random streams come from a xorshift64* generator in the bench with fixed seeds. The reset test asserts reset from an unknown level with X on sample and sample_valid, and again over raised alarms with X on the inputs while reset is held. It then runs 3000 cycles of random inputs after each release.

## 2 Results

The results of `signoff sim signoff/tomet.toml logic --corner tt` are given in the following table (Icarus Verilog 13.0, one core, three runs on a machine shared with other jobs).

| Figure | Row | Value | CPU time | Wall time |
|---|---|---|---|---|
| failures | logic_bench, at most 0 | 0 | 26 to 37 s | 26 to 37 s |
| unknown_outputs | logic_reset, at most 0 | 0 | included above | included above |

The planted fault tests/faults/late_repetition_alarm.patch raises the repetition alarm on the 162nd sample of a run. On a patched copy the bench printed failures = 19 (stuck_at_zero, stuck_at_one, rct_run_at_cutoff, valid_low_holds and reset_clears_alarm failed), so row logic_bench is missed and logic_reset still passes. The same benches also pass with the Debian Icarus Verilog 12.0 package at about the same CPU time.

## 3 Failures met

**3.1 `matches` is a keyword.** A task argument named matches stopped Icarus with a syntax error, because `matches` is reserved in SystemVerilog for pattern matching. It was renamed.

**3.2 A sticky mismatch was tallied in the next case.** The last cycle of a case is compared on the following falling edge, and a mismatched sticky alarm stays mismatched until reset, so one case's fault showed up as a failure of the next case. Each case now waits for that compare and asserts reset before it tallies.

**3.3 Failed cases printed their expected result.** The detail text of a case line described the outcome that the case expects, which reads as a measured result on a FAIL line. FAIL lines now print only the counts of failed expectations and mismatched cycles.

**3.4 Times were printed in picoseconds under an ns label.** `%0t` prints in the simulation precision (1 ps) unless a time format is set, so a mismatch at 1670 ns was reported as 1670000 ns. Both benches now set `$timeformat` to ns before the first case.
