# Arbquad trimmed reference buffer

## 1. Description

Arbquad buffers a 1.0 V to 1.2 V reference onto the 100 pF reference bus of a power-management chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. It is a unity-gain follower around a four-stage amplifier with more than 100 dB of open-loop gain. The amplifier is compensated by one nfet MOSCAP that sits in both Miller loops, together with a differential compensation block (DCB) that drives the bus from two antiphase internal nodes. A five-bit current DAC in the first stage cancels the input offset. In trim mode the amplifier is its own comparator, and a successive-approximation search in SystemVerilog sets the DAC code at power-up or on the tester.

The buffer consists of six analog blocks in hand-written SPICE on the kit's nfet_01v8, pfet_01v8, resistors and MIM capacitors, and one logic block. Besides the plain trimmed mode, the default, it has a power-down mode (ena low, section 8) and a chopped input stage (chop high, section 9).

```
                 +-------------------------------- arbquad -------------------------------------+
  vin ---------->| inp --[chopper]-- S1 folded pair --n1--> S2 --n2--> S3 --n3--> S4 (PMOS) --+ |
                 |       arbquad_core   |  (trima,trimb)  |                                  | |
                 |                      |                 +--> DCB: Mf1 on n1 sinks ---------+-|---> vout
                 |                      |                      Mf2 on n2 into a PMOS mirror -+ |    100 pF bus
                 |                      +-- n1 <-- current buffer x1 <-- MOSCAP (gate on vout) |
                 |       fold and mirror drains change sides with the chopper phases           |
                 |                                                                              |
                 |  arbquad_trimsw   loop gate vout->inn, short gate vin->inn,                   |
                 |                   driver enables, sense chain n2 -> cmp                       |
                 |  arbquad_trimdac  31 steered units and a half-step unit -> trima, trimb       |
                 |  arbquad_bias     constant-gm core -> vbn, vbp, idac, off in power-down       |
                 |  arbquad_chopdrv  non-overlapping phases p1, p2 from chop_clk                 |
                 |  arbquad_chop     ripple correction: bus against vin -> trima, trimb          |
  ena  --------->|  sleep, awake     power-down of bias, core, DAC and sense chain               |
  chop --------->|                                                                              |
                 +------------------------------------------------------------------------------+
  clk, rst_n, trim_start, cmp, ena, chop --> arbquad_trim (SystemVerilog)
                                         --> code[4:0], trim_en, park, trim_done, chop_clk
```

The pins of the analog top cell arbquad are listed below.

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | supply |
| vss | supply | 0 V | ground |
| vin | input | 1.0 V to 1.2 V | reference input, driven through about 1 kohm |
| vout | output | vin | reference bus, 100 pF |
| b4 to b0 | input | 0 or vdd | trim code from arbquad_trim, reset code 10000 |
| trim_en | input | 0 or vdd | trim mode: loop opened, inputs shorted, bus drivers off |
| park | input | 0 or vdd | last trim cycle: parks S2 at its working level |
| cmp | output | 0 or vdd | comparator output in trim mode, high when the trial code is too high |
| ena | input | 0 or vdd | high to run, low for power-down (section 8) |
| chop | input | 0 or vdd | high for the chopped input stage (section 9) |
| chop_clk | input | 0 or vdd | chopper clock from arbquad_trim, 100 kHz |

The pins of the trim logic arbquad_trim are listed below.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 200 kHz clock |
| rst_n | input | reset, active low, asserted at once and released on the second rising clock edge after rst_n rises |
| trim_start | input | a rising edge, or a level held high through reset, starts a trim |
| cmp | input | comparator output of the buffer, synchronised inside |
| ena | input | power-down when low, synchronised inside; the code is kept |
| chop | input | chop mode, synchronised inside |
| code[4:0] | output | DAC code |
| trim_en | output | trim mode |
| park | output | high in the first cycle of each trial and in the last cycle of a trim |
| trim_done | output | high from the end of a trim until the next start |
| chop_clk | output | the clock divided by two while chop and ena are high, low otherwise |

## 2. Conditions

Every figure of section 3 was taken under the conditions below. The input is fed through a 1 kohm source with real edges, and the bus is the kit's MIM capacitor sized for 100 pF at each capacitor corner. The amplifier core runs as the capacitance-only extraction of its drawn layout, and the bias, trim DAC and trim switches run as schematics with junction areas and estimated wire loads.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| slow_hot | ss | 1.62 V | 125 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |
| fast_hot_low | ff | 1.62 V | 125 C | low |

