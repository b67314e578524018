# Arbquad trim yield

## 1. Method

The trim yield is the share of mismatch draws whose offset after a trim by rtl/arbquad_trim.sv around the real-number model (doc/model.md) lies within 1.0 mV at inputs of 1.0 V, 1.1 V and 1.2 V. `make trim-yield` runs benches/trim_yield.py, which first runs the model bench at each of tt, slow_cold, slow_hot, fast_hot and fast_hot_low (`signoff sim signoff/arbquad.toml model --corner X --out build/trim-yield/X/model -j 1`), one corner after another, and takes that run's parameter file. It then trims 10,000 fixed-seed draws at the corner with benches/trim_yield.sv in Icarus. For each draw the testbench sets the input offset, the 32 unit errors, the comparator threshold and the noise of each decision in the model, releases reset with trim_start high at an input of 1.1 V, and waits for trim_done. It then reads vout - vin with the bus settled at 1.1 V, 1.0 V and 1.2 V, keeping the code of the trim, and the worst of the three readings is judged. The run leaves build/trim-yield/summary.md with every figure of this document and the list of failures, and each corner's draws, log and model run under build/trim-yield/X/; none of them is committed.

## 2. Draws

Each draw holds one input offset at the reset code, one relative error for each of the 31 steered DAC units and the extra unit, one comparator threshold and one noise value for the decision on each of the five bits, all normal and independent. The generator is NumPy's default (PCG64) with seed 1 at tt, 2 at slow_cold, 3 at slow_hot, 4 at fast_hot and 5 at fast_hot_low.

Every sigma is measured by the model bench in the same run, at the same corner (doc/model.md, section 3.1). The input offset sigma is the spread of the follower offset at the reset code over 48 fixed-seed mismatch samples. The unit sigma is the spread of 200 unit cells of the DAC with the kit's mismatch on. The comparator threshold is the trial offset at which cmp falls in trim mode, referred to the follower input, on four fixed-seed samples; each draw takes a threshold from a normal distribution with their mean and sigma. The decision noise is an estimate from a .noise run of the follower, whose input-referred density is weighted by sinc^2(pi f cmp_delay) above 1 / 110 us, since the comparator settles for cmp_delay after each code step and slower noise acts on every decision and on the trimmed follower alike. ngspice's devices are silent in transient, so this figure is not a transient noise simulation.

The table gives the sigmas and the comparator figures used at each corner.

| Corner | Input offset sigma (mV) | Unit sigma (%) | Comparator threshold, mean (uV) | Comparator threshold, sigma (uV) | Decision noise (uV rms) |
|---|---|---|---|---|---|
| tt | 2.208 | 2.19 | 11.8 | 21.9 | 66.7 |
| slow_cold | 2.394 | 2.76 | 13.8 | 27.0 | 58.5 |
| slow_hot | 2.269 | 1.67 | 9.0 | 26.6 | 82.8 |
| fast_hot | 2.066 | 1.66 | 6.8 | 22.6 | 80.0 |
| fast_hot_low | 2.078 | 1.66 | -0.3 | 18.6 | 82.0 |

## 3. Results

The run was `make trim-yield` on commit 1606618, on 2026-12-25 from 07:27:29 UTC to 08:03:52 UTC (36 min 24 s), with its results in build/trim-yield/. At each corner the model bench took 221 s to 254 s and the 10,000 trims in Icarus 185 s to 203 s. Every one of the 50,000 draws was trimmed to within 1.0 mV at all three inputs, so no failure was seen at any corner, and no draw ended at code 00000 or 11111.

No failure in n independent draws bounds the failure rate p from above by 1 - (1 - 0.95)^(1/n) at 95 % confidence, the one-sided Clopper-Pearson bound, which is close to 3 / n. For 10,000 draws at one corner the bound is 0.030 %, so the yield at each corner is at least 99.97 % at 95 % confidence, for the model and the draws described here. The run says nothing about a failure mode that the model does not contain (doc/model.md, section 7).

The table gives the yield and the spread of the worst of the three readings of each draw.

