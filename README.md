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

The figures below come from one run of `.ci/run` on a clean clone at commit 494000a, with an empty HOME (2026-12-25, 19:53:09 UTC to 21:12:43 UTC, 79.5 min). Its 377 unit tests and the logic tests passed. `signoff run signoff/arbquad.toml` passed 63 of its 66 spec items and caught all four planted faults, so it ended in SIGNOFF OPEN. The three rows that it missed are the chop-mode rows chop_offset, chop_ripple and chop_settling, which stand on the pending list with their attempts. `signoff run signoff/arbquad_core.toml` ended in SIGNOFF PASS, with the drawn core clean in DRC and LVS and its row core_gain at 105.7 dB or more, and it caught its layout fault. Every transistor row runs with the amplifier core as its capacitance-only extraction from the drawn layout and with the other blocks as schematics, so the sign-off tool writes "met on the schematic" for each row. The table gives the worst value over the corners, inputs, loads and samples that each row names.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Open-loop DC gain | at least 100 dB | 105.7 dB | fast_hot_low, 1.2 V | extracted core, loop bench |
| Unity-gain frequency | at least 2 MHz | 2.37 MHz | slow_cold, 1.2 V | extracted core, loop bench |
| Follower phase margin | at least 55 deg | 62.6 deg | fast_hot_low, 1.0 V | extracted core, loop bench |
| Follower gain margin | at least 10 dB | 14.8 dB | slow_cold, 1.0 V | extracted core, loop bench |
| Settling, 1.0 V to 1.2 V | at most 1.5 us | 0.808 us | slow_cold | extracted core, step bench |
| Settling, 1.2 V to 1.0 V | at most 1.5 us | 0.874 us | slow_cold | extracted core, step bench |
| Start-up after the supply ramp | at most 20 us | 4.02 us | slow_hot | extracted core, powerup bench |
| Start-up overshoot, 2 us and 10 us ramps, input rising with the supply | at most 50 mV | 13.7 mV | slow_cold, ramp 2 us | extracted core, powerup bench |
| Buffer error at the reset code, tt | at most 2 mV | 0.394 mV | tt | extracted core, powerup bench |
| Buffer error at the reset code | at most 2 mV | 0.42 mV | slow_cold | extracted core, powerup bench |
| Supply current | at most 600 uA | 453.4 uA | tt | extracted core, powerup bench |
| Supply rejection at 10 kHz (stretch) | at least 60 dB | 85.0 dB | tt | extracted core, psrr bench |
| Trim range, low end | at most -8 mV | -14.1 mV | fast_hot_low | extracted core, trim_range bench |
| Trim range, high end | at least 8 mV | 13.7 mV | fast_hot_low | extracted core, trim_range bench |
| Offset after trim, worst of 1.0 V, 1.1 V and 1.2 V | within 1.0 mV | 0.543 mV | slow_cold, sample 5 | extracted core, trim bench with d_cosim |
| Offset after a tester trim at 27 C, read at -40 C, 27 C and 125 C | within 1.0 mV | 0.545 mV | slow_cold, sample 5 | extracted core, tester_trim bench with d_cosim |
| Logic outputs unknown after reset | 0 | 0 |  | Icarus, logic bench |
| Return ratio at n1, phase margin | at least 45 deg | 58.9 deg | slow_cold, 1.2 V | extracted core, loop bench |
| Return ratio at n1, gain margin | at least 10 dB | 22.3 dB | slow_cold, 1.2 V | extracted core, loop bench |
| Follower phase margin, 80 pF and 120 pF | at least 55 deg | 59.7 deg | fast_hot, 120 pF, 1.0 V | extracted core, loop bench |
| Follower gain margin, 80 pF and 120 pF | at least 10 dB | 14.0 dB | slow_cold, 120 pF, 1.0 V | extracted core, loop bench |
| Return ratio at n1, phase margin, 80 pF and 120 pF | at least 45 deg | 55.1 deg | slow_cold, 80 pF, 1.2 V | extracted core, loop bench |
| Return ratio at n1, gain margin, 80 pF and 120 pF | at least 10 dB | 20.4 dB | slow_cold, 80 pF, 1.2 V | extracted core, loop bench |
| Open-loop DC gain on mismatch samples | at least 100 dB | 104.4 dB | fast_hot_low, 1.2 V, sample 6 | extracted core, loop bench |
| Least buffer current in the step | at least 2 uA | 53.5 uA | slow_cold | extracted core, step bench |
| Input device drain-source voltage | at least 100 mV | 671.6 mV | slow_hot | extracted core, powerup bench |
| MOSCAP gate-to-channel voltage above threshold | at least 50 mV | 92.5 mV | fast_hot | extracted core, powerup bench |
| Trim step, least | at least 0.62 mV | 0.898 mV | fast_hot_low | extracted core, trim_range bench |
| Trim step, greatest | at most 1.5 mV | 0.913 mV | slow_hot | extracted core, trim_range bench |
| Bus dip at the end of trim | at most 20 mV | 16.2 mV | fast_hot, sample 1 | extracted core, trim bench |
| Bus step at the start of trim | at most 20 mV | 5.52 mV | fast_hot, sample 2 | extracted core, trim bench |
| Model unity-gain frequency against the transistors | at most 15 % | 0.665 % | slow_cold | model, parameters from block benches of the extracted core |
| Model open-loop DC gain against the transistors | at most 1 dB | 0.0457 dB | fast_hot_low | model |
| Model follower margin against the transistors | at most 3 deg | 0.749 deg | slow_cold | model |
| Model slew rate against the transistors, rising | at most 15 % | 9.51 % | slow_cold | model and transistor step in the same run |
| Model slew rate against the transistors, falling | at most 15 % | 5.48 % | slow_hot | model and transistor step in the same run |
| Model open-loop DC gain | at least 100 dB | 105.6 dB | fast_hot_low | model |
| Model unity-gain frequency | at least 2 MHz | 2.35 MHz | slow_cold | model |
| Model phase margin | at least 55 deg | 62.8 deg | fast_hot | model |
| Model offset after trim | within 1.0 mV | 0.457 mV | slow_hot | model with the trim logic in Icarus |
| Model trim range, low end | at most -8 mV | -14.1 mV | slow_cold | model |
| Model trim range, high end | at least 8 mV | 13.9 mV | fast_hot_low | model |
| Failed checks of the logic bench around the model | 0 | 0 |  | Icarus, logic bench |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 3998 ns |  | OpenROAD flow, sky130_fd_sc_hd |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.108 ns |  | OpenROAD flow |
| Detailed-route violations | 0 | 0 |  | OpenROAD flow |

