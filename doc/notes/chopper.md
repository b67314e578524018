# Chopped input stage

## 1. Design

In chop mode (chop high) the offset and low-frequency noise of the first stage are modulated to the chopper frequency. The devices that set them are the input pair XM1/XM2, the fold sources XMpf1/XMpf2 and the NMOS mirror XMn3/XMn4, so all three are chopped. The table lists the switches, all in cells/arbquad_core.spice.

| Switches | Devices | Node pair | Order |
|---|---|---|---|
| XMga to XMgd | transmission gates, 10 um NMOS and 20 um PMOS at L = 0.15 um | pair gates g1, g2 to inp, inn | break before make |
| XMsa1, XMsb1, XMsa2, XMsb2 | PMOS, 40 um at L = 0.15 um, with 20 um dummies XMdca1 to XMdcb2 | trima, trimb to the cascode sources ca, cb | make before break |
| XMsm1 to XMsm4 | NMOS, 4 um at L = 0.15 um, with 3 um dummies XMdx1a to XMdx2b | mirror drains m4, m3 to the cascode sources x1, x2 | make before break |

The core gained the ports p1, p1b, p2 and p2b, and the nets g1, g2 (pair gates), ca, cb (fold cascode sources) and m3, m4 (mirror drains). The new devices are to be drawn beside the devices they serve: the gate switches beside XM1 and XM2, the fold switches between XMpf1/XMpf2 and XMpc1/XMpc2, the mirror switches between XMn3/XMn4 and XMcb1/XMcb2, and each dummy beside the switch it serves. Until then every row of chop mode runs with `--schematic`.

The fold sources share their gate vbp and the mirror devices share d2, so only their drains change sides, into the sources of the cascodes XMpc1/XMpc2 and XMcb1/XMcb2, which are low-impedance nodes. The pair drains share the fold nodes trima and trimb with the fold sources and change sides with them. Phase 1 is the plain connection, so the plain mode (chop low) holds phase 1 and its only change is the series resistance of the switches: about 11 mV across the fold switches and 14 mV across the mirror switches at slow_cold with a 1.0 V input (an operating point of the whole buffer, run with ngspice directly on 2026-12-25).

The gate switches must never conduct together, which would tie vin to the bus, so they open before the other phase closes. The drain switches carry the 110 uA fold and mirror currents and must never leave them without a path, so each is held off by the opposite phase and conducts through the gap (doc/notes/chopper-gap.md).

The trim DAC injects at trima and trimb, inside the chopper. Its correction is then chopped together with the offset that it cancels, and the bus average does not depend on the code. Outside the chopper it would add a fixed offset in chop mode, at least the half step of code 10000. Inside, a residual becomes a ripple of twice its size, which the ripple correction removes.

## 2. Chopper clock

The trim logic divides its 200 kHz clock by two in rtl/arbquad_chopclk.sv, which gives 100 kHz with an exact half duty cycle whatever the duty of the clock. chop passes a two-flop synchroniser, and chop_clk rests low while chop is low and in reset. 100 kHz is well above the 1/f corner of the chopped devices and well below the 2.4 MHz crossing of the follower, and it keeps the chop bench to ten periods a temperature. The transistor driver cells/arbquad_chopdrv.spice makes the phases. Phase 2 is asked for while chop is high and chop_clk low.

## 3. Ripple correction

The follower passes the chopped offset onto the bus as a square wave at 100 kHz. The correction (cells/arbquad_chop.spice) is a ripple-reduction loop:

- a small pair compares the bus with vin, and its drains with their loads change sides with the chopper phases, so the ripple arrives as a steady current and the sense offset as a square wave;
- two 1.5 pF integrators, held at vin by a common-mode loop, integrate that current;
- a pulse at the start of each phase 1, made by a slow inverter in the driver, samples the integrators onto two 0.3 pF hold capacitors; it lasts 36 ns at tt, 50 ns at slow_cold, 33 ns at fast_hot and 41 ns at fast_hot_low (the driver alone, with 0.3 pF on each phase line, run with ngspice directly on 2026-12-25);
- a degenerated pair with a 1.25 uA tail steers the correction between trima and trimb, about 12 mV at the input, enough for the untrimmed offset;
- a window detector freezes the integrators while the bus is more than about 50 mV from vin, as after an input step, and for about 350 ns after it returns.

The window pair compares the bus with vin, and each of its drains is loaded by 0.6 of its 2.5 uA tail, so either drain falls once the pair is that far out of balance. Its output sets the node rel, which then falls on a 0.25 uA sink through 0.1 pF, which holds the freeze over the tail of the step. While frozen, the bus-side gate of the sense pair is switched from the bus to vin, so the pair sees no error and the integrators keep their value. The two gate switches are broken before made, because both on would tie vin to the bus. Cutting the sense tail and loads instead left the pair gates to pull the tail node up with the step, and that charge reached one integrator (8 mV in 200 ns, against 46 mV without a freeze, in a test of the cell alone with the bus following a 0.2 V step with a 150 ns time constant, run with ngspice directly on 2026-12-25). The table gives the window of the cell alone (DC sweep of the bus at vin = 1.0 V, tt, same date).

