# Arbquad architecture as built

## 1. Design

Arbquad buffers a 1.0 V to 1.2 V reference onto the 100 pF reference bus of a SKY130 power-management chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. A unity-gain follower is built around a four-stage amplifier, compensated by one nfet MOSCAP and a differential compensation block (DCB). A five-bit current DAC in the first stage cancels the input offset, and in trim mode a successive-approximation search in SystemVerilog uses the amplifier as its own comparator. This document describes the circuit as built. It replaces the first plan where the two differ, and section 6 lists the differences.

## 2. Blocks and ports

Each block is one hand-written SPICE subcircuit on nfet_01v8, pfet_01v8 and the kit's poly resistors. The table lists them with their currents at tt (27 C, 1.80 V).

| Block | Ports | Content | Current |
|---|---|---|---|
| arbquad_bias | vdd vss vbn vbp idac | beta-multiplier with one res_high_po resistor, start-up branch | 12 uA |
| arbquad_core | vdd vss inp inn vout n2 trima trimb vbn vbp en en_b park | folded S1, S2, S3, S4, DCB, current buffers, MOSCAP, driver switches, park switch, hold gate | 370 uA |
| arbquad_trimdac | vdd vss b4 b3 b2 b1 b0 trim_en idac trima trimb | 31 steered units, half-step unit, input inverters | 3 uA |
| arbquad_trimsw | vdd vss vin vout inn n2 trim_en park en en_b park_on cmp | loop and short gates, enable drivers, park gate, gated sense chain | under 1 uA |
| arbquad_trim | clk rst_n trim_start cmp code[4:0] trim_en park trim_done | search controller, two-flop synchronisers | digital |

The bias block gives vbn (gate of an nfet W = 4 um, L = 2 um diode at 5 uA) and vbp (gate of a pfet W = 8 um, L = 2 um diode at 5 uA), and sources idac (about 1.45 uA) into the DAC.

## 3. Amplifier core

### 3.1 Signal paths

The table gives the stages in signal order.

| Part | Devices | Output | Level at tt |
|---|---|---|---|
| S1 | NMOS pair (W = 20 um, L = 2 um, 5 uA each, 10 uA tail), PMOS fold sources of about 110 uA (W = 704 um, L = 8 um), PMOS cascodes with gates on vss, NMOS cascode mirror of about 105 uA (W = 188 um, L = 7 um) whose cascodes are the current buffers | n1 (high impedance) | 0.6 V |
| S2 | NMOS common source on n1 (1/80 of XMf1, same L = 0.5 um, with a 1/80 copy of the XMf1 footer), PMOS load of half a bias unit | n2 (slow node) | 1.1 V |
| S3 | long NMOS (W = 6 um, L = 12 um) on n2 into a PMOS diode | n3 (low impedance, gain about 0.4) | 0.6 V |
| S4 | PMOS common source on n3, four times the S3 current (about 67 uA), header switch | bus | |
| DCB, n1 branch | NMOS XMf1 (W = 400 um, L = 0.5 um, about 240 uA, gm about 4.9 mS) on n1 through a switch, footer switch, against a PMOS bus current source of about 150 uA with header switch | bus | |
| DCB, n2 branch | NMOS XMf2 (as S3) on n2 into a PMOS mirror that sources into the bus, header switch | bus | |

n1 drives XMf1 and S2, which move the bus in the same direction. n1 and n2 move in antiphase, and the DCB combines XMf1 (sinking on n1) and the n2 branch (sourcing on n2) at the bus. Every path from n1 to the bus inverts, so the paths add.

### 3.2 Compensation

The MOSCAP (nfet W = 360 um, L = 2 um) has its gate on the bus and its channel on x1, the source of the n1-side current buffer. The buffer conveys the Miller current into n1. Node x1 sits near 0.3 V, set by the cascode bias (a 5 uA branch through a res_high_po resistor of about 60 kohm), and it follows the bias current and the resistor over the corners. The gate-to-channel capacitance is about 6 pF in strong inversion but less where the overdrive is smallest, with a 1.0 V input when hot, so the unity-gain frequency moves with it. The row moscap_inversion holds the gate-to-channel voltage at least 50 mV above threshold at every corner (powerup bench), and the follower rows are taken over the whole span. Each current buffer (W = 320 um, L = 1 um) carries about 105 uA, ten times the tail, so it never starves on a slewing edge. Because the bus is an AC ground for the MOSCAP gate, the x1 pole is the buffer transconductance over the MOSCAP capacitance plus the x1 parasitic. The return ratio at n1 also contains the follower loop, so its margin is bounded by the ratio of the follower crossing to the x1 pole. That ratio is the pair transconductance over the buffer transconductance, independent of the MOSCAP, and with both in weak inversion it is the ratio of their currents. The buffer current was doubled for that reason (doc/notes/n1-margin.md).

