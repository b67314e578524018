Arbquad start-up from a supply ramp
* ------------------------------------------------------------------------
* powerup.sp               supply ramp, then inputs of 1.0 V and 1.2 V
* ------------------------------------------------------------------------

.include cells/arbquad.spice
.include benches/replica.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

* Supply and reference ramp together over ramp microseconds, 10 unless a
* row sets it
.param ramp = 10
vdd   vdd  0   pwl(0 0 1u 0 {1u + ramp*1u} {vdd})
vsrc  src  0   pwl(0 0 1u 0 {1u + ramp*1u} 1.0 45u 1.0 45.01u 1.2)
rsrc  src  vin 1k
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

* b4 on the supply: reset code 10000
xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* MOSCAP XMcc, for its threshold
xcc   xdut.xcore.x1 vout xdut.xcore.x1 replica_nfet w=22.5 l=2 fingers=16

.control
set num_threads=1
save vdd vin vout vdd#branch xdut.trima xdut.xcore.tail xdut.xcore.x1 @m.xcc.xm.msky130_fd_pr__nfet_01v8[vth]
tran 5n 70u 0 20n
let idd = -i(vdd)
let pair_vds = v(xdut.trima) - v(xdut.xcore.tail)
let moscap_vov = v(vout) - v(xdut.xcore.x1) - @m.xcc.xm.msky130_fd_pr__nfet_01v8[vth]
wrdata powerup.txt v(vdd) v(vin) v(vout) idd pair_vds moscap_vov
.endc
.end