With the input present before the supply ramps, the start-up overshoot misses 50 mV (doc/datasheet.md, section 3.1).

The table below gives the rows of the power-down and chop modes and the noise rows from the same run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Supply current in power-down, tt | at most 10 nA | 7.14 nA | tt | extracted core, wakeup bench |
| Supply current in power-down, fast_hot | at most 5 uA | 2611 nA | fast_hot | extracted core, wakeup bench |
| Bus within 1 mV after wake-up | at most 20 us | 3.26 us | slow_hot | extracted core, wakeup bench |
| Bus rise above its final value after wake-up, bus held below the input | at most 50 mV | 4.18 mV | slow_hot | extracted core, wakeup bench |
| Bus fall below its held or final level after wake-up | at most 50 mV | 0.723 mV | tt | extracted core, wakeup bench |
| Offset after a trim, a power-down and a wake-up | within 1.0 mV | 0.544 mV | slow_cold, sample 5 | extracted core, wake_trim bench with d_cosim |
| Open-loop DC gain, chopper held in each phase | at least 100 dB | 100.7 dB | fast_hot_low, phase 2, 1.2 V | extracted core, loop bench |
| Unity-gain frequency, chopper held in each phase | at least 2 MHz | 2.36 MHz | slow_cold, phase 2, 1.2 V | extracted core, loop bench |
| Follower phase margin, chopper held in each phase | at least 55 deg | 62.5 deg | fast_hot, phase 1, 1.0 V | extracted core, loop bench |
| Gap between the chopper phases | at least 0.1 ns | 0.89 ns | fast_hot | extracted core, chop_gap bench |
| Gap between the chopper phases, bound | at most 5 ns | 2.27 ns | slow_cold | extracted core, chop_gap bench |
| Changes of phase in the gap run | exactly 4 | 4 | every corner | extracted core, chop_gap bench |
| Bus offset in chop mode, -40 C to 125 C, one code | within 0.1 mV, missed | 0.252 mV | fast_hot_low, sample 5 | extracted core, chop bench |
| Bus ripple in chop mode | at most 0.2 mV, missed | 7.48 mV | fast_hot, sample 6 | extracted core, chop bench |
| Settling of the step with the chopper running | at most 1.5 us, missed | 12.7 us | slow_cold | extracted core, chop bench |
| Supply current with the chopper running | at most 600 uA | 458.8 uA | tt | extracted core, chop bench |
| Model wake-up time against the transistors | at most 20 % | 7.96 % | fast_hot_low | model, wakeup deck in the model bench |
| Model chop ripple against the transistors | at most 25 % | 2.41 % | fast_hot_low | model, chop deck in the model bench |
| Noise from 0.1 Hz to 10 Hz, rms (stretch) | at most 30 uV | 17.8 uV | slow_hot | extracted core, noise bench |
| Noise from 10 Hz to 1 MHz, rms (stretch, missed) | at most 30 uV | 143.4 uV | slow_hot | extracted core, noise bench |

The logic bench ran 48722 checks around the model with no failure. Among them were 57 power-down cuts of a search and 61 trim requests made in power-down. The noise rows are stretch rows that gate nothing, since the specification sets no noise limit, and doc/datasheet.md gives the spot noise and the chop-mode estimate at every corner. The untrimmed offset at the reset code has a sigma of 1.58 mV at tt and 1.68 mV at slow_cold over the 48 fixed-seed samples that the model bench draws at each corner, against the budget of 1.6 mV of doc/architecture.md. It is on the pending list, though every sample can be trimmed. The crossing corners (slow and cold and fast and hot at 1.62 V, sf and fs at -40 C, passives against transistors) are recorded in doc/crossings.md with the run that made them. That run was made on the circuit before the modes were added and was not repeated. The real-number model and the trim yield are described in doc/model.md and doc/trim-yield.md with the runs that made their figures. Every row that is unmet or not built yet stands in signoff/pending with its reason, and the design failures met so far are described in doc/notes/.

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