Where a row asks for mismatch, six fixed-seed samples are run at every corner. The loop rows are taken at inputs of 1.0 V and 1.2 V, and the load rows on buses of 80 pF and 120 pF as well. The start-up rows are taken on supply ramps of 2 us and 10 us, with the input rising together with the supply. The tester-trim bench sets its own temperatures (section 5). Crossing corners (ss and ff at 1.62 V, sf and fs at -40 C, and passives against transistors) were run once outside CI and are recorded in doc/crossings.md.

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone at commit 494000a, on 2026-12-25 from 19:53:09 UTC, whose `signoff run signoff/arbquad.toml` ended in SIGNOFF OPEN with every row met except the three chop-mode rows of section 9, which stand on the pending list. The table was typed out by doc/results_table.py from that run's values (build/signoff/arbquad/spec/values.csv). Least and greatest are over the five corners and all inputs, bus loads and ramps without mismatch, typical is the worst case at tt, and worst sample is over the six mismatch samples at every corner that the row names. Each row holds at every corner, except function_tt, supply_current, psrr, logic_bench, logic_reset and the three flow rows, which are taken at one point as the specification states, and offset_tester, which runs at tt, slow_cold and fast_hot and sets its own temperatures.

| Row | Limit | Unit | Least | Typical | Greatest | Worst sample |
|---|---|---|---|---|---|---|
| gain | at least 100 | dB | 105.7 | 121.7 | 123.2 |  |
| ugf | at least 2 | MHz | 2.37 | 2.934 | 3.968 |  |
| phase_margin | at least 55 | deg | 62.6 | 69.58 | 72.8 |  |
| gain_margin | at least 10 | dB | 14.8 | 20.56 | 23.66 |  |
| settling | at most 1.5 | us | 0.5825 | 0.6268 | 0.8079 |  |
| startup | at most 20 | us | 1.243 | 1.243 | 4.024 |  |
| function_tt | at most 2 | mV | 0.3939 | 0.3939 | 0.3939 |  |
| function | at most 2 | mV | 0.2569 | 0.3939 | 0.4203 |  |
| supply_current | at most 600 | uA | 453.4 | 453.4 | 453.4 |  |
| psrr (stretch) | at least 60 | dB | 85 | 85 | 85 |  |
| trim_range_low | at most -8 | mV | -14.25 | -14.14 | -14.12 |  |
| trim_range_high | at least 8 | mV | 13.71 | 13.99 | 14.07 |  |
| offset_trimmed | at most 1 | mV |  |  |  | 0.5433 |
| model_ugf | at most 15 | % | 0.1436 | 0.3673 | 0.6652 |  |
| logic_bench | at most 0 |  | 0 | 0 | 0 |  |
| logic_reset | at most 0 |  | 0 | 0 | 0 |  |
| flow_setup | at least 0 | ns | 3998 | 3998 | 3998 |  |
| flow_hold | at least 0 | ns | 0.108 | 0.108 | 0.108 |  |
| flow_violations | at most 0 |  | 0 | 0 | 0 |  |
| n1_phase_margin | at least 45 | deg | 58.94 | 59.02 | 65.27 |  |
| n1_gain_margin | at least 10 | dB | 22.32 | 25.41 | 29.11 |  |
| phase_margin_load | at least 55 | deg | 59.66 | 67.46 | 74.46 |  |
| gain_margin_load | at least 10 | dB | 13.99 | 18.93 | 26.86 |  |
| n1_phase_margin_load | at least 45 | deg | 55.08 | 56.6 | 67.13 |  |
| n1_gain_margin_load | at least 10 | dB | 20.39 | 23.48 | 30.72 |  |
| gain_mismatch | at least 100 | dB |  |  |  | 104.4 |
| settling_fall | at most 1.5 | us | 0.56 | 0.6491 | 0.8738 |  |
| buffer_current | at least 2 | uA | 53.46 | 78.57 | 123.9 |  |
| startup_overshoot | at most 50 | mV | 9.42e-05 | 0.6635 | 13.72 |  |
| pair_headroom | at least 100 | mV | 671.6 | 795 | 878.7 |  |
| moscap_inversion | at least 50 | mV | 92.48 | 119.6 | 131.8 |  |
| trim_lsb_low | at least 0.62 | mV | 0.8976 | 0.9074 | 0.9135 |  |
| trim_lsb_high | at most 1.5 | mV | 0.8976 | 0.9074 | 0.9135 |  |
| trim_exit | at most 20 | mV |  |  |  | 16.16 |
| trim_entry | at most 20 | mV |  |  |  | 5.519 |
| offset_tester | at most 1 | mV |  |  |  | 0.5447 |
| model_gain | at least 100 | dB | 105.6 | 121.7 | 123.1 |  |
| model_ugf_min | at least 2 | MHz | 2.355 | 2.923 | 3.536 |  |
| model_phase_margin | at least 55 | deg | 62.84 | 69.55 | 69.55 |  |
| model_gain_error | at most 1 | dB | 0.007334 | 0.01473 | 0.04571 |  |
| model_pm_error | at most 3 | deg | 0.02592 | 0.02592 | 0.7492 |  |
| model_slew_rise_error | at most 15 | % | 0.8738 | 8.244 | 9.507 |  |
| model_slew_fall_error | at most 15 | % | 1.531 | 4.281 | 5.479 |  |
| model_residual | at most 1 | mV | 0.4484 | 0.4494 | 0.4569 |  |
| model_range_low | at most -8 | mV | -14.32 | -14.15 | -14.14 |  |
| model_range_high | at least 8 | mV | 13.86 | 14.02 | 14.16 |  |

