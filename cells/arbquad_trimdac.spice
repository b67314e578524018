* ------------------------------------------------------------------------
* arbquad_trimdac.spice    five-bit current-steering offset trim DAC
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Steered unit
* ------------------------------------------------------------------------

.subckt arbquad_trimdac_unit gate sel sel_n a b vss

* The 16 um2 sink gives a unit sigma near 2.1 % at 27 C and 2.6 % at -40 C
* (0.87 mV of Vth at gm/Id of 24 to 30 /V). The step from code 15 to 16
* then stays positive beyond 3 sigma.

* W/L = 1 holds 39 nA in weak inversion, area for matching
XMsink    tail  gate   vss   vss  sky130_fd_pr__nfet_01v8  w=4     l=4    ad=1.16    as=1.16    pd=8.58  ps=8.58

* L = 0.5 keeps off leakage low when hot
XMa       a     sel    tail  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMb       b     sel_n  tail  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* wire load
Ctail     tail  vss    1f

.ends arbquad_trimdac_unit

* ------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------

.subckt arbquad_trimdac vdd vss b4 b3 b2 b1 b0 trim_en idac trima trimb

* ------------------------------------------------------------------------
* Unit current reference
* ------------------------------------------------------------------------

* reference diode, geometry fixed by the bias interface
XMref      idac       idac       vss     vss  sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58

* four reference devices in series copy IDAC/4
XMcopy1    pgate      idac       stack1  vss  sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcopy2    stack1     idac       stack2  vss  sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcopy3    stack2     idac       stack3  vss  sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcopy4    stack3     idac       vss     vss  sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58

* W/L = 1 keeps Vsg low, leaving the copy stack saturated at 1.62 V cold
XMpdiode   pgate      pgate      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMpmirror  unit_gate  pgate      vdd     vdd  sky130_fd_pr__pfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Eight unit sinks form the gate diode, giving IDAC/32 per unit. The units
* run 4 % to 9 % above the diode fingers because of DIBL at their higher
* Vds, which roughly recovers the loss in the copy stack and PMOS mirror.
XMgate0    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate1    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate2    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate3    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate4    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate5    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate6    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMgate7    unit_gate  unit_gate  vss     vss  sky130_fd_pr__nfet_01v8  w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* wire load
Cstack1    stack1     vss        1f
Cstack2    stack2     vss        1f
Cstack3    stack3     vss        1f
Cpgate     pgate      vss        2f
Cunit_gate unit_gate  vss        5f

* ------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------

* small, L = 0.5 for low leakage when hot
XMinv4p    b4_n       b4         vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinv4n    b4_n       b4         vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinv3p    b3_n       b3         vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinv3n    b3_n       b3         vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinv2p    b2_n       b2         vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinv2n    b2_n       b2         vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinv1p    b1_n       b1         vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinv1n    b1_n       b1         vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinv0p    b0_n       b0         vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinv0n    b0_n       b0         vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMinvenp   trim_en_n  trim_en    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMinvenn   trim_en_n  trim_en    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* wire load
Cb4_n      b4_n       vss        5f
Cb3_n      b3_n       vss        4f
Cb2_n      b2_n       vss        2f
Cb1_n      b1_n       vss        2f
Cb0_n      b0_n       vss        1f
Ctrim_en_n trim_en_n  vss        2f

* ------------------------------------------------------------------------
* Steered units
* ------------------------------------------------------------------------

* bit 0
Xunit0_0   unit_gate  b0  b0_n  trima  trimb  vss  arbquad_trimdac_unit

* bit 1
Xunit1_0   unit_gate  b1  b1_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit1_1   unit_gate  b1  b1_n  trima  trimb  vss  arbquad_trimdac_unit

* bit 2
Xunit2_0   unit_gate  b2  b2_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit2_1   unit_gate  b2  b2_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit2_2   unit_gate  b2  b2_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit2_3   unit_gate  b2  b2_n  trima  trimb  vss  arbquad_trimdac_unit

* bit 3
Xunit3_0   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_1   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_2   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_3   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_4   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_5   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_6   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit3_7   unit_gate  b3  b3_n  trima  trimb  vss  arbquad_trimdac_unit

* bit 4
Xunit4_0   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_1   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_2   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_3   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_4   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_5   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_6   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_7   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_8   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_9   unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_10  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_11  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_12  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_13  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_14  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit
Xunit4_15  unit_gate  b4  b4_n  trima  trimb  vss  arbquad_trimdac_unit

* Half-step unit, on trimb during the search only. Each trial then compares
* the level half a step below its code, so the kept code rounds the offset
* and the residual is centred once trim_en falls. It is parked on vdd
* rather than switched off to keep its sink saturated, which avoids a
* settling tail when trim_en rises.
Xextra     unit_gate  trim_en  trim_en_n  trimb  vdd  vss  arbquad_trimdac_unit

.ends arbquad_trimdac
