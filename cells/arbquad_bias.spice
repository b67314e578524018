* ------------------------------------------------------------------------
* arbquad_bias.spice       constant-gm bias with start-up
* ------------------------------------------------------------------------

.subckt arbquad_bias_pd vdd vss vbn vbp idac sleep awake bias_wait

* ------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------

* reference diodes
XMNREF   vbn     vbn        vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror interface, 4 um per 5 uA
XMPREF   vbp     vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=8     l=2   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ mirror interface, 8 um per 5 uA

* mirror into the vbn diode
XMPMIR   vbn     vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=8     l=2   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ copy of XMPREF, 1:1

* degenerated side, four units of XMNREF
XMNK1    vbp     vbn        res_top  vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ unit of XMNREF, K = 4
XMNK2    vbp     vbn        res_top  vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ unit of XMNREF, K = 4
XMNK3    vbp     vbn        res_top  vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ unit of XMNREF, K = 4
XMNK4    vbp     vbn        res_top  vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ unit of XMNREF, K = 4

* current-setting resistor
XRSET    res_top vss        vss           sky130_fd_pr__res_high_po_0p69       l=27.82                                     $ sets IREF = 5 uA at tt

* ------------------------------------------------------------------------
* Trim DAC current
* ------------------------------------------------------------------------

* The trim step is a unit current over gm1, and gm1 follows IREF/(n UT),
* so a plain copy of IREF gives a step that grows with absolute
* temperature. IDAC is the XMPDAC copy less a third of the XMNCT diode
* current, which is IREF less the XRCT current: a PTAT part plus a third of
* Vgs(XMNCT) over XRCT, which falls with temperature. XRCT is the kind of
* XRSET, so the resistor corner cancels in the step.

* CTAT branch, XRCT across the diode
XMPCT    ctat    vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=8     l=2   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ copy of XMPREF, one IREF
XMNCT1   ctat    ctat       vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ diode unit, same as XMNREF
XMNCT2   ctat    ctat       vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ diode unit, same as XMNREF
XMNCT3   ctat    ctat       vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ diode unit, same as XMNREF
XRCT     ctat    vss        vss           sky130_fd_pr__res_high_po_0p69       l=340                                       $ 3.45 uA of the 5 uA at tt, sets the CTAT share

* Output into the DAC reference diode
XMNSUB   idac    ctat       vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=2   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ one diode unit, a third of the diode current
XMPDAC   idac    vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=6.8   l=4   ad=1.972   as=1.972   pd=14.18   ps=14.18   $ 0.4 IREF, L = 4 holds the ratio over corners

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------

XMSPULL  start   sleep      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=20  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ long L keeps the static pull-up below 1 uA
XMSSENSE start   vbn        vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ outruns the pull-up once vbn is up
XMSINJ   vbp     start      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pulls vbp down against its gate load

* ------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------

* The start-up pull-up is gated too, since with vbn held low it would
* otherwise turn XMSINJ on against the vbp pull-up.
XMSOFF   start   sleep      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5 ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds XMSINJ off
XMNOFF   vbn     sleep      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L = 0.5 keeps its leak off the vbn diode
XMPOFF   vbp     awake      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L = 0.5 keeps its leak off the vbp diode

* ------------------------------------------------------------------------
* Wake-up wait
* ------------------------------------------------------------------------

* bias_wait keeps the bus drivers off and S2 parked in power-down and for
* about 2 us after wake-up. The fold sources start with vbp, well before the
* 5 uA of XMpcb has charged the 5 pF of current-buffer gates on vcb, so n1
* rises to the fold rail and XMf1 would pull the bus to ground. The ramp
* charges from a copy of XMpcb at L = 4, so the wait tracks that start.
XMWSRC   ramp    vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=2     l=4   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ about 0.6 uA, an eighth of XMpcb
XMWRST   ramp    sleep      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5 ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ empties the ramp in power-down
XCWAIT   ramp    vss        sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                            $ about 1.9 pF, sets the wait

* detector and gate with awake
XMWI1P   ready_b ramp       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1   ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ long, limits crowbar on the slow ramp
XMWI1N   ready_b ramp       vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ long, limits crowbar on the slow ramp
XMWI2P   ready   ready_b    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58
XMWI2N   ready   ready_b    vss      vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.5 ad=0.145   as=0.145   pd=1.58    ps=1.58
XMWNP1   bias_wait ready    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58
XMWNP2   bias_wait awake    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58    $ raises bias_wait as soon as ena falls
XMWNN1   bias_wait ready    wait_s   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58
XMWNN2   wait_s  awake      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5 ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------

CWVDD    vdd     vss        5f
CWVBN    vbn     vss        4f
CWVBP    vbp     vss        5f
CWIDAC   idac    vss        3f
CWRES    res_top vss        2f
CWCTAT   ctat    vss        4f
CWSTART  start   vss        1f
CWSLEEP  sleep   vss        2f
CWAWAKE  awake   vss        1f
CWRAMP   ramp    vss        3f
CWRDYB   ready_b vss        1f
CWREADY  ready   vss        1f
CWWAIT   bias_wait vss      3f
CWWAITS  wait_s  vss        1f

.ends arbquad_bias_pd

* ------------------------------------------------------------------------
* Always-on form
* ------------------------------------------------------------------------

* The bias with power-down held off, for block benches that drive the bias
* and the trim DAC alone through the five pins of the first design.
.subckt arbquad_bias vdd vss vbn vbp idac
xbias    vdd     vss        vbn      vbp  idac  vss  vdd  bias_wait  arbquad_bias_pd
.ends arbquad_bias
