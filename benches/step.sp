Arbquad follower step response
* ------------------------------------------------------------------------
* step.sp                  1.0 V to 1.2 V step and back, 100 pF bus
* ------------------------------------------------------------------------

.include cells/arbquad.spice
.include benches/replica.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   {vdd}
vsrc  src  0   pwl(0 1.0 5u 1.0 5.01u 1.2 15u 1.2 15.01u 1.0)
rsrc  src  vin 1k
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

* b4 high: reset code 10000
xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* n1 current buffer XMcb1
xbuf  xdut.xcore.n1 xdut.xcore.vcb xdut.xcore.x1 replica_nfet w=20 l=1 fingers=16

.control
set num_threads=1
save src vout e.xbuf.ed#branch
tran 2n 25u 0 5n
let ibuf = -i(e.xbuf.ed)
wrdata step.txt v(src) v(vout) ibuf
.endc
.end
