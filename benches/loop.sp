Arbquad follower loop gain and return ratio at n1
* ------------------------------------------------------------------------
* loop.sp                  follower loop gain and n1 return ratio
* ------------------------------------------------------------------------

.include cells/arbquad.spice
.include benches/replica.spice

* Bus load: MIM area follows the capacitor corner, so the bus is cbus
* (100 pF unless a row sets it)
.param cbus      = 100e-12

* Chopper held in one phase: 0 is the plain mode (chop low), 1 and 2 run
* chop high with chop_clk held high or low
.param phase     = 0
.param cbus_side = {sqrt(cbus/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   {vdd}
vsrc  src  0   {vin}
rsrc  src  vin 1k
vb4   b4   0   {vdd}
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0
vchop chop 0 {phase > 0 ? vdd : 0}
vclk  chop_clk 0 {phase == 1 ? vdd : 0}

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en 0 cmp vdd chop chop_clk arbquad

* The ripple correction takes one sample a chopper period, so within the
* loop's bandwidth its hold capacitors are still. With the clock stopped
* they float, and their leakage at 125 C closed the correction as a second
* loop around the amplifier at DC, so the bench ties them to vin, where
* the plain mode holds them too.
.param hold_ohm = {phase > 0 ? 1 : 1e15}
rholda xdut.xchop.holda vin {hold_ohm}
rholdb xdut.xchop.holdb vin {hold_ohm}
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* Bus drivers and S2, for the bus balance in the log
xf1   vout          xdut.xcore.n1f xdut.xcore.f1s     replica_nfet w=5  l=0.5 fingers=80
xbs   vout          xdut.vbp       xdut.xcore.bss vdd replica_pfet w=18 l=2   fingers=16
xs4   vout          xdut.xcore.n3  xdut.xcore.s4s vdd replica_pfet w=10 l=1   fingers=8
xm2   vout          xdut.xcore.m2d xdut.xcore.m2s vdd replica_pfet w=5  l=1   fingers=2
xs2   xdut.n2       xdut.xcore.n1g xdut.xcore.s2s     replica_nfet w=5  l=0.5

* Tian probes: series source forward to return, shunt current into forward
vfol  xdut.inn        xdut.loop     dc 0 ac 0
ifol  0               xdut.inn      dc 0 ac 0
vn1   xdut.xcore.n1g  xdut.xcore.n1 dc 0 ac 0
in1   0               xdut.xcore.n1g dc 0 ac 0

.control
set num_threads=1

* bus balance at the working point, for the log
save xdut.n2 e.xf1.ed#branch e.xbs.ed#branch e.xs4.ed#branch e.xm2.ed#branch e.xs2.ed#branch
op
let id_xmf1 = -i(e.xf1.ed)
let id_xmbs = i(e.xbs.ed)
let id_xms4 = i(e.xs4.ed)
let id_xmm2 = i(e.xm2.ed)
let id_xms2 = -i(e.xs2.ed)
print v(xdut.n2) id_xmf1 id_xmbs id_xms4 id_xmm2 id_xms2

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
