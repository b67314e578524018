#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim.py                  trim search through d_cosim on transistors
# ------------------------------------------------------------------------
"""Runs the whole buffer from a supply ramp through a trim after reset,
with the trim logic in d_cosim, then steps the input across its range."""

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
INPUT_V       = 1.1
LOW_V         = 1.0
HIGH_V        = 1.2
STEP_LOW_US   = 200.0
STEP_HIGH_US  = 220.0
STOP_US       = 240.0
EDGE_NS       = 10.0

# ------------------------------------------------------------------------
# Reading rules
# ------------------------------------------------------------------------

STEP_DETECT_V = 0.02
EDGE_CLEAR_US = 1.0
LEVEL_MIN_US  = 10.0
READ_LEAD_US  = 0.2
ENTRY_US      = 1.0

# Deck parts that the trim, wake_trim and tester_trim benches share. Each is
# a format string of the deck that takes it in.
HEAD = """.include {header}
.include {netlist}
.include {top}

.param cbus_side = {{sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}}
"""

CLOCKS = """vclk   clk        0  pulse(0 {vdd} 1u 10n 10n 2.49u 5u)
vrst   rst_n      0  pwl(0 0 {reset}u 0 {reset_end}u {vdd})
vstart trim_start 0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})
"""

BUS = """XCbus  vout 0 sky130_fd_pr__cap_mim_m3_1 w={{cbus_side}} l={{cbus_side}}
"""


def logic(ena, outputs):
    """The trim logic in d_cosim, with ena from the given net and its
    outputs on the given nets (park, trim_done, trim_en, b4 to b0)."""
    return ("* Trim logic: din = {{ena, cmp, trim_start, rst_n, clk}}, dout = {{park, trim_done, trim_en, code}}\n"
            f"Ain    [{ena} cmp trim_start rst_n clk] [ena_d cmp_d start_d rst_d clk_d] to_logic\n"
            "Atrim  [ena_d cmp_d start_d rst_d clk_d] [park_d done_d en_d b4_d b3_d b2_d b1_d b0_d] trim_logic\n"
            f"Aout   [park_d done_d en_d b4_d b3_d b2_d b1_d b0_d] [{' '.join(outputs)}] to_analog\n"
            "Cdone  trim_done  0  5f\n"
            "\n"
            '.model trim_logic d_cosim    simulation = "{library}"\n'
            ".model to_logic   adc_bridge in_low = {half} in_high = {half} rise_delay = 10n fall_delay = 10n\n"
            ".model to_analog  dac_bridge out_low = 0 out_high = {vdd} t_rise = 10n t_fall = 10n\n")


OUTPUTS = ("park", "trim_done", "trim_en", "b4", "b3", "b2", "b1", "b0")

DECK = "Arbquad trim search after a supply ramp\n" + HEAD + """
* Supply and reference ramp together, then reset is released with
* trim_start high, so the search runs from power-up. After the trim the
* input steps to the bottom and then the top of its range.
vdd    vdd        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})
vsrc   src        0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {input}
+                         {step_low}u {input} {step_low_end}u {low}
+                         {step_high}u {low} {step_high_end}u {high})
rsrc   src        vin 1k
""" + CLOCKS + """
xdut   vdd 0 vin vout b4 b3 b2 b1 b0 trim_en park cmp vdd 0 0 arbquad
""" + BUS + "\n" + logic("vdd", OUTPUTS) + """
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

def _next_step(time, vin, after, level):
    """Index of the first point after a time where vin leaves a level."""
    moved = np.nonzero((time > after) & (np.abs(vin - level) > STEP_DETECT_V))[0]
    return moved[0] if len(moved) else None


def trim_figures(time, vin, vout, trim_en, trim_done, bits, supply, reset):
    """Offsets before and after trim, the final code, and the bus
    disturbance on entering and leaving trim mode."""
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

    # input steps after the trim
    level_us = LEVEL_MIN_US * 1e-6
    first = _next_step(time, vin, exit_time, float(np.interp(exit_time, time, vin)))
    if first is None:
        raise MeasureError("the input never steps after the trim")
    first_step = time[first]
    clear = first_step + EDGE_CLEAR_US * 1e-6
    second = _next_step(time, vin, clear, float(np.interp(clear, time, vin)))
    if second is None:
        raise MeasureError("the input steps once after the trim, not twice")
    second_step = time[second]
    edges = [exit_time, first_step, second_step, time[-1]]
    for begin, end in zip(edges, edges[1:]):
        if end - begin < level_us:
            raise MeasureError(f"a level after the trim lasts {(end - begin) * 1e6:.3g} us, "
                               f"less than {LEVEL_MIN_US:g} us")

    # offset at each level, read at its end
    lead = READ_LEAD_US * 1e-6
    reads = [first_step - lead, second_step - lead, time[-1]]
    offsets = [float(np.interp(at, time, vout) - np.interp(at, time, vin)) for at in reads]
    worst = max(offsets, key=abs)

    # bus disturbance on entry and on exit
    before_at = start - 1e-6
    bus_before = float(np.interp(before_at, time, vout))
    before = bus_before - float(np.interp(before_at, time, vin))
    entry = (time >= start) & (time <= start + ENTRY_US * 1e-6)
    entry_step = float(np.max(np.abs(vout[entry] - bus_before)))
    settled = float(np.interp(reads[0], time, vout))
    window = (time >= exit_time) & (time <= reads[0])
    dip = float(np.max(np.abs(vout[window] - settled)))

    code = 0
    for bit in bits:
        code = 2 * code + int(bit[-1] > half)
    return {
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(worst) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_signed_mv": worst * 1e3,
        "code": code,
        "exit_dip_mv": dip * 1e3,
        "entry_step_mv": entry_step * 1e3,
        "trim_us": (exit_time - start) * 1e6,
    }


def environment():
    """Header, netlist and supply of the run, and a check that the trim
    logic library is built."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and supply):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    if not os.path.isfile(LIBRARY):
        raise MeasureError(f"{LIBRARY} is missing; run make cosim")
    return header, netlist, float(supply)


def stimulus(header, netlist, supply):
    """Values of the deck's stimulus, shared with the tester trim bench."""
    return dict(header=header, netlist=netlist, top=os.path.join(ROOT, "cells", "arbquad.spice"),
                vdd=supply, half=supply / 2, input=INPUT_V, library=LIBRARY,
                ramp_start=RAMP_START_US, ramp_end=RAMP_END_US, reset=RESET_US,
                reset_end=RESET_US + 0.01, low=LOW_V, high=HIGH_V,
                step_low=STEP_LOW_US, step_low_end=STEP_LOW_US + EDGE_NS * 1e-3,
                step_high=STEP_HIGH_US, step_high_end=STEP_HIGH_US + EDGE_NS * 1e-3,
                stop=STOP_US)


def simulate(folder, name, deck):
    """Writes NAME.sp in the folder and runs it, with its log in NAME.log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder}/{name}.log")


def run(folder):
    header, netlist, supply = environment()
    simulate(folder, "trim", DECK.format(**stimulus(header, netlist, supply)))
    time, columns = read_wrdata(os.path.join(folder, "trim.txt"), 9)
    vin, vout, trim_en, trim_done = columns[:4]
    return trim_figures(time, vin, vout, trim_en, trim_done, columns[4:], supply, RESET_US * 1e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("trim.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