The source of each group of rows is listed below.

| Rows | Source |
|---|---|
| gain to function, psrr, n1 to moscap_inversion, the load rows, startup_overshoot | transistors, with the extracted amplifier core and the other blocks as schematics |
| trim_range_low, trim_range_high, trim_lsb_low, trim_lsb_high | transistors, trim_range bench, extracted core |
| offset_trimmed, trim_exit, trim_entry, offset_tester | transistors with the trim logic through d_cosim and Verilator, extracted core |
| model_ugf and the model rows | the real-number model, with parameters from block benches of the extracted core at the same corner, and its error rows against the transistor loop and step of the same run (section 6) |
| logic_bench, logic_reset | the trim logic in Icarus around the model at tt, and the reset test |
| flow_setup, flow_hold, flow_violations | the trim logic routed by the OpenROAD flow on sky130_fd_sc_hd, slow and fast corners with a 5 % derate |

The core's own sign-off (`signoff run signoff/arbquad_core.toml`, same run) found the drawn core clean in DRC and LVS and met its row core_gain (105.7 dB at fast_hot_low, 1.2 V) with SIGNOFF PASS. Four planted faults were each caught by their rows in the same run. The DAC reference leg of the bias drawn twice as wide gave trim_lsb_high 2.59 mV (fast_hot), half of the bit 3 DAC units wired to bit 2 gave model_residual 4.13 mV (slow_hot), and the search's decision sense inverted gave 16949 failures of logic_bench. The phase-1 complement of the chopper driver taken before its last inverter left the driver in phase 1, and chop_phase_changes read 0 to 2 changes against 4. A layout script that leaves the last finger of each device open fails LVS in the core's sign-off. The three slips of the search sequence (code 10000 during the wait, a restart that keeps the old code, and a one-flop synchroniser on cmp) are patches that the unit tests apply to a copy of the trim logic, and each fails the logic bench there.

The figures below show the follower loop gain at three points and the response to a 1.0 V to 1.2 V input step at three corners, from the loop and step runs of the same CI run.

![Follower loop gain and phase](plots/loop.png)

![Follower step response](plots/step.png)

The untrimmed offset at the reset code has a sigma of 1.58 mV at tt, 1.68 mV at slow_cold and 1.62 mV at slow_hot over the 48 fixed-seed samples that the model bench draws at each corner in the same run, against the budget of 1.6 mV that the design set itself. The previous run, on other draws, gave 2.32 mV at tt (doc/notes/offset-spread.md). Every sample can still be trimmed, and the figure stands on the pending list.

### 3.1 Start-up

The bus rises with the supply and settles within 4.1 us of the end of a 10 us supply ramp at every corner (slow_hot is the slowest). With the input rising together with the supply, it overshoots its settled level by at most 13.7 mV (row startup_overshoot, slow_cold with the 2 us ramp) and by at most 2.4 mV at the other corners and ramps. With the input already at its level before the supply ramps, the bus is kicked upward when the drivers are enabled at the end of the bias wait, and the overshoot misses the 50 mV of startup_overshoot at slow_cold on a 10 us ramp and on a 1 ms ramp. Before the power-down devices and the wake-up wait were added the worst was 1.7 mV (slow_hot, 10 us ramp), and 1.8 mV at the crossing corners (doc/crossings.md), which were not run again. An n1 floor clamp in the core keeps the first stage from pulling n1 onto x1 while the bias starts late in a fast ramp, which without it let the bus overshoot a 1.0 V input by up to 0.3 V (doc/notes/startup-overshoot.md). The powerup bench does not run ramps longer than about 40 us, because it steps its input at 45 us, and the 1 ms ramp with the input already present fails as stated above.

