# Bus dip at wake-up

## 1. Failure

On the wakeup bench the bus, held at 1.0 V through 20 kohm by another source during power-down, fell to a few millivolts above ground for about 0.4 us just after ena rose, at every corner. On a chip the held reference bus would collapse at each wake-up. The rows wake_settling and wake_overshoot did not see it, because the bus still settled to 1.2 V within about 2 us and the overshoot counts only the rise above the final level.

The table below gives the lowest bus level after ena rises and the span over which the bus was below 0.5 V, read from wakeup.txt of `signoff sim signoff/arbquad.toml wakeup -j 2 --out /tmp/wake_all_before` (extracted core, 2026-12-25, 12:32 UTC, commit b822704). wake_undershoot_mv is the figure of the new row (section 3) on the same files.

| Corner | Lowest bus level | Bus below 0.5 V after ena | wake_undershoot_mv | wake_us |
|---|---|---|---|---|
| tt | 4.06 mV | 0.38 us to 0.82 us | 995.9 | 1.53 |
| slow_cold | 5.69 mV | 0.53 us to 0.96 us | 994.3 | 1.94 |
| slow_hot | 4.81 mV | 0.59 us to 1.31 us | 995.1 | 2.20 |
| fast_hot | 4.43 mV | 0.33 us to 0.81 us | 995.4 | 1.44 |
| fast_hot_low | 4.43 mV | 0.48 us to 1.16 us | 995.4 | 3.14 |

## 2. Cause

en followed ena directly through the NOR in arbquad_trimsw, so the drivers and XMfg were on before the bias had started. A copy of the tt deck with the core nodes saved (ngspice of the run.sp of the tt run above with n1, n1f, vcb, vbn, vbp, d2 and trima added to its save line) shows the sequence. XMfg closes at once and n1 and n1f share their charge at 0.42 V. vbp falls first, from 0.05 us to 0.3 us after ena, and vbn follows at about 0.35 us. The fold sources XMpf1 and XMpf2 therefore reach their 110 uA as soon as the bias starts, but the cascode bias vcb is charged by a single bias unit (XMpcb, 5 uA) into about 5 pF of current-buffer gates (XMcb1 and XMcb2, 32 fingers of 20 um by 1 um). vcb reached 0.47 V at 0.4 us and 0.93 V only at 0.8 us. Until then XMcb1 cannot sink the fold current, so n1 rose to 1.71 V at 0.45 us, and XMf1, whose gate n1f was joined to n1, turned fully on and sank the bus to 4 mV. The clamp only pulls n1 up and could not help. n1 fell back once vcb was up, and the bus then rose to 1.2 V.

## 3. Fix

The drivers are now kept off after wake-up until the bias has settled, and S2 is parked during that wait, so n1 sits at its working level when the drivers return, as at the end of a trim.

The table below lists the added devices.

| Block | Device | Action |
|---|---|---|
| arbquad_bias_pd | XMWSRC | PMOS copy of the bias (w = 2 um, L = 4 um, about 0.6 uA at tt) that charges the ramp node once vbp has fallen |
| arbquad_bias_pd | XCWAIT | MIM capacitor of 30 um by 30 um (about 1.9 pF) on the ramp |
| arbquad_bias_pd | XMWRST | empties the ramp while sleep is high |
| arbquad_bias_pd | XMWI1P, XMWI1N | long-channel inverter on the ramp, to limit its crowbar current |
| arbquad_bias_pd | XMWI2P to XMWNN2 | inverter and NAND with awake, giving bias_wait |
| arbquad_trimsw | XMt1q, XMt1m | the NOR that makes en now takes bias_wait in place of sleep |
| arbquad_trimsw | XMpa7, XMpa8 | park_on is also high while bias_wait is high |

bias_wait is high in power-down and rises within a gate delay of awake falling, so the drivers still go off on the ena edge. After ena rises it stays high until the ramp crosses the threshold of the first inverter. The ramp current is a copy of XMpcb at the same bias, so the wait follows the time that vcb takes to charge over the process and temperature corners. It is a ratio of a current to a capacitance, so it also carries the spread of the MIM capacitor and of the inverter threshold with the supply. The trim-exit path is unchanged, because trim_en still reaches en and en_b through the same NOR and inverters. The only change on that path is XMpa7 in series with the park NAND's pull-up, twice the width of XMpa2, which delays the fall of park_on by 47 ps. A deck of arbquad_trimsw alone at tt, with trim_en and park falling through 1 kohm in 1 ns, 0.8 pF on en, 1.3 pF on en_b and bias_wait low, put park_on through half the supply 0.71 ns after the edge began, against 0.67 ns with the previous cell, and en and en_b at 3.19 ns and 1.55 ns with either cell (ngspice 45, 2026-12-25, 13:19 UTC). The mismatch draws of the trim bench moved with the added devices, so its samples do not compare one by one with earlier runs. No device was added to the drawn core.

## 4. Results

`signoff sim signoff/arbquad.toml wakeup -j 2 --out /tmp/wake_all_a1` (extracted core, 2026-12-25, 12:37 UTC, commit 00ebe75) gave the figures below. The times of bias_wait and n1 come from copies of those run.sp files with bias_wait, n1, vcb and en saved, run with ngspice at 12:39 UTC.

