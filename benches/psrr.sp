Arbquad follower supply rejection
* ------------------------------------------------------------------------
* psrr.sp                  supply ripple to bus, follower closed
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   dc {vdd} ac 1
vsrc  src  0   1.0
rsrc  src  vin 1k
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

.control
set num_threads=1
save vout
ac dec 20 100 1meg
wrdata psrr.txt v(vout)
.endc
.end