### 3.2 Bus load

The bus is specified at 100 pF, and the follower also holds its margins on buses of 80 pF and 120 pF, the load range of this datasheet. The table gives the least figures over the five corners and both inputs (CI run of section 3).

| Bus | Follower phase margin | Follower gain margin | n1 phase margin | n1 gain margin |
|---|---|---|---|---|
| 80 pF | 65.5 deg | 15.9 dB | 55.1 deg | 20.4 dB |
| 100 pF | 62.6 deg | 14.8 dB | 58.9 deg | 22.3 dB |
| 120 pF | 59.7 deg | 14.0 dB | 60.0 deg | 24.0 dB |

Outside the range the margins fall further. On the circuit before S4 was doubled, a 50 pF bus left 45.6 deg of n1 margin at slow_cold and a 200 pF bus 45 deg of follower margin at fast_hot (doc/design_review.rst, row S8), so loads outside 80 pF to 120 pF are not supported.

## 4. Changes from the original design

The amplifier follows the four-stage transconductance amplifier with a single MOSCAP of *Design of a four-stage CMOS transconductance amplifier with low chip area* (Babazadeh Daryan, Khalesi, Ghods and Izadbakhsh, Journal of the Iranian Association of Electrical and Electronics Engineers, vol. 18 no. 4). Its differential block serves both as the fourth stage and as the compensation network, so the one compensation capacitor sits in two Miller loops (Section 2, Figure 1). That design was made for a 0.18 um process at 1.8 V and gives 120 dB of gain, 16.4 MHz of gain-bandwidth, 88 deg of phase margin and 2.12 V/us with a 100 pF load, from 545 uW, with a 0.9 pF MOSCAP in 210 um by 250 um (abstract and Table 4). The changes below were made for this kit, for a supply that falls to 1.62 V, and for the trim. The figures come from the CI run of section 3.

| Change | Reason | Figure that shows it |
|---|---|---|
| Supply of 1.62 V to 1.98 V rather than 1.8 V | the chip's supply range | every row holds at 1.62 V (slow_cold, slow_hot, fast_hot_low) and 1.98 V (fast_hot) |
| Gate lengths of 0.5 um (XMf1) to 8 um (fold sources), against 0.18 um to 1.8 um in the original (Table 2) | gain at 125 C, and the matching of the fold sources (5632 um2 each) and of the NMOS mirror (1316 um2 each) | gain at least 105.7 dB (fast_hot_low, 1.2 V); untrimmed offset sigma 1.58 mV at tt |
| An NMOS input pair folded through PMOS sources into an NMOS cascode mirror, in place of the original's pair with its drains on the first gain node (Section 2, Figure 2) | with the drains on n1 the input device kept Vgs(XMf1) + Vgs(M1) - vin, below zero at fast_hot with a 1.2 V input | input device drain-source voltage at least 672 mV (slow_hot) |
| A MOSCAP of 360 um by 2 um (about 6 pF in strong inversion) with its gate on the bus and its channel on x1, the source of a current buffer held near 0.3 V, in place of a 7.8 um by 1.44 um device with drain and source tied (Section 2) | the bus sits at 1.0 V to 1.2 V, so the gate stays well above x1 and the device is in inversion at every corner; the larger capacitance sets a unity-gain frequency near 3 MHz that the return ratio at n1 can follow with margin | MOSCAP gate-to-channel voltage at least 92.5 mV above threshold (fast_hot); n1 phase margin at least 58.9 deg |
| A five-bit current DAC into the folding nodes, trim switches and a successive-approximation search | the untrimmed offset of a few millivolts is far above the 1.0 mV that the bus needs | offset after trim at most 0.54 mV over 30 mismatch trims, and at most 0.54 mV over 18 tester trims read from -40 C to 125 C |

The price of the lower supply and the wider corners is speed and margin. The unity-gain frequency is 2.37 MHz to 3.97 MHz, the worst follower margin 62.6 deg (fast_hot_low, 1.0 V), and the supply current 453 uA at tt, 816 uW at 1.8 V. The drawn core measures 63,430 um2 with the chopper switches, without the bias, DAC, trim switches or bus capacitor.

## 5. Trim

