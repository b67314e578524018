Arbquad power-down and wake-up
* ------------------------------------------------------------------------
* wakeup.sp                power-down current and wake-up of the bus
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

* Supply and input ramp together, ena falls at 30 us and rises at 90 us.
vdd   vdd  0   pwl(0 0 1u 0 11u {vdd})
vsrc  src  0   pwl(0 0 1u 0 11u 1.2)
rsrc  src  vin 1k
vena  enas 0   pwl(0 0 1u 0 11u {vdd} 30u {vdd} 30.01u 0 90u 0 90.01u {vdd})
rena  enas ena 1k
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

* b4 on the supply: reset code 10000
xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp ena 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* Bus keeper: another source of the chip holds the bus at 1.0 V through
* 20 kohm while the buffer sleeps, and stays on the bus after wake-up.
vkeep keep 0   pwl(0 0 1u 0 11u 1.0)
rkeep keep vout 20k

.control
set num_threads=1
save ena vin vout vdd#branch vsrc#branch
tran 5n 130u 0 20n
let idd = -i(vdd)
let iin = -i(vsrc)
wrdata wakeup.txt v(ena) v(vout) idd iin
.endc
.end
