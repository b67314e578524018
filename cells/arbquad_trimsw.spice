* ------------------------------------------------------------------------
* arbquad_trimsw.spice     trim-mode gates, driver enables, sense chain
* ------------------------------------------------------------------------

.subckt arbquad_trimsw vdd vss vin vout inn n2 trim_en park en en_b park_on cmp bias_wait awake

* ------------------------------------------------------------------------
* Enable drivers
* ------------------------------------------------------------------------
* en drives 200 um of footers and en_b 300 um of headers in the core. Both
* come from one gate on trim_en, so the headers and the footer switch
* within a nanosecond of each other. On entry the headers
* turn off slightly first, which keeps the bus step within a few millivolts.
* The gate is a NOR with bias_wait, so the drivers are off in power-down as
* in trim mode, and stay off after wake-up until the bias has settled. Its
* series PMOS are twice the width of the inverter it replaced, so the
* drivers return on the same edge as before.

XMt1p  trim_nor trim_en  vdd      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMt1q  trim_inv bias_wait trim_nor vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMt1n  trim_inv trim_en  vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1m  trim_inv bias_wait vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2p  trim_buf trim_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMt2n  trim_buf trim_inv vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMe1p  en    trim_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ about 2.5 ns into 0.8 pF of footer gates
XMe1n  en    trim_buf vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ half the PMOS width
XMe2p  en_b  trim_inv vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ about 1.5 ns into 1.3 pF of header gates
XMe2n  en_b  trim_inv vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58   $ half the PMOS width

* ------------------------------------------------------------------------
* Park gate
* ------------------------------------------------------------------------
* park_on follows park only while trim_en is high, so the park switch opens
* on the trim_en edge itself, ahead of en_b and the hold gate in the core.
* bias_wait parks S2 as well, so n1 sits at its working level when the
* drivers return after wake-up, as at the end of a trim.

XMpa7  park_top  bias_wait vdd       vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ twice XMpa2, keeps the trim-exit edge
XMpa1  park_nand park     park_top   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpa2  park_nand trim_en  park_top   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpa3  park_nand park     park_stack vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpa4  park_stack trim_en vss        vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpa8  park_nand bias_wait vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpa5  park_on   park_nand vdd       vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMpa6  park_on   park_nand vss       vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Loop gate and short gate
* ------------------------------------------------------------------------
* The loop gate is twice the 20 um and 10 um gate that measured 18 kohm at
* 1.0 V on the cold slow corner, so its pole with the pair input stays
* above 40 MHz.

XMlgn  inn   en      vout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ on in normal mode
XMlgp  inn   en_b    vout vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ on in normal mode
XMsgn  inn   en_b    vin  vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ no DC current, only settling
XMsgp  inn   en      vin  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58   $ twice the NMOS, no DC current

* ------------------------------------------------------------------------
* Sense chain on n2
* ------------------------------------------------------------------------
* n2 sits near the first inverter threshold in normal mode, so that
* inverter is cut off at both rails unless trim_en is high and the buffer
* is awake, and its output is held low. In power-down n2 floats with the
* bias off, so the drivers' enables cannot gate the chain.

XMsap  sense_b trim_en vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMsaq  sense_b awake   vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMsan  sense_b trim_en sense_s  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMsam  sense_s awake   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMsbp  sense   sense_b vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMsbn  sense   sense_b vss      vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XMs1h  s1h   sense_b vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ header
XMs1p  s1    n2      s1h  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, limits crowbar current
XMs1n  s1    n2      s1f  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits crowbar current
XMs1f  s1f   sense   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ footer
XMs1k  s1    sense_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds s1 low unless sensing

XMs2p  cmp   s1      vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the logic input
XMs2n  cmp   s1      vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ half the PMOS width

* ------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------

Cw_vin        vin        vss 2f
Cw_inn        inn        vss 2f
Cw_trim_en    trim_en    vss 2f
Cw_trim_nor   trim_nor   vss 1f
Cw_trim_inv   trim_inv   vss 2f
Cw_trim_buf   trim_buf   vss 1f
Cw_park       park       vss 1f
Cw_park_nand  park_nand  vss 1f
Cw_park_stack park_stack vss 1f
Cw_park_on    park_on    vss 2f
Cw_en         en         vss 3f
Cw_en_b       en_b       vss 3f
Cw_sense_b    sense_b    vss 2f
Cw_sense_s    sense_s    vss 1f
Cw_sense      sense      vss 1f
Cw_bias_wait  bias_wait  vss 2f
Cw_park_top   park_top   vss 1f
Cw_awake      awake      vss 1f
Cw_s1h        s1h        vss 1f
Cw_s1         s1         vss 1f
Cw_s1f        s1f        vss 1f
Cw_cmp        cmp        vss 2f

.ends arbquad_trimsw
