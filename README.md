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

The figures below come from one whole run of `signoff run signoff/arbquad.toml` on the committed netlists, with every analog block as transistors on the schematic, before the amplifier core was drawn, at tt, slow_cold, slow_hot and fast_hot, and six fixed-seed mismatch samples where a row asks for them. The worst value over the corners is given. The three trim rows were taken later, from the trim bench alone at the four corners (`signoff sim signoff/arbquad.toml trim --corner X`).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Open-loop DC gain | at least 100 dB | 117.1 dB | slow_hot, 1.2 V | schematic, loop bench |
| Unity-gain frequency | at least 2 MHz | 2.73 MHz | slow_cold, 1.2 V | schematic, loop bench |
| Follower phase margin | at least 55 deg | 65.0 deg | fast_hot, 1.0 V | schematic, loop bench |
| Follower gain margin | at least 10 dB | 21.4 dB | slow_cold, 1.0 V | schematic, loop bench |
| Settling, 1.0 V to 1.2 V | at most 1.5 us | 0.42 us | slow_cold | schematic, step bench |
| Start-up after the supply ramp | at most 20 us | 2.26 us | slow_hot | schematic, powerup bench |
| Buffer error at the reset code, tt | at most 2 mV | 0.39 mV | tt | schematic, powerup bench |
| Buffer error at the reset code | at most 2 mV | 0.56 mV | fast_hot | schematic, powerup bench |
| Supply current | at most 600 uA | 385 uA | tt | schematic, powerup bench |
| Trim range, low end | at most -8 mV | -9.97 mV | slow_cold | schematic, trim_range bench |
| Trim range, high end | at least 8 mV | 9.94 mV | slow_cold | schematic, trim_range bench |
| Offset after trim, worst of 1.0 V, 1.1 V and 1.2 V | within 1.0 mV | 0.70 mV | slow_hot, sample 2 | schematic, trim bench with d_cosim |
| Logic outputs unknown after reset | 0 | 0 | | Icarus, logic bench |
| Supply rejection at 10 kHz (stretch) | at least 60 dB | 80.5 dB | tt | schematic, psrr bench |
| Return ratio at n1, phase margin | at least 45 deg | 30.6 deg, unmet | slow_cold, 1.2 V | schematic, loop bench |
| Bus dip at the end of trim | at most 20 mV | 14.9 mV | fast_hot, sample 5 | schematic, trim bench |
| Bus step at the start of trim | at most 20 mV | 3.8 mV | fast_hot, sample 3 | schematic, trim bench |

The untrimmed offset at the reset code has a sigma of 1.22 mV at tt and 1.25 mV at slow_cold over 200 mismatch samples (`make offset-mc`, trim_range bench). Every row that is unmet or not built yet stands in signoff/pending with its reason, and the design failures met so far are described in doc/notes/.

The amplifier core is drawn by the Magic script layout/arbquad_core.tcl from the kit's device generators (`make layout`, picture in doc/layout.png). It measures 167.8 um by 236.5 um, or 39,688 um2, and `signoff run signoff/arbquad_core.toml` finds it clean in DRC (KLayout and Magic) and LVS. The loop bench was run on its capacitance-only extraction, with the other blocks as schematics, through `signoff sim signoff/arbquad.toml loop` with six mismatch samples. The table below gives the worst nominal value over the 1.0 V and 1.2 V inputs next to the schematic with estimated wire loads.

| Figure | Schematic, tt | Extracted, tt | Schematic, slow_cold | Extracted, slow_cold | Schematic, fast_hot | Extracted, fast_hot |
|---|---|---|---|---|---|---|
| Open-loop DC gain (dB) | 121.6 | 121.2 | 117.9 | 121.4 | 111.3 | 110.5 |
| Unity-gain frequency (MHz) | 3.21 | 2.95 | 2.73 | 2.37 | 3.82 | 3.61 |
| Follower phase margin (deg) | 70.5 | 70.4 | 71.1 | 70.9 | 60.0 | 61.1 |
| Follower gain margin (dB) | 31.3 | 32.3 | 22.4 | 20.7 | 20.3 | 20.3 |
| Return ratio at n1, phase margin (deg) | 53.0 | 58.9 | 47.5 | 57.5 | 57.6 | 59.9 |
| Return ratio at n1, gain margin (dB) | 25.9 | 29.2 | 20.5 | 24.5 | 31.7 | 33.8 |

The worst mismatch sample of the n1 phase margin on the extracted core is 56.6 deg at slow_cold with a 1.2 V input, and every loop row is met at slow_hot too.

## 3. Use

The commands below run the follower step at the typical corner, draw the core, and run the whole test, which ends with the sign-off run.

| Command | What it does |
|---|---|
| `make follower` | step bench of the whole buffer at tt, through `signoff sim` |
| `make layout` | draws the amplifier core into build/layout/arbquad_core.gds |
| `make test` | builds the d_cosim library, runs the measurement and logic tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

The tools needed are ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, and signoff. `.ci/run` installs the Debian and Python packages and checks that the rest is present.

signoff is a required tool and is not part of this repository. Its last line decides the result of a run, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4. Layout of the repository

| Folder | Content |
|---|---|
| cells/ | hand-written SPICE of the analog blocks and the top netlist |
| rtl/ | trim logic and its d_cosim wrapper |
| layout/ | Magic script of the amplifier core and its picture script |
| benches/ | ngspice decks of the sign-off rows and their measurement scripts |
| benches/blocks/ | block benches of the bias and the trim DAC, run by hand at each corner |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | measurement tests, logic testbenches and their inputs |
| doc/ | architecture as built, design review, offset spread and design notes |
