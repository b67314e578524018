# Bus dip at the end of trim

When trim_en falls the bus drivers return while the gain nodes still sit at the levels of the last comparator decision, and the bus moves before the loop takes it back. The exit row allows 20 mV, and the entry row allows the same for the step when the drivers switch off. The trim bench reads the exit dip from the fall of trim_en to the first input step, against the bus level just before that step, and the entry step over the first microsecond after trim_en rises.

Attempts, each on the trim bench. The first five were taken with six mismatch samples, the others at tt on the nominal sample unless a corner is named.

1. Fast enables and 0.15 um driver switches: 91 mV to 123 mV at tt, up to 697 mV at fast_hot. At 125 C the leakage of the 0.15 um headers had moved the undriven bus from 1.10 V to 1.77 V during the search, so most of that figure was the return from the drift.
2. Weak enable drivers that return the footers over about 1 us and the headers after them: 75 mV at tt on the nominal sample, but 895 mV at slow_cold once the switches were lengthened, because the sinks returned well before the sources.
3. Both enables ramped together from trim_en: 56 mV to 143 mV over tt, slow_cold and fast_hot.
4. Fast enables with 0.5 um driver switches, which hold the bus within 5 mV through the search at fast_hot: 65 mV to 130 mV over tt, slow_cold and fast_hot.
5. A switch between n1 and the XMf1 gate that opens in trim mode, so XMf1 returns at its working gate voltage: 28 mV to 94 mV over every corner.
6. A hold gate between n2 and the gates of XMs3 and XMf2 (n2h), open in trim mode: 44 mV against 52 mV without it. n3 and the mirror now return at their working levels, but n1 still sits at the comparator level (0.49 V against 0.62 V) when XMfg closes, and the XMf1 gate lands 65 mV low.
7. A park output from the logic, high in the settling cycle, that diode-connects S2 through a park switch: 29 mV. n1 now waits at 0.623 V, but en_b followed en by about 3 ns, so XMf1 sank its full current for that time with the headers still open and the bus fell 13 mV in 5 ns before the loop overshot. The same skew made the entry step 10.4 mV.
8. Both enables from one inverter on trim_en, with the headers switching first on entry: 21 mV on exit and 4.0 mV on entry. n1 was still kicked by 0.15 V at the exit. Gating park with trim_en, so the park switch opens ahead of the hold gate, made no difference. Device currents showed the cause: bss rises by about 0.6 V when the headers return, lifts vbp by 10 mV through the gate of the bus source, and the transcapacitance of the two large fold sources turns that into a 0.1 V common-mode step on trima and trimb, which reaches n1 before the mirror can follow.
9. XMfg and the hold gate closed a few nanoseconds after the drivers returned, from a delayed copy of en (two new core ports): 26 mV to 28 mV. The XMf1 gate came back 25 mV above its working level because it had followed f1s for part of the entry, so this was dropped.
10. A MIM capacitor from vbp to en_b, which takes the vbp charge back as en_b falls: 4.3 mV at tt with 0.3 pF, 10.3 mV with 0.5 pF and 40 mV with 1 pF (overcompensated). With 0.3 pF the nominal sample gave 1.8 mV at slow_cold, 8.6 mV at slow_hot and 12.4 mV at fast_hot.
11. The hold gate at L = 0.15 um leaked enough at fast_hot to take n2h to the rail during the search. At L = 0.5 um n2h moves by 3 mV.

The tenth, with the hold gate of the eleventh, is kept. Both rows are met at every corner on six mismatch samples. The table gives the range over the samples.

| Corner | exit_dip_mv | entry_step_mv | offset_after_mv |
|---|---|---|---|
| tt | 4.1 to 7.2 | 2.6 to 3.1 | up to 0.62 |
| slow_cold | 1.4 to 6.9 | 1.7 to 2.3 | up to 0.53 |
| slow_hot | 4.1 to 10.8 | 1.2 to 1.9 | up to 0.70 |
| fast_hot | 8.5 to 14.9 | 3.4 to 3.8 | up to 0.36 |

offset_after_mv is the worst of the three input levels (1.1 V, then 1.0 V and 1.2 V). At fast_hot about 7 mV of the dip is the drift of the undriven bus during the search, from leakage, rather than the exit itself. The compensation capacitor is sized for the bus source at tt, and its optimum is narrow, so a change of the bus source or its header must be followed by a trim run at every corner.
