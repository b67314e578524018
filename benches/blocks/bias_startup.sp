* ------------------------------------------------------------------------
* bias_startup.sp          bias block start-up on a supply ramp
* ------------------------------------------------------------------------

.include ../../cells/arbquad_bias.spice

.param ramp = 10u

* ------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------

Vdd      vdd     0       pwl(0 0 {ramp} {vdd})
Xbias    vdd     0       vbn     vbp     idac    arbquad_bias

* core gate load
Cgaten   vbn     0       2p
Cgatep   vbp     vdd     10p

* trim DAC input diode
XMdac    idac    idac    0       0       sky130_fd_pr__nfet_01v8  w=1  l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------

.control
set num_threads=1

* slow and fast supply ramp
foreach ramp_time 10e-6 1e-6
  alterparam ramp = $ramp_time
  reset
  save @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsinj.msky130_fd_pr__nfet_01v8[id]
  tran 10n 40u 0 20n
  let ramp_us = $ramp_time * 1e6

  * settling from the last exit of the 1 % band
  let iref = @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[id]
  let iref_final = iref[length(iref) - 1]
  let band = abs(iref - iref_final) - 0.01 * abs(iref_final)
  meas tran settle_at when band = 0 cross = last
  let startup_us = (settle_at - $ramp_time) * 1e6
  if startup_us < 0
    let startup_us = 0
  end

  * injector current left at the end
  let injected = @m.xbias.xmsinj.msky130_fd_pr__nfet_01v8[id]
  let startup_leak_na = abs(injected[length(injected) - 1]) * 1e9
  let iref_final_ua = iref_final * 1e6

  print ramp_us
  print iref_final_ua
  print startup_us
  print startup_leak_na
end
.endc
