* ------------------------------------------------------------------------
* arbquad_chop.spice       ripple correction of the chopped input stage
* ------------------------------------------------------------------------

.subckt arbquad_chop vdd vss vin vout vbn run run_b p1 p1b p2 p2b smp smp_b trima trimb

* ------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------
* A small pair compares the bus with vin. Its drains, each with its PMOS
* load, change sides with the chopper phases, so the bus ripple reaches
* the integrators as a steady current, while the offset of the pair and of
* its loads leaves as a square wave that cancels over each chopper period.
* Both integrators sit at vin, held there by the common-mode loop, so
* neither load sees a drain voltage that the other does not.

XMst   sts   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ about 0.25 uA, sets the loop gain
XMss   st    run  sts  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in the plain mode
XMsa   ea    vout st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMsb   eb    vin  st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMla   ea    cm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMlb   eb    cm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* Demodulator, broken before made, so ea and eb are never joined
XMd1n  ea    p1   inta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 1
XMd1p  ea    p1b  inta vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd2n  eb    p1   intb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 1
XMd2p  eb    p1b  intb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd3n  eb    p2   inta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 2
XMd3p  eb    p2b  inta vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd4n  ea    p2   intb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 2
XMd4p  ea    p2b  intb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* Common-mode loop: two pairs compare each integrator with vin, and their
* vin sides share the diode that biases the loads
XMqt1  qs1   vbn  qt1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ half the sense tail
XMqt2  qs2   vbn  qt2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ half the sense tail
XMqs1  qt1   run  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in the plain mode
XMqs2  qt2   run  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in the plain mode
XMq1a  vdd   inta qs1  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMq1b  cm    vin  qs1  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMq2a  vdd   intb qs2  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMq2b  cm    vin  qs2  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMqd   cm    cm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same as the loads

* ------------------------------------------------------------------------
* Integrators and sample
* ------------------------------------------------------------------------
* The sense offset leaves a triangle on the integrators. The hold
* capacitors take one sample at the same point of every period, so the
* correction stays still through the period and the triangle never
* reaches the bus.

XCia   inta  vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                       $ about 1.5 pF, a loop gain near 0.7 a period
XCib   intb  vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                       $ about 1.5 pF
XMhan  holda smp   inta vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ settles 0.3 pF within the pulse
XMhap  holda smp_b inta vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMhbn  holdb smp   intb vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMhbp  holdb smp_b intb vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XCha   holda vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                       $ about 0.3 pF
XChb   holdb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                       $ about 0.3 pF

* Every capacitor rests at vin while chop is low, so the correction starts
* from zero. The sense and common-mode tails are off then, because the
* sense current into vin closed a second loop from the bus to the input.
XMr1n  inta  run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr1p  inta  run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMr2n  intb  run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr2p  intb  run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMr3n  holda run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr3p  holda run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMr4n  holdb run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr4p  holdb run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ------------------------------------------------------------------------
* Correction
* ------------------------------------------------------------------------
* A degenerated pair steers up to its 1.25 uA tail between trima and
* trimb, about 12 mV at the input, which covers the untrimmed offset.
* Its tail is off while chop is low, so the plain mode sees only the
* leakage of its drains.

XMca   trima holda cs1 vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcb   trimb holdb cs2 vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XRca   cs1   ct    vss sky130_fd_pr__res_high_po_0p35 l=106                             $ about 100 kohm
XRcb   cs2   ct    vss sky130_fd_pr__res_high_po_0p35 l=106                             $ about 100 kohm
XMcs   ct    run   cts vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in the plain mode
XMct   cts   vbn   vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ a quarter bias unit

* ------------------------------------------------------------------------
* Wire load, until the block is drawn
* ------------------------------------------------------------------------

Cw_ea    ea    vss 2f
Cw_eb    eb    vss 2f
Cw_cm    cm    vss 2f
Cw_inta  inta  vss 5f
Cw_intb  intb  vss 5f
Cw_holda holda vss 5f
Cw_holdb holdb vss 5f
Cw_ct    ct    vss 3f

.ends arbquad_chop
