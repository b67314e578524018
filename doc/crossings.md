# Crossing corners

The crossings are corners outside the five of signoff/arbquad.limits.toml, where a process, supply, temperature or passive spread pulls against another. They run outside CI, from runs/crossings.toml.

## Run

Command: `make -j6 crossings`, run on 2026-12-25 from 10:11 UTC to 10:16 UTC at commit 5fd2ab2, whose circuits and benches are those of the sign-off run that the README quotes. Each corner ran in its own job, one ngspice thread per run (`signoff sim runs/crossings.toml BENCH --corner C --samples 0 -j 1`), and the benches of one corner ran one after another. The logs are in build/crossings/CORNER-BENCH.log and are not committed.

The amplifier core ran as its capacitance-only extraction from build/layout/arbquad_core.gds, and the bias, trim DAC and trim switches as schematics. The runs took the nominal device of each corner, without mismatch samples.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 125 C | typical |
| sf_cold_low | sf | 1.62 V | -40 C | typical |
| fs_cold_low | fs | 1.62 V | -40 C | typical |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 125 C | high |

## Figures

The figures below were taken from each log by a short script that read every printed figure, and the verdicts by reading the row lines. Where a bench runs at both inputs or both ramps, the table gives the worse case. The limits are those of signoff/arbquad.limits.toml and the project rows of signoff/arbquad.toml. runs/crossings.toml judges the rows of the limits file and the project row startup_overshoot, and every one of its 72 row lines reads "met". The other project rows (n1 margins, settling fall, buffer current, headroom, MOSCAP inversion, trim step, trim exit and entry) are not judged by that configuration. They were compared with their limits by reading the figures below, and every one is met.

### Amplifier (loop, step and power-up benches)

| Figure | Limit | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain (dB) | at least 100 | 123.3 | 112.7 | 121.3 | 124.5 | 120.4 | 116.6 |
| Unity-gain frequency (MHz) | at least 2 | 2.71 | 2.91 | 2.78 | 2.69 | 3.23 | 2.61 |
| Follower phase margin (deg) | at least 55 | 68.8 | 64.2 | 66.9 | 70.8 | 66.7 | 65.5 |
| Follower gain margin (dB) | at least 10 | 18.8 | 19.7 | 17.0 | 23.4 | 16.9 | 21.1 |
| Return ratio at n1, phase margin (deg) | at least 45 | 58.3 | 57.8 | 60.6 | 55.9 | 58.4 | 58.3 |
| Return ratio at n1, gain margin (dB) | at least 10 | 24.2 | 29.4 | 27.5 | 22.5 | 23.4 | 30.6 |
| Settling, rising step (us) | at most 1.5 | 0.64 | 0.62 | 0.65 | 0.63 | 0.51 | 0.67 |
| Settling, falling step (us) | at most 1.5 | 0.64 | 0.59 | 0.60 | 0.66 | 0.53 | 0.67 |
| Least buffer current in the step (uA) | at least 2 | 64.6 | 93.3 | 63.9 | 58.7 | 81.9 | 80.8 |
| Start-up after the ramp (us) | at most 20 | 0.65 | 4.13 | 0.82 | 0.35 | 0.57 | 2.69 |
| Start-up overshoot, 2 us ramp (mV) | at most 50 | 0.03 | 0.75 | 0.03 | 0.00 | 0.26 | 0.43 |
| Start-up overshoot, 10 us ramp (mV) | at most 50 | 0.56 | 1.78 | 0.63 | 0.50 | 0.65 | 1.55 |
| Buffer error at the reset code (mV) | at most 2 | 0.43 | 0.43 | 0.40 | 0.43 | 0.42 | 0.46 |
| Supply current (uA) | at most 600 | 379 | 523 | 372 | 367 | 470 | 460 |
| Input device drain-source voltage (mV) | at least 100 | 893 | 619 | 883 | 835 | 929 | 588 |
| MOSCAP gate-to-channel above threshold (mV) | at least 50 | 111 | 136 | 154 | 93 | 96 | 139 |

### Trim (trim_range and trim benches)

| Figure | Limit | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|
| Trim range, low end (mV) | at most -8 | -14.37 | -13.52 | -13.98 | -13.98 | -14.67 | -13.20 |
| Trim range, high end (mV) | at least 8 | 14.27 | 13.47 | 13.86 | 13.91 | 14.54 | 13.24 |
| Trim step (mV) | 0.62 to 1.5 | 0.924 | 0.871 | 0.898 | 0.900 | 0.942 | 0.853 |
| Trim step drift, -40 C and 125 C against 27 C (%) |  | -0.4, +0.6 | +0.6, +0.0 | +1.0, -0.0 | -1.0, +0.6 | -0.4, +1.7 | +0.3, -1.9 |
| Offset after trim, worst of three inputs (mV) | within 1.0 | 0.43 | 0.43 | 0.40 | 0.43 | 0.42 | 0.40 |
| Bus dip at the end of trim (mV) | at most 20 | 3.1 | 12.2 | 4.2 | 3.2 | 4.9 | 11.5 |
| Bus step at the start of trim (mV) | at most 20 | 3.5 | 4.8 | 4.6 | 3.5 | 3.2 | 5.6 |

Every trim kept code 16 or 15, because the nominal device has an offset of 0.40 mV to 0.46 mV, close to the half step. These runs therefore exercise the search and the mode changes at each crossing, but not a trim far from the reset code; the mismatch samples at the five corners of the sign-off run do that.

### Bias and trim DAC (block benches)

These benches print figures and judge no row.

| Figure | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| Reference current (uA) | 4.09 | 5.93 | 3.97 | 4.01 | 5.10 | 5.17 |
| Saturation margin of the bias devices (mV) | 215 | 338 | 191 | 269 | 188 | 464 |
| DAC current (uA) | 1.487 | 1.384 | 1.404 | 1.430 | 1.818 | 1.192 |
| DAC current headroom at a 1.0 V input (mV) | 487 | 409 | 488 | 490 | 472 | 782 |
| Bias start-up, slowest of the ramps (us) | 2.53 | 2.56 | 2.52 | 2.51 | 2.28 | 2.62 |
| DAC unit (nA) | 37.97 | 36.98 | 38.63 | 37.81 | 37.97 | 38.01 |

## Outcome

No block stopped working and no row was missed at any crossing, so no case was added to signoff/arbquad.toml or to signoff/pending. The start-up overshoot, whose worst case before the n1 floor clamp was fs_cold_low (301 mV on a 2 us ramp, doc/notes/startup-overshoot.md), is at most 1.78 mV, at ff_hot_low on the 10 us ramp. The narrowest margin is the n1 phase margin at fs_cold_low with a 1.2 V input, 55.9 deg on the extracted core. The highest supply current is 523 uA at ff_hot_low, and the largest trim exit dip 12.2 mV at ff_hot_low. The trim step moves by at most 1.9 % from 27 C to either end of the temperature range at any crossing.
