# Return ratio at n1

The return ratio at n1 includes the follower loop as well as the Miller loops, so below the follower crossing its phase sits near -180 degrees. Its margin then depends on how far above the follower crossing it crosses unity, and on the pole at x1. Because the bus is an AC ground for the MOSCAP gate, that pole is the current buffer transconductance over the MOSCAP capacitance plus the x1 parasitic. The project row asks for 45 degrees.

Attempts, each from the loop bench:

1. Buffers at 15 uA, S3 at W = 4 um and L = 8 um: 12 degrees at tt.
2. Buffers at 30 uA: 24 degrees at tt.
3. S3 and XMf2 at W = 6 um and L = 12 um, which moves the slow-path doublet lower: 26 degrees at tt.
4. XMf1 at W = 300 um and L = 0.35 um, for less gate load on n1: the crossing rose to 21 MHz, but the margin fell to 19 degrees, because the x1 pole then sat closer to it.
5. Buffers at 50 uA in weak inversion (XMcb at W = 160 um, L = 1 um): 43 degrees at tt and 41 degrees at slow_cold, but the follower margin fell to 57 degrees at fast_hot.
6. MOSCAP raised from 4 pF to 6 pF to lower the follower crossing: 37 degrees at tt and 30.6 degrees at slow_cold with 1.2 V, with the follower margin at 65 degrees or more.

The sixth was kept until the wire loads of cells/arbquad_core.spice were raised to estimates for the drawn core (40 fF on n1, 80 fF on x1 and the rest in proportion). With those loads the same circuit gave 30.4 degrees at slow_cold with 1.2 V.

A model explains why attempts 4 and 6 failed. Above the output pole the return ratio at n1 is close to

    T(s) = (wn / s) (1 + wu / s) / (1 + s / wx1)

where wn = gm(XMf1) Cc / (Cbus Cn1) comes from the Miller loop through the MOSCAP, wu = gm(M1) / Cc is the follower crossing and wx1 = gm(XMcb1) / Cc is the x1 pole. The margin is best when T crosses unity at the geometric mean of wu and wx1, and then it is 90 degrees less twice atan(sqrt(wu / wx1)). The MOSCAP cancels from wu / wx1, which is the ratio of pair to buffer transconductance, or of their currents with both in weak inversion. Moving the crossing (XMf1 size, MOSCAP size) helps only until it sits at that mean, and the crossing was already near it.

Further attempts, each from the loop bench at slow_cold, 1.2 V, with the drawn-core wire loads:

7. A 1.15 pF MIM capacitor from the XMf1 gate to the bus with the MOSCAP cut to 330 um: 50.9 degrees. It loads n1 with a conductance gm(XMf1) Cmim / Cbus above the output pole. Not kept, because it is a second compensation capacitor, and the amplifier is compensated by the DCB and one MOSCAP.
8. XMf1 at L = 1 um (and XMs2 with it), which doubles the gate load on n1: the crossing fell from 14.1 MHz to 9.3 MHz and the margin stayed at 31.3 degrees. L = 0.75 um gave 31.2 degrees and W = 600 um at L = 1 um gave 31.5 degrees.
9. The NMOS mirror at W = 47 um and L = 3.5 um, a quarter of its gate area on d2: 24.5 degrees.
10. Buffers at 1.5 times their current (fold sources W = 528 um, buffers W = 240 um, mirror W = 141 um): 40.7 degrees.
11. Buffers at twice their current, about 105 uA (fold sources W = 704 um at L = 8 um, buffers W = 320 um, mirror W = 188 um at L = 7 um): 47.2 degrees, and 46.7 degrees on the worst of six mismatch samples. The gain is 117.9 dB there and the supply current 472.6 uA at tt.
12. As 11 with the fold sources at L = 4 um: 60.1 degrees, but the gain fell to 101 dB, too close to the 100 dB of row gain_mismatch.

