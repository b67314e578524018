# Arbquad

Arbquad is a trimmed reference buffer for a SKY130 power-management chip. A unity-gain follower copies a 1.0 V to 1.2 V reference onto the 100 pF reference bus of the chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. The amplifier has four gain stages and is compensated by a single nfet MOSCAP together with a differential compensation block (DCB), which drives the bus from two antiphase internal nodes. A five-bit current DAC in the first stage cancels the input offset. In trim mode the amplifier is its own comparator, and a successive-approximation search in SystemVerilog sets the DAC code.

## 1. Block diagram

The top netlist cells/arbquad.spice joins the six analog blocks. The trim logic sits outside it and drives the code, trim_en, park and chop_clk pins. The buffer has three modes: the plain trimmed mode (the default), power-down (ena low) and the chopped input stage (chop high).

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

The blocks are listed below.

| Block | File | Content |
|---|---|---|
| arbquad_bias | cells/arbquad_bias.spice | beta-multiplier with one res_high_po resistor and a start-up branch, DAC current with a PTAT and a CTAT part, power-down switches |
| arbquad_core | cells/arbquad_core.spice | folded NMOS pair, S2, S3, S4, DCB, current buffers, MOSCAP, driver switches, park switch, hold gate, n1 floor clamp, chopper switches, n2h pull-down |
| arbquad_trimdac | cells/arbquad_trimdac.spice | 31 steered units, half-step unit active during the search, input inverters |
| arbquad_trimsw | cells/arbquad_trimsw.spice | loop and short gates, driver enables, park gate, gated sense chain |
| arbquad_chopdrv | cells/arbquad_chopdrv.spice | non-overlapping chopper phases from chop_clk |
| arbquad_chop | cells/arbquad_chop.spice | ripple correction of the chopped input stage |
| arbquad_trim | rtl/arbquad_trim.sv, rtl/arbquad_chopclk.sv | search controller with two-flop synchronisers, power-down rule, chopper clock divider, wrapped for d_cosim |

The pins of the analog top cell arbquad are listed below.

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V | supply and ground |
| vin | input | 1.0 V to 1.2 V | reference input |
| vout | output | vin | reference bus, 100 pF, high impedance in power-down |
| b4 to b0 | input | 0 or vdd | trim code from arbquad_trim |
| trim_en | input | 0 or vdd | trim mode: loop opened, inputs shorted, bus drivers off |
| park | input | 0 or vdd | parks S2 at its working level |
| cmp | output | 0 or vdd | comparator output in trim mode |
| ena | input | 0 or vdd | high to run, low for power-down |
| chop | input | 0 or vdd | high for the chopped input stage |
| chop_clk | input | 0 or vdd | chopper clock from arbquad_trim, 100 kHz |

## 2. Results

