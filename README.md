# Arbquad

Arbquad is a trimmed reference buffer for a SKY130 power-management chip. A unity-gain follower copies a 1.0 V to 1.2 V reference onto the 100 pF reference bus of the chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. The amplifier has four gain stages and is compensated by a single nfet MOSCAP together with a differential compensation block (DCB), which drives the bus from two antiphase internal nodes. A five-bit current DAC in the first stage cancels the input offset. In trim mode the amplifier is its own comparator, and a successive-approximation search in SystemVerilog sets the DAC code.

## 1. Block diagram

The top netlist cells/arbquad.spice joins the four analog blocks. The trim logic sits outside it and drives the code, trim_en and park pins.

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

The blocks are listed below.

| Block | File | Content |
|---|---|---|
| arbquad_bias | cells/arbquad_bias.spice | beta-multiplier with one res_high_po resistor and a start-up branch |
| arbquad_core | cells/arbquad_core.spice | folded NMOS pair, S2, S3, S4, DCB, current buffers, MOSCAP, driver switches, park switch, hold gate |
| arbquad_trimdac | cells/arbquad_trimdac.spice | 31 steered units, half-step unit active during the search, input inverters |
| arbquad_trimsw | cells/arbquad_trimsw.spice | loop and short gates, driver enables, park gate, gated sense chain |
| arbquad_trim | rtl/arbquad_trim.sv | search controller with two-flop synchronisers, wrapped for d_cosim |

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of the repository at commit bf10b16, on 2026-12-25 from 04:32:10 UTC to 04:39:39 UTC, whose `signoff run` ended in SIGNOFF PASS on both configurations. Every transistor row ran with the amplifier core as its capacitance-only extraction from the drawn layout and with the bias, trim DAC and trim switches as schematics. The sign-off tool therefore writes "met on the schematic" for each row, since not every block is drawn. The rows ran at tt, slow_cold, slow_hot and fast_hot, with six fixed-seed mismatch samples where a row asks for them. The worst value over the corners is given. The datasheet, doc/datasheet.md, gives the least, typical and greatest value of every row, the changes from the original design, the trim, the model and the layout.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Open-loop DC gain | at least 100 dB | 110.5 dB | fast_hot, 1.0 V | extracted core, loop bench |
| Unity-gain frequency | at least 2 MHz | 2.37 MHz | slow_cold, 1.2 V | extracted core, loop bench |
| Follower phase margin | at least 55 deg | 61.1 deg | fast_hot, 1.0 V | extracted core, loop bench |
| Follower gain margin | at least 10 dB | 20.3 dB | fast_hot, 1.0 V | extracted core, loop bench |
| Settling, 1.0 V to 1.2 V | at most 1.5 us | 0.62 us | slow_cold | extracted core, step bench |
| Settling, 1.2 V to 1.0 V | at most 1.5 us | 0.69 us | slow_cold | extracted core, step bench |
| Start-up after the supply ramp | at most 20 us | 4.05 us | slow_hot | extracted core, powerup bench |
| Buffer error at the reset code, tt | at most 2 mV | 0.39 mV | tt | extracted core, powerup bench |
| Buffer error at the reset code | at most 2 mV | 0.55 mV | slow_hot | extracted core, powerup bench |
| Supply current | at most 600 uA | 452 uA | tt | extracted core, powerup bench |
| Supply rejection at 10 kHz (stretch) | at least 60 dB | 81.6 dB | tt | extracted core, psrr bench |
| Trim range, low end | at most -8 mV | -11.23 mV | slow_cold | extracted core, trim_range bench |
| Trim range, high end | at least 8 mV | 11.15 mV | slow_cold | extracted core, trim_range bench |
| Offset after trim, worst of 1.0 V, 1.1 V and 1.2 V | within 1.0 mV | 0.72 mV | slow_hot, sample 5 | extracted core, trim bench with d_cosim |
| Logic outputs unknown after reset | 0 | 0 | | Icarus, logic bench |
| Return ratio at n1, phase margin | at least 45 deg | 57.5 deg | slow_cold, 1.2 V | extracted core, loop bench |
| Return ratio at n1, gain margin | at least 10 dB | 24.5 dB | slow_cold, 1.2 V | extracted core, loop bench |
| Open-loop DC gain on mismatch samples | at least 100 dB | 109.9 dB | fast_hot, 1.0 V, sample 6 | extracted core, loop bench |
| Least buffer current in the step | at least 2 uA | 54.9 uA | slow_cold | extracted core, step bench |
| Input device drain-source voltage | at least 100 mV | 654 mV | slow_hot | extracted core, powerup bench |
| MOSCAP gate-to-channel voltage above threshold | at least 50 mV | 92.7 mV | fast_hot | extracted core, powerup bench |
| Trim step | 0.62 mV to 1.5 mV | 0.722 mV to 1.160 mV | slow_cold, fast_hot | extracted core, trim_range bench |
| Bus dip at the end of trim | at most 20 mV | 14.9 mV | fast_hot, sample 5 | extracted core, trim bench |
| Bus step at the start of trim | at most 20 mV | 4.9 mV | fast_hot, sample 4 | extracted core, trim bench |
| Model unity-gain frequency against the transistors | at most 15 % | 1.51 % | slow_cold | model, parameters from block benches of the extracted core |
| Model open-loop DC gain | at least 100 dB | 110.5 dB | fast_hot | model |
| Model unity-gain frequency | at least 2 MHz | 2.34 MHz | slow_cold | model |
| Model phase margin | at least 55 deg | 62.1 deg | fast_hot | model |
| Model offset after trim | within 1.0 mV | 0.58 mV | fast_hot | model with the trim logic in Icarus |
| Model trim range | at most -8 mV, at least 8 mV | -11.26 mV, 11.20 mV | slow_cold | model |
| Failed checks of the logic bench around the model | 0 | 0 of 2179 | tt | Icarus, logic bench |
| Setup slack, slow corner, 5 % derate | at least 0 ns | 3998 ns | | OpenROAD flow, sky130_fd_sc_hd |
| Hold slack, fast corner, 5 % derate | at least 0 ns | 0.112 ns | | OpenROAD flow |
| Detailed-route violations | 0 | 0 | | OpenROAD flow |

