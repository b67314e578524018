# Arbquad trim yield

## 1. Method

The trim yield is the share of mismatch draws whose offset after a trim by rtl/arbquad_trim.sv around the real-number model (doc/model.md) lies within 1.0 mV. `make trim-yield` runs benches/trim_yield.py, which first runs the model bench at each of tt, slow_cold, slow_hot and fast_hot (`signoff sim signoff/arbquad.toml model --corner X --out build/trim-yield/X/model -j 1`), one corner after another, and takes that run's parameter file. It then trims 10,000 fixed-seed draws at the corner with benches/trim_yield.sv in Icarus, at an input of 1.1 V. For each draw the testbench sets the input offset and the 32 unit errors in the model, releases reset with trim_start high, waits for trim_done, and reads vout - vin with the bus settled. The run leaves build/trim-yield/summary.md with every figure of this document and the list of failures, and each corner's draws, log and model run under build/trim-yield/X/; none of them is committed.

## 2. Draws

Each draw holds one input offset at the reset code and one relative error for each of the 31 steered DAC units and the extra unit, all normal and independent. The generator is NumPy's default (PCG64) with seed 1 at tt, 2 at slow_cold, 3 at slow_hot and 4 at fast_hot.

The input offset sigma is the spread at the reset code over 200 mismatch samples with the extracted core (doc/offset-mc.md), 2.06 mV at tt and 2.23 mV at slow_cold. slow_hot and fast_hot have no such run, and take 2.23 mV, the larger of the two figures.

The unit sigma is taken from the kit's mismatch models of the unit device. The model bench places 200 copies of the unit cell (arbquad_trimdac_unit, a sink of W = 4 um and L = 4 um with its two switches) in one ngspice run at the corner, with the kit's mismatch switch on and seed 1, at the unit gate voltage of the DAC bench and the trim node levels of the follower at 1.0 V. The sigma is the spread of their currents over their mean. It agrees with the 2.1 % at 27 C and 2.6 % at -40 C that the trim DAC netlist gives for this device.

The table gives the sigmas used at each corner.

| Corner | Input offset sigma (mV) | Source | Unit sigma (%) |
|---|---|---|---|
| tt | 2.06 | doc/offset-mc.md | 2.19 |
| slow_cold | 2.23 | doc/offset-mc.md | 2.76 |
| slow_hot | 2.23 | no run at this corner, slow_cold figure | 1.67 |
| fast_hot | 2.23 | no run at this corner, slow_cold figure | 1.66 |

## 3. Results

The run was `make trim-yield` on commit 3a466f3, on 2026-12-25 from 03:58:03 UTC to 04:11:14 UTC (13 min 10 s), with its results in build/trim-yield/. Every one of the 40,000 draws was trimmed to within 1.0 mV, so the yield is 100 % at every corner against the expected 99.9 %. No draw ended at code 00000 or 11111.

The table gives the yield and the spread of the residual offset at each corner.

| Corner | Draws | Yield (%) | Mean (mV) | Sigma (mV) | Median of magnitude (mV) | 99 % of magnitude (mV) | 99.9 % of magnitude (mV) | Worst magnitude (mV) | Failures |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 100.000 | 0.002 | 0.257 | 0.221 | 0.463 | 0.551 | 0.758 | 0 |
| slow_cold | 10000 | 100.000 | -0.001 | 0.212 | 0.179 | 0.395 | 0.511 | 0.640 | 0 |
| slow_hot | 10000 | 100.000 | -0.006 | 0.313 | 0.270 | 0.554 | 0.659 | 0.722 | 0 |
| fast_hot | 10000 | 100.000 | -0.005 | 0.340 | 0.295 | 0.593 | 0.687 | 0.875 | 0 |

## 4. Residual distribution

The table counts the draws in bins of 0.1 mV of residual offset.

| Residual (mV) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| below -1.0 | 0 | 0 | 0 | 0 |
| -1.0 to -0.9 | 0 | 0 | 0 | 0 |
| -0.9 to -0.8 | 0 | 0 | 0 | 2 |
| -0.8 to -0.7 | 1 | 0 | 3 | 5 |
| -0.7 to -0.6 | 2 | 1 | 32 | 76 |
| -0.6 to -0.5 | 37 | 12 | 394 | 649 |
| -0.5 to -0.4 | 471 | 72 | 935 | 888 |
| -0.4 to -0.3 | 1036 | 813 | 922 | 892 |
| -0.3 to -0.2 | 1148 | 1329 | 876 | 822 |
| -0.2 to -0.1 | 1122 | 1346 | 920 | 849 |
| -0.1 to 0.0 | 1171 | 1429 | 966 | 844 |
| 0.0 to 0.1 | 1147 | 1408 | 919 | 878 |
| 0.1 to 0.2 | 1102 | 1356 | 917 | 832 |
| 0.2 to 0.3 | 1141 | 1373 | 970 | 847 |
| 0.3 to 0.4 | 1109 | 861 | 906 | 873 |
| 0.4 to 0.5 | 513 | 0 | 958 | 813 |
| 0.5 to 0.6 | 0 | 0 | 282 | 730 |
| 0.6 to 0.7 | 0 | 0 | 0 | 0 |
| 0.7 to 0.8 | 0 | 0 | 0 | 0 |
| 0.8 to 0.9 | 0 | 0 | 0 | 0 |
| 0.9 to 1.0 | 0 | 0 | 0 | 0 |
| above 1.0 | 0 | 0 | 0 | 0 |

On the positive side the residual stays within the extra unit's half step, because the search keeps the highest code whose offset lies at most that half step above zero. With the extra unit's own mismatch the largest positive residual is 0.46 mV at tt, 0.39 mV at slow_cold, 0.55 mV at slow_hot and 0.59 mV at fast_hot, against nominal half steps of 0.44 mV, 0.36 mV, 0.53 mV and 0.58 mV at the 1.1 V input. The tail on the negative side comes from unit mismatch: where the step above the kept code is larger than its nominal size, the kept code sits further below zero. The largest such excess, at fast_hot, takes the residual to -0.875 mV.

## 5. Failures

No draw failed at any corner.
