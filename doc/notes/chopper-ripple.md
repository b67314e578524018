# Ripple, offset and settling in chop mode

The chop bench (benches/chop.sp, measured by benches/chop.py) holds code 10000, starts the chopper at 2 us, lets the ripple correction settle for eight periods and reads the last two whole periods, at -40 C, 125 C and 27 C in one ngspice run. At 27 C the input then steps from 1.0 V to 1.2 V. One run took 89 s to 97 s at commit 288cff3 and 235 s to 306 s for the runs of section 5, made while the machine was shared. The rows chop_offset, chop_ripple and chop_settling are not met. Every figure in sections 1 to 4 is from `signoff sim signoff/arbquad.toml chop --corner CORNER --schematic --samples 0` on 2026-12-25 unless it says otherwise. Section 5 gives the figures on the drawn core.

## 1. What is left on the bus

Read at tt with the dummies of attempts 3 to 5, each chopper edge leaves a bus spike of a few tenths of a millivolt that settles within about 100 ns, and between the edges the bus sits at two levels about 0.1 mV apart, lower in phase 2. The mean of the two levels drifts with temperature. The table gives the bus less vin averaged over the second half of each phase in the last read period (the first microsecond after each edge left out), before the dummies.

| Corner | -40 C, phase 1 / 2 (mV) | 27 C (mV) | 125 C (mV) |
|---|---|---|---|
| tt | 0.023 / -0.089 | -0.007 / -0.114 | -0.078 / -0.181 |
| slow_cold | 0.028 / -0.097 | -0.003 / -0.126 | -0.067 / -0.186 |
| fast_hot | 0.015 / -0.088 | -0.017 / -0.113 | -0.125 / -0.213 |
| fast_hot_low | 0.003 / -0.096 | -0.041 / -0.134 | -0.186 / -0.271 |

The correction nulls the demodulated bus, spikes included, so the step between the levels is what balances the spikes in the demodulator. The mean is an offset that the chopper does not modulate. Its rise with temperature and its size, tens of microvolts, fit the output current error of the unchopped cascodes divided by the gain of the first stage, because n1 is held by S2 at a level other than that of the mirror diode d2. That explanation has not been tested.

## 2. Attempts

Ripple (chop_ripple, at most 0.2 mV):

1. Mirror switches of 8 um: the bus moved by 1.6 mV to 2.5 mV within 60 ns of each edge (a 30 us copy of the bench at tt and 27 C only, run with ngspice directly). Smaller gate switches (a quarter) and fold switches (half, and switched on p1 and p1b together) did not change that spike. Halving the fold switches halved the dip of the fold nodes in the gap, from 40 mV to 21 mV, and left the bus spike as it was.
2. Mirror switches of 4 um (commit 9e5e4f2): 0.816 mV at tt (-40 C), 0.560 mV at slow_cold, 1.014 mV at fast_hot and 0.682 mV at fast_hot_low.
3. Half-size dummies beside the mirror switches on x1 and x2 (commit 895317e): 0.514 mV at tt (-40 C), 0.433 mV at 27 C and 0.410 mV at 125 C, and 0.494 mV once the wire loads left the core schematic (commit d134916). Dummies of a quarter did less (the same 30 us copy of the bench).
4. Half-size dummies beside the fold switches on ca and cb as well (commit 7676982): 0.387 mV at tt (-40 C), 0.255 mV at 27 C and 0.209 mV at 125 C, and at most 0.457 mV at slow_cold, 0.522 mV at fast_hot and 0.277 mV at fast_hot_low. Dummies of a quarter of a switch did less (the same 30 us copy of the bench).
5. The x1 and x2 dummies at three quarters of a switch (commit 288cff3), chosen from 1.5 um, 2 um, 3 um and 4 um on a 44 us copy of the bench at tt and 27 C, where 3 um left the two edges with equal dips of 0.07 mV: 0.279 mV at tt (125 C), 0.556 mV at slow_cold (125 C), 0.325 mV at fast_hot and 0.299 mV at fast_hot_low. This is the circuit as it stands.

Offset (chop_offset, within 0.1 mV):

1. Mirror switches of 4 um (commit 9e5e4f2): 0.132 mV at tt, 0.123 mV at slow_cold, 0.175 mV at fast_hot and 0.230 mV at fast_hot_low, each at 125 C. At -40 C and 27 C every corner is within 0.09 mV.
2. Dummies of attempt 3 above (commit 895317e): 0.128 mV at tt, 125 C.

