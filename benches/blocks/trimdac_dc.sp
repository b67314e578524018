* ------------------------------------------------------------------------
* trimdac_dc.sp            trim DAC static transfer and supply current
* ------------------------------------------------------------------------

.include ../../cells/arbquad_trimdac.spice

.csparam supply = {vdd}

* ------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------

Vvdd      vdd      0  {vdd}
Iidac     vdd      idac  1.25u

Vtrima    trima    0  1.3
Vtrimb    trimb    0  1.3

Vb4       b4       0  0
Vb3       b3       0  0
Vb2       b2       0  0
Vb1       b1       0  0
Vb0       b0       0  0
Vtrim_en  trim_en  0  0

Xdac  vdd 0 b4 b3 b2 b1 b0 trim_en idac trima trimb  arbquad_trimdac

* ------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------

.control
set num_threads=1
set keep = $curplot

* trim node levels, nominal first
let levels     = vector(3)
let levels[0]  = 1.3
let levels[1]  = 1.1
let levels[2]  = supply - 0.15

* results
let unit       = vector(3)
let step_low   = 1
let step_high  = -1
let extra      = 0
let leak       = 0
let idd        = 0
let difference = vector(32)
let sink_a_low = vector(32)
let sink_b_low = vector(32)

* codes run with trim_en high
let enabled    = vector(3)
let enabled[0] = 0
let enabled[1] = 16
let enabled[2] = 31

let level = 0
while level < 3
  alter vtrima dc = levels[level]
  alter vtrimb dc = levels[level]
  let total = 0

  * codes 0 to 31 with trim_en low, then three codes with trim_en high
  let run = 0
  while run < 35
    if run < 32
      let code = run
      alter vtrim_en dc = 0
    else
      let code = enabled[run - 32]
      alter vtrim_en dc = supply
    end

    * bits of the code
    let rest = code
    if rest >= 16
      alter vb4 dc = supply
      let rest = rest - 16
    else
      alter vb4 dc = 0
    end
    if rest >= 8
      alter vb3 dc = supply
      let rest = rest - 8
    else
      alter vb3 dc = 0
    end
    if rest >= 4
      alter vb2 dc = supply
      let rest = rest - 4
    else
      alter vb2 dc = 0
    end
    if rest >= 2
      alter vb1 dc = supply
      let rest = rest - 2
    else
      alter vb1 dc = 0
    end
    if rest >= 1
      alter vb0 dc = supply
    else
      alter vb0 dc = 0
    end

    op
    set last = $curplot
    let sink_a = -i(vtrima)
    let sink_b = -i(vtrimb)

    * The supply figure counts IDAC and the unit sinks as well as the vdd
    * pin, because all of them are drawn from the buffer supply.
    let drawn  = -i(vvdd) + sink_a + sink_b
    setplot $keep

    if run < 32
      let difference[code] = {$last}.sink_a - {$last}.sink_b
      let sink_a_low[code] = {$last}.sink_a
      let sink_b_low[code] = {$last}.sink_b
      let total = total + {$last}.sink_a + {$last}.sink_b
    else
      let extra = extra + {$last}.sink_b - sink_b_low[code]
    end
    let idd = max(idd, {$last}.drawn)
    destroy $last
    let run = run + 1
  end

  let unit[level] = total / 32 / 31

  * at code 0 with trim_en low, trima sees off switches alone
  let leak = max(leak, sink_a_low[0])

  * steps of the differential current
  let index = 0
  while index < 31
    let step = difference[index + 1] - difference[index]
    let step_low  = min(step_low, step)
    let step_high = max(step_high, step)
    let index = index + 1
  end
  let level = level + 1
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------

let iu_na       = unit[0] * 1e9
let iu_low_na   = unit[1] * 1e9
let iu_high_na  = unit[2] * 1e9
let step_min_na = step_low * 1e9
let step_max_na = step_high * 1e9
let extra_na    = extra / 9 * 1e9
let leak_na     = leak * 1e9
let idd_ua      = idd * 1e6
print iu_na iu_low_na iu_high_na step_min_na step_max_na extra_na leak_na idd_ua
.endc

.end