The trim cancels the input offset through the DAC code. The DAC steers 31 binary-weighted unit currents between trima and trimb, the two folding nodes of the first stage, so a code step moves the input offset by two units over the pair transconductance (0.907 mV at tt, 0.897 mV to 0.913 mV over the five corners, trim_range bench). One extra unit sinks from trimb while trim_en is high, so each trial compares the offset half a step below its code, and the kept code rounds the offset to the nearest step.

In trim mode the loop gate from the bus to the inverting input opens, a short gate ties that input to vin, and the bus drivers are switched off at their sources, so the bus holds its charge. The first stage and S2 then form an open-loop comparator, and an inverter chain on n2 gives cmp, high when the trial code is too high. The search takes one bit at a time from the MSB, and each bit takes four clock cycles: one with S2 parked, so that the comparator starts at its threshold, one for the comparator to decide, and two for the synchroniser. Reset is released on the second rising clock edge after rst_n rises. The table gives the timing at 200 kHz.

| Start | Wait before the first trial | trim_en high | Trim time |
|---|---|---|---|
| reset released with trim_start high | 6 cycles, for the bias | 27 cycles | 135 us, 160 us from reset release |
| rising edge of trim_start after a trim | 2 cycles | 23 cycles | 115 us |

The code is 10000 from reset, 00000 during the wait, and the MSB trial value once the search begins. park is high in the first cycle of each trial and in the last cycle, and it diode-connects S2 so that n1 returns to its working level, at the start of a decision and before the drivers return. trim_en then falls and trim_done rises. The figure below shows a trim at tt (mismatch sample 1 of the sign-off run at commit 494000a), with an offset of -3.31 mV before it and code 20 after it; the offset is drawn only while the bus is driven.

![Trim search at tt](plots/trim.png)

The bus moves by at most 16.2 mV when the drivers return at the end of trim (fast_hot, sample 1) and by at most 5.5 mV when trim starts (fast_hot, sample 2), against 20 mV allowed for each.

### 5.1 Trim on the tester

A trim made once on the tester at its own temperature must hold over the whole range. The pair runs in weak inversion, so its transconductance follows absolute temperature, and the DAC current is shaped to follow it: a PTAT copy of the bias current less a share of a diode voltage over a resistor of the same kind as the bias resistor. The trim step then moves by less than 2 % from -40 C to 125 C. The tester_trim bench trims at 27 C through the trim logic, holds the code, and reads the follower offset at -40 C, 27 C and 125 C in one ngspice run, so the trim and the reads share one mismatch draw. The table gives the worst offset over 1.0 V, 1.1 V and 1.2 V inputs and six mismatch samples (CI run of section 3).

| Process corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 1.80 V | 0.53 mV | 0.46 mV | 0.39 mV |
| slow_cold process and supply (ss, 1.62 V) | 0.54 mV | 0.46 mV | 0.40 mV |
| fast_hot process and supply (ff, 1.98 V) | 0.51 mV | 0.44 mV | 0.34 mV |

The correction that the held code applies moved by at most 0.068 mV over the range, 2.0 % of a 3.4 mV correction (slow_cold, sample 1). The offset at the reset code itself moves by up to 0.19 mV from 27 C to the ends of the range (fast_hot, sample 4), a drift of the untrimmed circuit that a single code cannot follow.

## 6. Model

The real-number model rtl/model/arbquad_model.sv stands in for the analog top in logic simulation. It is a nodal small-signal network of the follower around its working point (the input pair with its fold and mirror poles, n1 with the Miller current through the x1 pole, the four-stage path through n2, the hold gate, n2h and n3, and the bus), with the tail-current limit of the pair, the drive limits of the bus, the offset, the five bit weights and the extra half step of the DAC, and the comparator of trim mode with its measured delay. Near the crossing its loop gain is the Miller integrator gm1 / (s c_miller), shaped by the bus pole gm_f1 / c_bus, the x1 pole and the doublet of the four-stage path. Its equations and parameters are given in doc/model.md.

The model bench takes every parameter from block benches of the extracted core, the trim DAC and the bias at the corner it is given, writes them to a parameter file in its run folder, and runs the transistor follower loop and a transistor step in the same run for comparison. The model's gain, unity-gain frequency and margins come from the same margin function as the transistors', which refuses a phase at DC away from zero. The table gives the agreement and the model's own figures from the model bench of the CI run of section 3, which took about 12 min a corner.