Settling (chop_settling, at most 1.5 us):

1. Integrators of 3 pF (a correction loop gain near 0.36 a period), 15 periods a temperature (commit f40c383): 12.5 us at tt.
2. Integrators of 1.5 pF (commit 9e5e4f2): 12.5 us at tt, 12.5 us at slow_cold, 12.6 us at fast_hot_low.
3. Dummies (commit 895317e): 12.6 us at tt.
4. Step freeze (commit 80c69ed, described in Chopped input stage, section 3): 12.52 us at tt. The correction no longer moves with the step. In the two half periods after the step, the bus less vin (averaged as in section 1) read -0.758 mV and 0.640 mV without the freeze (a copy of the tree at commit 2575ff8) and -0.132 mV and 0.014 mV with it. With the first 0.5 us after each chopper edge left out, the bus stays within 0.2 mV of its final value from 0.60 us after the step, against 12.49 us without the freeze (both read from the same runs by a script outside the project). Offset and ripple did not change (0.128 mV and 0.278 mV, both at 125 C).
5. Step freeze with edge blanking (a copy of the tree at commit 80c69ed, not kept): the freeze was also set for about 390 ns from the start of each phase, so that the correction would null the two levels between the spikes. The ripple rose to 0.457 mV at 125 C and the settling read 12.53 us at tt.

The bench read 12.6 us with and without the freeze because the figure is set by the chopper edges, not by the correction. The band is 0.2 mV about the mean of the last whole period, and after the step the bus sits at two levels 0.15 mV apart, because the chopped offset at 1.2 V differs from that at 1.0 V and the correction takes several periods to follow. The spike at the start of phase 1 then reaches 0.25 mV above the final value at the first edge after the step (2.5 us) and 0.23 mV at the edge 12.5 us after it. Within 1.5 us no sample can be taken, so the row can only be met once the spikes and the input dependence of the chopped offset fit in the band on their own.

Up to commit 80c69ed the band was 0.1 % of the extremes of vin, which include the kicks of the gate switches at each edge (about 25 mV on the drawn core), so it was 0.23 mV instead of 0.2 mV. From commit 231a913 the step is taken from the means of vin over the last whole periods before the step and at the end of the run. The settling figures above are measured that way, and those of attempt 4 read 2.52 us with the old band.

## 3. Best figures

The best figures at tt on the schematic core are those of the circuit as it stands (commit 80c69ed): offset 0.128 mV at 125 C, ripple 0.278 mV at 125 C and settling 12.52 us. The third offset attempt of section 4 reached 0.108 mV but was not kept.

## 4. Runs at commit 288cff3

The table gives the worst of -40 C, 27 C and 125 C at each corner (commit 288cff3). slow_hot would repeat slow_cold, because the bench sets its own temperatures.

| Corner | offset_mv | ripple_mv | settle_us | idd_ua at 27 C | Run time |
|---|---|---|---|---|---|
| tt | 0.128 (125 C) | 0.279 (125 C) | 12.6 | 454.2 | 89 s |
| slow_cold | 0.120 (125 C) | 0.556 (125 C) | 12.6 | 383.9 | 93 s |
| fast_hot | 0.172 (125 C) | 0.325 (-40 C) | 12.6 | 560.0 | 97 s |
| fast_hot_low | 0.228 (125 C) | 0.299 (27 C) | 12.6 | 534.5 | 97 s |

At -40 C and 27 C the offset is within 0.09 mV at every corner, and the ripple at tt is 0.232 mV at -40 C and 0.259 mV at 27 C.

On six mismatch samples at tt (`--samples 6`, commit 288cff3) the correction settled on every sample from the untrimmed offset. The offset ranged from 0.072 mV to 0.236 mV (five samples above 0.1 mV, the worst on sample 3 at 125 C), the ripple from 0.468 mV to 0.738 mV (sample 4 the worst), and the supply current at 27 C from 424 uA to 461 uA. Mismatch of the unchopped cascodes adds to the offset of section 1.

A third offset attempt lengthened the fold cascodes XMpc1 and XMpc2 to L = 2 um at W = 16 um, which raises their output resistance at n1 and d2: 0.108 mV at tt and 125 C, with the ripple up to 0.587 mV (a copy of this tree at commit c7750cf with that change, same command at tt). It was not kept. The fall of the offset supports the cascode explanation of section 1, and the rest may come from the mirror cascodes XMcb1 and XMcb2, which also set the n1 margin.

## 5. On the drawn core

