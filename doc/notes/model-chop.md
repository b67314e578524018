# Model chop mode

## 1. Stalled testbench

The first tt run of the model bench with the chop deck (`signoff sim signoff/arbquad.toml model --corner tt --schematic -j 1`, 2026-12-25 from 13:20 UTC, commit 5cf36ae) ran every deck, the chop deck included, but its model testbench printed nothing after the wake-up and was stopped after about 5 min of CPU. The chop run of benches/model_figures.sv waits for edges of chop_clk, which now comes from the divider of the trim logic, and the divider is held low while the logic is in reset. The testbench holds rst_n low from time zero until its first trim, which follows the chop run, so chop_clk never moved. The test test_chop_ripple_and_residual_of_known_offsets of tests/test_model.py stalls in the same place on the tree as merged (commit d99c929, stopped by `timeout 300`).

Fix: the chop run releases the reset of the trim logic with trim_start low before chop rises, and every wait for an edge of chop_clk stops the testbench with an error after two periods without one. The same test then passed in 35 s.

## 2. Sign of the modulated offset

The chop deck at tt (same run) showed the bus offset at 0.390 mV before chop rose, -0.510 mV at the end of the first phase with chop_clk low and 0.205 mV at the end of the following phase. The phase with chop_clk low therefore carries the offset reversed, against the model's convention of section 2.7 of doc/model.md, in which that phase carries +chop_share offset(code). chop_share was read as -0.916 rather than the sign of the model being changed, because the logic testbench (tests/logic/tb_arbquad_model.sv) writes the two phase levels with the model's present sign. With a negative share, chop_residual (-0.807 mV at tt) also holds 2 |chop_share| offset(code) and is not the residual of the chopper alone. The mean offset in chop mode, (1 - chop_share) offset(code) + chop_residual, is the transistors' (-0.059 mV at tt), and the lower phase is the same in both.

After the correction had settled, the two phase levels at tt were -0.112 mV and -0.007 mV, and the peak-to-peak ripple with the edge spikes was 0.268 mV. The model's ripple on the same entries was 0.2685 mV (model_figures on the parameter file of that run, 13:37 UTC), an error of 0.09 %.

## n1 fit at slow_hot and slow_cold

The model bench at slow_hot stopped in its wake-up run, after printing slews of 0.12 V/us rising and 1192 V/us falling (`signoff sim signoff/arbquad.toml model --corner slow_hot --schematic`, 2026-12-25). The n1 admittance at 1.2 V had been fitted with its two lags in one pole, 0.338 us, as two capacitances of -4.3 uF and 4.3 uF that cancel in the frequency domain and not in the model's time steps. slow_cold had met its rows with the same kind of fit (about 0.1 uF each way). fit_n1 now fits a single lag when the two poles lie within a factor of 1.5 of each other or their capacitances exceed ten times c_n1. Refitted from the saved admittances of that run, slow_hot gave c_n1_s2 = -0.42 pF behind 0.150 us at 1.2 V, and the model testbench on the refitted parameters gave slews of 1.60 V/us and 1.57 V/us and a wake-up of 3.35 us (Icarus, the same day). tests/test_model.py fits an admittance of one lag.