| Corner | Draws | Failures | Bound at 95 % (%) | Mean (mV) | Sigma (mV) | Median of magnitude (mV) | 99 % of magnitude (mV) | 99.9 % of magnitude (mV) | Worst at 1.0 V (mV) | Worst at 1.1 V (mV) | Worst at 1.2 V (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 0 | 0.030 | 0.011 | 0.286 | 0.244 | 0.561 | 0.643 | 0.848 | 0.840 | 0.831 |
| slow_cold | 10000 | 0 | 0.030 | 0.014 | 0.244 | 0.207 | 0.487 | 0.571 | 0.676 | 0.667 | 0.658 |
| slow_hot | 10000 | 0 | 0.030 | 0.007 | 0.343 | 0.291 | 0.668 | 0.761 | 0.899 | 0.868 | 0.837 |
| fast_hot | 10000 | 0 | 0.030 | 0.001 | 0.365 | 0.311 | 0.708 | 0.807 | 0.983 | 0.974 | 0.964 |
| fast_hot_low | 10000 | 0 | 0.030 | 0.000 | 0.354 | 0.299 | 0.692 | 0.801 | 0.936 | 0.927 | 0.918 |

The worst draw lies at fast_hot (draw 7777, -0.983 mV at 1.0 V), 17 uV inside the limit. Its input offset of -0.035 mV puts the trial at code 10000 at -0.084 mV, and the threshold of that decision (10 uV plus -143 uV of noise, 1.8 sigma) lay below it, so the MSB was cleared, and the step from code 10000 to 01111, larger than its nominal size through unit mismatch, left the kept code 01111 about one step below zero. The 1.0 V reading is the worst at every corner, and the bit weights are largest at that input.

## 4. Residual distribution

The table counts the draws in bins of 0.1 mV of the worst reading of each draw.

| Residual (mV) | tt | slow_cold | slow_hot | fast_hot | fast_hot_low |
|---|---|---|---|---|---|
| below -1.0 | 0 | 0 | 0 | 0 | 0 |
| -1.0 to -0.9 | 0 | 0 | 0 | 1 | 1 |
| -0.9 to -0.8 | 1 | 0 | 2 | 6 | 10 |
| -0.8 to -0.7 | 0 | 0 | 26 | 65 | 38 |
| -0.7 to -0.6 | 18 | 4 | 147 | 229 | 224 |
| -0.6 to -0.5 | 149 | 33 | 486 | 597 | 522 |
| -0.5 to -0.4 | 549 | 252 | 801 | 792 | 804 |
| -0.4 to -0.3 | 1046 | 840 | 894 | 886 | 872 |
| -0.3 to -0.2 | 1097 | 1238 | 897 | 876 | 948 |
| -0.2 to -0.1 | 1111 | 1376 | 938 | 853 | 873 |
| -0.1 to 0.0 | 898 | 1040 | 715 | 719 | 713 |
| 0.0 to 0.1 | 933 | 1032 | 741 | 692 | 707 |
| 0.1 to 0.2 | 1058 | 1395 | 941 | 824 | 855 |
| 0.2 to 0.3 | 1145 | 1393 | 940 | 861 | 924 |
| 0.3 to 0.4 | 1078 | 1029 | 898 | 849 | 840 |
| 0.4 to 0.5 | 715 | 336 | 831 | 797 | 868 |
| 0.5 to 0.6 | 189 | 32 | 545 | 644 | 566 |
| 0.6 to 0.7 | 13 | 0 | 178 | 261 | 202 |
| 0.7 to 0.8 | 0 | 0 | 19 | 44 | 32 |
| 0.8 to 0.9 | 0 | 0 | 1 | 4 | 1 |
| 0.9 to 1.0 | 0 | 0 | 0 | 0 | 0 |
| above 1.0 | 0 | 0 | 0 | 0 | 0 |

The residual at 1.1 V alone stays within about half a step when every decision is right. A wrong decision on the MSB or on a major carry, which the comparator noise makes possible when the trial lies within a few hundred microvolts of the threshold, moves the kept code one step further, and unit mismatch can make that step larger than its nominal size; that is the tail beyond 0.6 mV. The readings at 1.0 V and 1.2 V add the change of the offset and the bit weights with the input, which is largest for codes far from 10000, since the bit weights change by about 2 % across the input range. The three readings of one draw differ by at most 0.16 mV to 0.23 mV over the corners.

## 5. Failures

No draw failed at any corner.