The figures above come from the schematic core, whose chopper nets carried lumped wire loads to ground. Once the switches were drawn, the extracted core couples the phase lines to the nets that they switch (about 10 fF from p1 and p2 to x1 and x2, 8 fF to 9 fF from p1b and p2b to m3 and m4, and about 4 fF to each of g1 and g2, from the capacitance-only extraction of the core on 2026-12-25), and each chopper edge leaves a bus spike of 14 mV to 19 mV either way that decays within a microsecond. The table gives the runs, each `signoff sim signoff/arbquad.toml chop --corner tt` on 2026-12-25, with the ripple at the worst of the three temperatures.

| Attempt | offset_mv | ripple_mv |
|---|---|---|
| Phase tracks between d2 and n2 in the routing band (commit 2575ff8, six samples) | 0.051 to 0.245 | 8.96 to 9.77 |
| Phase tracks at the bottom of the band, beside vss, park and sleep (commit of this note) | 0.117 | 5.29 |
| As above, with the four output inverters of the phase driver four times wider (a scratch copy, not kept) | 0.107 | 4.27 |

Between the edges the bus sits at two levels 0.14 mV apart, as on the schematic, so the ripple row is set by the edge spikes. Faster edges help little, which points to the coupling of the phase lines into x1, m3, m4, g1 and g2 rather than to the overlap time of the drain switches. Shielding the phase lines from those nets, and drawing the switches of each pair as a symmetric group so that the couplings of the two phases cancel, are the next steps, and were not tried.

## 6. Runs with the step freeze

Each figure below is from `signoff sim signoff/arbquad.toml chop --corner CORNER --samples 0 -j 1` on 2026-12-25, on the extracted core with the phase tracks still between d2 and n2, with the step freeze (commit 80c69ed, measured with the settling band of commit 231a913). Under the same command the drawn core before the freeze (commit 2575ff8) read at tt an offset of 0.136 mV, a ripple of 9.44 mV and a settling of 12.70 us with the old band. The table gives the worst of -40 C, 27 C and 125 C.

| Corner | offset_mv | ripple_mv | settle_us | idd_ua at 27 C |
|---|---|---|---|---|
| tt | 0.136 (125 C) | 9.44 (-40 C) | 12.65 | 458.8 |
| slow_cold | 0.123 (125 C) | 8.84 (-40 C) | 12.55 | 387.7 |
| fast_hot | 0.182 (125 C) | 10.34 (125 C) | 12.56 | 565.9 |
| fast_hot_low | 0.228 (125 C) | 8.32 (125 C) | 12.54 | 540.0 |

With four inverters of the freeze lengthened against power-down leakage (commit 61fc4ff, described in Chopped input stage, section 3) the run at tt repeated every figure of its row in the table to the digits given. The freeze adds 4.5 uA at tt (the window pair, its reference and the hold sink). At tt the offset and the ripple are those of the core before the freeze. On the drawn core each chopper edge kicks vin by about 25 mV through its 1 kohm source and moves the bus by 3 mV to 9 mV for about 100 ns, against a few tenths of a millivolt on the schematic core, so the ripple is now set by the drawn switches and their wiring. From 20 us on, the bus against vin stays within 30 mV at the edges on every run of this section (29.6 mV at fast_hot), inside the window of the freeze, whose edges lie 41.5 mV or more from vin at every corner.

On six mismatch samples at tt (`signoff sim signoff/arbquad.toml chop --corner tt --samples 6 -j 2`, same date and commit) the offset ranged from 0.051 mV to 0.245 mV (only sample 3 above 0.1 mV, at 125 C), the ripple from 8.97 mV to 9.81 mV, the supply current at 27 C from 435 uA to 496 uA, and the settling from 12.68 us to 17.49 us. The two bus levels between the edges are up to 1.2 mV apart on these samples before the step (sample 5), because the correction balances the larger spikes, and where they differ from the period mean by more than 0.2 mV the bus never enters the band (17.49 us is the end of the run).

On every run the two levels after the step differ from those before it by 0.12 mV (sample 5) to 0.42 mV (sample 1), 0.13 mV at tt, with a sign that changes from sample to sample, and they return within one or two periods. A fixed lag of the freeze would give one sign, so this fits an input-dependent chopped offset of the first stage (a common-mode rejection of about 64 dB for the residual at tt), which the correction can follow only at its samples, 10 us apart. That explanation has not been tested. The settling row therefore needs the spikes and this input dependence to fit within 0.2 mV without the correction.
