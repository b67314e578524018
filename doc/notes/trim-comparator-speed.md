# Slow trim decisions near the threshold

With the buffers at 50 uA the trim bench left 0.97 mV after trim on one slow_hot sample, close to the 1.0 mV limit. Its offset needed code 18 and the search kept 17. In trim mode n1 integrates the small first-stage current difference on its own capacitance and runs to a rail between trials. Near the threshold the difference is a few tens of nA, and with the 1.2 pF gate of XMf1 on n1 the node could not return from the rail within the one cycle that the logic allows for a decision.

Fix: XMf1 takes its gate from n1 through an NMOS switch that opens in trim mode, which leaves about 0.3 pF on n1. The worst residual over every corner and sample fell to 0.55 mV.

## Decisions that start from a rail

The sign-off run of 2026-12-25 at 08:31 UTC (`.ci/run` on a clean clone at commit 6316ebd) left every one of 48 trims but two with a positive residual, from -0.39 mV to +0.97 mV, and row offset_tester failed at 1.13 mV on slow_cold sample 3, whose held offset was already 0.97 mV at 27 C before any drift. With the half-step unit the residual should be centred on zero. The trial was read from the waveform of that sample (tester bench deck rerun with cmp, n1 and n2 saved): trial code 19 followed a kept code 18, which had left n1 at 1.0 V, far above its trip level of 0.63 V. With the trial level 0.5 mV beyond the threshold, the first stage moved n1 down at about 0.07 V/us, so cmp was still low when the logic sampled it one cycle after the trial started, and it rose only in the next cycle. The search kept the bit. Since the n1 floor clamp holds n1 about 50 mV under its working level after a decision of too high, only the other direction starts far from the threshold, so the late decisions all keep a bit and the residual is pushed up by about half a step.

Fix: each trial starts with one cycle in which park is high, so S2 is diode-connected and n1 starts the decision at its working level, within a few millivolts of the threshold. The decision then has the second cycle, and the synchroniser the third and fourth, so a trial takes four cycles and a trim from reset release 32 clock edges (160 us) instead of 27. On the same sample the rerun kept code 18 and left 0.02 mV at 27 C, 0.19 mV at 125 C and -0.10 mV at -40 C.

With that change the power-up trim still left 0.85 mV on slow_cold sample 3 (`signoff sim signoff/arbquad.toml trim tester_trim`, 09:09 UTC), with code 19 where 18 was right. The waveform of that trial showed n1 and n2 oscillating with a period of about 3 us after park fell: n1 ran down toward the floor of the n1 clamp, the clamp's current, up to 32 uA against the few tens of nA of the first stage, threw n1 back above the threshold before its mirrors turned off, and n2 swung between 0.3 V and 1.6 V. The logic read whichever half it caught. The clamp is needed only when the drivers slew the bus, so a header on its output device (XMclh, gate on en_b) turns it off in trim mode.