| Temperature | Low edge (mV) | High edge (mV) |
|---|---|---|
| -40 C | -46.3 | 45.6 |
| 27 C | -48.3 | 47.5 |
| 125 C | -55.1 | 53.9 |

The window lies well above the 12 mV reach of the correction and the edge excursions of the bus against vin (within 30 mV on the drawn core, section 5 of Ripple, offset and settling in chop mode), so it does not fire in steady operation. The same sweep with the models and supply of slow_cold, fast_hot and fast_hot_low put the edges between 41.5 mV and 59.5 mV from vin.

While chop is low the window pair and its reference are off, wa and wb are held high and rel low, so the bus-side gate of the sense pair stays on the bus and the correction draws nothing at trima and trimb beyond the 2.6 pA of leakage it had before. The added logic leaks, however, most through the PMOS of each inverter whose output rests low. Four of them are 0.5 um long for that reason, while the pull-up of rel keeps its short channel to set the freeze within a few nanoseconds. The cell alone in power-down (vbn at 0 V, tt models, operating point run with ngspice directly on 2026-12-25) draws 0.34 nA at 27 C and 29 nA at 125 C, against 0.04 nA and 0.75 nA without the freeze, and 1.3 nA and 117 nA with every inverter short. The wakeup bench at tt (`signoff sim signoff/arbquad.toml wakeup --corner tt --samples 0 -j 1`, same date) read a power-down current of 8.92 nA, against 8.61 nA without the freeze (a copy of commit 2575ff8) and 9.88 nA with every inverter short (commit 80c69ed), with sleep_current_tt at most 10 nA.

The sense offset leaves a triangle on the integrators, but the hold capacitors see it at the same point of every period, so the correction is still through each period. A continuous integrator would have put the triangle on the bus. A synchronised notch needs precise timing, and a digital up/down correction needs a comparator and a fine DAC, which the plain mode does not have. With 3 pF integrators the ripple fell by a factor of 0.64 a period at tt, a loop gain of 0.36. The integrators were then halved to 1.5 pF, for about twice that.

Every part of the correction is off while chop is low, and its capacitors rest at vin, so it starts from zero when chop rises. The correction needs no trim: the chop bench holds code 10000 at all three temperatures.

## 4. Failures met

- With the sense tail running in the plain mode, its output current flowed into vin through the reset switch and closed a second loop from the bus to the input, and the loop bench read -180 degrees at DC at slow_cold (`signoff sim signoff/arbquad.toml loop --corner slow_cold --schematic`, 2026-12-25). The sense and common-mode tails now switch off with chop.
- With one integrator and a PMOS mirror load, the integrator and the mirror diode sat 0.2 V apart. The demodulator first made before it broke, which shorted them at every edge, and after that change the mirror still gave a drain-voltage error that did not change sign with the phase. The loop settled with 4.5 mV of ripple left at tt. The sense stage is now fully differential with a common-mode loop, so both drains sit at vin.
- At 125 C the floating hold capacitors of a clock held still leaked toward the integrators and closed the correction as a loop around the amplifier at DC, and the loop bench read a gain of 0.7 dB at fast_hot in phase 1. The loop bench now ties them to vin when it holds a phase, as the sampled loop does within the follower bandwidth.

The ripple and edge spikes that remain are described in doc/notes/chopper-ripple.md.

## 5. Plain mode and held phases

With chop low the loop, step, power-up, trim-range and supply-rejection benches meet every row at the five corners on the schematic core (`signoff sim signoff/arbquad.toml BENCH --corner CORNER --schematic --samples 0 -j 1`, 2026-12-25, on the circuit of commit 288cff3). The switches cost gain and margin where headroom is least. The table compares the loop bench on the schematic before the chopper (commit 66690f0) and with it, at fast_hot_low.

| Figure | Before | With the chopper |
|---|---|---|
| Open-loop DC gain, 1.2 V (dB) | 109.0 | 105.7 |
| Follower phase margin, 1.0 V (deg) | 63.0 | 61.3 |
| Follower phase margin, 120 pF, 1.0 V (deg) | 59.5 | 57.8 |

With the chopper held in phase 1 or phase 2 (loop bench parameter phase) the tightest rows are the gain of 100.4 dB at fast_hot_low in phase 2 with a 1.2 V input, the follower margin of 60.5 deg at fast_hot, and the n1 margin of 53.6 deg at slow_cold. Doubling the fold switches gained 0.1 dB at fast_hot_low, so the gain is lost across the mirror switches, which lower the drain of XMn3 and XMn4 by 14 mV. On six samples at fast_hot_low the plain-mode gain was 104.4 dB at least (commit cf3bb9a). A trim at tt ended on code 16 with 0.39 mV left and an exit dip of 5.4 mV (trim bench, no samples, commit c6e03c4). On the final circuit (commit cf3bb9a, no samples) a trim at fast_hot left 0.28 mV with an exit dip of 12.8 mV and an entry step of 5.6 mV, and the tester trim at tt read 0.42 mV at worst over -40 C, 27 C and 125 C.
