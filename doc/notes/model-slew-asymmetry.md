# Model slew asymmetry

Once the model bench ran a transistor step of its own at each corner, the model's slew was found to lean the wrong way. At tt the transistor step gave 1.654 V/us rising and 1.449 V/us falling, and the model 1.512 V/us and 1.664 V/us, an error of 8.6 % and 14.8 % (`signoff sim signoff/arbquad.toml model --corner tt`, 2026-12-25). The falling edge was within 0.2 % of the 15 % row, and slow_cold and fast_hot have the same lean in the model.

The model interpolated every parameter at the new vin at once, so a falling step ran on the 1.0 V MOSCAP capacitance (5.07 pF at tt) and a rising step on the 1.2 V one (5.58 pF). In the circuit the MOSCAP gate is on the bus, so its capacitance follows the bus across the step in both directions.

Fix: the network parameters follow the bus level during a transient, rebuilt whenever the bus has moved by 5 mV and put back at vin once it has settled, while the offset and trim entries follow vin. The same run then gave 1.587 V/us and 1.581 V/us, errors of 4.0 % and 9.1 % at tt, and 2.0 % and 9.6 % at slow_cold. The loop and trim figures are unchanged, since they are taken with the bus settled. The transistors' remaining lean (rising faster by 14 % at tt) is not in the model and is not explained yet.
