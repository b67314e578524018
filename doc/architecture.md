# Arbquad architecture as built

## 1. Design

Arbquad buffers a 1.0 V to 1.2 V reference onto the 100 pF reference bus of a SKY130 power-management chip, from a 1.62 V to 1.98 V supply at -40 C to 125 C. A unity-gain follower is built around a four-stage amplifier, compensated by one nfet MOSCAP and a differential compensation block (DCB). A five-bit current DAC in the first stage cancels the input offset, and in trim mode a successive-approximation search in SystemVerilog uses the amplifier as its own comparator. Two modes sit beside the plain trimmed mode, which is the default: power-down (ena low) and a chopped input stage (chop high). This document describes the circuit as built. It replaces the first plan where the two differ, and section 9 lists the differences.

## 2. Blocks and ports

Each block is one hand-written SPICE subcircuit on nfet_01v8, pfet_01v8 and the kit's poly resistors. The table lists them with their currents at tt (27 C, 1.80 V).

| Block | Ports | Content | Current |
|---|---|---|---|
| arbquad_bias_pd | vdd vss vbn vbp idac sleep awake bias_wait | beta-multiplier with one res_high_po resistor, start-up branch, DAC current with a PTAT and a CTAT part, power-down switches, wake-up ramp | 18 uA |
| arbquad_core | vdd vss inp inn vout n2 trima trimb vbn vbp en en_b park sleep p1 p1b p2 p2b | folded S1, S2, S3, S4, DCB, current buffers, MOSCAP, driver switches, park switch, hold gate, n1 floor clamp, chopper switches, n2h pull-down | 370 uA |
| arbquad_trimdac | vdd vss b4 b3 b2 b1 b0 trim_en idac trima trimb | 31 steered units, half-step unit, input inverters | 3 uA |
| arbquad_trimsw | vdd vss vin vout inn n2 trim_en park en en_b park_on cmp bias_wait awake | loop and short gates, enable drivers, park gate, gated sense chain | under 1 uA |
| arbquad_chopdrv | vdd vss chop chop_clk p1 p1b p2 p2b smp smp_b run run_b | non-overlapping chopper phases, sample pulse | dynamic only |
| arbquad_chop | vdd vss vin vout vbn run run_b p1 p1b p2 p2b smp smp_b trima trimb | ripple correction of the chopped stage, off while chop is low | about 1.5 uA in chop mode |
| arbquad_trim | clk rst_n trim_start cmp ena chop code[4:0] trim_en park trim_done chop_clk | search controller, two-flop synchronisers, power-down rule, chopper clock divider | digital |

arbquad_bias, a five-pin wrapper of arbquad_bias_pd with power-down held off, remains for the block benches of the bias.

The bias block gives vbn (gate of an nfet W = 4 um, L = 2 um diode at 5 uA) and vbp (gate of a pfet W = 8 um, L = 2 um diode at 5 uA), and sources idac (about 1.47 uA at tt) into the DAC. idac is a copy of 0.4 IREF less a third of the current of a three-unit diode that has a res_high_po resistor across it, so it is a PTAT part plus a part of Vgs over a resistor of the kind that sets IREF, which falls with temperature. Section 4 gives the reason.

## 3. Amplifier core

### 3.1 Signal paths

The table gives the stages in signal order.

| Part | Devices | Output | Level at tt |
|---|---|---|---|
| S1 | NMOS pair (W = 20 um, L = 2 um, 5 uA each, 10 uA tail), PMOS fold sources of about 110 uA (W = 704 um, L = 8 um), PMOS cascodes with gates on vss, NMOS cascode mirror of about 105 uA (W = 188 um, L = 7 um) whose cascodes are the current buffers | n1 (high impedance) | 0.6 V |
| S2 | NMOS common source on n1 (1/80 of XMf1, one finger of the same 5 um and L = 0.5 um, with a 1/80 copy of the XMf1 footer), PMOS load of half a bias unit | n2 (slow node) | 1.0 V |
| S3 | long NMOS (W = 6 um, L = 12 um) on n2 into a PMOS diode | n3 (low impedance, gain about 0.4) | 0.6 V |
| S4 | PMOS common source on n3, eight times the S3 current (about 64 uA at tt), header switch | bus | |
| DCB, n1 branch | NMOS XMf1 (80 fingers of 5 um, L = 0.5 um, about 225 uA, gm about 4.9 mS) on n1 through a switch, footer switch, against a PMOS bus current source of about 150 uA with header switch | bus | |
| DCB, n2 branch | NMOS XMf2 (as S3) on n2 into a PMOS mirror that sources into the bus, header switch | bus | |