The table below was made for the buffer before the two modes were added, from one run of `.ci/run` on a clean clone at commit 7e76e4f (2026-12-25, 09:29:41 UTC to 10:09:48 UTC), whose `signoff run` ended in SIGNOFF PASS on both configurations. A second `.ci/run` on a clean clone at commit d777f7c, with power-down, the chopped input stage and the redrawn core, started at 14:28:45 UTC on 2026-12-25. Its unit tests (361) and logic tests passed, and the benches of its `signoff run signoff/arbquad.toml` that had finished by 15:33 UTC gave the mode figures of the second table below. Its spec check passed 59 of 65 items. It found three rows missed: logic_bench (one failure of 48718 checks, in the check that a trim runs unchanged with the chopper clock running), sleep_current_hot (5018 nA at fast_hot) and phase_margin_load (54.2 deg at fast_hot with a 120 pF bus and a 1.0 V input, 56.2 deg before the chopper switches were drawn), and it refused the attempt records of the three unmet chop rows, which it reads as file names. The first two were then repaired (the model harness gives the logic's chop input a net of its own, and the phase driver's output inverters were lengthened), the model testbench on that run's parameters then passed all 48722 checks, and the wakeup bench at fast_hot read 2611 nA. phase_margin_load is not repaired and stands on the pending list, and the records were taken out of the rows. The whole CI was not run again on the final commit, and that run's verdict, its fault runs and its plain-mode figures were not read in full before this was written. Every transistor row runs with the amplifier core as its capacitance-only extraction from the drawn layout and with the other blocks as schematics, so the sign-off tool writes "met on the schematic" for each row.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Open-loop DC gain | at least 100 dB | 109.0 dB | fast_hot_low, 1.2 V | extracted core, loop bench |
| Unity-gain frequency | at least 2 MHz | 2.36 MHz | slow_cold, 1.2 V | extracted core, loop bench |
| Follower phase margin | at least 55 deg | 60.0 deg | fast_hot, 1.0 V | extracted core, loop bench |
| Follower gain margin | at least 10 dB | 18.0 dB | fast_hot_low, 1.0 V | extracted core, loop bench |
| Settling, 1.0 V to 1.2 V | at most 1.5 us | 0.73 us | slow_cold | extracted core, step bench |
| Settling, 1.2 V to 1.0 V | at most 1.5 us | 0.75 us | slow_cold | extracted core, step bench |
| Start-up after the supply ramp | at most 20 us | 4.48 us | slow_hot | extracted core, powerup bench |
| Start-up overshoot, 2 us and 10 us ramps | at most 50 mV | 1.67 mV | slow_hot, 10 us | extracted core, powerup bench |
| Buffer error at the reset code, tt | at most 2 mV | 0.40 mV | tt | extracted core, powerup bench |
| Buffer error at the reset code | at most 2 mV | 0.48 mV | slow_hot | extracted core, powerup bench |
| Supply current | at most 600 uA | 454 uA | tt | extracted core, powerup bench |
| Supply rejection at 10 kHz (stretch) | at least 60 dB | 88.0 dB | tt | extracted core, psrr bench |
| Trim range, low end | at most -8 mV | -14.01 mV | fast_hot_low | extracted core, trim_range bench |
| Trim range, high end | at least 8 mV | 13.81 mV | fast_hot_low | extracted core, trim_range bench |
| Offset after trim, worst of 1.0 V, 1.1 V and 1.2 V | within 1.0 mV | 0.54 mV | slow_hot, sample 2 | extracted core, trim bench with d_cosim |
| Offset after a tester trim at 27 C, read at -40 C, 27 C and 125 C | within 1.0 mV | 0.67 mV | slow_cold, sample 1, -40 C | extracted core, tester_trim bench with d_cosim |
| Logic outputs unknown after reset | 0 | 0 | | Icarus, logic bench |
| Return ratio at n1, phase margin | at least 45 deg | 56.1 deg | tt, 1.2 V | extracted core, loop bench |
| Return ratio at n1, gain margin | at least 10 dB | 24.8 dB | slow_cold, 1.2 V | extracted core, loop bench |
| Follower phase margin, 80 pF and 120 pF | at least 55 deg | 56.2 deg | fast_hot, 120 pF, 1.0 V | extracted core, loop bench |
| Follower gain margin, 80 pF and 120 pF | at least 10 dB | 16.4 dB | fast_hot_low, 120 pF, 1.0 V | extracted core, loop bench |
| Return ratio at n1, phase margin, 80 pF and 120 pF | at least 45 deg | 53.4 deg | fast_hot, 120 pF, 1.0 V | extracted core, loop bench |
| Return ratio at n1, gain margin, 80 pF and 120 pF | at least 10 dB | 22.7 dB | slow_cold, 80 pF, 1.2 V | extracted core, loop bench |
| Open-loop DC gain on mismatch samples | at least 100 dB | 106.9 dB | fast_hot_low, 1.2 V, sample 6 | extracted core, loop bench |
| Least buffer current in the step | at least 2 uA | 53.6 uA | slow_cold | extracted core, step bench |
| Input device drain-source voltage | at least 100 mV | 655 mV | slow_hot | extracted core, powerup bench |
| MOSCAP gate-to-channel voltage above threshold | at least 50 mV | 92.6 mV | fast_hot | extracted core, powerup bench |
| Trim step | 0.62 mV to 1.5 mV | 0.897 mV to 0.913 mV | fast_hot_low, slow_hot | extracted core, trim_range bench |
| Bus dip at the end of trim | at most 20 mV | 15.4 mV | fast_hot, sample 6 | extracted core, trim bench |
| Bus step at the start of trim | at most 20 mV | 5.9 mV | fast_hot, sample 4 | extracted core, trim bench |
| Model unity-gain frequency against the transistors | at most 15 % | 1.18 % | slow_cold | model, parameters from block benches of the extracted core |
| Model open-loop DC gain against the transistors | at most 1 dB | 0.053 dB | fast_hot_low | model |
| Model follower margin against the transistors | at most 3 deg | 1.13 deg | fast_hot | model |
| Model slew rate against the transistors, rising and falling | at most 15 % | 12.9 %, 4.5 % | slow_cold, slow_hot | model and transistor step in the same run |
| Model open-loop DC gain | at least 100 dB | 108.9 dB | fast_hot_low | model |
| Model unity-gain frequency | at least 2 MHz | 2.34 MHz | slow_cold | model |
| Model phase margin | at least 55 deg | 61.1 deg | fast_hot | model |
| Model offset after trim | within 1.0 mV | 0.45 mV | slow_hot | model with the trim logic in Icarus |
| Model trim range | at most -8 mV, at least 8 mV | -14.12 mV, 13.94 mV | fast_hot_low | model |
| Failed checks of the logic bench around the model | 0 | 0 of 20347 | tt | Icarus, logic bench |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 3998 ns | | OpenROAD flow, sky130_fd_sc_hd |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.112 ns | | OpenROAD flow |
| Detailed-route violations | 0 | 0 | | OpenROAD flow |