The loop runs of the mismatch samples in the same sign-off run also print the return ratio at n1, though no row judges it on samples; the worst of its 48 sample runs, read from their logs, is 56.6 deg at slow_cold with a 1.2 V input (sample 3), with a gain margin of 23.8 dB at least. The real-number model and the trim yield are described in doc/model.md and doc/trim-yield.md with the runs that made their figures.

The untrimmed offset at the reset code has a sigma of 2.06 mV at tt and 2.23 mV at slow_cold over 200 mismatch samples with the extracted core (`make offset-mc`, doc/offset-mc.md). That is above the budget of 1.6 mV of doc/architecture.md and is on the pending list, though every sample can be trimmed. The crossing corners (slow and cold and fast and hot at 1.62 V, sf and fs at -40 C, passives against transistors) are recorded in doc/crossings.md; every row was met there, the project rows by reading their figures in the logs. Every row that is unmet or not built yet stands in signoff/pending with its reason, and the design failures met so far are described in doc/notes/.

The amplifier core is drawn by the Magic script layout/arbquad_core.tcl from the kit's device generators (`make layout`, picture in doc/layout.png). It measures 167.8 um by 236.5 um, or 39,688 um2 (figure of the core's sign-off), and `signoff run signoff/arbquad_core.toml` in the same CI run found it clean in DRC (KLayout and Magic) and LVS and met its row core_gain, with SIGNOFF PASS. The table below compares the loop bench at three corners on the schematic, with the wire loads estimated before drawing, and on the extraction (`signoff sim signoff/arbquad.toml loop --corner X`, run once each way after the park switch and hold gate were drawn, worst over the 1.0 V and 1.2 V inputs).

| Figure | Schematic, tt | Extracted, tt | Schematic, slow_cold | Extracted, slow_cold | Schematic, fast_hot | Extracted, fast_hot |
|---|---|---|---|---|---|---|
| Open-loop DC gain (dB) | 121.6 | 121.2 | 117.9 | 121.4 | 111.3 | 110.5 |
| Unity-gain frequency (MHz) | 3.21 | 2.95 | 2.73 | 2.37 | 3.82 | 3.61 |
| Follower phase margin (deg) | 70.5 | 70.4 | 71.1 | 70.9 | 60.0 | 61.1 |
| Follower gain margin (dB) | 31.3 | 32.3 | 22.4 | 20.7 | 20.3 | 20.3 |
| Return ratio at n1, phase margin (deg) | 53.0 | 58.9 | 47.5 | 57.5 | 57.6 | 59.9 |
| Return ratio at n1, gain margin (dB) | 25.9 | 29.2 | 20.5 | 24.5 | 31.7 | 33.8 |

The extracted columns agree with the CI run above. The unity-gain frequency falls by 5 % to 13 % on extraction, and the n1 margin rises; the cause of that rise is not yet found (doc/notes/n1-margin.md).

## 3. Use

The commands below run the follower step at the typical corner, draw the core, run the two studies outside CI, and run the whole test, which ends with the sign-off runs.

| Command | What it does |
|---|---|
| `make follower` | step bench of the whole buffer at tt, through `signoff sim` |
| `make layout` | draws the amplifier core into build/layout/arbquad_core.gds |
| `make flow` | runs the trim logic through the OpenROAD flow to routing in build/flow/ and prints the setup slack, hold slack and route violations of the flow bench |
| `make offset-mc` | untrimmed offset on 200 mismatch samples at tt and slow_cold, outside CI |
| `make -j6 crossings` | block benches at the crossing corners of runs/crossings.toml, outside CI, logs in build/crossings/ |
| `make trim-yield` | model bench at tt, slow_cold, slow_hot and fast_hot, then 10,000 trims of mismatch draws around the real-number model at each, outside CI, summary in build/trim-yield/ |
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
| runs/ | configuration of the crossing corners, run outside CI |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | measurement tests, logic testbenches and their inputs |
| doc/ | architecture as built, design review, offset spread, crossing runs, real-number model, trim yield, picture of the layout and design notes |
