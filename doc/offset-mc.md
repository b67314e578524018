# Untrimmed offset spread

The input offset at the reset code was simulated on 200 fixed-seed mismatch samples at tt and at slow_cold with `make offset-mc`, which runs the trim_range bench through `signoff sim --samples 200` with the extracted amplifier core and the other blocks as schematics. The figure is the follower offset at code 10000 (mid_mv). The run was made on 2026-12-25 from 02:35:21 UTC to 02:38:39 UTC, on the netlists and layout script committed with this file; the logs (build/offset-mc-tt.log, build/offset-mc-slow_cold.log) are not committed.

| Corner | Sigma | Least | Greatest | Trim range without mismatch |
|---|---|---|---|---|
| tt | 2.06 mV | -5.08 mV | 5.63 mV | -13.78 mV to 13.65 mV |
| slow_cold | 2.23 mV | -5.62 mV | 6.02 mV | -11.23 mV to 11.15 mV |

On every one of the 400 samples the range at that sample spans zero (its low end is at most -5.82 mV and its high end at least 4.25 mV), so every sample can be trimmed. The range without mismatch covers 6.6 sigma at tt and 5.0 sigma at slow_cold.

The sigma is above the budget of 1.6 mV in doc/architecture.md. The same run at tt on the schematic core (`signoff sim signoff/arbquad.toml trim_range --corner tt --samples 200 --schematic`) gave 1.70 mV, so the drawn core adds about 0.35 mV in quadrature; its fingers are 5 um to 88 um wide where the schematic has one wide device, and the kit's mismatch parameters are taken per geometry. Which device carries that increase is not yet isolated. The rise from the 1.22 mV of the earlier core comes from the n1 repair, which doubled the current of the fold sources and the NMOS mirror (doc/notes/offset-spread.md).

An estimate from the operating point at tt (schematic, 1.1 V input) with the matching constants of the plan (3.36 mV um for nfet, 5.86 mV um for pfet) gives the shares below; it adds to 1.68 mV.

| Devices | Area per device | gm over gm1 | Input-referred sigma |
|---|---|---|---|
| input pair XM1, XM2 | 40 um2 | 1 | 0.75 mV |
| fold sources XMpf1, XMpf2 | 5632 um2 | 8.4 | 0.93 mV |
| NMOS mirror XMn3, XMn4 | 1316 um2 | 9.0 | 1.18 mV |