At high frequency the Miller loop closes through XMf1 alone, an ordinary two-stage loop. n2 is the only slow node of the four-stage path, because S3 runs at low gm/Id into a diode and n3 is a low-impedance node. The four-stage path therefore falls below the XMf1 path with a pole-zero doublet well below the follower crossing, which lies between 2.4 MHz and 4.0 MHz over the corners (loop bench, extracted core). The block benches of the model put that crossing at 0.46 MHz at tt and between 0.10 MHz and 0.46 MHz over the corners, the x1 pole at 19 MHz to 35 MHz and the bus pole at 5.2 MHz to 7.3 MHz (doc/model.md). The hold gate is a small transmission gate, and at slow_cold, where neither device is well on at the n2 level, it reaches about 9 Mohm and puts the n2h pole at 17 kHz. Every loop row holds there, because that pole lies in the four-stage path, far below the crossing.

The DC balance of the bus is set by ratios. XMs2 sets n1 at the gate voltage where it carries its load of half a bias unit, so XMf1 carries about 80 times that. S4 and the n2 branch supply the difference between XMf1 and the bus source, and n2 settles at the level where they do. The table gives the currents that the loop bench prints to its log at tt with a 1.0 V input, read from replica devices on the extracted core's nets (CI run of 2026-12-25 that the README quotes). The n2 branch figure is the current of XMm2, the PMOS mirror device that drives the bus.

| Device | Current |
|---|---|
| XMs2 and its load | 2.8 uA |
| XMf1 | 241 uA |
| bus source | 153 uA |
| S4 | 52 uA |
| n2 branch of the DCB (XMm2) | 12 uA |

n2 sat at 1.11 V on the schematic before the n1 repair, and the loop bench does not print it now; near that level XMs2 and XMf1 see similar drain voltages.

### 3.3 Trim mode

In trim mode (trim_en high) the loop gate from the bus to inn opens (a transmission gate of 20 um NMOS and 40 um PMOS at L = 0.15 um, wide enough that with a 1.0 V input at slow_cold the follower keeps 70.9 deg of margin through it, loop bench with the extracted core), the short gate ties inn to vin, and every bus driver is disabled at its source by 0.5 um long switches, so the undriven bus holds its charge. The switch between n1 and the gate of XMf1 opens, which takes 1.2 pF off n1 and keeps the XMf1 gate at its working level. A hold gate between n2 and n2h (the gates of XMs3 and XMf2) opens as well, so S3, S4 and the n2 branch keep their working currents. The chain n1, S2, n2 is then an open-loop comparator, and a gated inverter chain on n2 gives cmp, high when the trial code is too high.

Both enables come from one inverter on trim_en, so the headers and the footer switch within a nanosecond of each other, the headers first on entry. The top netlist holds a 0.3 pF MIM capacitor from vbp to en_b. When the headers return, bss rises by about 0.6 V and lifts vbp through the gate of the bus source, and the fold sources pass that step into trima, trimb and n1. The falling en_b takes the charge back out of vbp.

## 4. Trim

The DAC steers 31 binary-weighted unit currents (about 45 nA each at tt) between trima and trimb, the two folding nodes of S1. A code step moves one unit across, so the step is two units over gm1 (0.885 mV at tt, 0.722 mV at slow_cold, 1.160 mV at fast_hot, trim_range bench with the extracted core in the CI run that the README quotes). One extra unit sinks from trimb while trim_en is high, so each trial compares the level half a step below its code and the kept code rounds the offset. Code 10000 is the reset value.

The search runs on a 200 kHz clock. After a reset with trim_start high it waits six cycles (30 us) for the bias, on a later rising edge of trim_start two cycles. Each of the five bits then takes three cycles (one to decide, two for the synchroniser), and one more cycle holds the final code before trim_en falls and trim_done rises. A trim from reset release takes 25 clock edges.

In that last cycle park is high. The trim switches pass it to the park switch in the core (park_on) only while trim_en is high, and the switch diode-connects S2. n1 leaves the comparator rail for the level at which XMs2 carries its load, which is within a few millivolts of its working level. When trim_en falls the park switch opens first, and the drivers then return on their held gates as XMfg closes onto the parked n1 and the hold gate closes. The table gives the bus disturbance on the trim bench (six mismatch samples, extracted core, in the CI run that the README quotes).

