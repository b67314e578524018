* ------------------------------------------------------------------------
* arbquad_bias.spice       constant-gm bias with start-up
* ------------------------------------------------------------------------

.subckt arbquad_bias_pd vdd vss vbn vbp idac sleep awake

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

.ends arbquad_bias_pd

* ------------------------------------------------------------------------
* Always-on form
* ------------------------------------------------------------------------

* The bias with power-down held off, for block benches that drive the bias
* and the trim DAC alone through the five pins of the first design.
.subckt arbquad_bias vdd vss vbn vbp idac
xbias    vdd     vss        vbn      vbp  idac  vss  vdd  arbquad_bias_pd
.ends arbquad_bias