The table below gives the rows of the two modes from the benches of the run at commit d777f7c that had finished, with the worst value over the corners and samples that each row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Supply current in power-down, tt | at most 10 nA | 8.95 nA | tt | extracted core, wakeup bench (before the driver repair) |
| Supply current in power-down, fast_hot | at most 5 uA | 5.02 uA, 2.61 uA after the repair | fast_hot | extracted core, wakeup bench |
| Bus within 1 mV after wake-up | at most 20 us | 3.36 us | slow_hot | extracted core, wakeup bench |
| Bus rise above its final value after wake-up | at most 50 mV | 5.07 mV | slow_hot | extracted core, wakeup bench |
| Bus fall below its held or final level after wake-up | at most 50 mV | 0.72 mV | slow_cold | extracted core, wakeup bench |
| Offset after a trim, a power-down and a wake-up | within 1.0 mV | 0.40 mV | fast_hot, sample 3 | extracted core, wake_trim bench with d_cosim |
| Open-loop DC gain, chopper held in each phase | at least 100 dB | 100.7 dB | fast_hot_low, phase 2, 1.2 V | extracted core, loop bench |
| Bus offset in chop mode, -40 C to 125 C, one code | within 0.1 mV | 0.33 mV, missed | fast_hot_low, sample 4, 125 C | extracted core, chop bench |
| Bus ripple in chop mode | at most 0.2 mV | 6.0 mV, missed | tt, sample 4 | extracted core, chop bench |
| Settling of the step with the chopper running | at most 1.5 us | 17.5 us, missed | slow_cold, sample 5 | extracted core, chop bench |
| Model wake-up time against the transistors | at most 20 % | 6.8 % | slow_cold | model, wakeup deck in the model bench |
| Model chop ripple against the transistors | at most 25 % | 3.3 % | fast_hot | model, chop deck in the model bench |

The noise of the follower in the plain mode at tt is 411 nV/sqrt(Hz) at 1 kHz and 181 nV/sqrt(Hz) at 10 kHz, 16.3 uV rms from 0.1 Hz to 10 Hz and 114 uV rms from 10 Hz to 1 MHz (noise bench at tt on the extracted core, 2026-12-25 13:20 UTC); doc/notes/noise.md gives every corner. The chop-mode rows that are missed stand on the pending list with their attempts (doc/notes/chopper-ripple.md).

The loop runs of the mismatch samples in the same sign-off run also print the return ratio at n1, though no row judges it on samples; the worst of its 60 sample runs, read from their logs, is 55.2 deg at fast_hot with a 1.0 V input (sample 6), with a gain margin of 23.8 dB at least. The tester trim holds the correction that the code applies within 0.133 mV from -40 C to 125 C, 2.3 % of a 5.8 mV correction (doc/notes/trim-temperature.md). The real-number model and the trim yield are described in doc/model.md and doc/trim-yield.md with the runs that made their figures.