| Corner | exit_dip_mv | entry_step_mv |
|---|---|---|
| tt | 3.3 to 5.8 | 3.5 to 4.3 |
| slow_cold | 1.7 to 5.7 | 2.8 to 3.6 |
| slow_hot | 5.2 to 10.1 | 1.5 to 2.8 |
| fast_hot | 9.2 to 14.9 | 4.0 to 4.9 |

After the exit the trim bench steps the input through its 1 kohm source to 1.0 V and then 1.2 V, 20 us apart, and reports the worst offset of the three levels.

## 5. Budgets

Current at tt is 452 uA of the 600 uA allowed (powerup bench, extracted core, in the CI run of 2026-12-25 that the README quotes). The untrimmed offset sigma is 2.06 mV at tt and 2.23 mV at slow_cold, from 200 mismatch samples of the whole buffer with the extracted core (`make offset-mc`, doc/offset-mc.md), against a trim range without mismatch of 13.7 mV at tt and 11.2 mV at slow_cold each way. That is above the budget of 1.6 mV and covers 5.0 sigma at slow_cold, though every sample can be trimmed; the figure is on the pending list. The NMOS mirror contributes most, then the fold sources and the input pair, since the n1 repair doubled the current of the first two (doc/notes/offset-spread.md). The slowest settling of a 0.2 V step to 0.1 % is 0.69 us, for the falling step at slow_cold (step bench, same run).

## 6. Layout of the core

The amplifier core is drawn by one Magic Tcl script, layout/arbquad_core.tcl, from the kit's device generators, and `make layout` writes build/layout/arbquad_core.gds. The script reads the device list and nets from cells/arbquad_core.spice, takes each device's drawn form from a size table (width, length, fingers, units), and stops if a device has no size or a size names no device. The devices stand in five rows, three of NMOS below a band of horizontal metal2 tracks, one per net, and two of PMOS above it; each terminal drops to its track on a straight metal3 line, or on metal4 from the outer rows. Every port and every net that a bench reads is labelled on its track in the top cell.

- The input pair XM1 and XM2 is an ABBA array of two units each with a dummy at each end, so the two devices share a centroid along the row.
- The fold sources XMpf1 and XMpf2 (four units each) and the NMOS mirror XMn3 and XMn4 (two units each), the largest offset contributors, are ABBA arrays with dummies in the same way.
- XMs2 stands beside XMf1 in the same orientation and at the same finger width, so that their 1:80 ratio holds.
- A mirror copy keeps the finger width of its reference: XMpcb the 8 um of the bias reference, XMd3 the 10 um of XMs4. With two 4 um fingers XMpcb carried enough extra current to take the follower margin at fast_hot down to 54 deg.
- Every generator instance has its own guard ring, and no diffusion lies more than 15 um from a tap.

The core measures 167.8 um by 236.5 um, 39,688 um2 (figure arbquad_core.area_um2 of `signoff run signoff/arbquad_core.toml`). This is reported and is not a limit. The fold sources, at 704 um by 8 um each since the n1 repair, set the height of the top row. The sign-off of the core runs KLayout and Magic DRC, LVS with Netgen, and a capacitance-only extraction, and its row core_gain runs on the extracted core with the other blocks as schematics. Summed over the coupling capacitors of that extraction (build/signoff/arbquad_core/netlists/arbquad_core.spice), the largest wire capacitances apart from the rails are on vbp (606 fF), vout (244 fF), trimb (244 fF), trima (224 fF), d2 (215 fF) and x1 (178 fF); n1 has 78 fF and n1g 29 fF.

## 7. Differences from the first plan

The list below gives each change and its reason.

- S1 is folded. With the pair drains on n1, the input device kept Vgs(XMf1) + Vgs(M1) - vin, below zero at fast_hot with a 1.2 V input.
- S3 is an NMOS at low gm/Id into a diode, and the sense chain reads n2. With a current-source load n3 was a second slow node, and the four-stage path cancelled the fast path and oscillated.
- The n2 branch of the DCB is an NMOS into a PMOS mirror, because n2 now sits at an NMOS level.
- The bus drivers are disabled by source switches rather than by pulling the bus source gate to vdd, which would dump 5 pF onto vbp at the exit from trim. The switches are 0.5 um long, since 0.15 um switches leaked enough at 125 C to move the bus by 0.7 V during a trim.
- The extra DAC unit acts only during the search, on the trimb side.
- The MOSCAP is 720 um2 (about 6 pF in strong inversion) and the buffers carry about 105 uA, ten times the tail, for the margin of the inner loop and the follower.
- XMf1 takes its gate through a switch that opens in trim mode, so the comparator is fast enough to resolve the last bit.
- The trim logic has a park output and the core a park switch and a hold gate, so the bus drivers return at their working currents (doc/notes/trim-exit-dip.md).
