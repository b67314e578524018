# S1 headroom at a 1.2 V input

The first plan took the pair drains straight to n1. Because n1 drives the NMOS gates of S2 and XMf1, the input device kept only Vgs(XMf1) + Vgs(M1) - vin of drain-source voltage. Device look-ups at 200 uA and 5 uA put that sum near 0.05 V at tt and below zero at fast_hot with a 1.2 V input, so the pair would leave saturation and the follower would lose its gain.

Fix: the pair is folded. Its drains sit on the folding nodes trima and trimb, one PMOS source-gate voltage below vdd, and PMOS cascodes with their gates on vss carry the signal down into an NMOS cascode mirror at n1. The powerup bench reports the drain-source voltage of XM1 at a 1.2 V input as pair_vds_mv, 692 mV at tt and 546 mV at slow_hot in the sign-off run that the README quotes.
