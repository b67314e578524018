# Gap between the chopper phases

The phase driver (cells/arbquad_chopdrv.spice) makes the non-overlap with a cross-coupled NOR pair. Each NOR waits for the complement output of the other phase, so a phase rises only after the old phase and its complement have both crossed. The gap is therefore one NOR and three inverter delays, and it does not depend on the 5 us half period of chop_clk.

The switches that carry the fold and mirror currents are held off by the opposite phase, so they conduct through the gap and the 110 uA currents always have a path. Only the gate switches of the pair and the demodulator of the ripple correction are open in the gap.

## 1. Figure

The chop_gap bench runs the whole buffer with chop high and chop_clk toggled every 100 ns, saves p1, p1b, p2 and p2b with a 10 ps step, and takes at each change of phase the time from the later of the old phase and its complement crossing mid-supply to the earlier of the new phase and its complement crossing it. A negative gap is an overlap.

## 2. Lower bound, 0.1 ns

The phase lines switch in 0.13 ns to 0.36 ns from 10 % to 90 % (chop_gap bench at tt and slow_cold, commit 288cff3). A gate switch conducts from its threshold, which lies within a fifth of the swing of mid-supply, so each line passes it within about 0.09 ns of its mid-supply crossing. A gap of 0.1 ns at mid-supply keeps the gate switches of the two phases from conducting together, which would tie vin to the bus.

## 3. Upper bound, 5 ns

In the gap the sense drains ea and eb of the ripple correction float, each on about 6 fF (the drains of the sense device, its load and four switch terminals, and 2 fF of wire). Each carries the difference between its load and its half of the sense pair, at most the 0.125 uA of a load when the sense stage is driven hard, as after an input step. In 5 ns that moves a drain by about 0.1 V, which leaves the sense pair and its load in saturation with their 0.3 V or more of headroom, so the charge returns to the integrators when the new phase closes. The pair gates also float in the gap, but on 0.3 pF with leakage in the picoampere range, which moves them by microvolts in 5 ns.

## 4. Runs

Each figure below is from `signoff sim signoff/arbquad.toml chop_gap --corner CORNER --schematic` on 2026-12-25, at commit 288cff3.

| Corner | gap_min_ns | gap_max_ns |
|---|---|---|
| tt | 0.347 | 0.366 |
| slow_cold | 0.536 | 0.564 |
| slow_hot | 0.498 | 0.523 |
| fast_hot | 0.269 | 0.285 |
| fast_hot_low | 0.356 | 0.375 |

One run takes 70 s to 77 s. The planted fault tests/faults/chop_phase1_complement.patch, which drives p1b from pre1, gives a gap of -100.7 ns at tt (same command on a patched copy at commit 81a445c), and so fails the row chop_gap.

On the drawn core with the step freeze of the ripple correction (commit 80c69ed) the gap at tt is 0.443 ns to 0.467 ns (`signoff sim signoff/arbquad.toml chop_gap --corner tt --samples 0 -j 1`, 2026-12-25, 250 s with the machine shared), and the planted fault gives -100.87 ns (same command on a patched copy of commit 7e3f4fa). The other corners were not run on the drawn core.

## 5. Output inverters at 0.5 um

The output inverters of the driver (XMb2, XMb3, XMc2, XMc3) stay powered in power-down, and at 0.15 um their off current took the power-down supply at fast_hot to 5018 nA against the 5 uA row (wakeup bench of the sign-off run at commit d777f7c, 2026-12-25). At 0.5 um the wakeup bench gives 2611 nA at fast_hot and 7.1 nA at tt. The slower edges widen the gap: `signoff sim signoff/arbquad.toml chop_gap --corner tt,slow_cold,fast_hot` on 2026-12-25 gave 1.20 ns to 1.30 ns at tt, 2.12 ns to 2.27 ns at slow_cold and 0.89 ns to 0.97 ns at fast_hot, inside the bounds of 0.1 ns and 5 ns. slow_hot and fast_hot_low were not run with the longer inverters, and neither was the chop bench.

## 6. A driver that never changes phase

With the 0.5 um output inverters the planted fault no longer overlaps the phases. p1b then follows p1 closely enough that hold1, its inverse, is high whenever p1 is low, so the NOR never starts phase 2 and the driver stays in phase 1. In the sign-off run at commit fc363a8 (2026-12-25) the gap measurement found no change of phase on the patched copy and stopped with an error at every corner, which the sign-off does not count as a catch, so the fault was reported as missed.

The measurement now reads each phase's transmission gates as conducting while the NMOS gate is above mid-supply or the PMOS gate below it, and takes the gaps between the conduction of one phase and the next, negative where the two overlap. It prints the number of changes of phase as well, and the row chop_phase_changes asks for exactly the four that the four edges of chop_clk in the gap run must give. A driver that never changes phase gives 0 there and no gap, so chop_gap has no value and fails. On the unpatched circuit the new reading gives the same gaps as before to the picosecond at all five corners (the chop_gap runs of the same sign-off run, measured again). On a patched copy `signoff sim signoff/arbquad.toml chop_gap --corner tt` gave chop_phase_changes 0, and on the unpatched tree `--corner fast_hot` gave 4 with a gap of 0.89 ns to 0.97 ns (2026-12-25).