n1 drives XMf1 and S2, which move the bus in the same direction. n1 and n2 move in antiphase, and the DCB combines XMf1 (sinking on n1) and the n2 branch (sourcing on n2) at the bus. Every path from n1 to the bus inverts, so the paths add.

S4 runs at eight times the S3 current. At four times, S3 carried 22 uA at fast_hot_low (1.62 V, 125 C), XMs3 fell into triode, n2 rose to 0.35 V under vdd, and the gain fell to 102 dB (doc/notes/fast-hot-low-gain.md).

An n1 floor clamp holds n1 within about 50 mV of its working level in normal mode. Four copies of XMs2 on n1g sink a current of half a bias unit, and once n1 falls far enough that they cannot, the shortfall is mirrored eight times into n1 (at most 16 uA to 32 uA). Without it, the tail current pulled n1 onto x1 when the bias started late in a fast supply ramp, and the bus overshot by up to 0.3 V while n1 climbed back (doc/notes/startup-overshoot.md). In normal operation the copies carry four times the clamp current, so the mirrors are off. A header on en_b turns the clamp off in trim mode, where it set the comparator oscillating near its threshold.

### 3.2 Compensation

The MOSCAP (nfet, 16 fingers of 22.5 um, L = 2 um) has its gate on the bus and its channel on x1, the source of the n1-side current buffer. The buffer conveys the Miller current into n1. Node x1 sits near 0.3 V, set by the cascode bias (a 5 uA branch through a res_high_po resistor of about 60 kohm), and it follows the bias current and the resistor over the corners. The gate-to-channel capacitance is about 6 pF in strong inversion but less where the overdrive is smallest, with a 1.0 V input when hot, so the unity-gain frequency moves with it. The row moscap_inversion holds the gate-to-channel voltage at least 50 mV above threshold at every corner (powerup bench), and the follower rows are taken over the whole span. Each current buffer (16 fingers of 20 um, L = 1 um) carries about 105 uA, ten times the tail, so it never starves on a slewing edge. Because the bus is an AC ground for the MOSCAP gate, the x1 pole is the buffer transconductance over the MOSCAP capacitance plus the x1 parasitic. The return ratio at n1 also contains the follower loop, so its margin is bounded by the ratio of the follower crossing to the x1 pole. That ratio is the pair transconductance over the buffer transconductance, independent of the MOSCAP, and with both in weak inversion it is the ratio of their currents. The buffer current was doubled for that reason (doc/notes/n1-margin.md). The buffers are common-gate stages only while their gate vcb holds still. Fed through about 70 kohm, vcb had its pole below the unity-gain frequency, and on the drawn core, which couples 24 fF of n1 onto it, the follower margin at fast_hot on a 120 pF bus fell to 54.1 deg. An nfet of 320 um2 (XMcbc, about 2.7 pF) now decouples vcb to vss, which gave 59.7 deg there; it is a bias decoupling device, and the MOSCAP remains the only compensation capacitor (doc/notes/cascode-gate-decoupling.md).

At high frequency the Miller loop closes through XMf1 alone, an ordinary two-stage loop. n2 is the only slow node of the four-stage path, because S3 runs at low gm/Id into a diode and n3 is a low-impedance node. The four-stage path therefore falls below the XMf1 path with a pole-zero doublet well below the follower crossing, which lies between 2.36 MHz and 4.08 MHz over the corners (loop bench, extracted core, CI run that the README quotes). The block benches of the model put that crossing at 0.46 MHz at tt and between 0.10 MHz and 0.46 MHz over the corners, the x1 pole at 19 MHz to 35 MHz and the bus pole at 5.2 MHz to 7.3 MHz (doc/model.md). The hold gate is a small transmission gate, and at slow_cold, where neither device is well on at the n2 level, it reaches about 9 Mohm and puts the n2h pole at 17 kHz. Every loop row holds there, because that pole lies in the four-stage path, far below the crossing.

The DC balance of the bus is set by ratios. XMs2 sets n1 at the gate voltage where it carries its load of half a bias unit, so XMf1 carries about 80 times that. S4 and the n2 branch supply the difference between XMf1 and the bus source, and n2 settles at the level where they do. The table gives the currents that the loop bench prints to its log at tt with a 1.0 V input, read from replica devices on the extracted core's nets (CI run of 2026-12-25 that the README quotes). The n2 branch figure is the current of XMm2, the PMOS mirror device that drives the bus.

