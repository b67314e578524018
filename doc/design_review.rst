Arbquad design review
=====================

The plan was read by reviewers who had no part in it and who worked concrete cases through it by hand. A first review gave R1 to R9, which were folded into the plan before any design work. A second review of the plan and the specification gave C1 to C5. The table gives each failing case, its severity, the fix or the reason for none, the row or run that covers it, and what that run showed at tt. The tt figures come from ``signoff run signoff/arbquad.toml`` on the committed schematics, and the offset spread from ``make offset-mc``.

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
     - The driver switches are 0.5 um long, so their leakage at 125 C no longer moves the undriven bus, and the XMf1 gate keeps its working level through trim behind a switch. The other gain nodes still sit at a rail when the drivers return.
     - trim bench exit_dip_mv at every corner
     - 28 mV to 94 mV; unmet and listed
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
     - trim bench offset_after_mv, six samples at every corner
     - at most 0.23 mV; 0.55 mV at slow_cold
   * - C3
     - Mismatch between S2 and XMf1 can cut off S4 and take the four-stage gain away.
     - serious
     - S4 runs near 64 uA so that it has range, and n2 sits near 1.1 V so that XMs2 copies XMf1 at a similar drain voltage. x1 sits at 0.3 V so that the NMOS mirror stays saturated and the first stage keeps its gain.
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