| Corner | Transistor UGF (MHz) | Model UGF (MHz) | UGF error (%) | Gain error (dB) | Model margin (deg) | Margin error (deg) | Model gain (dB) | Model slew rise / fall (V/us) | Slew error rise / fall (%) | Model step (mV) | Model residual (mV) | Wake-up, model / transistors (us) | Chop ripple, model / transistors (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.934 | 2.923 | 0.37 | 0.015 | 69.6 | 0.03 | 121.7 | 1.51 / 1.50 | 8.2 / 4.3 | 0.909 | 0.449 | 2.07 / 2.08 | 6.09 / 6.09 |
| slow_cold | 2.370 | 2.355 | 0.67 | 0.011 | 64.6 | 0.75 | 123.1 | 1.05 / 1.05 | 9.5 / 1.5 | 0.910 | 0.454 | 2.54 / 2.56 | 6.01 / 5.99 |
| slow_hot | 2.556 | 2.546 | 0.43 | 0.009 | 66.1 | 0.10 | 113.5 | 1.56 / 1.54 | 5.7 / 5.5 | 0.919 | 0.457 | 3.09 / 3.26 | 5.37 / 5.36 |
| fast_hot | 3.541 | 3.536 | 0.14 | 0.007 | 62.8 | 0.24 | 110.4 | 2.29 / 2.25 | 1.0 / 4.0 | 0.912 | 0.451 | 1.80 / 1.95 | 7.26 / 7.10 |
| fast_hot_low | 3.390 | 3.376 | 0.40 | 0.046 | 62.9 | 0.29 | 105.6 | 2.18 / 2.15 | 0.9 / 3.7 | 0.907 | 0.448 | 2.15 / 2.34 | 6.70 / 6.54 |

The unity-gain frequencies and margins are the worse of the 1.0 V and 1.2 V inputs, and each error is the larger of the two. The residual is the worst offset after a trim by rtl/arbquad_trim.sv around the model, over input offsets from -8 mV to 8 mV and either side of every decision level. Four wrong models (the four-stage path removed, the bus capacitance near zero, the Miller capacitance 12 % high, and a model unstable at DC) are kept as unit tests that must fail these comparisons (doc/model.md). The model does not cover the bus disturbance on entering and leaving trim or the leakage of the held bus. The model's wake-up waits for the fall of bias_wait, measured on the wakeup deck in the same run, and its chop mode carries the modulated offset, the residual and the ripple measured on a short chop deck in the same run (one temperature, the corner's own, 1.1 V input), so the ripple row checks that the model carries its measured entries to the bus and is not an independent prediction (doc/model.md).

The trim yield was taken on the model with `make trim-yield` (commit 1606618, 2026-12-25, 07:27 UTC to 08:04 UTC), before S4 was doubled, the clamp was added and each trial was given its park cycle. At each corner 10,000 fixed-seed draws of input offset, DAC unit error, comparator threshold and decision noise, each with its sigma measured in the same run, were trimmed by the SystemVerilog logic around the model and read at 1.0 V, 1.1 V and 1.2 V. Every draw ended within 1.0 mV at all five corners, which bounds the failure rate at 0.03 % for each corner at 95 % confidence, and the worst reading was 0.98 mV (fast_hot). doc/trim-yield.md gives the distributions.

## 7. Layout

The amplifier core is drawn by the Magic script layout/arbquad_core.tcl from the kit's device generators, and `make layout` writes its GDS. The picture below was made from that GDS by layout/render.py.

![Drawn amplifier core](layout.png)

The input pair, the fold sources and the NMOS mirror are ABBA arrays with a dummy at each end, so each pair of devices shares a centroid along its row. XMs2 stands beside XMf1 in the same orientation and at the same finger width, so that their 1:80 ratio holds, and the four copies of XMs2 in the n1 floor clamp stand beside it. The schematic writes every device as its drawn fingers, and the script stops if the two differ. The devices stand in five rows around a band of metal2 tracks, one for each net, and every port and probed net is labelled in the top cell. The core is clean in DRC (KLayout and Magic) and LVS, and its capacitance-only extraction runs in every row of section 3. Its area, 253.0 um by 250.0 um (63,430 um2 with the chopper switches and the vcb decoupling device, `signoff run signoff/arbquad_core.toml`, 2026-12-25), is reported and is not a limit. The bias, the trim DAC, the trim switches and the top-level MIM capacitors are not drawn and run as schematics.

## 8. Power-down

