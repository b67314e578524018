# Model wake-up

The first power-down view of the model waited t_wake after ena rose, the time for the tail current to reach 90 % of its final value, and then let the network settle from the held bus with every internal state at its working level. At tt it woke in 0.72 us against 1.45 us for the transistors, an error of 50.4 % (`signoff sim signoff/arbquad.toml model --corner tt --schematic`, 2026-12-25 at 11:25 UTC).

The transistor run shows why. With n1, n2 and the bias nodes probed in the wake-up deck at tt, the tail current starts 0.35 us after ena, and n1 then rises to about 1.6 V for some 0.2 us, because the fold sources conduct before the NMOS mirror and the cascode bias. XMf1 is then fully on and pulls the bus, held at 1.0 V by the 20 kohm keeper, down to 4 mV. The bus only slews up to 1.2 V once n1 is back, which is most of the wake-up time. The lowest bus level after ena rises is printed as transistor_wake_low_v by the model bench.

Fix: the model holds n1 at the highest level that n1 reaches after the bias start (v_n1_wake) for the time that n1 takes to fall back to its working level (t_kick), both read from n1 in the same wake-up run, and the bus is limited to the rails. At tt that gave 1.513 us against 1.453 us (4.2 %).

The same view missed by 266 % at fast_hot_low (6.83 us against 1.87 us, same command at fast_hot_low, 2026-12-25 at 11:46 UTC). There the tail current creeps towards its final value for about 6 us after the amplifier has started, so the 90 % mark put t_wake at 6.5 us and found no kick. The bias start is now marked where the tail current reaches 25 % of its final value, and the bus slews on the share of the tail current present at the end of the kick (tail_wake_share, 0.46 at fast_hot_low), until it has settled. With the parameters of those two runs read again that way, the model woke in 1.53 us at tt and 1.93 us at fast_hot_low, against 1.45 us and 1.87 us (5.3 % and 3.1 %). doc/model.md gives the figures of the five corners from one run of the final view.

The drop of the bus to a few millivolts for about 0.3 us at every wake-up is a property of the power-down circuit, not of the model. The wakeup bench's overshoot figure does not see it, since it counts only the rise above the final level.

The circuit has since been changed so that the drivers stay off and S2 stays parked for 1.8 us to 3.0 us after ena rises, and the bus no longer drops (doc/notes/wake-dip.md). The view above still models the kick, and it missed model_wake_error at tt with 36.4 % after that change (model 1.496 us, transistors 2.353 us), so it must follow the wait before the row is met again.

The wake-up view now waits for the drivers instead. t_wake is read as the time from the rise of ena to the last fall of bias_wait through half its high level, and the model then returns every internal state to its working level, as at a trim exit, and lets the bus settle from its held level on the full tail current. The kick is still read, now from the return of the drivers and only where n1 rises more than 50 mV above its final level, and the wake-up deck gave none. The tt run of the model bench with the schematic core (`signoff sim signoff/arbquad.toml model --corner tt --schematic -j 1`, 2026-12-25 from 13:20 UTC, commit 5cf36ae) wrote the parameters, with t_wake = 1.900 us, but its model testbench stalled in the chop run (doc/notes/model-chop.md) and was stopped. The model testbench was then run on that parameter file alone (model_figures of benches/model.py, 13:37 UTC): the model woke in 2.243 us against 2.295 us for the transistors, an error of 2.2 %, and its bus stayed at 1.0 V until the drivers returned, against a lowest level of 0.99963 V for the transistors. doc/model.md gives the five corners.
