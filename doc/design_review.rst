Arbquad design review
=====================

The plan was read by reviewers who had no part in it and who worked concrete cases through it by hand. A first review gave R1 to R9, which were folded into the plan before any design work. A second review of the plan and the specification gave C1 to C5. A third review, of the architecture as built (doc/architecture.md) and the specification, gave A1 to A5. The table gives each failing case, its severity, the fix or the reason for none, the row or run that covers it, and what that run showed at tt. The tt figures come from ``signoff run signoff/arbquad.toml`` on the committed schematics, and the offset spread from ``make offset-mc``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering row or run
     - At tt
   * - R1
     - One MOSCAP around three gain stages leaves a right-half-plane pole pair near 10 MHz to 35 MHz.
     - serious
     - The DCB drives the bus from n1 through one stage, so the Miller loop is a two-stage loop at high frequency. In the built core n2 is the only slow node of the four-stage path (S3 at low gm/Id into a diode), so that path falls below the XMf1 path near 1.5 MHz. The current buffers run at 50 uA to keep the x1 pole above the n1 crossing.
     - loop bench n1_pm_deg and n1_gm_db, step bench at every corner
     - n1 return ratio 35.1 deg and 22.3 dB at 1.2 V; unmet against the project's 45 deg and listed; step settles in 0.40 us
   * - R2
     - A follower break alone cannot see R1.
     - serious
     - The loop bench adds a Tian probe across a link resistor on n1, which every loop crosses.
     - loop bench, n1 rows
     - follower 74.7 deg with the n1 ratio at 37.1 deg (1.0 V)
   * - R3
     - S1 has no headroom at slow_cold with a 1.2 V input.
     - serious
     - S1 is folded (see C1), so the pair drain sits one PMOS source-gate voltage below vdd.
     - powerup bench pair_vds_mv at every corner
     - 692 mV; 546 mV at slow_hot
   * - R4
     - Offset sigma of 3 mV to 7 mV leaves the 9.5 mV range short.
     - serious
     - The fold sources run at L = 8 um with 2816 um2 each, the NMOS mirror at 658 um2 each, and the pair at 40 um2 each.
     - ``make offset-mc``, 200 samples at tt and slow_cold
     - sigma 1.22 mV (1.25 mV at slow_cold)
   * - R5
     - The current buffer starves on a Miller-limited rising edge.
     - serious
     - Each buffer carries 50 uA, five times the tail.
     - step bench buffer_min_ua at every corner
     - 33.5 uA; 22.5 uA at slow_cold
   * - R6
     - A half unit centres the residual by only a quarter step.
     - serious
     - A full unit, which is half a step (see C2 for its side).
     - trim bench, trim_range lsb_mv
     - residual at most 0.23 mV on six samples
   * - R7
     - The step window of 0.61 mV to 1.05 mV cannot hold over temperature.
     - minor
     - The window follows the specification, 0.62 mV to 1.5 mV. The DAC current was raised to 0.3 IREF to hold 0.62 mV at slow_cold.
     - trim_range lsb_mv at every corner
     - 0.815 mV; 0.642 mV at slow_cold, 1.10 mV at fast_hot
   * - R8
     - Leaving trim pulls the bus by about 0.5 V.
     - minor
     - The driver switches are 0.5 um long, so their leakage at 125 C no longer moves the undriven bus, and the XMf1 gate keeps its working level through trim behind a switch. A hold gate keeps the S3 and n2 branch gates at their working level, the logic parks S2 in the last cycle, both enables come from one inverter, and a MIM capacitor on vbp cancels the header charge.
     - trim bench exit_dip_mv and entry_step_mv, six samples at every corner
     - at most 14.9 mV and 3.8 mV, at fast_hot
   * - R9
     - The phase margin is worst at slow_cold with a 1.0 V input.
     - minor
     - The loop was checked first at that point.
     - loop bench at slow_cold, 1.0 V
     - 75.5 deg there; the worst follower margin is 65.0 deg at fast_hot
   * - C1
     - With the pair drains on n1, the input device keeps Vgs(Mf1) + Vgs(M1) - vin, which is below zero at fast_hot with a 1.2 V input.
     - serious
     - The pair is folded through PMOS cascodes into an NMOS cascode mirror, so n1 no longer sets the pair drain.
     - powerup bench pair_vds_mv, every corner
     - 692 mV; 561 mV at fast_hot
   * - C2
     - A fixed extra unit shifts trial and final levels alike, so the residual spans a full step.
     - serious
     - The extra unit is gated by trim_en and sinks from trimb, so each trial compares the level half a step below its code and the kept code rounds the offset.
     - trim bench offset_after_mv, worst of three input levels, six samples at every corner
     - at most 0.70 mV, at slow_hot
   * - C3
     - Mismatch between S2 and XMf1 can cut off S4 and take the four-stage gain away.
     - serious
     - S4 runs near 67 uA so that it has range, and n2 sits near 1.1 V so that XMs2 copies XMf1 at a similar drain voltage. x1 sits at 0.3 V so that the NMOS mirror stays saturated and the first stage keeps its gain.
     - loop bench gain_db on six mismatch samples at every corner (row gain_mismatch)
     - at least 113.9 dB over all corners and samples
   * - C4
     - A trim at power-up may decide its first bit before the bias has settled.
     - serious
     - After a reset the logic waits six cycles (30 us) before the first trial, longer than the 20 us start-up row. Reset is released once the supply ramp has ended, and the trim bench starts its search from the ramp.
     - trim bench, every corner
     - start-up settles in 0.05 us (2.3 us at slow_hot); trims pass at every corner
   * - C5
     - A MIM bus load that moves with the capacitor corner gives less than 100 pF at fast_hot.
     - minor
     - Every bench sizes the MIM from the kit's corner parameters, so the bus is 100 pF at every corner.
     - all benches
     - 100 pF at every corner
   * - A1
     - The untrimmed offset sigma is understated. The input pair alone was estimated at 1.57 mV, and an NMOS mirror of 320 um2 or less would bring the whole stage to 3 mV to 6 mV, so the trim range would cover only 2 to 4 sigma.
     - minor
     - None in the circuit. The mirror is 658 um2 per device (W = 94 um, L = 7 um) and the fold sources 2816 um2, and the sigma comes from mismatch samples of the whole buffer. The plan now gives those sizes and the source of its sigma.
     - ``make offset-mc``, 200 samples at tt and slow_cold
     - sigma 1.22 mV, range more than seven sigma
   * - A2
     - The bus currents in the plan did not add up (200 uA sunk against 240 uA sourced), so n2 would settle near 0.9 V, S4 would run at half its current and XMs2 would have no copy of the XMf1 footer.
     - minor
     - The plan figures were wrong, not the circuit. XMs2 has a 1/80 copy of the footer, its load carries 2.8 uA, so XMf1 carries 237 uA against 153 uA from the bus source, 67 uA from S4 and 17 uA from the n2 branch. The plan now gives these currents.
     - loop bench log (operating point), row gain_mismatch
     - n2 at 1.11 V, S4 at 67 uA
   * - A3
     - The MOSCAP is not 6 pF at every corner. x1 follows the bias current, and with a 1.0 V input when hot the capacitance falls toward 3.5 pF, so the unity-gain frequency spans about 2.9 MHz to 5 MHz.
     - minor
     - The plan now gives 6 pF as the strong-inversion value and states that the capacitance falls at small overdrive. The follower rows are taken at every corner and both input levels, and the row moscap_inversion keeps the gate-to-channel voltage at least 50 mV above threshold.
     - powerup bench moscap_vov_mv, loop bench, every corner
     - 116 mV above threshold
   * - A4
     - The x1 pole is the buffer transconductance over the MOSCAP plus the x1 parasitic, since the bus is an AC ground for the MOSCAP gate, so it lies close to the crossing of the return ratio at n1.
     - minor
     - The plan and doc/notes/n1-margin.md now give the pole correctly. The n1 margin is below the project's 45 deg row, which stays on the pending list with the attempts made so far.
     - loop bench n1_pm_deg, every corner
     - 37.1 deg at 1.0 V; unmet and listed
   * - A5
     - With a 1.0 V input at slow_cold neither device of a small loop gate is well on, so the gate resistance with the 0.14 pF at inn would cost 10 deg to 50 deg of follower margin.
     - serious
     - None needed. The loop gate is 20 um NMOS and 40 um PMOS at L = 0.15 um, and the loop bench measures the follower through it at that corner. The plan now gives the sizes.
     - loop bench at slow_cold, 1.0 V, through the loop gate
     - 74.7 deg; 75.5 deg at slow_cold, 1.0 V
