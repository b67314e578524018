# Model unity-gain frequency from one x1 node

The first form of the model had one node at x1, fed by the MOSCAP from the bus and by the mirrored half of the pair current, with the buffer transconductance to n1. Its parameters came from the same block runs as now: the pair with n1 and the bus held, the MOSCAP current with n1 held and the bus driven, and the buffer from a current into x1. At tt with a 1.0 V input the model gave 3.04 MHz against 3.17 MHz on the transistors, 4 % low, and the shortfall grew with frequency from 0.6 % at 100 kHz to 4 % at 3 MHz.

Reading the internal nodes of the transistor loop showed the cause. The gates of both current buffers sit on vcb, which is held only by the 60 kohm cascode-bias resistor and carries 3.4 pF of buffer gate capacitance, so above about 0.9 MHz vcb follows x1 and x2. x2 moves with the mirrored half of the pair current, so in the loop x1 moves in phase with the bus by about 2 % at 3 MHz, where one x1 node with a fixed buffer transconductance predicts a quadrature movement. A buffer transconductance that falls from 2.2 mS to 1.2 mS above the vcb pole did not remove the error, because the x2 path into vcb was still missing.

Fix: the core is measured as a three-port at n1, the bus and inn, each port driven with the other two held by 1 F to a sense source. With the raw port data the loop rebuilt at tt came within 0.2 % of the Tian probe. Each port function is then fitted on its own with a physical form (the pair with its fold pole, mirror pair of poles and x1 pole, the MOSCAP current with its x1 pole, the n1 admittance with its S2 Miller and cascode-bias lags), so the vcb coupling enters through the functions that it shapes. The error at tt fell below 1 %.

At slow_cold the same method gave 3.4 % low with a 1.0 V input. There the loop gate and the pair gate form a 2 ns lag, and the series source at inn drives the pair gate through the loop gate, so inn moves by the source plus the drop across the gate, 3 % in quadrature at 3 MHz. The pair is now taken per volt on inn, and the model holds the loop gate as a lag from the bus to inn (tau_loop, 2.0 ns at slow_cold and 0.14 ns at tt with a 1.0 V input). The error fell to 1.5 %, and the raw port data rebuilt the Tian loop within 0.1 %.
