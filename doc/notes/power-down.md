# Power-down of the analog blocks

## 1. Design

The buffer runs while ena is high. Two inverters in the top netlist turn ena into sleep (high in power-down) and awake (low in power-down), and these drive every power-down device. The trim logic is outside the analog netlist, stays powered and keeps its code (doc/notes/power-down-logic.md).

The table below lists the devices that act in power-down.

| Block | Device | Gate | Action in power-down |
|---|---|---|---|
| top | XMsl1p, XMsl1n | ena | inverter, makes sleep |
| top | XMaw1p, XMaw1n | sleep | inverter, makes awake |
| arbquad_bias_pd | XMSPULL | sleep | the static start-up pull-up turns off (its gate was on vss) |
| arbquad_bias_pd | XMSOFF | sleep | holds the start node low, so XMSINJ stays off |
| arbquad_bias_pd | XMNOFF | sleep | pulls vbn to vss |
| arbquad_bias_pd | XMPOFF | awake | pulls vbp to vdd |
| arbquad_core | XMhs | sleep | pulls n2h to vss, so XMs3 and XMf2 stay off |
| arbquad_bias_pd | XMWRST, XMWNP2, XMWNN2 | sleep, awake | empty the wake-up ramp and raise bias_wait |
| arbquad_trimsw | XMt1q, XMt1m | bias_wait | NOR with trim_en, so en is low and en_b high and the drivers are off |
| arbquad_trimsw | XMpa7, XMpa8 | bias_wait | park_on is high, so S2 is parked |
| arbquad_trimsw | XMsap to XMsbn | trim_en, awake | the sense chain runs only in trim mode while awake |

With vbp at vdd and vbn at vss every bias current of the core and the DAC current idac are off. The trim DAC needs no device of its own, because its units copy idac. In the core the fold sources, the tail, the cascode bias, the S2 load, the clamp reference and the bus source all take their gates from vbp or vbn. n2h is held by the hold gate only while en is high, and with the bias off it would float and turn on XMs3 into its diode XMd3 and XMf2 into XMm1, hence XMhs. XMhs is 0.42 um wide and 1 um long, narrower and longer than XMhn (1 um by 0.5 um), to keep its leakage onto the held n2h in trim mode at 125 C below that of XMhn. It should be drawn beside XMhn.

The drivers are turned off by the same en and en_b that disable them in trim mode, so the bus is left high-impedance. With en low the loop gate is open and the short gate joins vin to inn, which is only the gate of XM2, so the input draws no DC current. The sense chain used to be enabled by en and en_b, which are in their trim-mode state in power-down as well. n2 floats in power-down, so the chain now has its own enable from a NAND of trim_en and awake. The series PMOS of the new NOR on trim_en are 2 um wide, twice the inverter that they replace, so the drivers return at the end of a trim on the same edge as before.

The bias cell gained two pins. The block benches of the model drive the bias and the trim DAC alone through the five pins of the first design, so cells/arbquad_bias.spice keeps arbquad_bias as a five-pin subcircuit that instantiates arbquad_bias_pd with sleep on vss and awake on vdd. The top netlist uses arbquad_bias_pd. signoff includes only the listed cells in a run's netlist, so arbquad_bias_pd is a [[cell]] of signoff/arbquad.toml and of the configurations in runs/, and is named in the cell list of every command bench.

## 2. Wake-up

When ena rises the start-up branch of the bias starts the beta-multiplier. The drivers stay off and S2 stays parked until bias_wait falls, 1.8 us to 3.0 us after ena over the five corners, when a ramp charged by a copy of the bias current crosses an inverter threshold. The drivers then return with n1 at its working level, as at the end of a trim, and the loop slews the bus to the input. When the drivers returned at once, n1 rose to the fold rail while the cascode bias charged, and XMf1 pulled the held bus to a few millivolts for about 0.4 us at every corner (doc/notes/wake-dip.md).

## 3. Benches

