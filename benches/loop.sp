Arbquad follower loop gain and return ratio at n1
* ------------------------------------------------------------------------
* loop.sp                  follower loop gain and n1 return ratio
* ------------------------------------------------------------------------

.include cells/arbquad.spice

* Bus load: MIM area follows the capacitor corner, so the bus is 100 pF
.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   {vdd}
vsrc  src  0   {vin}
rsrc  src  vin 1k
vb4   b4   0   {vdd}
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en cmp arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* Tian probes: series source forward to return, shunt current into forward
vfol  xdut.inn        xdut.loop     dc 0 ac 0
ifol  0               xdut.inn      dc 0 ac 0
vn1   xdut.xcore.n1g  xdut.xcore.n1 dc 0 ac 0
in1   0               xdut.xcore.n1g dc 0 ac 0

.control
set num_threads=1

* bus balance at the working point, for the log
save xdut.n2 @m.xdut.xcore.xmf1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmbs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xms4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmm2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xms2.msky130_fd_pr__nfet_01v8[id]
op
print all

save xdut.inn xdut.loop xdut.xcore.n1g xdut.xcore.n1 vfol#branch vn1#branch

* follower: voltage then current injection
alter @vfol[acmag] = 1
ac dec 50 1m 1g
alter @vfol[acmag] = 0
alter @ifol[acmag] = 1
ac dec 50 1m 1g
alter @ifol[acmag] = 0
let vx = ac1.v(xdut.inn)
let vy = ac1.v(xdut.loop)
let ix = 1 - ac2.i(vfol)
wrdata follower.txt vx vy ix

* n1: voltage then current injection
alter @vn1[acmag] = 1
ac dec 50 1m 1g
alter @vn1[acmag] = 0
alter @in1[acmag] = 1
ac dec 50 1m 1g
let vx = ac3.v(xdut.xcore.n1g)
let vy = ac3.v(xdut.xcore.n1)
let ix = 1 - ac4.i(vn1)
wrdata n1.txt vx vy ix
.endc
.end
