#!/usr/bin/env python3
# ------------------------------------------------------------------------
# wake_trim.py             trimmed offset after a power-down cycle
# ------------------------------------------------------------------------
"""Runs the trim bench's search from a supply ramp through d_cosim, then
powers the buffer down and wakes it with the code held in the logic, and
reads the follower offset at 1.1 V, 1.0 V and 1.2 V."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from measure import MeasureError, edge_times, read_wrdata, report  # noqa: E402

# ------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------

SLEEP_US      = 200.0
WAKE_US       = 230.0
FIRST_READ_US = 30.0
LEVEL_US      = 20.0
READ_LEAD_US  = 0.2
LEVELS        = (1.1, 1.0, 1.2)

DECK = "Arbquad trimmed offset after a power-down cycle\n" + trim.HEAD + """
* The trim bench's ramp and search, then ena low from {sleep} us to
* {wake} us with trim_start still high, and input steps after the wake-up.
vdd    vdd        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})
vsrc   src        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {input}
+                         {step_low}u {input} {step_low_end}u {low}
+                         {step_high}u {low} {step_high_end}u {high})
rsrc   src        vin 1k
""" + trim.CLOCKS + """vena   enas       0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd} {sleep}u {vdd} {sleep_end}u 0 {wake}u 0 {wake_end}u {vdd})
rena   enas       ena 1k

xdut   vdd 0 vin vout b4 b3 b2 b1 b0 trim_en park cmp ena 0 0 arbquad
""" + trim.BUS + "\n" + trim.logic("ena", trim.OUTPUTS) + """
.control
set num_threads=1
save vin vout ena trim_en trim_done b4 b3 b2 b1 b0
tran 10n {stop}u 0 20n
wrdata wake_trim.txt v(vin) v(vout) v(ena) v(trim_en) v(trim_done) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def code_at(bits, index, half):
    code = 0
    for bit in bits:
        code = 2 * code + int(bit[index] > half)
    return code


def wake_figures(time, vin, vout, ena, trim_en, trim_done, bits, supply):
    """Offset at each input level after the wake-up, with checks that the
    trim ended before the power-down, that the code was held through it and
    that no trim ran after it."""
    half = supply / 2
    rising, falling = edge_times(time, ena)
    if len(falling) != 1 or len(rising) != 2 or not rising[0] < falling[0] < rising[1]:
        raise MeasureError("ena must rise with the supply, fall once and rise once")
    sleep, wake = falling[0], rising[1]

    enabled = np.nonzero(trim_en > half)[0]
    if len(enabled) == 0:
        raise MeasureError("trim_en never rose")
    if time[enabled[-1]] > sleep:
        raise MeasureError("trim_en was high after ena fell")
    before = int(np.searchsorted(time, sleep)) - 1
    if trim_done[before] < half or trim_done[-1] < half:
        raise MeasureError("trim_done is low before the power-down or at the end of the run")
    held = code_at(bits, before, half)
    after = np.nonzero(time > wake)[0]
    changed = [index for index in after if code_at(bits, index, half) != held]
    if changed:
        raise MeasureError(f"the code changed from {held} after the wake-up, at {time[changed[0]] * 1e6:.4g} us")

    # one read at the end of each input level after the wake-up
    lead = READ_LEAD_US * 1e-6
    reads = [wake + (FIRST_READ_US + index * LEVEL_US) * 1e-6 - lead for index in range(len(LEVELS))]
    if reads[-1] > time[-1]:
        raise MeasureError("the run ends before the last read")
    levels = [float(np.interp(at, time, vin)) for at in reads]
    for level, expected in zip(levels, LEVELS):
        if abs(level - expected) > 0.01:
            raise MeasureError(f"the input reads {level:.4g} V where {expected:g} V was due")
    offsets = [float(np.interp(at, time, vout)) - level for at, level in zip(reads, levels)]
    worst = max(offsets, key=abs)
    sleep_offset = float(np.interp(sleep - lead, time, vout) - np.interp(sleep - lead, time, vin))
    return {
        "code": held,
        "offset_sleep_mv": abs(sleep_offset) * 1e3,
        "offset_wake_mv": abs(worst) * 1e3,
        "offset_wake_signed_mv": worst * 1e3,
        "wake_shift_mv": (offsets[0] - sleep_offset) * 1e3,
    }


def stimulus(header, netlist, supply):
    values = trim.stimulus(header, netlist, supply)
    first = WAKE_US + FIRST_READ_US
    values.update(sleep=SLEEP_US, sleep_end=SLEEP_US + trim.EDGE_NS * 1e-3,
                  wake=WAKE_US, wake_end=WAKE_US + trim.EDGE_NS * 1e-3,
                  input=LEVELS[0], low=LEVELS[1], high=LEVELS[2],
                  step_low=first, step_low_end=first + trim.EDGE_NS * 1e-3,
                  step_high=first + LEVEL_US, step_high_end=first + LEVEL_US + trim.EDGE_NS * 1e-3,
                  stop=first + 2 * LEVEL_US)
    return values


def run(folder):
    header, netlist, supply = trim.environment()
    trim.simulate(folder, "wake_trim", DECK.format(**stimulus(header, netlist, supply)))
    time, columns = read_wrdata(os.path.join(folder, "wake_trim.txt"), 10)
    vin, vout, ena, trim_en, trim_done = columns[:5]
    return wake_figures(time, vin, vout, ena, trim_en, trim_done, columns[5:], supply)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("wake_trim.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
