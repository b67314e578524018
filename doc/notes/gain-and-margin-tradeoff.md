# Gain lost with faster current buffers

Raising the current buffers from 30 uA to 50 uA for the n1 margin cut the open-loop gain at slow_hot with a 1.2 V input to 99.8 dB, and to 97.5 dB on one mismatch sample, below the 100 dB row. The NMOS mirror under the buffers then ran with 0.2 V across it, at the edge of saturation, and its output resistance set the gain of the first stage. Longer PMOS cascodes gave only 0.3 dB.

Fix: the cascode bias resistor was raised to about 60 kohm, which puts x1 at 0.3 V. The gain at slow_hot rose to 115.9 dB (110 dB or more on the mismatch samples). The MOSCAP then sees 0.1 V less, its capacitance fell at fast_hot and the follower margin there dropped to 58 degrees, so the MOSCAP was raised to 6 pF, which restored 65 degrees.
