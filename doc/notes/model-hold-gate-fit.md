# Hold gate fit at slow_cold

The first model bench at slow_cold stopped with "the single-pole fit leaves 0.386 of its data". The n2h over n2 ratio had been fitted as one pole, which held at tt (pole at 1.3 MHz) and slow_hot. At slow_cold with a 1.62 V supply the hold gate between n2 and n2h is about 9 Mohm, so its pole falls to 17 kHz, and above 1 MHz the ratio stops at 0.0044, the share of the gate overlap capacitance. Beyond that point the bus current per volt on n2h is coupling through other paths, so the n3 pole fit failed as well.

Fix: the hold gate is fitted as its resistance against the n2h capacitance with the overlap capacitance across it, (1 + s tau_zero) / (1 + s tau_pole), started from a linear fit and refined on the relative error. The model carries the overlap as c_hold between n2 and n2h. The n3 pole is read only where n2h moves more than ten times that share. The fit now holds at every corner.

The 9 Mohm hold gate at slow_cold is the circuit's own behaviour: the slow path through S3 and S4 then falls at 17 kHz, and the loop still meets its rows because the XMf1 path carries the loop above that.
