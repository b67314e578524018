* ------------------------------------------------------------------------
* arbquad_chopdrv.spice    non-overlapping chopper phase driver
* ------------------------------------------------------------------------

.subckt arbquad_chopdrv vdd vss chop chop_clk p1 p1b p2 p2b smp smp_b run run_b

* ------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------
* Phase 2 is asked for while chop is high and chop_clk low, so phase 1
* holds whenever chop is low.

XMi1p  clk_b chop_clk vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1n  clk_b chop_clk vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1p  run_b chop     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr1n  run_b chop     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2p  run   run_b    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMr2n  run   run_b    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ask1 = NAND(chop, clk_b), high for phase 1
XMa1p  ask1  chop     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa2p  ask1  clk_b    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa1n  ask1  chop     ask1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa2n  ask1s clk_b    vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa3p  ask2  ask1     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMa3n  ask2  ask1     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Non-overlap
* ------------------------------------------------------------------------
* Cross-coupled NOR pair. Each side waits for the other's complement
* output, so a phase rises only once the other phase and its complement
* have both crossed. The gap is one NOR and three inverter delays.

* go1 = NOR(ask2, hold2), go2 = NOR(ask1, hold1)
XMn1pa go1a  ask2     vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMn1pb go1   hold2    go1a  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMn1na go1   ask2     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn1nb go1   hold2    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn2pa go2a  ask1     vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMn2pb go2   hold1    go2a  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMn2na go2   ask1     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn2nb go2   hold1    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Phase 1 chain: go1 -> pre1 -> p1 -> p1b, and hold1 = NOT p1b
* The output inverters stay powered in power-down, so they are 0.5 um long:
* at 0.15 um their off current took the power-down supply at fast_hot to
* 5.0 uA, and at 0.5 um it is 2.6 uA.
XMb1p  pre1  go1      vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMb1n  pre1  go1      vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb2p  p1    pre1     vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=2 mult=2 ad=0.87 as=0.87 pd=6.435 ps=6.435 $ 0.3 pF of switch gates
XMb2n  p1    pre1     vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  m=2 mult=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XMb3p  p1b   p1       vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=2 mult=2 ad=0.87 as=0.87 pd=6.435 ps=6.435 $ 0.3 pF of switch gates
XMb3n  p1b   p1       vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  m=2 mult=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XMb4p  hold1 p1b      vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb4n  hold1 p1b      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Phase 2 chain, the same
XMc1p  pre2  go2      vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMc1n  pre2  go2      vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMc2p  p2    pre2     vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=2 mult=2 ad=0.87 as=0.87 pd=6.435 ps=6.435 $ 0.3 pF of switch gates
XMc2n  p2    pre2     vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  m=2 mult=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XMc3p  p2b   p2       vdd   vdd sky130_fd_pr__pfet_01v8 w=4    l=0.5  m=2 mult=2 ad=0.87 as=0.87 pd=6.435 ps=6.435 $ 0.3 pF of switch gates
XMc3n  p2b   p2       vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  m=2 mult=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XMc4p  hold2 p2b      vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMc4n  hold2 p2b      vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Sample pulse
* ------------------------------------------------------------------------
* smp is high from the start of phase 1 until the slow inverter has pulled
* late down, 33 ns to 50 ns over the corners, so the ripple correction
* takes one sample of its integrators in each chopper period.

XMd1p  late  p1       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd1n  late  p1       vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall, sets the pulse
XCd    late  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                $ about 0.1 pF
XMd2pa smp_b p1       vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd2pb smp_b late     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd2na smp_b p1       smps  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd2nb smps  late     vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd3p  smp   smp_b    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMd3n  smp   smp_b    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Wire load, until the block is drawn
* ------------------------------------------------------------------------

Cw_clk   chop_clk vss 5f
Cw_chop  chop     vss 5f
Cw_ask1  ask1     vss 2f
Cw_ask2  ask2     vss 2f
Cw_go1   go1      vss 2f
Cw_go2   go2      vss 2f
Cw_hold1 hold1    vss 3f
Cw_hold2 hold2    vss 3f
Cw_p1    p1       vss 30f
Cw_p1b   p1b      vss 30f
Cw_p2    p2       vss 30f
Cw_p2b   p2b      vss 30f
Cw_smp   smp      vss 5f
Cw_smpb  smp_b    vss 5f
Cw_run   run      vss 5f
Cw_runb  run_b    vss 5f

.ends arbquad_chopdrv
