Arbquad design review
=====================

The plan was read by reviewers who had no part in it and who worked concrete cases through it by hand. A first review gave R1 to R9, which were folded into the plan before any design work. A second review of the plan and the specification gave C1 to C5. A third review, of the architecture as built (doc/architecture.md) and the specification, gave A1 to A5. A review of the landed circuit gave B1 to B4, and a review of the plan for drawing the core and for the model gave P1 to P5, all of which are closed. A review of the signed-off buffer gave S1 to S10, and a review of the plan for the modes and the drawn macro gave Q1 to Q8. S1 to S8, S10, Q1, Q7 and Q8 are closed here, and Q6 was closed before. The repairs of Q2 and Q3 are built, but the rows that cover them (chop_ripple, chop_offset and chop_settling) are unmet and stand on the pending list. S9 and Q4 belong to the drawn macro and are not yet built, and Q5 needed no change. D1, found later by runs outside the benches, changed the documents alone. The table gives each failing case, its severity, the fix or the reason for none, the row or run that covers it, and what that run showed. Unless a row says otherwise, the figures of rows R1 to P5 come from the ``signoff run signoff/arbquad.toml`` of one ``.ci/run`` on a clean clone at commit bf10b16 on 2026-12-25 (04:32:10 UTC to 04:39:39 UTC), with the amplifier core as its extraction from the drawn layout and the other blocks as schematics, and the offset spread from ``make offset-mc`` on the same day (doc/offset-mc.md). The figures of rows S1 to S8 and Q6 come from the ``.ci/run`` on a clean clone at commit 7e76e4f on 2026-12-25 (09:29:41 UTC to 10:09:48 UTC), under the same conditions with five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering row or run
     - Figure
   * - R1
     - One MOSCAP around three gain stages leaves a right-half-plane pole pair near 10 MHz to 35 MHz.
     - serious
     - The DCB drives the bus from n1 through one stage, so the Miller loop is a two-stage loop at high frequency. In the built core n2 is the only slow node of the four-stage path (S3 at low gm/Id into a diode), so that path falls below the XMf1 path near 1.5 MHz. The current buffers run at about 105 uA to keep the x1 pole above the n1 crossing (B1).
     - loop bench n1_pm_deg and n1_gm_db, step bench at every corner
     - n1 return ratio 58.9 deg and 29.2 dB at tt, 57.5 deg at worst (slow_cold, 1.2 V); step settles in 0.54 us at tt
   * - R2
     - A follower break alone cannot see R1.
     - serious
     - The loop bench adds a Tian probe across a link resistor on n1, which every loop crosses.
     - loop bench, n1 rows
     - follower 70.4 deg with the n1 ratio at 59.7 deg (tt, 1.0 V)
   * - R3
     - S1 has no headroom at slow_cold with a 1.2 V input.
     - serious
     - S1 is folded (see C1), so the pair drain sits one PMOS source-gate voltage below vdd.
     - powerup bench pair_vds_mv at every corner
     - 781 mV at tt; 654 mV at slow_hot
   * - R4
     - Offset sigma of 3 mV to 7 mV leaves the 9.5 mV range short.
     - serious
     - The fold sources run at L = 8 um with 5632 um2 each, the NMOS mirror at 1316 um2 each, and the pair at 40 um2 each. The n1 repair doubled the current of the fold sources and the mirror, which raised the sigma above the budget of 1.6 mV (doc/notes/offset-spread.md); it is on the pending list.
     - ``make offset-mc``, 200 samples at tt and slow_cold
     - sigma 2.06 mV at tt, 2.23 mV at slow_cold; every one of 400 samples can be trimmed; unmet against the budget and listed
   * - R5
     - The current buffer starves on a Miller-limited rising edge.
     - serious
     - Each buffer carries about 105 uA, ten times the tail.
     - step bench buffer_min_ua at every corner
     - 79.6 uA at tt; 54.9 uA at slow_cold
   * - R6
     - A half unit centres the residual by only a quarter step.
     - serious
     - A full unit, which is half a step (see C2 for its side).
     - trim bench, trim_range lsb_mv
     - offset after trim at most 0.72 mV on six samples at four corners (slow_hot, sample 5)
   * - R7
     - The step window of 0.61 mV to 1.05 mV cannot hold over temperature.
     - minor
     - The window follows the specification, 0.62 mV to 1.5 mV. The DAC current was raised to 0.3 IREF to hold 0.62 mV at slow_cold.
     - trim_range lsb_mv at every corner
     - 0.885 mV at tt; 0.722 mV at slow_cold, 1.160 mV at fast_hot
   * - R8
     - Leaving trim pulls the bus by about 0.5 V.
     - minor
     - The driver switches are 0.5 um long, so their leakage at 125 C no longer moves the undriven bus, and the XMf1 gate keeps its working level through trim behind a switch. A hold gate keeps the S3 and n2 branch gates at their working level, the logic parks S2 in the last cycle, both enables come from one inverter, and a MIM capacitor on vbp cancels the header charge.
     - trim bench exit_dip_mv and entry_step_mv, six samples at every corner
     - at most 14.9 mV and 4.9 mV, at fast_hot
   * - R9
     - The phase margin is worst at slow_cold with a 1.0 V input.
     - minor
     - The loop was checked first at that point.
     - loop bench at slow_cold, 1.0 V
     - 70.9 deg at slow_cold, 1.0 V; the worst follower margin is 61.1 deg at fast_hot, 1.0 V
   * - C1
     - With the pair drains on n1, the input device keeps Vgs(Mf1) + Vgs(M1) - vin, which is below zero at fast_hot with a 1.2 V input.
     - serious
     - The pair is folded through PMOS cascodes into an NMOS cascode mirror, so n1 no longer sets the pair drain.
     - powerup bench pair_vds_mv, every corner
     - 781 mV at tt; 686 mV at fast_hot
   * - C2
     - A fixed extra unit shifts trial and final levels alike, so the residual spans a full step.
     - serious
     - The extra unit is gated by trim_en and sinks from trimb, so each trial compares the level half a step below its code and the kept code rounds the offset.
     - trim bench offset_after_mv, worst of three input levels, six samples at every corner
     - at most 0.72 mV, at slow_hot
   * - C3
     - Mismatch between S2 and XMf1 can cut off S4 and take the four-stage gain away.
     - serious
     - S4 runs near 52 uA so that it has range, and n2 sits near 1.1 V so that XMs2 copies XMf1 at a similar drain voltage. x1 sits at 0.3 V so that the NMOS mirror stays saturated and the first stage keeps its gain.
     - loop bench gain_db on six mismatch samples at every corner (row gain_mismatch)
     - at least 109.9 dB over all corners and samples (fast_hot, 1.0 V, sample 6)
   * - C4
     - A trim at power-up may decide its first bit before the bias has settled.
     - serious
     - After a reset the logic waits six cycles (30 us) before the first trial, longer than the 20 us start-up row. Reset is released once the supply ramp has ended, and the trim bench starts its search from the ramp.
     - trim bench, every corner
     - start-up settles in 0.12 us at tt (4.05 us at slow_hot); trims pass at every corner
   * - C5
     - A MIM bus load that moves with the capacitor corner gives less than 100 pF at fast_hot.
     - minor
     - Every bench sizes the MIM from the kit's corner parameters, so the bus is 100 pF at every corner.
     - all benches
     - 100 pF at every corner
   * - A1
     - The untrimmed offset sigma is understated. The input pair alone was estimated at 1.57 mV, and an NMOS mirror of 320 um2 or less would bring the whole stage to 3 mV to 6 mV, so the trim range would cover only 2 to 4 sigma.
     - minor
     - None in the circuit. The mirror is 1316 um2 per device (W = 188 um, L = 7 um) and the fold sources 5632 um2, and the sigma comes from mismatch samples of the whole buffer. The sigma is now above the budget after the n1 repair (R4).
     - ``make offset-mc``, 200 samples at tt and slow_cold
     - sigma 2.06 mV at tt and 2.23 mV at slow_cold; range 5.0 sigma at slow_cold; listed
   * - A2
     - The bus currents in the plan did not add up (200 uA sunk against 240 uA sourced), so n2 would settle near 0.9 V, S4 would run at half its current and XMs2 would have no copy of the XMf1 footer.
     - minor
     - The plan figures were wrong, not the circuit. XMs2 has a 1/80 copy of the footer. At tt with a 1.0 V input XMf1 carries 241 uA, the bus source 153 uA, S4 52 uA, the n2 branch 12 uA and XMs2 2.8 uA (replica devices of the loop bench).
     - loop bench log (operating point), row gain_mismatch
     - S4 at 52 uA; gain on mismatch samples at least 109.9 dB
   * - A3
     - The MOSCAP is not 6 pF at every corner. x1 follows the bias current, and with a 1.0 V input when hot the capacitance falls toward 3.5 pF, so the unity-gain frequency spans about 2.9 MHz to 5 MHz.
     - minor
     - The plan now gives 6 pF as the strong-inversion value and states that the capacitance falls at small overdrive. The follower rows are taken at every corner and both input levels, and the row moscap_inversion keeps the gate-to-channel voltage at least 50 mV above threshold.
     - powerup bench moscap_vov_mv, loop bench, every corner
     - 120 mV above threshold at tt; 92.7 mV at fast_hot
   * - A4
     - The x1 pole is the buffer transconductance over the MOSCAP plus the x1 parasitic, since the bus is an AC ground for the MOSCAP gate, so it lies close to the crossing of the return ratio at n1.
     - minor
     - The plan and doc/notes/n1-margin.md now give the pole correctly, and the buffers were doubled to move it (B1).
     - loop bench n1_pm_deg, every corner
     - 57.5 deg at worst (slow_cold, 1.2 V); met
   * - A5
     - With a 1.0 V input at slow_cold neither device of a small loop gate is well on, so the gate resistance with the 0.14 pF at inn would cost 10 deg to 50 deg of follower margin.
     - serious
     - None needed. The loop gate is 20 um NMOS and 40 um PMOS at L = 0.15 um, and the loop bench measures the follower through it at that corner. The plan now gives the sizes.
     - loop bench at slow_cold, 1.0 V, through the loop gate
     - 70.4 deg at tt, 1.0 V; 70.9 deg at slow_cold, 1.0 V
   * - B1
     - The internal mode at n1 was underdamped: the return ratio at n1 had 30.6 deg at slow_cold with a 1.2 V input, and a 20 nA current step into n1 of the closed follower rang at about 17 MHz. With the drawn core's estimated wire loads on n1 and x1 it fell to 30.4 deg.
     - serious
     - The x1 pole sits at the buffer transconductance over the MOSCAP, and the follower crossing at the pair transconductance over the MOSCAP, so the margin is set by their ratio. The buffers were doubled to about 105 uA (XMcb W = 320 um), with the fold sources (W = 704 um, L = 8 um) and the mirror (W = 188 um, L = 7 um) carrying the current. Twelve attempts are in doc/notes/n1-margin.md.
     - loop bench n1_pm_deg and n1_gm_db at every corner and both inputs (rows n1_phase_margin, n1_gain_margin), extracted core
     - 57.5 deg and 24.5 dB at worst (slow_cold, 1.2 V); 56.6 deg on the worst mismatch sample; 53.4 deg at the fs, -40 C, 1.62 V crossing (doc/crossings.md)
   * - B2
     - Leaving trim moved the bus by 28 mV to 94 mV, because n2 and n3 sat at a rail when S4 and the n2 branch returned, and entering trim stepped the bus by 11 mV at tt.
     - serious
     - The logic parks S2 in the last cycle before trim_en falls, the park switch diode-connects S2, a hold gate keeps the gates of S3 and the n2 branch at their working level through trim, both enables come from one inverter, and a MIM capacitor from vbp to en_b cancels the header charge (doc/notes/trim-exit-dip.md).
     - trim bench exit_dip_mv and entry_step_mv, six samples at every corner (rows trim_exit, trim_entry)
     - exit at most 14.9 mV (fast_hot, sample 5), entry at most 4.9 mV (fast_hot, sample 4)
   * - B3
     - The trim was measured at 1.1 V only, while the input range is 1.0 V to 1.2 V.
     - minor
     - After the exit the trim bench steps the input through its 1 kohm source to 1.0 V and to 1.2 V, and offset_after_mv is the worst of the three levels, each read once its step has settled.
     - trim bench offset_after_mv, six samples at every corner (row offset_trimmed)
     - at most 0.72 mV (slow_hot, sample 5)
   * - B4
     - The trim-range bench loaded the bus with an ideal 100 pF capacitor.
     - minor
     - The bus is the kit's MIM capacitor sized for 100 pF at each corner, as in the other benches.
     - trim_range bench at every corner (rows trim_range_low, trim_range_high, trim_lsb_low, trim_lsb_high)
     - -13.78 mV to 13.65 mV at tt; -11.23 mV to 11.15 mV at slow_cold
   * - P1
     - The benches read devices by name, which the extracted netlist renumbers, so the step, power-up and loop runs would stop once the layout key was in.
     - serious
     - The benches read labelled nets, and a device current or threshold comes from a replica device on the same nets (benches/replica.spice), sized as in the core netlist.
     - every row of signoff/arbquad.toml, extracted core
     - every bench ran on the extracted core at every corner; 24 of 29 rows met, the other five not built and listed
   * - P2
     - A fault planted in the core netlist stops reaching simulation once the rows run the extracted core.
     - serious
     - The circuit fault doubles the DAC reference leg of the bias block, which stays schematic (tests/faults/bias_dac_mirror.patch). The layout fault stops the source and drain loop of the layout script one column short (tests/faults/layout_last_column.patch), rebuilt by make layout.
     - the [[fault]] entries of signoff/arbquad.toml and signoff/arbquad_core.toml
     - circuit fault caught by trim_lsb_high (2.26 mV at fast_hot against 1.5 mV); layout fault caught by LVS
   * - P3
     - The new input steps of the trim bench would fall inside the window of the exit-dip figure, so a settled step would read as a dip.
     - minor
     - The exit dip is measured from the exit to the first input step, against the settled 1.1 V bus level.
     - trim bench exit_dip_mv (row trim_exit)
     - at most 14.9 mV (fast_hot, sample 5)
   * - P4
     - The model's agreement figure compares the model with the transistors at the same corner, so a circuit slip that both follow cancels out and no row fails.
     - serious
     - Project rows hold the model's own figures to the specification's limits at every corner (model_gain, model_ugf_min, model_phase_margin, model_residual, model_range_low, model_range_high), and the model takes each DAC bit's own weight from the trim DAC bench.
     - model bench rows; the fault tests/faults/dac_bit3_wiring.patch
     - model residual at most 0.58 mV without the fault; with bit 3 half wired to bit 2 the residual reaches 5.22 mV at fast_hot and the row fails
   * - P5
     - The logic bench was marked no_corners, so it had no corner header and could not take the model's parameters from block simulations in its own run.
     - serious
     - The logic bench has a cell list, runs the block benches at tt in its own run, and keeps the Icarus reset test's figure in the same bench.
     - logic bench rows logic_bench and logic_reset; the fault tests/faults/trim_decision_sense.patch
     - failures 0 over 2179 checks and 211 trims, reset_unknowns 0; with the decision sense inverted, 422 failures
   * - S1
     - A trim on the tester does not hold over temperature. Trimmed at 27 C and held, two of eight tt samples reached 1.63 mV and 1.10 mV at 125 C, because the correction (DAC current over gm1, with gm1 = I/(n UT)) grew with absolute temperature while the threshold mismatch that it cancels does not.
     - serious
     - The DAC current is a PTAT copy of IREF less a third of a diode current that carries Vgs over a res_high_po resistor of the kind of XRSET, so the step drifts by under 2 % from -40 C to 125 C at every corner (doc/notes/trim-temperature.md). A trial now starts with S2 parked and the n1 clamp is off in trim mode, so the kept code is centred (doc/notes/trim-comparator-speed.md).
     - tester_trim bench, row offset_tester, six samples at tt, slow_cold and fast_hot, trimmed at 27 C and read at -40 C, 27 C and 125 C in one run
     - offset_tester at most 0.673 mV (slow_cold, sample 1, read at -40 C) over 18 samples; the held correction moved by at most 0.133 mV, 2.3 % of a 5.8 mV correction; offset_trimmed at most 0.539 mV over 30 samples
   * - S2
     - At fast_hot_low with a 1.2 V input the gain was 102.2 dB, and 98.8 dB to 99.6 dB on three of six samples. S3 carried 22 uA, XMs3 fell into triode and n2 rose to 0.35 V under vdd, where the S2 load lost its output resistance.
     - serious
     - S4 runs at eight times the S3 current, so S3 carries 12 uA to 14 uA and n2 sits near 1.0 V (doc/notes/fast-hot-low-gain.md).
     - loop bench, rows gain and gain_mismatch at five corners
     - gain at least 109.0 dB (fast_hot_low, 1.2 V); gain_mismatch at least 106.9 dB (fast_hot_low, sample 6)
   * - S3
     - On a 2 us supply ramp the bus overshot to 1.10 V to 1.32 V against a 1.0 V input. The bias starts late in a fast ramp, the tail current pulls n1 onto x1, and the bus source and S4 drive the bus on while n1 climbs back.
     - serious
     - An n1 floor clamp (a replica of S2 whose shortfall is mirrored into n1) holds n1 within about 50 mV of its working level in normal mode (doc/notes/startup-overshoot.md).
     - powerup bench, row startup_overshoot on 2 us and 10 us ramps at five corners, and the same row in runs/crossings.toml
     - startup_overshoot at most 1.67 mV (slow_hot, 10 us ramp); at most 1.78 mV at the six crossings (make crossings, doc/crossings.md)
   * - S4
     - The model check passed wrong models (gm_s2 = 0, c_bus near zero, c_miller 12 % high), printed 432.6 deg for a model unstable at DC, compared no slew, and typed its offset sigma in.
     - serious
     - The model's margins come from the transistors' margin function, which refuses a phase at DC away from zero. The model bench prints its gain, margin and slew errors against a transistor run at the same corner, and measures the offset sigma on 48 fixed-seed samples in the run. The four wrong models are tests in tests/test_model.py (doc/model.md).
     - model bench rows model_gain_error, model_pm_error, model_slew_rise_error, model_slew_fall_error; unit tests
     - gain error at most 0.053 dB, margin error at most 1.13 deg, slew error at most 12.9 % rising (slow_cold) and 4.5 % falling; offset sigma 1.90 mV to 2.13 mV in the run; each wrong model fails its test
   * - S5
     - The logic bench checked where a search ended, not its sequence, so three slips passed. Reset was released with no synchroniser.
     - minor
     - The model testbench compares code, trim_en, park and trim_done with a reference sequence at every clock edge, and the slips are patches that tests/test_logic_slips.py applies to a copy. Reset is released through two flops (doc/notes/reset-release.md).
     - logic bench, unit tests, flow bench
     - logic_bench 0 failures in 20347 checks; each of the three slips fails the bench in tests/test_logic_slips.py; flow setup slack 3998 ns, hold slack 0.112 ns, no route violation
   * - S6
     - The trim-yield sweep read the residual at 1.1 V only and drew no comparator offset or noise.
     - minor
     - The sweep reads 1.0 V, 1.1 V and 1.2 V and draws the comparator's threshold and decision noise from benches in the model bench's run (doc/trim-yield.md).
     - ``make trim-yield``, outside CI
     - no failure in 10,000 draws at any of the five corners, which bounds the failure rate at 0.03 % (95 %); run before the park cycle was added to each trial (doc/trim-yield.md)
   * - S7
     - The schematic wrote wide devices where the layout draws fingers, and the kit's models depend on finger width: XMf1 to XMs2 was 95.7 on the schematic against 82.5 drawn.
     - minor
     - Every core device is written as its drawn fingers (w per finger, m = mult = finger count, one mismatch draw over the whole area), and so are the replicas. The layout script stops if the schematic and its size table differ (doc/notes/schematic-fingers.md).
     - loop bench with and without ``--schematic`` at tt and slow_cold
     - schematic against extracted at 100 pF: unity-gain frequency within 4 %, follower margin within 3 % at tt and slow_cold (doc/notes/n1-margin.md)
   * - S8
     - The extracted n1 margin rested on about 12 fF of accidental n1 to n2 coupling, the bus load range was not stated, and XMfg at L = 0.15 um leaked onto the held XMf1 gate.
     - minor
     - The margin is defended without the coupling (``make n1-uncoupled``). Loop rows at 80 pF and 120 pF were added. XMfg is two 4 um fingers at L = 0.5 um.
     - loop bench rows phase_margin_load, gain_margin_load, n1_phase_margin_load, n1_gain_margin_load; ``make n1-uncoupled``
     - follower margin at least 56.2 deg (fast_hot, 120 pF), n1 margin at least 53.4 deg (fast_hot, 120 pF); n1 margin without the coupling at least 52.1 deg (slow_cold, 80 pF)
   * - Q6
     - The start-up overshoot is worst at fs, -40 C, 1.62 V, which no locked corner covers.
     - minor
     - runs/crossings.toml carries row startup_overshoot, so ``make crossings`` judges it at fs_cold_low and the other crossings.
     - ``make crossings``
     - at most 1.78 mV at the six crossings on 2 us and 10 us ramps (ff_hot_low, 10 us ramp)
   * - S10
     - The core's layout script took its offsets from the generators' output (0.265, 0.51, l + 0.29 um), shorted drain to source in fingers under about 1 um, and put devices with no place at a row end, XMpk and XMhn about 155 um from XMs2.
     - minor
     - The fixed box comes from the abutment box that the generator records, and the gate row, diffusion edge and finger pitch from the generator's rule set. A narrow finger keeps its bars one pitch apart under the gate bar, with the source columns reaching past the diffusion. Short multi-finger switches are drawn as single-finger units. Small switches are placed right of the device they serve, and a device with no place, or a generated cell whose parameters differ from the request, stops the script (doc/notes/core-script-repairs.md).
     - ``make layout``, DRC and LVS of ``signoff run signoff/arbquad_core.toml``
     - clean in DRC and LVS on the core and on a trial copy with a 0.42 um two-finger nfet, a 0.6 um three-finger pfet at l = 0.15 um and a 2 um four-finger nfet at l = 0.15 um; XMpk, XMhn, XMhp and XMhs now 8 um to 32 um right of XMs2
   * - Q1
     - Chopper phases made by flip-flops on the 200 kHz clock would leave a 2.5 us gap, in which the fold and mirror currents (about 110 uA each) have no path and a bus slewing near 1.5 V/us reaches a rail.
     - serious
     - The logic only divides the clock by two (rtl/arbquad_chopclk.sv). The phase driver arbquad_chopdrv makes the non-overlap at transistor level with a cross-coupled NOR pair. The gate switches of the pair break before they make, and the drain switches of the fold sources and the mirror are each held off by the opposite phase, so they make before they break and the 110 uA currents always have a path (doc/notes/chopper-gap.md). A planted fault drives p1b from the wrong node of the driver.
     - rows chop_gap (at least 0.1 ns), chop_gap_bound (at most 5 ns) and chop_phase_changes (exactly 4) at every corner; fault chop_phase1_complement, caught by chop_phase_changes
     - see the results table of the README
   * - Q2
     - A ripple row of 0.5 mV conflicts with settling in chop mode, whose band is 0.2 mV.
     - serious
     - The ripple row is at most 0.2 mV peak to peak, edge spikes included, and settling of the step is judged with the chopper running.
     - rows chop_ripple and chop_settling, six samples at every corner of their list
     - unmet and pending: the ripple is set by edge spikes of the drawn switches, and the correction's response to the step sets the settling (doc/notes/chopper-ripple.md)
   * - Q3
     - With the trim inside the chopper the ripple is twice the residual, up to one step, so the trim alone cannot meet the ripple row.
     - serious
     - The trim DAC injects inside the chopper, so the bus average does not depend on the code, and a ripple-correction loop (arbquad_chop) senses the bus against vin, demodulates, integrates and samples once per period onto the hold capacitors that steer its correction into trima and trimb. Sampling once per period keeps the triangle that the sense offset leaves on the integrators off the bus (doc/notes/chopper.md).
     - chop bench, rows chop_offset and chop_ripple
     - between the chopper edges the bus levels of the two phases lie 0.14 mV apart; the edge spikes keep chop_ripple unmet
   * - Q7
     - A trim requested in power-down runs after wake-up with the drivers off for at least 80 us, which breaks a 20 us wake-up row.
     - minor
     - The wake-up rows are judged with no trim pending. A trim pending at wake-up runs after the six-cycle wait of a first trim and ends 30 clock edges (150 us) after ena rises; a search cut by power-down leaves code 10000 and runs again (doc/notes/power-down-logic.md).
     - rows wake_settling, wake_overshoot, wake_undershoot and offset_wake; the pending-trim and cut-search cases of both logic testbenches and of the reset test
     - see the results table of the README; a wake-up with a trim pending gave trim_en on the third edge and trim_done on the 30th on transistors at tt
   * - Q8
     - The modes add devices to the drawn core, whose script shorted narrow fingers and placed unlisted devices far away.
     - minor
     - The repairs of S10 were made before any device of the modes was added.
     - as S10
     - as S10
   * - D1
     - Input present before the supply ramps, or bus held above the input at wake-up: enabling the drivers kicks the bus upward.
     - minor
     - None; the datasheet states each bench's condition.
     - none; pending startup-input-present
     - start-up misses 50 mV at slow_cold
