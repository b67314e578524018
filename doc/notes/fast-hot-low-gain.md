# Gain at fast_hot_low

## 1. What was seen

At fast_hot_low (ff, 1.62 V, 125 C, low resistors and capacitors) with a 1.2 V input the open-loop gain was 102.2 dB, and three of six mismatch samples fell below the 100 dB of row gain_mismatch. The figures below come from `signoff sim signoff/arbquad.toml loop --corner fast_hot_low --samples 6 -j 2` on the extracted core, run on 2026-12-25, ending at 06:25 UTC.

| Input | Nominal | Samples 1 to 6 |
|---|---|---|
| 1.0 V | 105.1 dB | 103.3, 105.8, 103.2, 106.8, 106.3, 102.6 dB |
| 1.2 V | 102.2 dB | 99.6, 103.2, 99.4, 104.6, 103.8, 98.8 dB |

## 2. Cause

The operating point of every core device was read from the schematic core at fast_hot and fast_hot_low with a 1.2 V input (loop bench deck, `op` with each device's vds, vdsat, gm and gds, and a 10 mHz AC run for the gain of each stage). The stage gains are given in the table below.

| Stage gain | fast_hot (1.98 V) | fast_hot_low (1.62 V) |
|---|---|---|
| inn to n1 | 606 | 552 |
| n1 to n2 (S2) | 113 | 57 |
| n2 to n3 (S3) | 0.36 | 0.22 |
| n3 to bus | 16.6 | 17.0 |
| whole loop | 112.1 dB | 101.5 dB |

S2 and S3 lose 10 dB between them. S3 carried 22 uA, about a quarter of the S4 current, and XMs3 at W = 6 um and L = 12 um had a vdsat of 0.72 V at that current. Its drain n3 sits one diode drop of XMd3 (1.12 V) under the supply, 0.50 V at 1.62 V, so XMs3 left saturation (gm/gds of 1.7) and its gain fell. In triode it needs more gate drive, which lifted n2 to 1.27 V. That left XMs2l, the load of S2, with 0.35 V across it and a vdsat of 0.25 V, and its output conductance rose sixfold (0.60 uS against 0.10 uS at fast_hot), which halved the gain of S2. XMf2 shares the gate of XMs3 and its size, so the n2 branch of the DCB lost the same way. The mismatch samples move the bus balance and with it the S3 current, and near the edge of saturation each shift costs gain, so the samples spread by 2.6 dB (sigma).

## 3. Attempts

1. XMs4 at W = 80 um (eight 10 um fingers, 8:1 to XMd3) in place of 40 um. S4 still carries the difference between XMf1 and the bus source, but S3 and XMf2 now carry about 12 uA to 14 uA, so n2 falls to 1.06 V and n3 rises to 0.56 V at fast_hot_low with a 1.2 V input. S2 gains 98 and S3 0.35 there. Kept.

The figures of attempt 1 below are from `signoff sim signoff/arbquad.toml loop --samples 6 -j 2` on the extracted core, all five corners, run on 2026-12-25 from 06:30 UTC to 06:33 UTC. The worst of 1.0 V and 1.2 V is given, and the gain on samples is the least of the twelve sample runs.

| Corner | Gain | Gain on samples | Unity-gain frequency | Phase margin | Gain margin | n1 phase margin | n1 gain margin |
|---|---|---|---|---|---|---|---|
| tt | 123.4 dB | 122.6 dB | 2.98 MHz | 70.8 deg | 31.4 dB | 56.8 deg | 28.8 dB |
| slow_cold | 124.7 dB | 123.7 dB | 2.38 MHz | 70.1 deg | 20.8 dB | 57.3 deg | 24.3 dB |
| slow_hot | 116.7 dB | 116.5 dB | 2.62 MHz | 66.7 deg | 21.0 dB | 58.4 deg | 29.4 dB |
| fast_hot | 112.9 dB | 111.7 dB | 3.65 MHz | 61.0 deg | 20.4 dB | 59.5 deg | 33.3 dB |
| fast_hot_low | 109.0 dB | 107.0 dB | 3.49 MHz | 62.0 deg | 19.4 dB | 59.6 deg | 31.8 dB |

At fast_hot_low the six samples gave 107.0 dB to 109.9 dB with a 1.2 V input and 108.8 dB to 111.2 dB with a 1.0 V input. The follower phase margin on the samples, which no row judges, is 56.6 deg at its least (fast_hot, 1.0 V input). The step and powerup benches at the five corners (`signoff sim signoff/arbquad.toml step powerup -j 2`, extracted core, 2026-12-25 from 06:35 UTC to 06:36 UTC) kept every row: settling 0.71 us at slow_cold at worst, start-up 4.09 us at slow_hot, function within 0.56 mV, supply current 445 uA at tt.

## 4. With the n1 floor clamp

The n1 floor clamp of doc/notes/startup-overshoot.md adds four XMs2 replicas to the n1 load. The same loop run on the extracted core with the clamp (`signoff sim signoff/arbquad.toml loop --samples 6 -j 2`, 2026-12-25 from 07:17 UTC to 07:20 UTC) gave the figures below, worst of 1.0 V and 1.2 V.

| Corner | Gain | Gain on samples | Unity-gain frequency | Phase margin | Gain margin | n1 phase margin | n1 gain margin |
|---|---|---|---|---|---|---|---|
| tt | 123.4 dB | 123.1 dB | 2.98 MHz | 70.1 deg | 25.7 dB | 56.9 deg | 29.4 dB |
| slow_cold | 124.7 dB | 124.4 dB | 2.36 MHz | 69.5 deg | 19.9 dB | 57.4 deg | 24.0 dB |
| slow_hot | 116.7 dB | 116.4 dB | 2.62 MHz | 65.8 deg | 20.0 dB | 57.9 deg | 29.7 dB |
| fast_hot | 112.8 dB | 111.8 dB | 3.64 MHz | 60.2 deg | 19.6 dB | 58.6 deg | 33.8 dB |
| fast_hot_low | 109.0 dB | 106.5 dB | 3.49 MHz | 61.2 deg | 18.7 dB | 58.7 deg | 32.1 dB |

At fast_hot_low the six samples gave 106.5 dB to 109.5 dB with a 1.2 V input and 108.6 dB to 111.0 dB with a 1.0 V input, every one above 103 dB.

