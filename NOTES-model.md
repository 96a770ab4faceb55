# Model notes

These notes cover the Python model (tomet/model.py), the entropy bench (benches/entropy.py) and the model check in the offset bench. They are to be moved into the design notes. Figures are from `signoff sim` runs with the extracted core and the other blocks as schematics, unless a note says model.

## 1 Model

The model draws 500 parts (fixed seed) with an untrimmed offset from N(0, sigma_offset) about the nominal code-0 offset. Each part's code is the one that minimises its residual on the model's own transfer at the trim point. The residual at the corner is the untrimmed offset plus the nominal shift, plus the part's drift (drift_gain times its offset plus an independent scatter), plus (1 + kappa) times the frozen correction. The bit probability is p = Phi(V_res / sigma_n) and the entropy H(p). The bench returns the median over the 500 parts and the sigma of the residuals.

The entropy bench takes every parameter from its own simulations at the corner, on one part (nominal unless the run has samples) held in one ngspice process. The parameters are listed below.

| Parameter | Source |
|---|---|
| sigma_n | .noise on A - B at the released latch's balanced point (CLK high), an estimate |
| trim transfer | offsets at codes 0, +-1, +-2, ..., +-32 and +-63 at 27 C and 1.2 V, each bisected to 0.05 mV in a 0.2 mV bracket centred on a linear read |
| kappa, shift | offsets at 0 and +-63 at the corner against the trim point, same process |
| sigma_offset | one-sigma moves of threshold, current factor (with the width error) and length of every kit MOS device with a drain or source on A or B, each read at the trim point |
| drift_gain, drift_scatter | the same moves read again at the corner; the drift of each term is its corner move less its trim-point move |

## 2 Failures met

**2.1 The trim transfer is not additive in bits.** On the nominal part at tt the offset change at code 31 is 21.97 mV, while the single-bit changes of bits 0 to 4 add up to 20.07 mV. Code 15 is 1.14 mV and code 7 0.33 mV above their bit sums, and code 63 is 1.03 mV below (trim_dac bench, tt, extracted core, whole run of the project). A bit-additive model puts a 2 mV step at the 15 to 16 carry that the transistors do not have. Fix: the model's change at code c is c times the strength per unit, interpolated in log2 |c| between the measured codes +-2^k and +-63. It reproduces codes 3, 7, 15, 31 and 62 of the same run within 0.2 mV.

**2.2 Linear reads broke on unequal time steps.** The two calibration releases at +1 and -1 mV returned 161 and 163 time points, and the gain could not be formed (entropy bench, tt). Fix: the second release is interpolated onto the first one's times.

**2.3 A read at the corner started 7 mV off.** At ss_cold the read at code +-63 was guessed from a 0.6 mV unit, while the corner's full scale is about 31 mV, and the split was past its linear range. The read had not settled after three releases (entropy bench, ss_cold). Fix: the corner's reads start from the trim point's offsets of the same codes, and a read that does not settle falls back to a bisection in a 4 mV bracket.

## 3 Linear read

A release is linear in its input while the split is small: V(A) - V(B) = G (x - V_os). The read time is where G reaches 20, set from two releases at +-1 mV (333 ps after EVA at tt, nominal). One release then gives the offset. On the nominal part at tt a 2 % current-factor move of one pull-down finger read 0.823 mV by this method and 0.847 mV by bisection at 0.02 mV resolution, and a 2 nm length move 0.735 mV against 0.759 mV (scratch script on the injection bench). A 10 mV threshold move read 5.17 mV against 5.54 mV, so the perturbations are kept at one sigma, where the split stays within its linear range.

## 4 Offset spread from sensitivities

The sensitivity runs at tt (nominal, extracted core) found 18 devices with a drain or source on A or B and gave sigma_offset = 2.76 mV, against 2.98 mV measured by bisection over 40 seeds in the last whole run. Their largest terms are listed below (move of the offset for one sigma, mV).

| Device | Threshold | Current factor | Length |
|---|---|---|---|
| pull-down finger (each of four) | 1.13 | 0.10 | 0.70 |
| evaluate switch of the trim (each side) | 0.04 | 0.01 | 0.41 |
| PMOS pair finger (each of four) | 0.11 | 0.03 | 0.12 |
| feed source (each side) | 0.11 | 0.03 | 0.02 |
| diode load (each side) | 0.07 | 0.02 | 0.00 |

Devices with only a gate on A or B (the output latch's inputs, the trim units) and the rest of the tile are left out.

## 5 Model check in the offset bench

At the trim point the offset bench reads, on the part itself, the offsets at the one or two measured codes that bracket the chosen code, by linear reads about the part's code-0 offset. The model's residual is the code-0 offset plus the interpolated change, and model_error_mv is its distance from the bisected residual at the chosen code. This tests the model's transfer law and its residual sum on every part, but not its offset spread or its choice of code. Over seeds 1 to 4 at tt the error was 0.021 to 0.175 mV (limit 0.4 mV), and the check added 3 to 5 transients a part (37 to 41 in all). It runs at the trim point only, so the corners get no extra work.

## 6 Model spread against the transistors

Signoff rows can only be judged at their own corner, and a goal can combine rows. Each corner therefore has two unbounded rows, residual_spread_CORNER (sigma of offset.residual_signed_mv over the 40 seeds) and model_spread_CORNER (entropy.residual_sigma_mv), and a goal model_spread_ratio_CORNER that holds their ratio within 0.78 to 1.22. The offset rows share the runs of the existing 40-seed offset rows, so they cost nothing.

## 7 Results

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

## 8 Planted fault

tests/faults/short_trim_bit.patch draws the latch-side device of trim bit 3 on side B with the width, fingers and junctions of bit 2. Row model_step (largest step between adjacent codes of the model's transfer at the trim point, at most 1.0 mV, tt only) catches it. On a patched scratch copy the entropy bench at tt gave a bit 3 weight of -2.30 mV on side B (-5.10 mV clean), a largest model step of 1.32 mV (0.770 mV clean), a median entropy of 0.590 (0.755 clean) and a nominal code-0 offset of +4.64 mV (+0.009 mV clean), from the unbalanced junctions at code 0. The fault reruns the entropy bench at tt only, 231 transients.
