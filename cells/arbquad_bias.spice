* ------------------------------------------------------------------------
* arbquad_bias.spice       constant-gm bias with start-up
* ------------------------------------------------------------------------

.subckt arbquad_bias vdd vss vbn vbp idac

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

* L = 4 keeps the ratio within 5 % of IREF/4 over corners. A 2 um wide
* L = 2 copy runs up to 55 % high from the narrow-width threshold shift.
XMPDAC   idac    vbp        vdd      vdd  sky130_fd_pr__pfet_01v8  w=4.5   l=4   ad=1.305   as=1.305   pd=9.58    ps=9.58    $ 0.3 IREF, sets the 0.62 mV LSB at the cold corner

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------

XMSPULL  start   vss        vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=20  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ long L keeps the static pull-up below 1 uA
XMSSENSE start   vbn        vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ outruns the pull-up once vbn is up
XMSINJ   vbp     start      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pulls vbp down against its gate load

* ------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------

CWVDD    vdd     vss        5f
CWVBN    vbn     vss        4f
CWVBP    vbp     vss        5f
CWIDAC   idac    vss        3f
CWRES    res_top vss        2f
CWSTART  start   vss        1f

.ends arbquad_bias
