# Four-stage path oscillation

The first closed loop oscillated at about 5 MHz in the step bench from the first microsecond, with n2 and n3 swinging between the rails. S3 then had a current-sink load, so n2 and n3 were both high-impedance nodes. The path through S2, S3 and S4 had two poles far below its crossing with the XMf1 path and arrived in antiphase, which cancelled the fast path near the Miller loop crossing.

A second cut with a resistor load on n3 stopped the oscillation but left n3 near 0 V. XMs2 ran at 0.5 V of drain voltage while XMf1 ran at the bus level, so drain-induced barrier lowering put XMf1 at 93 times the XMs2 current instead of 80, and S4 had to supply 112 uA to balance the bus.

Fix: n2 is now the only slow node of the path. XMs3 is a long NMOS at low gm/Id into a PMOS diode (gain near 0.4), which also holds n2 near 1.1 V so that XMs2 and XMf1 see similar drain voltages. The path then crosses the XMf1 path near 1.5 MHz. In the step bench at tt, run with that cut of the core (30 uA buffers, 4 pF MOSCAP), the follower settled in 0.31 us.
