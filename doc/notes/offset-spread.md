# Offset spread after the n1 repair

The untrimmed offset sigma was 1.22 mV at tt over 200 mismatch samples before the n1 repair. After it, the same run gave 1.70 mV on the schematic core and 2.06 mV on the extracted core at tt, and 2.23 mV on the extracted core at slow_cold (doc/offset-mc.md). The budget of the architecture is 1.6 mV, so that the range covers six sigma.

Cause: the repair doubled the current buffers to about 105 uA, ten times the tail, so that the x1 pole moves away from the n1 crossing (doc/notes/n1-margin.md). That current flows through the fold sources and the NMOS mirror. Their widths were doubled with it, which halves their Vth variance, but their transconductance doubled as well, so each one's input-referred share grew by the square root of two. At tt the fold sources have 8.4 times and the mirror 9.0 times the transconductance of an input device (operating point of the schematic). With the plan's matching constants the mirror gives 1.18 mV, the fold sources 0.93 mV and the pair 0.75 mV.

Consequence: every one of the 400 samples can still be trimmed, and the range without mismatch covers 6.6 sigma at tt and 5.0 sigma at slow_cold. The row offset_trimmed holds on its six samples at every corner.

Not yet fixed. The shares fall with the square root of the area and with the transconductance over current of the fold sources and the mirror. A longer mirror adds gate capacitance on d2, whose pole is near 10 MHz at tt by hand (0.98 mS over about 15 pF of gate capacitance), and needs more drain voltage than the 0.3 V at x1; longer fold sources need more of the supply at 1.62 V. Each of these moves the n1 margin, the follower margin or the headroom rows, so the fix is a design step of its own. The figure is listed in signoff/pending under offset-spread.

The model bench now measures the spread in every sign-off run, on 48 fixed-seed samples at each corner. In the run that the README quotes it gave 2.00 mV at tt, 2.13 mV at slow_cold, 2.05 mV at slow_hot, 1.90 mV at fast_hot and 1.91 mV at fast_hot_low, after S4 was doubled, the clamp was added and the DAC current was reshaped. `make offset-mc` was not run again on that circuit. The figure stays above the budget and on the pending list.

The sign-off run at commit d777f7c, with the chopper switches drawn into the core, gave 2.32 mV at tt and 2.51 mV at slow_cold. The run at commit fc363a8, which differs in the core only by the vcb decoupling device XMcbc (a capacitor at DC), gave 1.58 mV at tt, 1.68 mV at slow_cold, 1.62 mV at slow_hot, 1.50 mV at fast_hot and 1.51 mV at fast_hot_low. The samples of the two runs are different draws: the kit draws each device's mismatch in netlist order from the fixed seed, so a device added to the extracted core moves the draws of every device after it. The change between the two runs is larger than the standard error of a 48-sample sigma (about 10 %), and no larger run was made to settle the figure, so the item stays on the pending list with the latest run's figures.