| Device | Current |
|---|---|
| XMs2 and its load | 2.8 uA |
| XMf1 | 229 uA |
| bus source | 157 uA |
| S4 | 64 uA |
| n2 branch of the DCB (XMm2) | 8 uA |

n2 sits at 0.92 V in the same run, close to the bus, so XMs2 and XMf1 see similar drain voltages. Because every core device is written as its drawn fingers, XMf1 carries 81 times the current of XMs2 on the schematic as on the extraction.

### 3.3 Trim mode

In trim mode (trim_en high) the loop gate from the bus to inn opens (a transmission gate of 20 um NMOS and 40 um PMOS at L = 0.15 um, wide enough that with a 1.0 V input at slow_cold the follower keeps 69.4 deg of margin through it, loop bench with the extracted core in the CI run that the README quotes), the short gate ties inn to vin, and every bus driver is disabled at its source by 0.5 um long switches, so the undriven bus holds its charge. The switch XMfg between n1 and the gate of XMf1 (two 4 um fingers at L = 0.5 um, which leak about half as much onto the held gate at ff and 125 C as one 4 um device at L = 0.15 um did) opens, which takes 1.2 pF off n1 and keeps the XMf1 gate at its working level. A hold gate between n2 and n2h (the gates of XMs3 and XMf2) opens as well, so S3, S4 and the n2 branch keep their working currents. The chain n1, S2, n2 is then an open-loop comparator, and a gated inverter chain on n2 gives cmp, high when the trial code is too high.

Both enables come from one inverter on trim_en, so the headers and the footer switch within a nanosecond of each other, the headers first on entry. The top netlist holds a 0.3 pF MIM capacitor from vbp to en_b. When the headers return, bss rises by about 0.6 V and lifts vbp through the gate of the bus source, and the fold sources pass that step into trima, trimb and n1. The falling en_b takes the charge back out of vbp.

## 4. Trim

The DAC steers 31 binary-weighted unit currents (about 46 nA each at tt) between trima and trimb, the two folding nodes of S1. A code step moves one unit across, so the step is two units over gm1 (0.907 mV at tt and 0.897 mV to 0.913 mV over the five corners, trim_range bench with the extracted core in the CI run that the README quotes). One extra unit sinks from trimb while trim_en is high, so each trial compares the level half a step below its code and the kept code rounds the offset. Code 10000 is the reset value.

The pair runs in weak inversion, so gm1 is its current over n UT and a step made from a plain copy of IREF grows with absolute temperature, while the threshold mismatch that the code cancels does not. A code set at 27 C on the tester then moved by about a quarter of its correction at 125 C. The DAC current therefore has a CTAT part (section 2), and the step drifts by less than 2 % from -40 C to 125 C at every corner (benches/blocks/trim_step_temp.sp, doc/notes/trim-temperature.md).

The search runs on a 200 kHz clock. Reset is released through a two-flop synchroniser. After a reset with trim_start high the logic waits six cycles (30 us) for the bias, on a later rising edge of trim_start two cycles. Each of the five bits then takes four cycles, one with S2 parked, one for the comparator and two for the synchroniser, and one more cycle holds the final code before trim_en falls and trim_done rises. A trim from reset release takes 32 clock edges (160 us), of which trim_en is high for 27 cycles.

park is high in the first cycle of every trial and in the last cycle. The trim switches pass it to the park switch in the core (park_on) only while trim_en is high, and the switch diode-connects S2. n1 leaves the comparator rail for the level at which XMs2 carries its load, which is within a few millivolts of its working level and of the comparator threshold. Each decision therefore starts near the threshold, not from the rail that the last one left, where a decision within half a step of the threshold did not finish in its cycle (doc/notes/trim-comparator-speed.md). In the last cycle the same park sets n1 for the return of the drivers. When trim_en falls the park switch opens first, and the drivers then return on their held gates as XMfg closes onto the parked n1 and the hold gate closes. The table gives the bus disturbance on the trim bench (six mismatch samples, extracted core, in the CI run that the README quotes).

| Corner | exit_dip_mv | entry_step_mv |
|---|---|---|
| tt | 4.3 to 10.0 | 4.5 to 4.9 |
| slow_cold | 3.1 to 9.9 | 3.4 to 3.8 |
| slow_hot | 4.3 to 12.1 | 2.5 to 3.2 |
| fast_hot | 9.3 to 15.4 | 5.4 to 5.9 |
| fast_hot_low | 7.2 to 14.4 | 4.3 to 5.0 |

