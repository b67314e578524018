# Arbquad trimmed reference buffer

## 1. Description

Arbquad buffers a 1.0 V to 1.2 V reference onto the 100 pF reference bus of a power-management chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. It is a unity-gain follower around a four-stage amplifier with more than 100 dB of open-loop gain. The amplifier is compensated by one nfet MOSCAP that sits in both Miller loops, together with a differential compensation block (DCB) that drives the bus from two antiphase internal nodes. A five-bit current DAC in the first stage cancels the input offset. In trim mode the amplifier is its own comparator, and a successive-approximation search in SystemVerilog sets the DAC code at power-up or on the tester.

The buffer consists of four analog blocks in hand-written SPICE on the kit's nfet_01v8, pfet_01v8, resistors and MIM capacitors, and one logic block.

```
                 +-------------------------------- arbquad -------------------------------------+
  vin ---------->| inp   arbquad_core                                                            |
                 |       S1 folded pair --n1--> S2 --n2--> S3 --n3--> S4 (PMOS) ----------+      |
                 |        |  (trima,trimb)  |          |                                 |      |
                 |        |                 +--> DCB: Mf1 on n1 sinks from the bus ------+----->|---> vout
                 |        |                            Mf2 on n2 into a PMOS mirror -----+      |    100 pF bus
                 |        +-- n1 <-- current buffer x1 <-- MOSCAP (gate on vout) -------+      |
                 |                                                                              |
                 |  arbquad_trimsw   loop gate vout->inn, short gate vin->inn,                   |
                 |                   driver enables, sense chain n2 -> cmp                       |
                 |  arbquad_trimdac  31 steered units and a half-step unit -> trima, trimb       |
                 |  arbquad_bias     constant-gm core -> vbn, vbp, idac                          |
                 +------------------------------------------------------------------------------+
  clk, rst_n, trim_start, cmp --> arbquad_trim (SystemVerilog) --> code[4:0], trim_en, park, trim_done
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

The pins of the trim logic arbquad_trim are listed below.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 200 kHz clock |
| rst_n | input | asynchronous reset, active low |
| trim_start | input | a rising edge, or a level held high through reset, starts a trim |
| cmp | input | comparator output of the buffer, synchronised inside |
| code[4:0] | output | DAC code |
| trim_en | output | trim mode |
| park | output | high in the last cycle of a trim |
| trim_done | output | high from the end of a trim until the next start |

## 2. Conditions

Every figure of section 3 was taken under the conditions below. The input is fed through a 1 kohm source with real edges, and the bus is the kit's MIM capacitor sized for 100 pF at each capacitor corner. The amplifier core runs as the capacitance-only extraction of its drawn layout, and the bias, trim DAC and trim switches run as schematics with junction areas and estimated wire loads.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| slow_hot | ss | 1.62 V | 125 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |

Where a row asks for mismatch, six fixed-seed samples are run at every corner. The loop rows are taken at inputs of 1.0 V and 1.2 V. Crossing corners (ss and ff at 1.62 V, sf and fs at -40 C, and passives against transistors) were run once outside CI and are recorded in doc/crossings.md.

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone at commit bf10b16, on 2026-12-25 from 04:32:10 UTC to 04:39:39 UTC, whose `signoff run signoff/arbquad.toml` ended in SIGNOFF PASS. The table was typed out by doc/results_table.py from that run's values (build/signoff/arbquad/spec/values.csv). Least and greatest are over the four corners and both inputs without mismatch, typical is the worse input at tt, and worst sample is over the six mismatch samples at every corner. Each row holds at every corner, except function_tt, supply_current, psrr, logic_bench, logic_reset and the three flow rows, which are taken at one point as the specification states.

| Row | Limit | Unit | Least | Typical | Greatest | Worst sample |
|---|---|---|---|---|---|---|
| gain | at least 100 | dB | 110.5 | 121.2 | 122 |  |
| ugf | at least 2 | MHz | 2.372 | 2.954 | 4.035 |  |
| phase_margin | at least 55 | deg | 61.14 | 70.43 | 73.82 |  |
| gain_margin | at least 10 | dB | 20.3 | 32.34 | 33.33 |  |
| settling | at most 1.5 | us | 0.5053 | 0.5427 | 0.6204 |  |
| startup | at most 20 | us | 0.1181 | 0.1181 | 4.05 |  |
| function_tt | at most 2 | mV | 0.394 | 0.394 | 0.394 |  |
| function | at most 2 | mV | 0.3339 | 0.394 | 0.5534 |  |
| supply_current | at most 600 | uA | 452.4 | 452.4 | 452.4 |  |
| psrr (stretch) | at least 60 | dB | 81.61 | 81.61 | 81.61 |  |
| trim_range_low | at most -8 | mV | -18.05 | -13.78 | -11.23 |  |
| trim_range_high | at least 8 | mV | 11.15 | 13.65 | 17.9 |  |
| offset_trimmed | at most 1 | mV |  |  |  | 0.7234 |
| model_ugf | at most 15 | % | 0.5658 | 0.7581 | 1.507 |  |
| logic_bench | at most 0 |  | 0 | 0 | 0 |  |
| logic_reset | at most 0 |  | 0 | 0 | 0 |  |
| flow_setup | at least 0 | ns | 3998 | 3998 | 3998 |  |
| flow_hold | at least 0 | ns | 0.112 | 0.112 | 0.112 |  |
| flow_violations | at most 0 |  | 0 | 0 | 0 |  |
| n1_phase_margin | at least 45 | deg | 57.52 | 58.86 | 62.59 |  |
| n1_gain_margin | at least 10 | dB | 24.46 | 29.25 | 34.84 |  |
| gain_mismatch | at least 100 | dB |  |  |  | 109.9 |
| settling_fall | at most 1.5 | us | 0.4574 | 0.5309 | 0.6898 |  |
| buffer_current | at least 2 | uA | 54.88 | 79.62 | 123.7 |  |
| pair_headroom | at least 100 | mV | 654.2 | 781 | 867.8 |  |
| moscap_inversion | at least 50 | mV | 92.71 | 119.9 | 132.4 |  |
| trim_lsb_low | at least 0.62 | mV | 0.7221 | 0.8849 | 1.16 |  |
| trim_lsb_high | at most 1.5 | mV | 0.7221 | 0.8849 | 1.16 |  |
| trim_exit | at most 20 | mV |  |  |  | 14.91 |
| trim_entry | at most 20 | mV |  |  |  | 4.9 |
| model_gain | at least 100 | dB | 110.5 | 121.1 | 121.4 |  |
| model_ugf_min | at least 2 | MHz | 2.338 | 2.933 | 3.588 |  |
| model_phase_margin | at least 55 | deg | 62.11 | 71 | 71 |  |
| model_residual | at most 1 | mV | 0.3604 | 0.438 | 0.5759 |  |
| model_range_low | at most -8 | mV | -18.07 | -13.79 | -11.26 |  |
| model_range_high | at least 8 | mV | 11.2 | 13.68 | 17.95 |  |

The source of each group of rows is listed below.

| Rows | Source |
|---|---|
| gain to function, psrr, n1 to moscap_inversion | transistors, with the extracted amplifier core and the other blocks as schematics |
| trim_range_low, trim_range_high, trim_lsb_low, trim_lsb_high | transistors, trim_range bench, extracted core |
| offset_trimmed, trim_exit, trim_entry | transistors with the trim logic through d_cosim and Verilator, extracted core |
| model_ugf and the model rows | the real-number model, with parameters from block benches of the extracted core at the same corner (section 6) |
| logic_bench, logic_reset | the trim logic in Icarus around the model at tt, and the reset test |
| flow_setup, flow_hold, flow_violations | the trim logic routed by the OpenROAD flow on sky130_fd_sc_hd, slow and fast corners with a 5 % derate |

The core's own sign-off (`signoff run signoff/arbquad_core.toml`, same run) found the drawn core clean in DRC and LVS and met its row core_gain with SIGNOFF PASS. Four planted faults were each caught in the same run: the DAC reference leg of the bias drawn twice as wide (trim_lsb_high, 2.26 mV at fast_hot), half of the bit 3 DAC units wired to bit 2 (model_residual, 5.22 mV at fast_hot), the search's decision sense inverted (logic_bench, 422 failures), and a layout script that leaves the last finger of each device open (LVS).

The figures below show the follower loop gain at three points and the response to a 1.0 V to 1.2 V input step at three corners, from the loop and step runs of the same CI run.

![Follower loop gain and phase](plots/loop.png)

![Follower step response](plots/step.png)

The untrimmed offset at the reset code has a sigma of 2.06 mV at tt and 2.23 mV at slow_cold over 200 mismatch samples (doc/offset-mc.md), above the budget of 1.6 mV that the design set itself; every sample can still be trimmed, and the figure stands on the pending list.

## 4. Changes from the original design

The amplifier follows the four-stage transconductance amplifier with a single MOSCAP of *Design of a four-stage CMOS transconductance amplifier with low chip area* (Babazadeh Daryan, Khalesi, Ghods and Izadbakhsh, Journal of the Iranian Association of Electrical and Electronics Engineers, vol. 18 no. 4). Its differential block serves both as the fourth stage and as the compensation network, so the one compensation capacitor sits in two Miller loops (Section 2, Figure 1). That design was made for a 0.18 um process at 1.8 V and gives 120 dB of gain, 16.4 MHz of gain-bandwidth, 88 deg of phase margin and 2.12 V/us with a 100 pF load, from 545 uW, with a 0.9 pF MOSCAP in 210 um by 250 um (abstract and Table 4). The changes below were made for this kit, for a supply that falls to 1.62 V, and for the trim. The figures come from the CI run of section 3.

| Change | Reason | Figure that shows it |
|---|---|---|
| Supply of 1.62 V to 1.98 V rather than 1.8 V | the chip's supply range | every row holds at 1.62 V (slow_cold, slow_hot) and 1.98 V (fast_hot) |
| Gate lengths of 0.5 um (XMf1) to 8 um (fold sources), against 0.18 um to 1.8 um in the original (Table 2) | gain at 125 C, and the matching of the fold sources (5632 um2 each) and of the NMOS mirror (1316 um2 each) | gain at least 110.5 dB (fast_hot, 1.0 V); untrimmed offset sigma 2.06 mV at tt (doc/offset-mc.md) |
| An NMOS input pair folded through PMOS sources into an NMOS cascode mirror, in place of the original's pair with its drains on the first gain node (Section 2, Figure 2) | with the drains on n1 the input device kept Vgs(XMf1) + Vgs(M1) - vin, below zero at fast_hot with a 1.2 V input | input device drain-source voltage at least 654 mV (slow_hot) |
| A MOSCAP of 360 um by 2 um (about 6 pF in strong inversion) with its gate on the bus and its channel on x1, the source of a current buffer held near 0.3 V, in place of a 7.8 um by 1.44 um device with drain and source tied (Section 2) | the bus sits at 1.0 V to 1.2 V, so the gate stays well above x1 and the device is in inversion at every corner; the larger capacitance sets a unity-gain frequency near 3 MHz that the return ratio at n1 can follow with margin | MOSCAP gate-to-channel voltage at least 92.7 mV above threshold (fast_hot); n1 phase margin at least 57.5 deg |
| A five-bit current DAC into the folding nodes, trim switches and a successive-approximation search | the untrimmed offset of a few millivolts is far above the 1.0 mV that the bus needs | offset after trim at most 0.72 mV over 24 mismatch trims |

The price of the lower supply and the wider corners is speed and margin. The unity-gain frequency is 2.37 MHz to 4.04 MHz, the worst follower margin 61.1 deg (fast_hot, 1.0 V), and the supply current 452 uA at tt, 814 uW at 1.8 V. The drawn core measures 167.8 um by 236.5 um (39,688 um2) without the bias, DAC, trim switches or bus capacitor.

## 5. Trim

The trim cancels the input offset through the DAC code. The DAC steers 31 binary-weighted unit currents between trima and trimb, the two folding nodes of the first stage, so a code step moves the input offset by two units over the pair transconductance (0.885 mV at tt, 0.722 mV at slow_cold, 1.160 mV at fast_hot, trim_range bench). One extra unit sinks from trimb while trim_en is high, so each trial compares the offset half a step below its code, and the kept code rounds the offset to the nearest step.

In trim mode the loop gate from the bus to the inverting input opens, a short gate ties that input to vin, and the bus drivers are switched off at their sources, so the bus holds its charge. The first stage and S2 then form an open-loop comparator, and an inverter chain on n2 gives cmp, high when the trial code is too high. The search takes one bit at a time from the MSB, and each bit takes three clock cycles: one for the comparator to settle and two for the synchroniser. The table gives its timing at 200 kHz.

| Start | Wait before the first trial | trim_en high | Trim time |
|---|---|---|---|
| reset released with trim_start high | 6 cycles, for the bias | 22 cycles | 110 us |
| rising edge of trim_start after a trim | 2 cycles | 18 cycles | 90 us |

The code is 10000 from reset, 00000 during the wait, and the MSB trial value once the search begins. In the last cycle park is high, which diode-connects S2 so that n1 returns to its working level before the drivers return. trim_en then falls and trim_done rises. The figure below shows a trim at tt (mismatch sample 5 of the CI run of section 3), with an offset of -3.87 mV before it and code 20 after it; the offset is drawn only while the bus is driven.

![Trim search at tt](plots/trim.png)

The bus moves by at most 14.9 mV when the drivers return at the end of trim (fast_hot, sample 5) and by at most 4.9 mV when trim starts (fast_hot, sample 4), against 20 mV allowed for each.

## 6. Model

The real-number model rtl/model/arbquad_model.sv stands in for the analog top in logic simulation. It is a nodal small-signal network of the follower around its working point (the input pair with its fold and mirror poles, n1 with the Miller current through the x1 pole, the four-stage path through n2, the hold gate, n2h and n3, and the bus), with the tail-current limit of the pair, the drive limits of the bus, the offset, the five bit weights and the extra half step of the DAC, and the comparator of trim mode with its measured delay. Near the crossing its loop gain is the Miller integrator gm1 / (s c_miller), shaped by the bus pole gm_f1 / c_bus, the x1 pole and the doublet of the four-stage path. Its equations and parameters are given in doc/model.md.

The model bench takes every parameter from block benches of the extracted core, the trim DAC and the bias at the corner it is given, writes them to a parameter file in its run folder, and runs the transistor follower loop in the same run for comparison. The table gives the agreement and the model's own figures from the CI run of section 3.

| Corner | Transistor UGF (MHz) | Model UGF (MHz) | UGF error (%) | Model margin (deg) | Margin error (deg) | Model gain (dB) | Slew rise / fall (V/us) | Model step (mV) | Model residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.954 | 2.933 | 0.76 | 71.0 | 0.57 | 121.1 | 1.51 / 1.66 | 0.886 | 0.438 |
| slow_cold | 2.372 | 2.338 | 1.51 | 70.9 | 0.02 | 121.4 | 1.10 / 1.16 | 0.724 | 0.360 |
| slow_hot | 2.577 | 2.547 | 1.15 | 68.1 | 0.88 | 112.4 | 1.50 / 1.73 | 1.063 | 0.527 |
| fast_hot | 3.608 | 3.588 | 0.57 | 62.1 | 1.00 | 110.5 | 2.21 / 2.57 | 1.162 | 0.576 |

The unity-gain frequencies and margins are the worse of the 1.0 V and 1.2 V inputs, and the error is the larger of the two. The residual is the worst offset after a trim by rtl/arbquad_trim.sv around the model, over input offsets from -8 mV to 8 mV and either side of every decision level. The model does not cover the bus disturbance on entering and leaving trim, the leakage of the held bus, or a comparator slower than its measured delay at small overdrive.

The trim yield was taken on the model with `make trim-yield` (commit 3a466f3, 2026-12-25, 03:58 UTC to 04:11 UTC). At each corner 10,000 fixed-seed draws of input offset (sigma 2.06 mV at tt, 2.23 mV elsewhere) and of DAC unit error (1.7 % to 2.8 %, from the kit's mismatch models of the unit cell) were each trimmed by the SystemVerilog logic around the model. Every draw ended within 1.0 mV, so the yield is 100 % at every corner, and the worst residuals are 0.76 mV (tt), 0.64 mV (slow_cold), 0.72 mV (slow_hot) and 0.88 mV (fast_hot). doc/trim-yield.md gives the distributions.

## 7. Layout

The amplifier core is drawn by the Magic script layout/arbquad_core.tcl from the kit's device generators, and `make layout` writes its GDS. The picture below was made from that GDS by layout/render.py.

![Drawn amplifier core](layout.png)

The input pair, the fold sources and the NMOS mirror are ABBA arrays with a dummy at each end, so each pair of devices shares a centroid along its row. XMs2 stands beside XMf1 in the same orientation and at the same finger width, so that their 1:80 ratio holds. The devices stand in five rows around a band of metal2 tracks, one for each net, and every port and probed net is labelled in the top cell. The core is clean in DRC (KLayout and Magic) and LVS, and its capacitance-only extraction runs in every row of section 3. Its area, 167.8 um by 236.5 um (39,688 um2), is reported and is not a limit. The bias, the trim DAC, the trim switches and the top-level MIM capacitors are not drawn and run as schematics.
