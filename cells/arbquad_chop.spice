* ------------------------------------------------------------------------
* arbquad_chop.spice       ripple correction of the chopped input stage
* ------------------------------------------------------------------------

.subckt arbquad_chop vdd vss vin vout vbn run run_b p1 p1b p2 p2b smp smp_b trima trimb

* ------------------------------------------------------------------------
* Sense stage
* ------------------------------------------------------------------------
* A small pair compares the bus with vin. The drains of the pair and its
* PMOS mirror change sides with the chopper phases, so the bus ripple
* leaves as a steady current into the integrator, while the offset of the
* sense stage itself leaves as a square wave, which cancels over each
* chopper period.

XMst   sts   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ about 0.5 uA, sets the loop gain
XMss   st    run  sts  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ off in the plain mode
XMsa   ea    vout st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMsb   eb    vin  st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMla   ea    dn   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMlb   eb    dn   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* Demodulator, made before broken as in the core
XMd1n  ea    p2b  dn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 1: ea is the diode
XMd1p  ea    p2   dn   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd2n  eb    p2b  int  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 1: eb drives the integrator
XMd2p  eb    p2   int  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd3n  eb    p1b  dn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 2: eb is the diode
XMd3p  eb    p1   dn   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMd4n  ea    p1b  int  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ phase 2: ea drives the integrator
XMd4p  ea    p1   int  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ------------------------------------------------------------------------
* Integrator and sample
* ------------------------------------------------------------------------
* The sense offset leaves a triangle on int. hold takes one sample of int
* at the same point of every period, so the correction holds still
* through the period and the triangle never reaches the bus.

XCint  int   vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55                                       $ about 6 pF
XMhn   hold  smp   int vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ settles 0.3 pF well within the pulse
XMhp   hold  smp_b int vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XChold hold  vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                       $ about 0.3 pF

* Both capacitors rest at vin while chop is low, so the correction starts
* from zero. The sense tail is off then, because its output current into
* vin closed a second loop from the bus to the input.
XMr1n  int   run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr1p  int   run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMr2n  hold  run_b vin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMr2p  hold  run   vin vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ------------------------------------------------------------------------
* Correction
* ------------------------------------------------------------------------
* A degenerated pair steers up to its 1.25 uA tail between trima and
* trimb, about 12 mV at the input, which covers the untrimmed offset.
* Its tail is off while chop is low, so the plain mode sees only the
* leakage of its drains.

XMca   trimb hold  cs1 vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcb   trima vin   cs2 vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XRca   cs1   ct    vss sky130_fd_pr__res_high_po_0p35 l=106                             $ about 100 kohm
XRcb   cs2   ct    vss sky130_fd_pr__res_high_po_0p35 l=106                             $ about 100 kohm
XMcs   ct    run   cts vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in the plain mode
XMct   cts   vbn   vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ a quarter bias unit

* ------------------------------------------------------------------------
* Wire load, until the block is drawn
* ------------------------------------------------------------------------

Cw_ea   ea   vss 1f
Cw_eb   eb   vss 1f
Cw_dn   dn   vss 3f
Cw_int  int  vss 5f
Cw_hold hold vss 5f
Cw_ct   ct   vss 3f

.ends arbquad_chop
