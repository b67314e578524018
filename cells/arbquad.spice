* ------------------------------------------------------------------------
* arbquad.spice            top netlist of the reference buffer
* ------------------------------------------------------------------------

.subckt arbquad vdd vss vin vout b4 b3 b2 b1 b0 trim_en park cmp ena chop chop_clk

xbias vdd vss vbn vbp idac                                           arbquad_bias
xcore vdd vss vin inn vout n2 trima trimb vbn vbp en en_b park_on
+     p1 p1b p2 p2b                                                  arbquad_core
xdac  vdd vss b4 b3 b2 b1 b0 trim_en idac trima trimb                arbquad_trimdac
xsw   vdd vss vin vout loop n2 trim_en park en en_b park_on cmp      arbquad_trimsw
xdrv  vdd vss chop chop_clk p1 p1b p2 p2b smp smp_b run run_b        arbquad_chopdrv
xchop vdd vss vin vout vbn run run_b p1 p1b p2 p2b smp smp_b
+     trima trimb                                                    arbquad_chop

* Probe link between the loop gate and the core input: the loop bench
* injects across it.
XRloop loop inn sky130_fd_pr__res_generic_po w=0.5 l=0.5    $ one square, about 50 ohm

* Header charge compensation. When the headers return at the end of trim,
* bss rises by about 0.6 V and pulls vbp up through the gate of the bus
* source, and the fold sources carry that step into trima and trimb and on
* to n1. The falling en_b draws the same charge back out of vbp.
XCvbp vbp en_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12                   $ about 0.3 pF

* ------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------

Cw_vin   vin   vss 10f
Cw_vout  vout  vss 20f
Cw_b4    b4    vss 5f
Cw_b3    b3    vss 5f
Cw_b2    b2    vss 5f
Cw_b1    b1    vss 5f
Cw_b0    b0    vss 5f
Cw_trim  trim_en vss 8f
Cw_park  park  vss 5f
Cw_pon   park_on vss 5f
Cw_cmp   cmp   vss 5f
Cw_vbn   vbn   vss 10f
Cw_vbp   vbp   vss 10f
Cw_idac  idac  vss 5f
Cw_inn   inn   vss 3f
Cw_loop  loop  vss 5f
Cw_n2    n2    vss 5f
Cw_trima trima vss 5f
Cw_trimb trimb vss 5f
Cw_en    en    vss 8f
Cw_en_b  en_b  vss 8f

.ends arbquad
