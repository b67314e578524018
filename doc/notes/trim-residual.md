# Trim residual not centred

The half-step unit of the DAC first sank from trima, the side that raises the output with the code. The search keeps the largest code whose trial level is not too high, so with the unit on that side every trial level sat half a step above its code and the kept code left a residual between 0.5 and 1.5 steps once trim_en fell.

Fix: the unit sinks from trimb during the search, so each trial compares the level half a step below its code. The kept code is then the offset rounded to the nearest step, and the residual lies within half a step. The trim bench at tt on six mismatch samples, run with the first cut of the core, then left at most 0.58 mV after trim.
