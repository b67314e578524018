Arbquad chopper phase gap
* ------------------------------------------------------------------------
* chop_gap.sp              non-overlap of the chopper phases
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

vdd   vdd  0   {vdd}
vsrc  vin  0   1.1
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

* chop_clk edges as a flop of the trim logic gives them, four changes of
* phase; only the driver needs to settle between them
vchop chop_in 0 {vdd}
rchop chop_in chop 100
vclk  clk_in  0 pulse(0 {vdd} 20n 0.3n 0.3n 100n 200n)
rclk  clk_in  chop_clk 100

xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd chop chop_clk arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

.control
set num_threads=1
save vdd xdut.p1 xdut.p1b xdut.p2 xdut.p2b
* A 50 ps step limit reads the gaps within 1 ps of a 10 ps limit (1.2007 ns
* against 1.2002 ns at tt) in a fifth of the time.
tran 10p 420n 0 50p
wrdata chop_gap.txt v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
.endc
.end
