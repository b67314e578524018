# Slow trim decisions near the threshold

With the buffers at 50 uA the trim bench left 0.97 mV after trim on one slow_hot sample, close to the 1.0 mV limit. Its offset needed code 18 and the search kept 17. In trim mode n1 integrates the small first-stage current difference on its own capacitance and runs to a rail between trials. Near the threshold the difference is a few tens of nA, and with the 1.2 pF gate of XMf1 on n1 the node could not return from the rail within the one cycle that the logic allows for a decision.

Fix: XMf1 takes its gate from n1 through an NMOS switch that opens in trim mode, which leaves about 0.3 pF on n1. The worst residual over every corner and sample fell to 0.55 mV.
