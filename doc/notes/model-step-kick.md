# Model slew on a new target

The first transient of the model gave 3.5 V/us on the rising 0.2 V step and 12 V/us on the falling one at tt, where the transistor step bench gives 1.71 V/us and 1.41 V/us (20 % to 80 %, `signoff sim signoff/arbquad.toml step --corner tt`). In the model n1 fell by 270 mV within 5 ns of the step, which takes about 100 uA on its 2 pF, ten times the tail current.

The states are deviations from the target vin plus the offset, and a new target moved the bus state but not the lagged bus voltage that feeds the MOSCAP current into n1. The step therefore reached n1 as a 0.2 V jump across the MOSCAP, 156 uA for the first nanoseconds.

Fix: a new target moves every state that is a bus voltage (the bus, its lag on the Miller path, and inn) by the same amount. The model now gives 1.51 V/us rising and 1.66 V/us falling at tt, limited by the tail current into the MOSCAP. The model interpolates its parameters at the new input at once, so the falling step uses the 1.0 V MOSCAP capacitance, which is smaller than at 1.2 V, and runs faster than the transistors.