After the exit the trim bench steps the input through its 1 kohm source to 1.0 V and then 1.2 V, 20 us apart, and reports the worst offset of the three levels. The tester-trim bench runs the same search at 27 C, holds the code, and reads the offset at -40 C, 27 C and 125 C in the same ngspice run, so one mismatch draw serves the trim and the reads.

## 5. Power-down

ena is high to run. Two inverters in the top netlist make sleep (high in power-down) and awake from it. In power-down the bias pulls vbp to vdd and vbn to vss and turns off its start-up pull-up, so every current of the core, the DAC current and the ripple correction stop. XMhs in the core pulls n2h to vss, because with the hold gate open n2h would float and turn on S3 and the n2 branch. en is low and en_b high, as in trim mode, so the drivers are off at their sources and the bus is left at high impedance. The short gate then joins vin to the gate of XM2 only, so the input draws no current. The sense chain has its own enable from trim_en and awake. The trim logic stays powered and keeps its code, and its chopper clock stops (doc/notes/power-down.md).

When ena rises the bias restarts. The fold sources reach their current before the cascode bias vcb, which one 5 uA unit charges into about 5 pF, so n1 rises to 1.5 V or more for a few hundred nanoseconds. With the drivers enabled at once, XMf1 pulled a bus held at 1.0 V by another source down to a few millivolts. The bias therefore holds bias_wait high until a copy of the XMpcb current has charged a 1.9 pF MIM ramp, 1.8 us to 3.0 us after ena, and the drivers and XMfg wait for it with S2 parked, as at the end of a trim (doc/notes/wake-dip.md).

The trim logic takes ena through a two-flop synchroniser. Power-down during a search leaves code 10000 with trim_done low and runs the search again from its start after wake-up. A trim requested in power-down waits for wake-up. The first search after a wake-up waits the six cycles of the first search after reset, so a wake-up with a trim pending ends 30 clock edges (150 us) after ena rises (doc/notes/power-down-logic.md).

## 6. Chop mode

With chop high the input pair, the fold sources and the NMOS mirror are chopped at 100 kHz, the trim logic's 200 kHz clock divided by two in rtl/arbquad_chopclk.sv. The fold sources share their gate and so do the mirror devices, so only their drains change sides, into the sources of the cascodes XMpc1/XMpc2 and XMcb1/XMcb2, which are low-impedance nodes. The pair's gates change sides as well. Phase 1 is the plain connection and holds while chop is low. The gate switches break before they make, because both on would tie vin to the bus. The drain switches carry the 110 uA fold and mirror currents and make before they break, so those currents always have a path. The phase driver arbquad_chopdrv makes the non-overlap with a cross-coupled NOR pair, a gap of a few tenths of a nanosecond (doc/notes/chopper-gap.md). Dummy switches of a fraction of a switch sit on ca, cb, x1 and x2 to take back the charge of the switch edges.

The trim DAC injects at trima and trimb, inside the chopper, so its correction is chopped with the offset it cancels and the bus average does not depend on the code. The follower passes the chopped offset onto the bus as a square wave, since 100 kHz lies far inside its 2.4 MHz bandwidth. The ripple correction arbquad_chop compares the bus with vin in a small fully differential pair whose outputs change sides with the phases, integrates the result on two 1.5 pF capacitors, samples them once per period onto hold capacitors and steers up to about 12 mV of input-referred correction into trima and trimb. The sense stage's own offset leaves a triangle on the integrators, which the once-per-period sample keeps off the bus (doc/notes/chopper.md).

The edge spikes that the drain switches leave, a residual offset at 125 C that the chopper does not modulate, and the correction's response to an input step keep three chop-mode rows unmet. Their attempts are in doc/notes/chopper-ripple.md, and the rows stand on the pending list.

## 7. Budgets

Current at tt is 454 uA of the 600 uA allowed (powerup bench, extracted core, in the CI run of 2026-12-25 that the README quotes). The untrimmed offset sigma is 2.00 mV at tt and 2.13 mV at slow_cold, from the 48 fixed-seed samples that the model bench of the same run draws at each corner, against a trim range without mismatch of at least 13.8 mV each way at every corner. That is above the budget of 1.6 mV and covers 6.5 sigma at slow_cold, though every sample can be trimmed; the figure is on the pending list. The last 200-sample runs of `make offset-mc` (doc/offset-mc.md) were made before the DAC current, S4 and the clamp changed. The NMOS mirror contributes most, then the fold sources and the input pair, since the n1 repair doubled the current of the first two (doc/notes/offset-spread.md). The slowest settling of a 0.2 V step to 0.1 % is 0.75 us, for the falling step at slow_cold (step bench, same run).

