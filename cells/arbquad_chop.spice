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
XMsa   ea    sg   st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMsb   eb    vin  st   vss sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMla   ea    cm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMlb   eb    cm   vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58

* Bus side gate, on vin while frozen
XMbon  sg    outon   vout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMbop  sg    outon_b vout vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XMbin  sg    inon    vin  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMbip  sg    inon_b  vin  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94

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
* Step freeze
* ------------------------------------------------------------------------
* An input step drives the sense pair hard for a few hundred nanoseconds,
* far beyond any ripple. A window detector flags a bus more than about
* 50 mV from vin, well above the 12 mV reach of the correction, and moves
* the bus side gate of the sense pair onto vin. The pair then sees no
* error and the integrators keep their value. Cutting the sense tail
* instead let the pair gates pull the tail node with the step, and its
* charge reached one integrator. The freeze is held for about 350 ns after
* the bus returns inside the window, to cover the tail of the step.

* Window pair, each drain loaded by 0.6 of the tail
XMwt   wts   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ half a bias unit
XMws   wt    run  wts  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ off in the plain mode
XMwa   wa    vout wt   vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMwb   wb    vin  wt   vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMwr   wrs   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ same as the tail
XMwe   wp    run  wrs  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMwd   wp    wp   vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMwla  wa    wp   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=2    ad=0.696 as=0.696 pd=5.38  ps=5.38  $ 0.6 of the tail, sets the window
XMwlb  wb    wp   vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4  l=2    ad=0.696 as=0.696 pd=5.38  ps=5.38

* Both drains high in the plain mode
XMwpp  wp    run  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMwpa  wa    run  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMwpb  wb    run  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* big = NAND(wa, wb), high while the bus is outside the window
XMg1p  big   wa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMg2p  big   wb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMg1n  big   wa   bigs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMg2n  bigs  wb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMg3p  big_b big  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMg3n  big_b big  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Hold: rel is set at once and falls on a small current
XMhp   rel   big_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ sets rel within a few ns
XMhn   rel   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ about 0.25 uA, sets the hold
XMhr   rel   run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ low in the plain mode
XCrel  rel   vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                         $ about 0.1 pF

XMq3p  quiet rel  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMq3n  quiet rel  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMq4p  frz   quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, low leakage in power-down
XMq4n  frz   quiet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Gate selection, broken before made, because the two switches on at once
* would tie vin to the bus. frz_d is frz two inverters later. vin is
* chosen only while both are high, the bus only while both are low.
XMe1p  frz_n frz   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMe1n  frz_n frz   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMe2p  frz_d frz_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, low leakage in power-down
XMe2n  frz_d frz_n vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* inon_b = NAND(frz, frz_d)
XMk1p  inon_b frz   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMk2p  inon_b frz_d vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMk1n  inon_b frz   ks   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMk2n  ks     frz_d vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMk3p  inon   inon_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, low leakage in power-down
XMk3n  inon   inon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* outon = NOR(frz, frz_d)
XMo1p  os     frz   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XMo2p  outon  frz_d os   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XMo1n  outon  frz   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMo2n  outon  frz_d vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMo3p  outon_b outon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ long, low leakage in power-down
XMo3n  outon_b outon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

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
Cw_wa    wa    vss 2f
Cw_wb    wb    vss 2f
Cw_wp    wp    vss 2f
Cw_big   big   vss 2f
Cw_rel   rel   vss 2f
Cw_quiet quiet vss 3f
Cw_frz   frz   vss 3f
Cw_sg    sg    vss 3f

.ends arbquad_chop