| Corner | wake_undershoot_mv | wake_us | wake_overshoot_mv | n1 back below 0.8 V | bias_wait falls |
|---|---|---|---|---|---|
| tt | 0.79 | 2.37 | 0.50 | 0.48 us | 1.94 us |
| slow_cold | 0.76 | 2.91 | 0.00 | 0.60 us | 2.38 us |
| slow_hot | 0.67 | 3.56 | 2.53 | 0.77 us | 3.04 us |
| fast_hot | 0.73 | 2.20 | 2.19 | 0.46 us | 1.80 us |
| fast_hot_low | 0.68 | 2.60 | 2.40 | 0.64 us | 2.14 us |

The wait ends 1.80 us to 3.04 us after ena over the five corners, between 1.8 and 2.4 times the end of the dip of section 1 at the same corner. With S2 parked, n1 peaks at 0.87 V to 0.98 V during the bias start instead of 1.55 V to 1.91 V. The remaining undershoot of under 0.8 mV is the charge that XMf1 takes from the bus as XMfg joins the parked n1 to n1f, which floats in power-down. The power-down currents were 3.99 nA at tt and 1374 nA at fast_hot, against 4.07 nA and 1370 nA before.

One run of the wakeup bench takes about 29 s at tt on the extracted core (28.9 s of wall time for `signoff sim signoff/arbquad.toml wakeup --corner tt -j 2`, 12:36 UTC), and the five corners took 2 min 20 s of CPU. The row wake_undershoot bounds the fall of the bus below the lower of its held level (read on the ena edge) and its final value at 50 mV, and is met at the first attempt at every corner.

## 5. Plain mode after the change

`signoff sim signoff/arbquad.toml trim loop step powerup --corner tt,slow_cold,fast_hot_low -j 2 --out /tmp/plain_a1` (extracted core, six mismatch samples where a row asks for them, 2026-12-25, 12:40 UTC to 12:52 UTC, 23 min 42 s of CPU, commit 924b5bd) met every row that applies at those corners. The powerup bench now includes the wait, because ena rises with the supply.

| Figure | tt | slow_cold | fast_hot_low |
|---|---|---|---|
| Start-up, 10 us ramp (us) | 1.52 | 2.82 | 3.37 |
| Start-up overshoot, worst ramp (mV) | 0.63 | 0.26 | 1.25 |
| Supply current (uA) | 453.0 | 320.5 | 650.8 |
| exit_dip_mv | 4.16 to 6.53 | 3.07 to 5.76 | 10.3 to 15.1 |
| entry_step_mv | 4.43 to 4.78 | 3.43 to 3.78 | 4.27 to 4.77 |
| offset_after_mv | 0.036 to 0.393 | 0.081 to 0.413 | 0.088 to 0.355 |
| trim_us | 135 | 135 | 135 |

The supply current row is judged at tt alone, and the run printed it as missed at fast_hot_low only because the corner list of the command replaces that of each row. The wake-up ramp draws no current once it has charged to the supply, so the figure is that of the circuit without the wait. The worst loop figures over these three corners were a gain of 108.97 dB (107.79 dB on the mismatch samples), a unity-gain frequency of 2.36 MHz, a follower margin of 60.9 deg and 18.0 dB, an n1 margin of 56.2 deg and 24.9 dB, and with 80 pF and 120 pF buses 57.3 deg and 16.4 dB at the bus and 53.6 deg and 22.8 dB at n1. The wait does not act in normal mode, since bias_wait is then low.

## 6. Offset after wake-up

`signoff sim signoff/arbquad.toml wake_trim --samples 6 -j 2 --out /tmp/waketrim_a1` (extracted core, 2026-12-25, 12:52 UTC to 13:09 UTC, 32 min 55 s of CPU for 30 runs, commit 924b5bd) met offset_wake at every corner, worst 0.454 mV at slow_hot, sample 1. The offset at 1.1 V moved by at most 2.5 uV between the power-down and the wake-up, and the code was held on every run. The table gives the range over the six samples.

| Corner | offset_wake_mv |
|---|---|
| tt | 0.035 to 0.392 |
| slow_cold | 0.082 to 0.413 |
| slow_hot | 0.021 to 0.454 |
| fast_hot | 0.149 to 0.400 |
| fast_hot_low | 0.088 to 0.356 |

## 7. Real-number model

The power-down view of the model still wakes as the circuit did before the change. It starts the bus when the tail current reaches a quarter of its final value and holds n1 at its highest level after that start for the time that n1 takes to return (doc/notes/model-wake.md). With the wait, the transistors' n1 peaks lower while S2 is parked and only returns when the drivers come back, and the bus does not move until then. `signoff sim signoff/arbquad.toml model --corner tt -j 1 --out /tmp/model_tt_a1` (extracted core, 2026-12-25, 13:10 UTC to 13:17 UTC, commit 924b5bd) gave model_wake_us = 1.496 against transistor_wake_us = 2.353, so the row model_wake_error (at most 20 %) is missed at tt with 36.4 %. The model's lowest bus level after ena rises was still 0 V, against 0.99921 V for the transistors. Every other model row that the run measured was met. The model needs a wake-up view that waits for the drivers' return (the fall of bias_wait, or the rise of en) before the bus moves. That change lies in the model and its block benches, which were not changed here, and no other corner of the model bench was run.

The model's wake-up was then changed to wait for the fall of bias_wait, taken from the same wakeup deck in the model bench, and model_wake_error read 2.2 % at tt and 4.6 % at slow_cold on the schematic core (doc/model.md).