The eleventh is kept. The row is met at every corner on the schematic. Its figures on the extracted core are in the README.

On the extracted core the margin is higher than on the schematic with estimated wire loads, at every corner. When the park switch and the hold gate were added and drawn, the extracted margin at slow_cold with 1.2 V rose from 51.7 to 57.5 degrees, while the schematic moved from 47.2 to 47.5 degrees (loop bench, `signoff sim signoff/arbquad.toml loop --corner slow_cold`, once before and once after). The cause of that rise has not been found: the park switch adds only its small junction on n1g, which joins n1 through XMfg, the hold gate is on n2, and the extracted wire loads on n1 (78 fF) and x1 (178 fF) are larger than the estimates. The two extractions were compared net by net (`signoff run signoff/arbquad_core.toml --only pex` on the layout script before and after, wire capacitance summed over each net's coupling capacitors). n1 kept 78 fF and x1 moved from 176.1 fF to 177.7 fF, so the wire load on the n1 crossing and the x1 pole did not change. The large changes are on the four-stage path: n2 fell from 56.4 fF to 46.2 fF, the new node n2h (gates of XMs3 and XMf2 behind the hold gate) has 39.3 fF, and n1g rose from 17.6 fF to 28.8 fF. The rise is therefore likely to come through the S3 and n2 branch path behind the hold gate, but this has not been shown by a run. The row is judged on the extracted core, so it stands; a layout change near n1, n1g or x1 should be followed by the loop bench at slow_cold.

## Without the n1 to n2 coupling

The extraction couples n1, n1g and n1f to n2 and n2h by about 12 fF (8.2 fF of it between the adjacent n1g and n2 tracks of the routing band). That coupling acts as a small Miller capacitor around S2 and adds about 3 degrees to the n1 margin. It is not drawn on purpose and is not in the schematic, so the margin is defended without it. `make n1-uncoupled` moves every coupling capacitor between the two groups to ground at both ends (runs/uncouple.py) and runs the loop bench on that netlist at the five corners of the lock, with buses of 80 pF, 100 pF and 120 pF. The table gives the least n1 margin in degrees over the 1.0 V and 1.2 V inputs (run of 2026-12-25 at 08:12 UTC, with S4 at eight times the S3 current, the n1 floor clamp and XMfg at L = 0.5 um).

| Corner | 80 pF | 100 pF | 120 pF |
|---|---|---|---|
| tt | 54.1 | 55.6 | 55.6 |
| slow_cold | 52.1 | 54.7 | 56.0 |
| slow_hot | 56.8 | 56.3 | 53.8 |
| fast_hot | 61.2 | 57.3 | 53.1 |
| fast_hot_low | 60.2 | 57.1 | 53.3 |

The least is 52.1 degrees, at slow_cold on an 80 pF bus with a 1.2 V input, against the 45 degrees of the row. With the coupling in place the same point gives 55.2 degrees, and the signed-off rows run on the whole extraction.

With every device written as its drawn fingers, the schematic and the extraction have the same operating point, and the loop bench gives these figures at 100 pF, worst of the two inputs (`signoff sim signoff/arbquad.toml loop --samples 0`, with and without `--schematic`, 2026-12-25 at 08:13 UTC).

| Figure | Schematic, tt | Extracted, tt | Schematic, slow_cold | Extracted, slow_cold |
|---|---|---|---|---|
| Unity-gain frequency (MHz) | 3.02 | 2.99 | 2.45 | 2.36 |
| Follower phase margin (deg) | 71.9 | 69.9 | 71.6 | 69.4 |
| Return ratio at n1, phase margin (deg) | 53.8 | 56.1 | 53.1 | 58.3 |

The unity-gain frequency agrees within 4 % and the follower margin within 3 %. The n1 margin is 2 to 5 degrees higher on the extraction, of which about 3 degrees come from the coupling above and the rest from the other wire loads, which the schematic of a drawn block does not carry.
