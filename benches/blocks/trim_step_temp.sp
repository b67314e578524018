Arbquad trim step over temperature
* ------------------------------------------------------------------------
* trim_step_temp.sp        DAC end codes at -40 C, 27 C and 125 C
* ------------------------------------------------------------------------

.include cells/arbquad.spice

.param cbus_side = {sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}
.csparam supply = {vdd}

* ------------------------------------------------------------------------
* Follower at a fixed code
* ------------------------------------------------------------------------

vdd   vdd  0   {vdd}
vsrc  src  0   1.1
rsrc  src  vin 1k
vb4   b4   0   0
vb3   b3   0   0
vb2   b2   0   0
vb1   b1   0   0
vb0   b0   0   0
vtrim trim_en 0 0

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={cbus_side} l={cbus_side}
Ccmp  cmp  0 5f

* ------------------------------------------------------------------------
* Codes 00000 and 11111 at each temperature
* ------------------------------------------------------------------------

.control
set num_threads=1
set keep = $curplot
save vin vout
let step = vector(3)

let index = 0
foreach degrees -40 27 125
  option temp=$degrees

  alter vb4 dc = 0
  alter vb3 dc = 0
  alter vb2 dc = 0
  alter vb1 dc = 0
  alter vb0 dc = 0
  op
  let offset = v(vout) - v(vin)
  set low = $curplot

  alter vb4 dc = supply
  alter vb3 dc = supply
  alter vb2 dc = supply
  alter vb1 dc = supply
  alter vb0 dc = supply
  op
  let offset = v(vout) - v(vin)
  set high = $curplot

  setplot $keep
  let step[index] = ({$high}.offset - {$low}.offset) / 31
  let index = index + 1
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let step_cold_mv   = step[0] * 1e3
let step_room_mv   = step[1] * 1e3
let step_hot_mv    = step[2] * 1e3
let drift_cold_pct = 100 * (step[0] / step[1] - 1)
let drift_hot_pct  = 100 * (step[2] / step[1] - 1)
print step_cold_mv step_room_mv step_hot_mv drift_cold_pct drift_hot_pct
.endc

.end
