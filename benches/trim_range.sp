Arbquad trim range at the end codes
* ------------------------------------------------------------------------
* trim_range.sp            follower offset at codes 00000, 10000, 11111
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   {vdd}
vsrc  src  0   1.1
rsrc  src  vin 1k
vb4   b4   0   {vdd}
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

.control
set num_threads=1
save vin vout vdd

* reset code
op
let supply = v(vdd)
set supply_volts = "$&supply"
let offset_mid = v(vout) - v(vin)

* 00000
alter vb4 dc = 0
op
let offset_low = v(vout) - v(vin)

* 11111
alter vb4 dc = $supply_volts
alter vb3 dc = $supply_volts
alter vb2 dc = $supply_volts
alter vb1 dc = $supply_volts
alter vb0 dc = $supply_volts
op
let offset_high = v(vout) - v(vin)

let offset_low = op2.offset_low
let offset_mid = op1.offset_mid
print offset_low offset_mid offset_high > trim_range.txt
.endc
.end
