# Schematic and drawn fingers

The core's schematic wrote each device as one wide transistor, while the layout draws it as fingers of a few microns. The kit's models depend on finger width (the threshold shift and the drain resistance are functions of w), so the two simulated differently: the XMf1 to XMs2 current ratio was 95.7 on the schematic and 82.5 on the extraction, the tail 7.68 uA against 6.71 uA, and the loop bench's replica of XMf1 read 195 uA where the drawn device carries 165 uA. The schematic's unity-gain frequency at tt was 3.21 MHz against 2.95 MHz extracted.

Every device of cells/arbquad_core.spice is now written as its drawn fingers, with w the finger width and m the finger count, and with mult = m, because the kit's mismatch term divides by sqrt(l w mult). Each device then keeps one mismatch draw whose sigma follows its whole area, as a wide device did, while its width terms follow the finger. The replicas of benches/replica.spice take the same finger width and count. The layout script reads w and m from the schematic and stops if they differ from its size table, so the two cannot drift apart again.

A check of one XMf1 at tt (1.1 V drain, 0.75 V gate) gave 2.240 mA as one 400 um device, 2.184 mA as w = 400 um with nf = 80, and 2.089 mA as 80 fingers of 5 um, whether written as 80 instances or as m = 80. The nf form is therefore not equivalent in this kit, because its width terms take the total w. With the fingers written out, the schematic and the extraction have the same operating point, and their loop figures agree within 3 % on the unity-gain frequency and the follower margin (doc/notes/n1-margin.md).