benches/wakeup.sp ramps the supply with a 1.2 V input, lowers ena at 30 us through 1 kohm with a 10 ns edge, and raises it again at 90 us. During the power-down another source of the chip holds the bus at 1.0 V through 20 kohm, and it stays on the bus after the wake-up, where it loads the buffer with 10 uA. benches/measure.py takes the mean supply and input currents over the 20 us that end 0.5 us before ena rises, by the trapezoid rule, the time from the ena edge until the bus stays within 1 mV of its value at 130 us, its overshoot above that value, and its undershoot below the lower of that value and the level held on the ena edge. One run takes 13 s to 15 s of CPU on the schematic.

benches/wake_trim.py runs the trim of benches/trim.py through d_cosim, lowers ena from 200 us to 230 us with trim_start still high, and reads the follower offset at 1.1 V, 1.0 V and 1.2 V, 30 us, 50 us and 70 us after the wake-up. It fails if the code changes or trim_en rises after the wake-up. One run takes about 29 s of CPU on the schematic (14 min 36 s for the 30 runs below).

## 4. Results

`signoff sim signoff/arbquad.toml wakeup --schematic -j 2` (2026-12-25, 11:29 UTC) gave the figures below on the schematic, since the core with XMhs is not drawn yet.

| Corner | sleep_idd_na | sleep_iin_na | wake_us | wake_overshoot_mv |
|---|---|---|---|---|
| tt | 2.61 | 0.026 | 1.44 | 0.006 |
| slow_cold | 1.90 | 1.49 | 1.78 | 0.000 |
| slow_hot | 37.9 | -0.31 | 2.15 | 0.84 |
| fast_hot | 1377 | -0.33 | 1.38 | 0.47 |
| fast_hot_low | 712 | -0.32 | 1.87 | 0.98 |

These figures were taken before the wake-up wait was added. doc/notes/wake-dip.md gives those after it.

The rows sleep_current_tt (at most 10 nA), sleep_current_hot (at most 5 uA at fast_hot), wake_settling (at most 20 us) and wake_overshoot (at most 50 mV) are met at the first attempt. An operating point of the same deck with ena held low at fast_hot gave 1.48 uA, nearly all of it the off current of the L = 0.15 um gates in the trim switches and the ena inverters (about 0.38 uA in each of the en driver and the new NOR, 0.22 uA in each of three inverters). The core takes a few nanoamps. The keeper held the bus within 0.13 mV of 1.0 V at every corner (sleep_bus_v), so the net leakage of the drivers into the bus is below 7 nA. The slow_cold supply and input currents are still falling as 1/t at the end of the window (the input current from 10.6 nA over 35 us to 45 us down to 1.4 nA over 75 us to 89 us), because nodes charge through devices that are nearly off.

`signoff sim signoff/arbquad.toml wake_trim --schematic --samples 6 -j 2` (2026-12-25, 11:21 UTC to 11:28 UTC) met offset_wake (at most 1.0 mV) at every corner, worst 0.444 mV at slow_cold, sample 4. The offset at 1.1 V moved by less than 1.2 uV from before the power-down to after the wake-up on every run, and the code was held. The table gives the range over the six samples.

| Corner | offset_wake_mv |
|---|---|
| tt | 0.064 to 0.376 |
| slow_cold | 0.074 to 0.444 |
| slow_hot | 0.087 to 0.375 |
| fast_hot | 0.106 to 0.321 |
| fast_hot_low | 0.108 to 0.374 |

`signoff sim signoff/arbquad.toml trim --corner tt --schematic -j 2` (2026-12-25, 11:45 UTC, 2 min 51 s of CPU) gave offset_after_mv from 0.064 mV to 0.376 mV, exit_dip_mv from 4.99 mV to 5.80 mV, entry_step_mv from 4.07 mV to 4.64 mV, and trim_us = 135 on six samples, with the NOR in the enable path. The same bench at fast_hot (11:36 UTC) gave offset_after_mv from 0.106 mV to 0.321 mV, exit_dip_mv from 12.2 mV to 14.8 mV and entry_step_mv from 4.92 mV to 5.62 mV. The loop, step and tester_trim benches at tt on the schematic (11:47 UTC to 11:51 UTC) met every row, with the loop figures of the schematic before the change (3.02 MHz, 71.9 deg, n1 margin 53.8 deg).

## 5. Open points

layout/arbquad_core.tcl stops at XMhs, which has no size in its table, so `make layout` fails until the device is drawn, and every row runs on the schematic until then.
