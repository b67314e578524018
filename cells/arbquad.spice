* ------------------------------------------------------------------------
* arbquad.spice            top netlist of the reference buffer
* ------------------------------------------------------------------------

.subckt arbquad vdd vss vin vout b4 b3 b2 b1 b0 trim_en park cmp ena chop chop_clk

xbias vdd vss vbn vbp idac sleep awake bias_wait                     arbquad_bias_pd
xcore vdd vss vin inn vout n2 trima trimb vbn vbp en en_b park_on sleep
+     p1 p1b p2 p2b                                                  arbquad_core
xdac  vdd vss b4 b3 b2 b1 b0 trim_en idac trima trimb                arbquad_trimdac
xsw   vdd vss vin vout loop n2 trim_en park en en_b park_on cmp bias_wait awake arbquad_trimsw
xdrv  vdd vss chop chop_clk p1 p1b p2 p2b smp smp_b run run_b        arbquad_chopdrv
xchop vdd vss vin vout vbn run run_b p1 p1b p2 p2b smp smp_b
+     trima trimb                                                    arbquad_chop

* ------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------

* sleep is high and awake low while ena is low. The trim DAC needs neither,
* because its units copy idac, which the bias turns off.
XMsl1p sleep ena   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ about 0.2 pF of gates
XMsl1n sleep ena   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMaw1p awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMaw1n awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
Cw_ena   ena   vss 5f
Cw_sleep sleep vss 10f
Cw_awake awake vss 5f
Cw_wait  bias_wait vss 5f

.ends arbquad
