# Trim held over temperature

## 1. Failure

A tester trims the buffer once, at 27 C, and the part then runs from -40 C to 125 C on that code. The tester trim bench (benches/tester_trim.py) trims through the trim logic in d_cosim at 27 C, holds the code that the search left and reads the follower offset at -40 C, 27 C and 125 C, each the worst of 1.0 V, 1.1 V and 1.2 V inputs, all in one ngspice run and so on one mismatch draw. The failing case is row S1 of the design review.

With the first DAC current, a copy of IREF by XMPDAC alone, the bench missed the 1.0 mV limit on two of eight tt samples. The table gives every sample (`signoff sim signoff/arbquad.toml tester_trim --corner tt --samples 8 -j 2`, 2026-12-25 at about 06:50 UTC, on a copy of this tree with cells/arbquad_bias.spice and benches/blocks/bias_dc.sp as at commit 0d2786b, extracted core). The correction is the offset at the held code less that at code 10000, at 1.1 V and 27 C, and its drift is the worse change of it at -40 C and 125 C.

| Sample | Untrimmed (mV) | Code | -40 C (mV) | 27 C (mV) | 125 C (mV) | Correction (mV) | Drift (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 1.963 | 14 | 0.312 | 0.042 | -0.218 | -1.929 | -0.433 |
| 2 | 1.293 | 17 | -0.642 | -0.397 | 0.028 | 0.896 | 0.217 |
| 3 | 0.556 | 16 | 0.462 | 0.566 | 0.779 | 0 | 0 |
| 4 | 2.349 | 19 | -0.208 | 0.307 | 1.126 | 2.643 | 0.650 |
| 5 | 3.867 | 20 | -1.245 | -0.531 | 0.589 | 3.340 | 0.870 |
| 6 | 2.612 | 13 | 0.272 | -0.155 | -0.719 | -2.754 | -0.661 |
| 7 | 0.920 | 15 | 0.241 | 0.140 | 0.099 | -0.783 | -0.225 |
| 8 | 0.397 | 16 | -0.497 | -0.403 | -0.207 | 0 | 0 |

The untrimmed column is the magnitude. The drift is 0.22 to 0.29 of the correction on every sample that moved the code, while the offset at the reset code moved by 0.10 mV to 0.23 mV.

## 2. Cause

The correction is the steered unit current over gm1. The units and the input pair take their currents from the same beta-multiplier, and the pair runs in weak inversion, where gm1 = I/(n UT). A DAC current that is a fixed share of IREF therefore gives a correction that grows with absolute temperature, while the threshold mismatch that it cancels does not. The trim step over temperature (benches/blocks/trim_step_temp.sp, the end codes at -40 C, 27 C and 125 C in one run) gave 0.755 mV, 0.885 mV and 1.105 mV at tt with the first DAC current, -14.7 % and +24.9 % about 27 C (`signoff sim runs/crossings.toml trim_step_temp --corner tt`, same copy, 2026-12-25 at about 07:08 UTC).

## 3. Fix

The DAC current now comes from a temperature-flat voltage over a resistor of the kind that sets gm1. A copy of IREF (XMPCT) feeds three diode units of XMNREF (XMNCT1 to XMNCT3) with the res_high_po resistor XRCT across them. XMNSUB, a fourth diode unit, sinks a third of the diode current from the XMPDAC source at the idac pin. The diode current is IREF less Vgs(XMNCT) over XRCT, so idac is a PTAT part (XMPDAC less a third of IREF) plus a third of Vgs(XMNCT) over XRCT, which falls with temperature. XRCT and XRSET are the same res_high_po, so the resistor corner and its temperature coefficient cancel in the step. The block keeps its ports, the trim DAC is unchanged, and the new branch needs no start-up of its own, because it runs from vbp.

The currents of the bias block with the DAC reference diode as its load are given below (`signoff sim runs/crossings.toml bias_dc --corner C`, 2026-12-25 at about 07:19 UTC).

| Corner | IREF (uA) | idac (uA) | XMNSUB (uA) | Vgs(XMNCT) (V) | Bias supply (uA) | Least saturation margin (mV) |
|---|---|---|---|---|---|---|
| tt | 5.001 | 1.469 | 0.517 | 0.565 | 17.6 | 442 |
| slow_cold | 3.441 | 1.264 | 0.076 | 0.566 | 12.0 | 234 |
| slow_hot | 5.244 | 1.302 | 0.839 | 0.538 | 18.3 | 334 |
| fast_hot | 7.678 | 1.725 | 1.392 | 0.537 | 27.1 | 472 |
| fast_hot_low | 7.406 | 1.699 | 1.310 | 0.533 | 25.8 | 293 |

The bias block draws 5.6 uA more than before at tt. When cold, XRCT takes nearly all of the XMPCT current and the diode carries only about 0.23 uA at slow_cold. The XMNSUB share of idac is then 6 %, so a diode current driven to zero by mismatch would raise the cold step by 6 % at most. XMNSUB is an L = 2 device with its drain on the idac pin, so the pin current now falls by 3.9 % at tt and up to 6.0 % at fast_hot_low over the 0.3 V to 1.0 V sweep of bias_dc (idac_span_pct), against 0.4 % to 0.5 % before. The pin sits at the Vgs of the DAC reference diode, so this moves the step by a fixed amount that is included in every figure below.

## 4. Attempts

Each attempt was judged by the drift of the step at -40 C and 125 C about 27 C at tt. Attempt 1 ran on the whole buffer, with the end codes at three temperatures in one run (the same operating points as benches/blocks/trim_step_temp.sp, from a deck that was not kept). Attempts 2 to 4 ran on the bias block alone with the DAC reference diode as its load, swept with `option temp` (a deck that was not kept), and give the drift of idac. Attempt 1 showed that the step per microampere of idac is 2.8 % higher at -40 C and 0.4 % higher at 125 C than at 27 C, so the aim for idac was about -2.5 % at -40 C and flat at 125 C.

| No. | Diode units, XMNSUB units, XRCT length, XMPDAC | Figure | -40 C | 125 C | Level at 27 C |
|---|---|---|---|---|---|
| 0 | first design, XMPDAC W = 4.5, L = 4 alone | step | -14.7 % | +24.9 % | 0.885 mV |
| 1 | 4, 1, 530 um, W = 6.5, L = 4 | step | -5.1 % | +11.0 % | 0.748 mV |
| 2 | 4, 2, 583 um, W = 4.74, L = 2 | idac | +2.9 % | -5.3 % | 1.714 uA |
| 3 | 3, 1, 400 um, W = 7.23, L = 4 | idac | -3.2 % | +3.4 % | 1.422 uA |
| 4 | 3, 1, 340 um, W = 6.8, L = 4 | idac | -2.1 % | 0.0 % | 1.469 uA |
| 4 | as above, whole buffer | step | +0.6 % | +0.2 % | 0.907 mV |

Attempt 1 had too small a CTAT share, and attempt 2 too large a one and 17 % more current than the aim of 1.47 uA. Attempt 3 kept the L = 4 output device and a third of the diode current, and a grid over XRCT (340 um to 370 um) and XMPDAC (W = 6.8 um to 7.23 um) gave attempt 4, which was kept.

## 5. Results

All the runs below took the amplifier core as its capacitance-only extraction and the other blocks as schematics, on 2026-12-25 between 06:35 UTC and 07:35 UTC; the tester trim runs used the bench as at commit 44e42c7. The step over temperature of the kept design is given below (`signoff sim runs/crossings.toml trim_step_temp --corner C`).

| Corner | Step at -40 C (mV) | Step at 27 C (mV) | Step at 125 C (mV) | Drift, -40 C | Drift, 125 C |
|---|---|---|---|---|---|
| tt | 0.913 | 0.907 | 0.909 | +0.58 % | +0.17 % |
| slow_cold, slow_hot (ss, res high) | 0.909 | 0.914 | 0.913 | -0.58 % | -0.10 % |
| fast_hot (ff, 1.98 V, res low) | 0.915 | 0.905 | 0.906 | +1.07 % | +0.16 % |
| fast_hot_low (ff, 1.62 V, res low) | 0.892 | 0.889 | 0.897 | +0.39 % | +1.00 % |
| ss_cold_low | 0.924 | 0.928 | 0.933 | -0.41 % | +0.60 % |
| ff_hot_low | 0.875 | 0.870 | 0.871 | +0.57 % | +0.04 % |
| sf_cold_low | 0.898 | 0.889 | 0.889 | +0.99 % | -0.01 % |
| fs_cold_low | 0.900 | 0.909 | 0.915 | -0.99 % | +0.64 % |
| ss_cold_passives_low | 0.942 | 0.946 | 0.962 | -0.41 % | +1.68 % |
| ff_hot_passives_high | 0.872 | 0.869 | 0.853 | +0.32 % | -1.87 % |

The trim range and step rows at the five locked corners are given below (`signoff sim signoff/arbquad.toml trim_range --corner C`).

| Corner | span_low_mv | span_high_mv | mid_mv | lsb_mv |
|---|---|---|---|---|
| tt | -14.126 | 13.999 | 0.400 | 0.907 |
| slow_cold | -14.132 | 14.046 | 0.421 | 0.909 |
| slow_hot | -14.149 | 14.164 | 0.474 | 0.913 |
| fast_hot | -14.118 | 13.981 | 0.394 | 0.906 |
| fast_hot_low | -14.008 | 13.812 | 0.360 | 0.897 |

The tester trim bench gave the figures below. The added bias devices take their own mismatch draws ahead of the core, so sample N of this design is not the draw of sample N in section 1. At tt the bench ran on 20 samples (`signoff sim signoff/arbquad.toml tester_trim --corner tt --samples 20 -j 2`), to reach corrections of several millivolts, and at slow_cold and fast_hot on the six samples of the row (`signoff sim signoff/arbquad.toml tester_trim --corner C -j 2`).

| Corner | Samples | Codes | Untrimmed, largest (mV) | tester_offset_mv, worst | Where | Drift over correction, worst |
|---|---|---|---|---|---|---|
| tt | 20 | 11 to 19 | 4.589 | 0.845 | sample 19, -40 C | 3.5 % (sample 7, 0.874 mV) |
| slow_cold | 6 | 14 to 17 | 1.656 | 0.540 | sample 3 | 3.5 % |
| fast_hot | 6 | 14 to 17 | 1.600 | 0.618 | sample 2 | 2.2 % |

On the three tt samples with the largest corrections the drift was -0.001 mV of -3.882 mV (sample 15), -0.039 mV of -4.552 mV (sample 18) and 0.039 mV of 2.749 mV (sample 19). Sample 19 reads -0.725 mV at 27 C, set by the step and the spread between the three inputs, and -0.845 mV at -40 C. The 27 C read of the held code agreed with the transient after the trim within 0.00001 mV on every sample (hold_gap_mv). The row offset_tester takes samples 1 to 6, whose worst at tt is 0.544 mV (sample 2). One run of the bench takes about 42 s (42 s at tt without mismatch, six samples in 2 min 4 s to 2 min 7 s and 20 samples in 6 min 59 s with two jobs).

The rows of the trim and power-up benches stayed met. At tt the trim bench on six samples gave offset_trimmed 0.055 mV to 0.541 mV, trim_exit 2.97 mV to 5.20 mV and trim_entry 3.53 mV to 4.38 mV, and at slow_cold 0.100 mV to 0.480 mV, 1.86 mV to 4.37 mV and 2.83 mV to 3.64 mV (`signoff sim signoff/arbquad.toml trim --corner C`, with one job at tt and two at slow_cold). The supply current at tt is 458 uA (powerup bench), against 452 uA in the CI run that the README quotes. The model bench, whose block benches read the DAC weights through the bias block, ran at tt with model_lsb_mv = 0.908, dac_span_error_pct = 0.023 and model_residual_mv = 0.451 (`signoff sim signoff/arbquad.toml model --corner tt`).

The new devices reshuffle the mismatch draws of every sample row, not only those of the trim. The loop bench at fast_hot_low, for one, misses gain_mismatch on 3 of 12 sample runs both before (98.84 dB at least, on the copy of section 1) and after (96.92 dB at least) the change (`signoff sim signoff/arbquad.toml loop --corner fast_hot_low`, 2026-12-25 at about 07:37 UTC). That row concerns the gain of the core, it misses before the change as well, and the DAC current that the change touches moved only from 1.43 uA to 1.47 uA at tt.

## 6. Planted fault

The fault tests/faults/bias_dac_mirror.patch doubles the width of XMPDAC. Because XMNSUB still sinks the same current, idac and the step rise by more than a factor of two. Applied to a copy of this tree, trim_range gave lsb_mv = 2.120 at tt and 1.830 at slow_cold, above the 1.5 mV of trim_lsb_high (`signoff sim signoff/arbquad.toml trim_range --corner C` in the copy, 2026-12-25 at about 06:58 UTC). The trim DAC is unchanged, so tests/faults/dac_bit3_wiring.patch applies as before, and in a patched copy the model bench at tt gave model_residual_mv = 4.082 against the 1.0 mV of model_residual (`signoff sim signoff/arbquad.toml model --corner tt` in the copy, 2026-12-25 at about 07:21 UTC).