ena is high to run. With ena low the bias pulls vbp to vdd and vbn to vss and stops its start-up branch, so the core, the trim DAC, the sense chain and the ripple correction carry no current, and n2h is pulled to vss. The bus drivers are off at their sources, as in trim mode, and the bus is left at high impedance for another source to hold. The input then drives only the gate of the input pair and draws no current. The trim logic stays powered and keeps its code, and its chopper clock stops.

When ena rises the bias restarts, and the drivers and the XMf1 gate switch wait until a ramp charged from the bias current has crossed its threshold, 1.8 us to 3.0 us later, with S2 parked at its working level. Without that wait the fold sources came up before the cascode bias and pulled n1 high, and XMf1 pulled a bus held at 1.0 V down to a few millivolts (doc/notes/wake-dip.md).

The logic takes ena through a two-flop synchroniser, so it acts on the third rising clock edge after ena changes. The table gives its behaviour.

| Case | Code | trim_en, park | trim_done | After ena rises |
|---|---|---|---|---|
| power-down with no search running | held | low | held | nothing runs |
| power-down during a search | 10000 | low | low | the search runs again from its start |
| trim_start rises while ena is low | held | low | held until the search starts | the search runs |

A search that runs after a wake-up waits the six cycles of a first search after reset, so a wake-up with a trim pending ends with trim_done 30 clock edges (150 us at 200 kHz) after ena rises, with the drivers off from the third edge until trim_en falls. The wake-up rows below are taken with no trim pending and with the bus held below the input. A bus held above the input is first kicked upward when the drivers are enabled, close to the 50 mV of wake_overshoot, before it falls to the input.

The wakeup bench holds the bus at 1.0 V from another source through 20 kohm, which stays connected, drives the input at 1.2 V, and releases ena after 60 us of power-down. The power-down current is the mean supply current over the last 20 us of power-down in the same transient. The offset after wake-up is read on six mismatch samples at every corner after a trim through the trim logic, a 30 us power-down and a wake-up with the code held (wake_trim bench).

The table gives the power-down rows from the CI run of section 3. Least and greatest are over the five corners, typical is tt, and the worst sample is over six samples at every corner.

| Row | Limit | Least | Typical | Greatest | Worst sample |
|---|---|---|---|---|---|
| sleep_current_tt | at most 10 nA at tt | | 7.14 nA | | |
| sleep_current_hot | at most 5 uA at fast_hot | | | 2.61 uA | |
| wake_settling | at most 20 us | 1.95 us | 2.06 us | 3.26 us | |
| wake_overshoot | at most 50 mV | 1.38 mV | 1.38 mV | 4.18 mV | |
| wake_undershoot | at most 50 mV | 0.63 mV | 0.72 mV | 0.72 mV | |
| offset_wake | within 1.0 mV | | | | 0.54 mV |

The power-down current is the leakage of the parts that stay powered: the ena inverters, the enable and sense gates of the trim switches, and the phase driver. It is 3.1 nA at slow_cold, 78 nA at slow_hot and 1.4 uA at fast_hot_low in the same run.

![Wake-up from power-down](plots/wake.png)

The figure shows the bus after ena rises at tt, slow_hot and fast_hot (wakeup bench, the CI run of section 3).

## 9. Chop mode

With chop high the input pair, the fold sources and the NMOS mirror are chopped at 100 kHz, the trim logic's clock divided by two (chop_clk). The pair's gates and drains change sides, and the fold and mirror drains change sides at the sources of their cascodes. The gate switches break before they make and the drain switches make before they break, with a gap between the phases set by a cross-coupled NOR pair in the phase driver. The trim DAC injects inside the chopper, so the bus average does not depend on the code, and a ripple-correction loop compares the bus with vin, integrates the demodulated error and corrects the first stage once per chopper period. A window detector holds the correction while the bus is far from vin, as after an input step. chop_clk rests low while chop or ena is low, and phase 1 is then the plain connection.

The chop bench holds code 10000 (no trim), starts the chopper, lets the correction settle for eight periods and reads the bus over the last two whole periods at -40 C, 125 C and 27 C in one ngspice run, and then steps the input from 1.0 V to 1.2 V at 27 C. chop_clk comes from a bench source at 100 kHz, the frequency that the logic's divider makes. The loop rows of chop mode are taken with the chopper held in each phase and the correction's hold nodes tied to vin, so they show the follower with the correction frozen. slow_hot is not run for the chop bench, because the bench sets its own temperatures and slow_hot would repeat slow_cold.

The table gives the chop-mode rows from the same run, worst over the corners, inputs, phases and samples that each row names.

