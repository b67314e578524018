* ------------------------------------------------------------------------
* trim_cosim.sp            trim logic in d_cosim against a comparator
* ------------------------------------------------------------------------

* The deck is run from the repository root, since d_cosim opens the
* shared object relative to the working directory. The target is the
* offset to be cancelled, in LSB, and the search rounds it to the nearest
* code (13.2 gives code 13).

.param vdd    = 1.8
.param target = 13.2

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* first clock edge at 1 us so the flops see one edge in reset
Vclk   clk        0  pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
Vrst   rst_n      0  pwl(0 0 2u 0 2.01u {vdd})
Vstart trim_start 0  {vdd}
Vena   ena        0  {vdd}

* ------------------------------------------------------------------------
* Trim logic
* ------------------------------------------------------------------------

* d_cosim maps the first node of each list to the vector MSB:
* din = {ena, cmp, trim_start, rst_n, clk}, dout = {park, trim_done, trim_en, code}
Ain   [ena cmp trim_start rst_n clk] [ena_d cmp_d start_d rst_d clk_d] to_logic
Atrim [ena_d cmp_d start_d rst_d clk_d]
+     [park_d done_d en_d code4_d code3_d code2_d code1_d code0_d] trim_logic
Aout  [park_d done_d en_d code4_d code3_d code2_d code1_d code0_d]
+     [park trim_done trim_en code4 code3 code2 code1 code0] to_analog

.model trim_logic d_cosim  simulation = "build/cosim/arbquad_trim_cosim.so"
.model to_logic   adc_bridge in_low = {vdd/2} in_high = {vdd/2}
+                 rise_delay = 10n fall_delay = 10n
.model to_analog  dac_bridge out_low = 0 out_high = {vdd}
+                 t_rise = 10n t_fall = 10n

* ------------------------------------------------------------------------
* DAC and comparator
* ------------------------------------------------------------------------

Bdac   level      0  v = (16*v(code4) + 8*v(code3) + 4*v(code2)
+                       + 2*v(code1) + v(code0)) / {vdd}

* 0.5 us settling, well inside the one cycle the logic allows
Rdac   level      level_rc  1k
Cdac   level_rc   0         500p

* threshold half an LSB below the DAC level, so the search rounds
Bcmp   cmp        0  v = {vdd} * 0.5 * (1 + tanh(20 * (v(level_rc) - 0.5 - {target})))

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------

.csparam vdd = {vdd}

.control
set num_threads=1
tran 50n 200u
let bits = vector(5)
let bits[0] = v(code0)[length(time) - 1]
let bits[1] = v(code1)[length(time) - 1]
let bits[2] = v(code2)[length(time) - 1]
let bits[3] = v(code3)[length(time) - 1]
let bits[4] = v(code4)[length(time) - 1]
let code = 0
let weight = 1
let index = 0
repeat 5
  let code = code + weight * (bits[index] gt vdd / 2)
  let weight = 2 * weight
  let index = index + 1
end
let done = v(trim_done)[length(time) - 1] gt vdd / 2
let enable = v(trim_en)[length(time) - 1] gt vdd / 2
let parked = v(park)[length(time) - 1] gt vdd / 2
echo trim_done = $&done
echo trim_en = $&enable
echo park = $&parked
echo code = $&code
.endc

.end
