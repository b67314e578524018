# Crossing corners

The crossings are corners outside the four of the specification, where a process, supply, temperature or passive spread pulls against another. They run outside CI, from runs/crossings.toml.

## Run

Command: `make -j6 crossings`, run on 2026-12-25 from 02:27:51 UTC to 02:29:57 UTC. Each corner ran in its own job, one ngspice thread per run (`signoff sim runs/crossings.toml BENCH --corner C --samples 0 -j 1`), and the benches of one corner ran one after another. The logs are in build/crossings/CORNER-BENCH.log and are not committed.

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

The figures below were copied from each log by reading it. Where a bench runs at both inputs, the table gives the worse of 1.0 V and 1.2 V. The limits are those of signoff/arbquad.limits.toml and the project rows of signoff/arbquad.toml. runs/crossings.toml judges the rows of the limits file itself, and every such row in the 48 logs reads "met". The project rows (n1 margins, settling fall, buffer current, headroom, MOSCAP inversion, trim step, trim exit and entry) are not judged by that configuration. They were compared with their limits by reading the figures below, and every one is met.

### Amplifier (loop, step and power-up benches)

| Figure | Limit | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain (dB) | at least 100 | 119.3 | 108.2 | 116.7 | 121.4 | 115.0 | 114.3 |
| Unity-gain frequency (MHz) | at least 2 | 2.76 | 2.86 | 2.66 | 2.80 | 3.34 | 2.58 |
| Follower phase margin (deg) | at least 55 | 69.3 | 65.5 | 68.5 | 70.6 | 66.4 | 66.6 |
| Follower gain margin (dB) | at least 10 | 19.1 | 21.6 | 18.5 | 23.2 | 16.8 | 23.1 |
| Return ratio at n1, phase margin (deg) | at least 45 | 57.2 | 60.4 | 61.5 | 53.4 | 56.3 | 60.3 |
| Return ratio at n1, gain margin (dB) | at least 10 | 23.8 | 31.1 | 28.3 | 22.2 | 23.1 | 32.2 |
| Settling, rising step (us) | at most 1.5 | 0.47 | 0.58 | 0.52 | 0.55 | 0.41 | 0.68 |
| Settling, falling step (us) | at most 1.5 | 0.57 | 0.54 | 0.55 | 0.61 | 0.44 | 0.64 |
| Least buffer current in the step (uA) | at least 2 | 66.2 | 93.3 | 64.2 | 60.3 | 83.8 | 80.8 |
| Start-up after the ramp (us) | at most 20 | 0.69 | 3.79 | 0.81 | 0.41 | 0.55 | 2.45 |
| Buffer error at the reset code (mV) | at most 2 | 0.33 | 0.53 | 0.32 | 0.34 | 0.33 | 0.57 |
| Supply current (uA) | at most 600 | 380 | 519 | 372 | 368 | 470 | 457 |
| Input device drain-source voltage (mV) | at least 100 | 894 | 619 | 883 | 836 | 929 | 588 |
| MOSCAP gate-to-channel above threshold (mV) | at least 50 | 111 | 136 | 154 | 94 | 96 | 139 |

### Trim (trim_range and trim benches)

| Figure | Limit | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|---|
| Trim range, low end (mV) | at most -8 | -11.49 | -16.66 | -11.60 | -11.23 | -11.90 | -16.46 |
| Trim range, high end (mV) | at least 8 | 11.40 | 16.61 | 11.48 | 11.17 | 11.77 | 16.49 |
| Trim step (mV) | 0.62 to 1.5 | 0.738 | 1.073 | 0.744 | 0.723 | 0.764 | 1.063 |
| Offset after trim, worst of three inputs (mV) | within 1.0 | 0.33 | 0.53 | 0.32 | 0.34 | 0.33 | 0.57 |
| Bus dip at the end of trim (mV) | at most 20 | 3.3 | 8.8 | 3.7 | 3.5 | 5.5 | 8.4 |
| Bus step at the start of trim (mV) | at most 20 | 3.1 | 4.1 | 4.1 | 3.2 | 2.8 | 4.6 |

Every trim kept code 16, because the nominal device has an offset of 0.32 mV to 0.56 mV, less than the half step. These runs therefore exercise the search and the mode changes at each crossing, but not a trim far from the reset code; the mismatch samples at the four corners of the specification do that.

### Bias and trim DAC (block benches)

These benches print figures and judge no row.

| Figure | ss_cold_low | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| Reference current (uA) | 4.09 | 5.93 | 3.97 | 4.01 | 5.10 | 5.17 |
| Saturation margin of the bias devices (mV) | 215 | 338 | 191 | 269 | 188 | 464 |
| DAC current headroom at a 1.0 V input (mV) | 478 | 402 | 480 | 482 | 464 | 775 |
| Bias start-up, slowest of the ramps (us) | 2.50 | 2.54 | 2.49 | 2.48 | 2.26 | 2.59 |
| DAC unit (nA) | 37.97 | 36.98 | 38.63 | 37.81 | 37.97 | 38.01 |
| DAC code step, least to most (nA) | 75.91 to 75.96 | 73.89 to 73.93 | 77.23 to 77.27 | 75.60 to 75.64 | 75.91 to 75.96 | 74.83 to 76.29 |

## Outcome

No block stopped working and no row was missed at any crossing, so no case was added to signoff/arbquad.toml or to signoff/pending. The narrowest figure is the n1 phase margin at fs_cold_low with a 1.2 V input, 53.4 deg on the extracted core. An earlier run of the same bench and corner (`signoff sim runs/crossings.toml loop --corner fs_cold_low`) on the schematic, with the estimated wire loads of the n1 repair in place, gave 44.0 deg; its log was not kept, and those wire loads were removed when the core was drawn. The extraction raises the n1 margin at every corner, which is not yet explained (doc/notes/n1-margin.md). The highest supply current is 519 uA at ff_hot_low, and the largest trim exit dip 8.8 mV at ff_hot_low.