| Row | Limit | Worst | Where |
|---|---|---|---|
| chop_gain | at least 100 dB | 100.7 dB | fast_hot_low, phase 2, 1.2 V |
| chop_ugf | at least 2 MHz | 2.36 MHz | slow_cold, phase 2, 1.2 V |
| chop_phase_margin | at least 55 deg | 62.5 deg | fast_hot, phase 1, 1.0 V |
| chop_gain_margin | at least 10 dB | 14.7 dB | slow_cold, phase 2, 1.0 V |
| chop_n1_phase_margin | at least 45 deg | 58.6 deg | slow_cold, phase 2, 1.2 V |
| chop_n1_gain_margin | at least 10 dB | 22.3 dB | slow_cold, phase 1, 1.2 V |
| chop_gap | at least 0.1 ns | 0.89 ns | fast_hot |
| chop_gap_bound | at most 5 ns | 2.27 ns | slow_cold |
| chop_phase_changes | exactly 4 in the gap run | 4 | every corner |
| chop_offset | within 0.1 mV | 0.25 mV, missed | fast_hot_low, sample 5 |
| chop_ripple | at most 0.2 mV | 7.5 mV, missed | fast_hot, sample 6 |
| chop_settling | at most 1.5 us | 12.7 us, missed | slow_cold |
| chop_supply_current | at most 600 uA at tt | 459 uA | tt, 27 C |

Three rows of chop mode are not met. Each chopper edge leaves a bus spike of several millivolts on the drawn core, from the coupling of the phase lines into the switched nets, against a few tenths of a millivolt on the schematic core, so chop_ripple and chop_settling are missed. Between the edges the two phase levels lie about 0.14 mV apart at tt. The offset averaged over whole periods is within 0.09 mV at -40 C and 27 C on the schematic core, but reaches 0.11 mV to 0.25 mV at 125 C, an offset of the unchopped cascodes that the chopper does not modulate. The attempts are recorded in doc/notes/chopper-ripple.md, and the three rows stand on the pending list.

![Bus in chop mode](plots/chop.png)

The figure shows the bus less vin over four chopper periods at tt, mismatch sample 1, before the input step (chop bench, the CI run of section 3).

## 10. Noise

The noise bench runs a .noise analysis of the follower in the plain mode at 1.1 V, with the Sparse solver, because ngspice does not run a noise analysis under KLU. The table gives the input-referred figures of the CI run of section 3 at each corner. The band figures are the stretch rows noise_lf and noise_hf, which the sign-off prints against targets of 30 uV rms and which gate nothing, since the specification sets no noise limit. The high band misses its target by about four times at every corner.

| Corner | 1 kHz (nV/sqrt(Hz)) | 10 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 10 Hz to 1 MHz (uV rms) |
|---|---|---|---|---|
| tt | 411.2 | 181.3 | 16.35 | 113.4 |
| slow_cold | 409.3 | 178.8 | 16.23 | 110.1 |
| slow_hot | 452.1 | 209.6 | 17.83 | 143.4 |
| fast_hot | 425.4 | 189.0 | 16.97 | 119.9 |
| fast_hot_low | 422.2 | 188.6 | 16.78 | 120.9 |

The NMOS mirror gives about two thirds of the noise power at every corner, the input pair and the fold sources most of the rest (at tt, XMn3 and XMn4 32.7 % each from 0.1 Hz to 10 Hz and 33.2 % and 33.3 % from 10 Hz to 1 MHz, from the contributors that the bench prints). Both poly resistor types of the kit make thermal noise in the models used here: a res_high_po and a res_generic_po alone read 1.000 of 4kTR at every corner.

The noise in chop mode cannot be simulated, because ngspice's devices are silent in transient and it has no periodic noise analysis. The figures marked as estimates take the plain-mode .noise with the flicker noise of the six chopped devices held below 100 kHz at its level there, and keep their white noise and every other device's noise. The switches, the phase driver and the ripple correction are left out of the estimate, and so is noise folded down from the harmonics of the chopper.

The table gives the estimate at each corner from the same runs.

| Corner | 1 kHz estimate (nV/sqrt(Hz)) | 10 kHz estimate (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz estimate (uV rms) |
|---|---|---|---|
| tt | 117.1 | 116.0 | 0.81 |
| slow_cold | 114.1 | 112.5 | 0.93 |
| slow_hot | 146.8 | 145.4 | 1.00 |
| fast_hot | 123.6 | 122.7 | 0.77 |
| fast_hot_low | 125.1 | 123.6 | 0.99 |