The untrimmed offset at the reset code has a sigma of 2.00 mV at tt and 2.13 mV at slow_cold over the 48 fixed-seed samples that the model bench of the same CI run draws at each corner. That is above the budget of 1.6 mV of doc/architecture.md and is on the pending list, though every sample can be trimmed. The crossing corners (slow and cold and fast and hot at 1.62 V, sf and fs at -40 C, passives against transistors) are recorded in doc/crossings.md with the run that made them. Every row that is unmet or not built yet stands in signoff/pending with its reason, and the design failures met so far are described in doc/notes/.

The amplifier core is drawn by the Magic script layout/arbquad_core.tcl from the kit's device generators (`make layout`, picture in doc/layout.png). With the chopper switches and the power-down pull-down it measures 253.0 um by 250.0 um, or 63,430 um2, and `signoff run signoff/arbquad_core.toml --only drc,lvs` found it clean in DRC (KLayout and Magic) and LVS on 2026-12-25; the whole core sign-off with its row core_gain last passed in the CI run at 7e76e4f, on the core before the modes. Every core device is written in cells/arbquad_core.spice as its drawn fingers, so the schematic and the extraction share their operating point. The table below compares the loop bench on the schematic and on the extraction at 100 pF, worst over the 1.0 V and 1.2 V inputs (`signoff sim signoff/arbquad.toml loop --samples 0`, with and without `--schematic`, 2026-12-25 at 08:13 UTC, before the clamp's trim-mode header was added, which is off the signal path in normal mode).

| Figure | Schematic, tt | Extracted, tt | Schematic, slow_cold | Extracted, slow_cold |
|---|---|---|---|---|
| Unity-gain frequency (MHz) | 3.02 | 2.99 | 2.45 | 2.36 |
| Follower phase margin (deg) | 71.9 | 69.9 | 71.6 | 69.4 |
| Return ratio at n1, phase margin (deg) | 53.8 | 56.1 | 53.1 | 58.3 |

The unity-gain frequency and the follower margin agree within 4 %. The n1 margin is higher on the extraction, partly from about 12 fF of wire coupling between n1 and n2. With that coupling moved to ground the n1 margin is still 52.1 deg at least over the five corners and buses of 80 pF to 120 pF (`make n1-uncoupled`, doc/notes/n1-margin.md).

## 3. Use

The commands below run the follower step at the typical corner, draw the core, run the two studies outside CI, and run the whole test, which ends with the sign-off runs.

| Command | What it does |
|---|---|
| `make follower` | step bench of the whole buffer at tt, through `signoff sim` |
| `make layout` | draws the amplifier core into build/layout/arbquad_core.gds |
| `make flow` | runs the trim logic through the OpenROAD flow to routing in build/flow/ and prints the setup slack, hold slack and route violations of the flow bench |
| `make offset-mc` | untrimmed offset on 200 mismatch samples at tt and slow_cold, outside CI |
| `make -j6 crossings` | block benches at the crossing corners of runs/crossings.toml, outside CI, logs in build/crossings/ |
| `make n1-uncoupled` | loop bench on the extracted core with its n1 to n2 wire coupling moved to ground, at the five corners and three bus loads, outside CI |
| `make trim-yield` | model bench at tt, slow_cold, slow_hot, fast_hot and fast_hot_low, then 10,000 trims of mismatch draws around the real-number model at each, outside CI, summary in build/trim-yield/ |
| `make test` | builds the d_cosim library, runs the measurement and logic tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

The tools needed are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, Magic, Netgen, KLayout with its Python module (for the picture of the layout), OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME and Yosys (for the flow of the trim logic), matplotlib (for the datasheet curves, outside CI), and signoff. `.ci/run` installs the Debian and Python packages and checks that the rest is present.

signoff is a required tool and is not part of this repository. Its last line decides the result of a run, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | hand-written SPICE of the analog blocks and the top netlist |
| rtl/ | trim logic, its d_cosim wrapper, and the real-number model in rtl/model/ |
| layout/ | Magic script of the amplifier core and its picture script |
| benches/ | ngspice decks of the sign-off rows, their measurement scripts, and the model, logic and trim-yield benches |
| benches/blocks/ | block benches of the bias and the trim DAC, run by hand at each corner |
| runs/ | configurations of the crossing corners and of the n1 check without coupling, and its netlist script, run outside CI |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | measurement tests, logic testbenches, logic slips and their inputs |
| doc/ | architecture as built, design review, offset spread, crossing runs, real-number model, trim yield, picture of the layout and design notes |