## 8. Layout of the core

The amplifier core is drawn by one Magic Tcl script, layout/arbquad_core.tcl, from the kit's device generators, and `make layout` writes build/layout/arbquad_core.gds. The script reads the device list and nets from cells/arbquad_core.spice, takes each device's drawn form from a size table (width, length, fingers, units), and stops if a device has no size, a size names no device, or the finger width and count of the schematic differ from the table. The devices stand in five rows, three of NMOS below a band of horizontal metal2 tracks, one per net, and two of PMOS above it; each terminal drops to its track on a straight metal3 line, or on metal4 from the outer rows. Every port and every net that a bench reads is labelled on its track in the top cell.

- The input pair XM1 and XM2 is an ABBA array of two units each with a dummy at each end, so the two devices share a centroid along the row.
- The fold sources XMpf1 and XMpf2 (four units each) and the NMOS mirror XMn3 and XMn4 (two units each), the largest offset contributors, are ABBA arrays with dummies in the same way.
- XMs2 stands beside XMf1 in the same orientation and at the same finger width, so that their 1:80 ratio holds.
- A mirror copy keeps the finger width of its reference: XMpcb the 8 um of the bias reference, XMd3 the 10 um of XMs4. With two 4 um fingers XMpcb carried enough extra current to take the follower margin at fast_hot down to 54 deg.
- The four copies of XMs2 in the n1 floor clamp stand beside XMs2, and the clamp's mirrors beside the S2 load.
- Every generator instance has its own guard ring, and no diffusion lies more than 15 um from a tap.

The core measures 253.0 um by 250.0 um, 63,430 um2 (figure arbquad_core.area_um2 of `signoff run signoff/arbquad_core.toml --only drc,lvs`, 2026-12-25), against 47,463 um2 before the chopper switches and the power-down pull-down were added and 39,688 um2 before S4 was doubled and the clamp was added. Small switches are placed right of the device that they serve (doc/notes/core-script-repairs.md), and the chopper's phase tracks lie at the bottom of the routing band, away from n1, d2 and n2. The area is reported and is not a limit. The fold sources, at 704 um by 8 um each since the n1 repair, set the height of the top row. The sign-off of the core runs KLayout and Magic DRC, LVS with Netgen, and a capacitance-only extraction, and its row core_gain runs on the extracted core with the other blocks as schematics. Summed over the coupling capacitors of the extraction before the clamp was added, the largest wire capacitances apart from the rails were on vbp (606 fF), vout (244 fF), trimb (244 fF), trima (224 fF), d2 (215 fF) and x1 (178 fF), and n1 had 78 fF and n1g 29 fF. Of the n1 group, about 12 fF couples to n2 and n2h, mostly between the adjacent n1g and n2 tracks (doc/notes/n1-margin.md).

## 9. Differences from the first plan

The list below gives each change and its reason.

- S1 is folded. With the pair drains on n1, the input device kept Vgs(XMf1) + Vgs(M1) - vin, below zero at fast_hot with a 1.2 V input.
- S3 is an NMOS at low gm/Id into a diode, and the sense chain reads n2. With a current-source load n3 was a second slow node, and the four-stage path cancelled the fast path and oscillated.
- The n2 branch of the DCB is an NMOS into a PMOS mirror, because n2 now sits at an NMOS level.
- The bus drivers are disabled by source switches rather than by pulling the bus source gate to vdd, which would dump 5 pF onto vbp at the exit from trim. The switches are 0.5 um long, since 0.15 um switches leaked enough at 125 C to move the bus by 0.7 V during a trim.
- The extra DAC unit acts only during the search, on the trimb side.
- The MOSCAP is 720 um2 (about 6 pF in strong inversion) and the buffers carry about 105 uA, ten times the tail, for the margin of the inner loop and the follower.
- XMf1 takes its gate through a switch that opens in trim mode, so the comparator is fast enough to resolve the last bit.
- The trim logic has a park output and the core a park switch and a hold gate, so the bus drivers return at their working currents (doc/notes/trim-exit-dip.md). park also starts every trial, so each decision starts near the threshold.
- S4 runs at eight times the S3 current, for the gain at 1.62 V and 125 C.
- An n1 floor clamp, off in trim mode, keeps the bus from overshooting at start-up.
- The DAC current has a CTAT part, so a code set on the tester at 27 C holds from -40 C to 125 C.
- Every core device is written as its drawn fingers in the schematic, because the kit's models depend on finger width.
- Reset is released through a two-flop synchroniser.
