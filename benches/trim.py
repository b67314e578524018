#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim.py                  trim search through d_cosim on transistors
# ------------------------------------------------------------------------
"""Runs the whole buffer from a supply ramp through a trim after reset,
with the trim logic in d_cosim, and prints the offset before and after."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata, report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "cosim", "arbquad_trim_cosim.so")

# ------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------

RAMP_START_US = 1.0
RAMP_END_US   = 11.0
RESET_US      = 30.0
STOP_US       = 200.0
INPUT_V       = 1.1

DECK = """Arbquad trim search after a supply ramp
.include {header}
.include {netlist}
.include {top}

.param cbus_side = {{sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}}

* Supply and reference ramp together, then reset is released with
* trim_start high, so the search runs from power-up.
vdd    vdd        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})
vsrc   src        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {input})
rsrc   src        vin 1k
vclk   clk        0  pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
vrst   rst_n      0  pwl(0 0 {reset}u 0 {reset_end}u {vdd})
vstart trim_start 0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})

xdut   vdd 0 vin vout b4 b3 b2 b1 b0 trim_en cmp arbquad
XCbus  vout 0 sky130_fd_pr__cap_mim_m3_1 w={{cbus_side}} l={{cbus_side}}

* Trim logic: din = {{cmp, trim_start, rst_n, clk}}, dout = {{trim_done, trim_en, code}}
Ain    [cmp trim_start rst_n clk] [cmp_d start_d rst_d clk_d] to_logic
Atrim  [cmp_d start_d rst_d clk_d] [done_d en_d b4_d b3_d b2_d b1_d b0_d] trim_logic
Aout   [done_d en_d b4_d b3_d b2_d b1_d b0_d] [trim_done trim_en b4 b3 b2 b1 b0] to_analog
Cdone  trim_done  0  5f

.model trim_logic d_cosim    simulation = "{library}"
.model to_logic   adc_bridge in_low = {half} in_high = {half} rise_delay = 10n fall_delay = 10n
.model to_analog  dac_bridge out_low = 0 out_high = {vdd} t_rise = 10n t_fall = 10n

.control
set num_threads=1
save vin vout trim_en trim_done b4 b3 b2 b1 b0
tran 10n {stop}u 0 20n
wrdata trim.txt v(vin) v(vout) v(trim_en) v(trim_done) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
"""


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def trim_figures(time, vin, vout, trim_en, trim_done, bits, supply, reset):
    """Offsets before and after trim, the final code and the exit dip."""
    half = supply / 2
    enabled = np.nonzero(trim_en > half)[0]
    if len(enabled) == 0:
        raise MeasureError("trim_en never rose")
    start = time[enabled[0]]
    if start < reset:
        raise MeasureError("trim_en rose before reset was released")
    after = np.nonzero((time > start) & (trim_en < half))[0]
    if len(after) == 0:
        raise MeasureError("trim_en never fell")
    exit_time = time[after[0]]
    if trim_done[-1] < half:
        raise MeasureError("trim_done is low at the end of the run")
    if time[-1] - exit_time < 20e-6:
        raise MeasureError("the run ends less than 20 us after the trim")

    before = float(np.interp(start - 1e-6, time, vout) - np.interp(start - 1e-6, time, vin))
    final_vout = float(vout[-1])
    offset = final_vout - float(vin[-1])
    window = time >= exit_time
    dip = float(np.max(np.abs(vout[window] - final_vout)))
    code = 0
    for bit in bits:
        code = 2 * code + int(bit[-1] > half)
    return {
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(offset) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_signed_mv": offset * 1e3,
        "code": code,
        "exit_dip_mv": dip * 1e3,
        "trim_us": (exit_time - start) * 1e6,
    }


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and supply):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    if not os.path.isfile(LIBRARY):
        raise MeasureError(f"{LIBRARY} is missing; run make cosim")
    supply = float(supply)
    deck = DECK.format(header=header, netlist=netlist, top=os.path.join(ROOT, "cells", "arbquad.spice"),
                       vdd=supply, half=supply / 2, input=INPUT_V, library=LIBRARY,
                       ramp_start=RAMP_START_US, ramp_end=RAMP_END_US, reset=RESET_US,
                       reset_end=RESET_US + 0.01, stop=STOP_US)
    with open(os.path.join(folder, "trim.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "trim.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder}/trim.log")
    time, columns = read_wrdata(os.path.join(folder, "trim.txt"), 9)
    vin, vout, trim_en, trim_done = columns[:4]
    return trim_figures(time, vin, vout, trim_en, trim_done, columns[4:], supply, RESET_US * 1e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("trim.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
