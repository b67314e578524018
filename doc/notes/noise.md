# Follower noise

The noise bench (benches/noise.sp, measured by `python3 benches/measure.py noise`) runs a .noise analysis of the follower at 1.1 V, code 10000, plain mode, with the 1 kohm source resistor made noiseless, from 0.1 Hz to 1 MHz at 20 points a decade. The output is the bus and the input the source, so the input-referred density is the bus density over the follower gain, which is one in that band. The bench names the Sparse 1.3 solver (`.options sparse`), because ngspice 45 stops a noise analysis under KLU with "Noise simulation is not (yet) supported with 'option KLU'". The default solver of a deck without options was Sparse 1.3 as well on this machine, and the option keeps it so whatever a corner header selects.

The integrals take the density as a power of frequency between two sweep points, so a white part and a 1/f part are integrated exactly. The contributors are ranked by their share of the input-referred noise power in each band. Each drawn finger of the extracted core is named after its schematic device, matched by model, gate, body, drain and source in either order, and length, and the sum of every device's noise must equal the bus noise within 1 %, or the bench fails.

## 1. Figures

The figures below come from `signoff sim signoff/arbquad.toml noise --out /tmp/nzrun/all -j 2` on 2026-12-25 at 11:19 UTC, with the core as its extraction and the other blocks as schematics. The five corners took 24 s of wall time together, about 6 s of CPU each.

| Corner | 1 kHz (nV/sqrt(Hz)) | 10 kHz (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz (uV rms) | 10 Hz to 1 MHz (uV rms) |
|---|---|---|---|---|
| tt | 416.1 | 183.2 | 16.54 | 114.6 |
| slow_cold | 413.8 | 180.5 | 16.41 | 111.3 |
| slow_hot | 462.5 | 213.8 | 18.23 | 146.2 |
| fast_hot | 431.7 | 191.4 | 17.21 | 121.2 |
| fast_hot_low | 431.9 | 192.3 | 17.15 | 122.8 |

After the power-down devices were merged in, the same bench on the schematic core (`signoff sim signoff/arbquad.toml noise --schematic --out /tmp/nzrun/noise-pd -j 2`, 2026-12-25 at 12:01 UTC, 7 s of wall time for the five corners) gave the same spot figures within 0.01 nV/sqrt(Hz) and the same band figures within 0.2 uV at every corner, with the same contributors. The drawn core could not be used for that run, since it does not yet hold the power-down devices.

The six devices of the input stage make almost all of the noise at every corner. The table gives their shares of the noise power at tt, and the other corners are within 2.5 points of them.

| Device | 0.1 Hz to 10 Hz | 10 Hz to 1 MHz |
|---|---|---|
| XMn3, XMn4 (NMOS mirror) | 33.1 % each | 33.2 % and 33.3 % |
| XM1, XM2 (input pair) | 11.5 % each | 4.7 % each |
| XMpf1, XMpf2 (fold sources) | 5.3 % each | 10.6 % and 10.7 % |

The mirror and the fold sources each carry about ten times the tail current, for the n1 margin, and their current noise is referred to the input through gm1 (about 100 uS at tt). The white floor of about 117 nV/sqrt(Hz) at tt and a flicker corner of 12 kHz to 15 kHz follow from that.

## 2. Poly resistors

The deck also feeds a res_high_po_0p35 of the cascode-bias size (l = 63.5) with 1 uA and a res_generic_po (w = 0.5, l = 50) with 10 uA, each from a current source to ground, and compares its node density with 4kTR at the corner's temperature, R taken from the operating point. Both ratios are 1.000 at all five corners in the run above, so both resistor types make thermal noise in the models that signoff loads (the kit's combined models, where res_high_po is built from plain resistors), and their noise is in every figure.

The kit's older library file sky130.lib.spice writes res_high_po_0p35 as resistors whose value is an expression of their own voltage, and ngspice gives such a resistor no noise generator. A .noise of the same res_high_po_0p35 alone through that library (corner tt, 2026-12-25) listed no noise vector for it and gave a density of zero, while res_generic_po gave its 4kTR. A deck that loads that library instead of the combined models would therefore leave out the noise of the bias resistor and of the cascode-bias resistor. The ratio figure high_po_noise_ratio of the bench would show it, and the measurement then writes a line to its log saying so.

## 3. Chop-mode estimate

ngspice's devices are silent in transient and it has no periodic noise analysis, so the noise of the chopped stage cannot be simulated. The bench prints an estimate from the plain-mode .noise instead, in the figures whose names end in _estimate. The chopper is taken to move the flicker noise of the devices inside it to the chopper frequency, 100 kHz (chop_clk, the 200 kHz trim clock divided by two). Below that frequency the flicker density of XM1, XM2, XMpf1, XMpf2, XMn3 and XMn4 is held at its level at 100 kHz, and their white noise and the noise of every other device are kept. The chopper switches, their driver and the ripple correction (whose sense pair compares the bus with vin) are not in this circuit, so their own noise and any residual of the chopping are not in the estimate, and neither is noise folded down from the odd harmonics of the chopper frequency. No estimate is given for the 10 Hz to 1 MHz band, because the moved noise lands inside it near 100 kHz, where a .noise of the plain circuit cannot place it.

| Corner | 1 kHz estimate (nV/sqrt(Hz)) | 10 kHz estimate (nV/sqrt(Hz)) | 0.1 Hz to 10 Hz estimate (uV rms) |
|---|---|---|---|
| tt | 117.9 | 116.8 | 0.79 |
| slow_cold | 114.6 | 113.2 | 0.90 |
| slow_hot | 148.3 | 147.6 | 0.85 |
| fast_hot | 124.6 | 123.8 | 0.74 |
| fast_hot_low | 126.2 | 125.3 | 0.85 |
