* ------------------------------------------------------------------------
* bias_dc.sp               bias block operating point
* ------------------------------------------------------------------------

.include ../../cells/arbquad_bias.spice

* ------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------

Vdd      vdd     0       {vdd}
Xbias    vdd     0       vbn     vbp     idac    arbquad_bias

* core gate load
Cgaten   vbn     0       2p
Cgatep   vbp     vdd     10p

* trim DAC input diode
XMdac    idac    idac    0       0       sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------
* Compliance copy, idac pin forced
* ------------------------------------------------------------------------

Vcheck   vdd_check   0           {vdd}
Xcheck   vdd_check   0           vbn_check   vbp_check   idac_check  arbquad_bias
Cgaten2  vbn_check   0           2p
Cgatep2  vbp_check   vdd_check   10p
Vpin     idac_check  0           1.0

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------

.control
set num_threads=1

op

let iref_ua = @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[id] * 1e6
let idac_ua = @m.xmdac.msky130_fd_pr__nfet_01v8[id] * 1e6
let ctat_v  = v(xbias.ctat)
let isub_ua = @m.xbias.xmnsub.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_ua  = -i(Vdd) * 1e6
let vbn_v   = v(vbn)
let vbp_v   = v(vbp)

* Margin is |VDS| - |VDSAT| of the BSIM4 model. The start-up devices are
* switches, so they are left out.
let margin_nref = abs(@m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pref = abs(@m.xbias.xmpref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpref.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pmir = abs(@m.xbias.xmpmir.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpmir.msky130_fd_pr__pfet_01v8[vdsat])
let margin_nk1  = abs(@m.xbias.xmnk1.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xbias.xmnk1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nk2  = abs(@m.xbias.xmnk2.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xbias.xmnk2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nk3  = abs(@m.xbias.xmnk3.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xbias.xmnk3.msky130_fd_pr__nfet_01v8[vdsat])
let margin_nk4  = abs(@m.xbias.xmnk4.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xbias.xmnk4.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pct  = abs(@m.xbias.xmpct.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xbias.xmpct.msky130_fd_pr__pfet_01v8[vdsat])
let margin_nsub = abs(@m.xbias.xmnsub.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnsub.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pdac = abs(@m.xbias.xmpdac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpdac.msky130_fd_pr__pfet_01v8[vdsat])
compose margins values margin_nref margin_pref margin_pmir margin_nk1 margin_nk2 margin_nk3 margin_nk4 margin_pct margin_nsub margin_pdac
let sat_margin_mv = 1e3 * vecmin(margins)

* The pin carries the XMPDAC source less the XMNSUB sink, and both must
* stay saturated with the pin at 1.0 V.
let idac_1v0_ua = i(Vpin) * 1e6
let pin_margin_p = abs(@m.xcheck.xmpdac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcheck.xmpdac.msky130_fd_pr__pfet_01v8[vdsat])
let pin_margin_n = abs(@m.xcheck.xmnsub.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcheck.xmnsub.msky130_fd_pr__nfet_01v8[vdsat])
let idac_margin_mv = 1e3 * min(pin_margin_p, pin_margin_n)

print iref_ua
print idac_ua
print ctat_v
print isub_ua
print idd_ua
print vbn_v
print vbp_v
print sat_margin_mv
print idac_1v0_ua
print idac_margin_mv

* idac pin swept over its working range
save Vpin#branch
dc Vpin 0.3 1.0 0.05
let idac_sweep = i(Vpin)
let idac_span_pct = 100 * (vecmax(idac_sweep) - vecmin(idac_sweep)) / idac_sweep[length(idac_sweep) - 1]
print idac_span_pct
.endc
