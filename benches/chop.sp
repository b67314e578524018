Arbquad chopped follower offset, ripple and settling
* ------------------------------------------------------------------------
* chop.sp                  chop mode at -40 C, 27 C and 125 C
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}

* Timing. The transients stop at stop and run_end, written out in the
* control section. A 25 ns step limit gives the figures of a 10 ns limit
* within 0.7 % (ripple 6.98 mV, offset 0.137 mV and settling 12.66 us
* against 12.65 us at tt) in less than half the time.
.param period  = 10u
.param start   = 2u
.param settle  = 8
.param reads   = 2
.param stop    = {start + (settle + reads)*period}
.param step_at = {stop + 0.25*period}
.param run_end = {stop + 2*period}

vdd   vdd  0   {vdd}
vsrc  src  0   pwl(0 1.0 {step_at} 1.0 {step_at + 10n} 1.2)
rsrc  src  vin 1k
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

* chop_clk as the trim logic gives it, 100 kHz from its 200 kHz clock
vchop chop_in 0 pwl(0 0 {start} 0 {start + 1n} {vdd})
rchop chop_in chop 100
vclk  clk_in  0 pulse(0 {vdd} {start + 0.5*period} 0.3n 0.3n {0.5*period - 0.3n} {period})
rclk  clk_in  chop_clk 100

* b4 high: reset code 10000, held at every temperature
xdut  vdd 0 vin vout vdd b3 b2 b1 b0 trim_en 0 cmp vdd chop chop_clk arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

.control
set num_threads=1
save vin vout chop_clk vdd#branch

option temp=-40
tran 10n 102u 0 25n
let idd = -i(vdd)
wrdata chop_cold.txt v(vin) v(vout) v(chop_clk) idd

option temp=125
tran 10n 102u 0 25n
let idd = -i(vdd)
wrdata chop_hot.txt v(vin) v(vout) v(chop_clk) idd

* 27 C last, with the input step after the reads
option temp=27
tran 10n 122u 0 25n
let idd = -i(vdd)
wrdata chop_room.txt v(vin) v(vout) v(chop_clk) idd
.endc
.end
