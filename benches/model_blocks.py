#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model_blocks.py          block benches behind the real-number model
# ------------------------------------------------------------------------
"""Runs the block benches of the buffer at one corner and turns their
results into the parameter file of rtl/model/arbquad_model.sv."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chop  # noqa: E402
from measure import (MeasureError, edge_times, loop_margins, measure_wakeup, read_named, read_wrdata,  # noqa: E402
                     tian_return_ratio, window_mean)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "arbquad.spice")
REPLICA = os.path.join(ROOT, "benches", "replica.spice")
WAKEUP = os.path.join(ROOT, "benches", "wakeup.sp")
CHOP = os.path.join(ROOT, "benches", "chop.sp")

# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

INPUTS          = (1.0, 1.2)
TRIM_INPUT      = 1.1
COMPARATOR_LOW  = 14
COMPARATOR_HIGH = 18
UNITS           = 200
OFFSET_SAMPLES  = 48
CMP_SAMPLES     = 4
NGSPICE_MINUTES = 10

# follower step of the slew runs: levels, edge times and 20 % to 80 % marks
STEP_LOW_V      = 1.0
STEP_HIGH_V     = 1.2
STEP_RISE_US    = 5.0
STEP_FALL_US    = 15.0
STEP_STOP_US    = 25.0
SLEW_MARKS      = (0.2, 0.8)

# Comparator threshold sweeps of the probe current out of trimb (A), a
# coarse one and a fine one across its crossing. A step of 2 nA is about
# 20 uV at the input. Each point of a trim-mode sweep takes about 0.2 s,
# since the operating point needs gmin stepping there.
CMP_PROBE       = 200e-9
CMP_REACH       = 1.2e-6
CMP_COARSE      = 40e-9
CMP_STEP        = 2e-9

# Noise of a decision: the comparator settles for cmp_delay, which weights
# the input noise by sinc^2(pi f cmp_delay), and noise slower than one trim
# (trim_en high for 110 us) acts on every decision and the trimmed follower
# alike, so it is left out.
TRIM_WINDOW     = 110e-6
NOISE_SWEEP     = "dec 20 100 100meg"

# Wake-up: the drivers return when bias_wait falls through half the
# supply, and the awake supply current is the mean over the last
# RUN_WINDOW_US before ena falls. A rise of n1 above its final level by
# less than KICK_MIN_V after the return is not counted as a kick.
RUN_WINDOW_US   = 5.0
WAKE_N1_US      = 0.3
KICK_MIN_V      = 0.05

# Chop mode: the chop bench at the trim input and the corner's own
# temperature, six periods for the correction to settle and two to read.
CHOP_SETTLE     = 6
CHOP_PLAIN_US   = (1.0, 1.9)

# frequencies at which a port function is read as its low-frequency value
LOW_HZ          = 1e3
BUS_LOW_HZ      = 100.0

# fit bands and the largest relative rms error a fit may leave
INPUT_BAND      = (1e4, 2e7)
MILLER_BAND     = (1e4, 1e8)
N1_BAND         = (1e3, 2e7)
HOLD_BAND       = (1e3, 1e8)
N3_BAND         = (1e4, 3e7)
N2_BAND         = (1e3, 3e7)
BUS_BAND        = (3e5, 3e6)
LOOP_BAND       = (1e5, 1e8)
FIT_ERROR_MAX   = 0.15

# order of the parameter file, which rtl/model/arbquad_model.sv reads
PARAMETERS = (
    "vin", "vdd", "v_n1", "v_n2",
    "gm1", "i_tail", "f_fold", "f_mirror", "q_mirror",
    "g_n1", "c_n1", "c_n1_s2", "tau_n1_s2", "c_n1_cascode", "tau_n1_cascode",
    "c_miller", "tau_x1", "c_n1_bus",
    "gm_f1", "gm_s2", "g_n2", "c_n2", "c_n2h", "r_hold", "c_hold", "gm_n2h", "tau_n3",
    "g_bus", "c_bus", "i_source_max", "i_sink_max", "tau_loop",
    "offset_reset", "bit_weight_0", "bit_weight_1", "bit_weight_2", "bit_weight_3", "bit_weight_4",
    "offset_extra", "cmp_delay", "unit_sigma", "offset_sigma",
    "cmp_offset", "cmp_offset_sigma", "cmp_noise",
    "i_run", "i_sleep", "t_wake", "v_n1_wake", "t_kick", "tail_wake_share", "chop_share", "chop_residual", "chop_ripple_share",
)
CHOP_PARAMETERS = ("chop_share", "chop_residual", "chop_ripple_share")

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

FOLLOWER = """.include {header}
.include {netlist}
.include {top}
.include {replica}

.param cbus_side = {{sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}}

vdd   vdd     0   {vdd}
vsrc  src     0   {vin}
rsrc  src     vin 1k
vb4   b4      0   {vdd}
vb3   b3      0   0
vb2   b2      0   0
vb1   b1      0   0
vb0   b0      0   0
vtrim trim_en 0   0

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={{cbus_side}} l={{cbus_side}}
Ccmp  cmp  0 5f
"""

CORE = """Arbquad core ports and follower loop at {vin} V
""" + FOLLOWER + """
xtail xdut.xcore.tail xdut.vbn 0 replica_nfet w=4 l=2 fingers=2

* Holds: 1 F to a sense source grounds a node for AC and leaves its level.
* They start open and are closed for the port runs.
Chn1  xdut.xcore.n1 hn1  1e-18
vhn1  hn1           0    dc 0 ac 0
Chbus vout          hbus 1e-18
vhbus hbus          0    dc 0 ac 0
Chn2  xdut.n2       hn2  1e-18
vhn2  hn2           0    dc 0 ac 0
in2   0             xdut.n2 dc 0 ac 0

* Tian probe at the core input, as in the loop bench
vfol  xdut.inn      xdut.loop dc 0 ac 0
ifol  0             xdut.inn  dc 0 ac 0

.control
set num_threads=1
save vout vin xdut.xcore.n1 xdut.n2 xdut.xcore.n2h xdut.trima xdut.trimb xdut.inn xdut.loop
save e.xtail.ed#branch vfol#branch vhn1#branch vhbus#branch

* working point at the reset code, then the end codes
op
let offset_mid = v(vout) - v(vin)
let v_n1       = v(xdut.xcore.n1)
let v_n2       = v(xdut.n2)
let v_bus      = v(vout)
let v_trima    = v(xdut.trima)
let v_trimb    = v(xdut.trimb)
let i_tail     = -i(e.xtail.ed)
print offset_mid v_n1 v_n2 v_bus v_trima v_trimb i_tail > core_dc.txt
alter vb4 dc = 0
op
let offset_low = v(vout) - v(vin)
print offset_low > core_low.txt
alter vb4 dc = {vdd}
alter vb3 dc = {vdd}
alter vb2 dc = {vdd}
alter vb1 dc = {vdd}
alter vb0 dc = {vdd}
op
let offset_high = v(vout) - v(vin)
print offset_high > core_high.txt
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0

* follower return ratio: voltage then current injection
alter @vfol[acmag] = 1
ac {loop_sweep}
set voltage_run = $curplot
alter @vfol[acmag] = 0
alter @ifol[acmag] = 1
ac {loop_sweep}
set current_run = $curplot
alter @ifol[acmag] = 0
let vx = {{$voltage_run}}.v(xdut.inn)
let vy = {{$voltage_run}}.v(xdut.loop)
let ix = 1 - {{$current_run}}.i(vfol)
wrdata follower.txt vx vy ix

* ports n1, bus and inn, each driven with the other two held
alter chn1 = 1
alter chbus = 1
alter @vhn1[acmag] = 1
ac {port_sweep}
wrdata n1_drive.txt i(vhn1) i(vhbus) v(xdut.loop)
alter @vhn1[acmag] = 0
alter @vhbus[acmag] = 1
ac {port_sweep}
wrdata bus_drive.txt i(vhn1) i(vhbus) v(xdut.loop)
alter @vhbus[acmag] = 0
alter @vfol[acmag] = 1
ac {port_sweep}
wrdata inn_drive.txt i(vhn1) i(vhbus) v(xdut.loop)
alter @vfol[acmag] = 0

* XMf1 alone: n1 driven with n2 held too
alter chn2 = 1
alter @vhn1[acmag] = 1
ac {port_sweep}
wrdata f1_drive.txt i(vhbus)
alter @vhn1[acmag] = 0
alter chn2 = 1e-18

* n2 chain: current into n2 with n1 and the bus held
alter @in2[acmag] = 1
ac {port_sweep}
wrdata n2_drive.txt v(xdut.n2) v(xdut.xcore.n2h) i(vhbus)
.endc
.end
"""

DRIVE = """Arbquad bus drive limits at {vin} V
""" + FOLLOWER.replace("XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={{cbus_side}} l={{cbus_side}}\n", "") + """
* The bus is held at its level and n1 is swept between the rails, where
* the drivers run into their limits, in 50 mV steps. Each point of a DC
* sweep of this deck needs gmin stepping in the HSPICE compatibility mode
* that the sign-off runs ngspice in, 0.75 s at tt, so the current at the
* working level of n1 is taken from its own operating point instead of a
* fine sweep.
vbus  vout            0 {bus}
vn1   xdut.xcore.n1g  0 {n1}

.control
set num_threads=1
op
let working = i(vbus)
print working > drive_working.txt
dc vn1 0 {vdd} 0.05
wrdata drive.txt i(vbus)
.endc
.end
"""

DAC = """Arbquad trim DAC weights at {vin} V
.include {header}
.include {netlist}

vdd      vdd     0 {vdd}
vtrima   trima   0 {trima}
vtrimb   trimb   0 {trimb}
vb4      b4      0 0
vb3      b3      0 0
vb2      b2      0 0
vb1      b1      0 0
vb0      b0      0 0
vtrim_en trim_en 0 0

xbias vdd 0 vbn vbp idac arbquad_bias
xdac  vdd 0 b4 b3 b2 b1 b0 trim_en idac trima trimb arbquad_trimdac

.control
set num_threads=1
{cases}
.endc
.end
"""

COMPARATOR = """Arbquad comparator in trim mode at {vin} V
.include {header}
.include {netlist}
.include {top}

.param cbus_side = {{sqrt(100e-12/sw_cap_mim_ca) - sw_cap_mim_dw*1e6}}

* Trim mode from 1 us at the low code, the high code from 4 us and the low
* code again from 9 us.
vdd   vdd     0 {vdd}
vsrc  src     0 {vin}
rsrc  src     vin 1k
vtrim trim_en 0 pwl(0 0 1u 0 1.01u {vdd})
vpark park    0 0
{bits}

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en park cmp vdd 0 0 arbquad
XCbus vout 0 sky130_fd_pr__cap_mim_m3_1 w={{cbus_side}} l={{cbus_side}}
Ccmp  cmp  0 5f

.control
set num_threads=1
tran 10n 14u 0 20n
wrdata comparator.txt v(cmp)
.endc
.end
"""

UNIT_MATCHING = """Arbquad DAC unit matching at {vin} V
.include {header}
* mismatch of the kit's device models, one draw per instance
.param MC_MM_SWITCH=1
.include {netlist}

vdd   vdd  0 {vdd}
vgate gate 0 {gate}
vb    b    0 {trimb}
{units}

.control
set num_threads=1
op
print {currents} > units.txt
.endc
.end
"""

STEP = """Arbquad follower step for the slew rates
""" + FOLLOWER.replace("vsrc  src     0   {vin}", "vsrc  src     0   pwl({steps})") + """
.control
set num_threads=1
save src vout
tran 2n {stop}u 0 5n
wrdata step.txt v(src) v(vout)
.endc
.end
"""

# the circuit of the trim_range bench at the reset code
OFFSET = """Arbquad untrimmed offset, mismatch sample {sample}
""" + FOLLOWER + """
.control
set num_threads=1
op
let offset = v(vout) - v(vin)
print offset > offset.txt
.endc
.end
"""

# The held nodes of trim mode (bus, n2h, the XMf1 gate) float at DC, so
# every node gets a 1 Tohm shunt; n1 itself has about 13 Mohm to ground.
# The probe sinks from trimb as a DAC unit does.
CMP_OFFSET = """Arbquad comparator threshold, mismatch sample {sample}
.include {header}
.include {netlist}
.include {top}
.option rshunt=1e12

vdd   vdd     0   {vdd}
vsrc  src     0   {vin}
rsrc  src     vin 1k
vb4   b4      0   {vdd}
vb3   b3      0   0
vb2   b2      0   0
vb1   b1      0   0
vb0   b0      0   0
vtrim trim_en 0   0
iprobe xdut.trimb 0 dc 0

xdut  vdd 0 vin vout b4 b3 b2 b1 b0 trim_en 0 cmp vdd 0 0 arbquad

.control
set num_threads=1
dc iprobe 0 {probe} {probe_step}
let offset = v(vout) - v(vin)
wrdata follower.txt offset
alter vtrim dc = {vdd}
dc iprobe -{reach} {reach} {coarse}
meas dc crossing when v(cmp)={half} fall=1
let low = crossing - {coarse}
let high = crossing + {coarse}
dc iprobe $&low $&high {step}
wrdata comparator.txt v(cmp)
.endc
.end
"""

NOISE = """Arbquad input-referred noise at {vin} V
""" + FOLLOWER.replace("vsrc  src     0   {vin}", "vsrc  src     0   dc {vin} ac 1").replace(
    "rsrc  src     vin 1k", "rsrc  src     vin 1k noisy=0") + """
.control
set num_threads=1
noise v(vout) vsrc {sweep}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""

def wake_deck(header, netlist):
    """The wake-up bench of the buffer, with the tail current, n1 and
    bias_wait written too, so that its transistor figures are those of the
    wakeup bench."""
    if not os.path.isfile(WAKEUP):
        raise MeasureError(f"{WAKEUP} is missing")
    with open(WAKEUP) as handle:
        text = handle.read()
    edits = (
        (".include cells/arbquad.spice\n",
         f".include {header}\n.include {netlist}\n.include {TOP}\n.include {REPLICA}\n"),
        ("Ccmp  cmp  0 5f\n",
         "Ccmp  cmp  0 5f\nxtail xdut.xcore.tail xdut.vbn 0 replica_nfet w=4 l=2 fingers=2\n"),
        ("save ena vin vout vdd#branch vsrc#branch\n",
         "save ena vin vout vdd#branch vsrc#branch e.xtail.ed#branch xdut.xcore.n1 xdut.bias_wait\n"),
        ("wrdata wakeup.txt v(ena) v(vout) idd iin\n",
         "wrdata wakeup.txt v(ena) v(vout) idd iin\nlet itail = -i(e.xtail.ed)\n"
         "wrdata tail.txt itail v(xdut.xcore.n1) v(xdut.bias_wait)\n"),
    )
    for old, new in edits:
        if text.count(old) != 1:
            raise MeasureError(f"{WAKEUP} no longer holds the line '{old.strip()}'")
        text = text.replace(old, new)
    return text


def wake_figures(folder):
    """Supply current awake and asleep, the return of the drivers after ena
    rises, the highest n1 level within WAKE_N1_US of that return, and the
    transistor figures of the wake-up bench."""
    transistors = measure_wakeup(folder)
    time, (ena, vout, idd, _) = read_wrdata(os.path.join(folder, "wakeup.txt"), 4)
    tail_time, (tail, n1, wait) = read_wrdata(os.path.join(folder, "tail.txt"), 3)
    if len(tail_time) != len(time) or np.any(tail_time != time):
        raise MeasureError("the tail current and the wake-up run have different time points")
    rising, falling = edge_times(time, ena)
    falling = [at for at in falling if at > rising[0]]
    sleep, wake = falling[0], rising[1]
    started = drivers_return(time, wait, wake)
    level, length = n1_kick(time, n1, wake + started)
    transistors["wake_low_v"] = float(np.min(vout[time >= wake]))
    return {
        "i_run": window_mean(time, idd, sleep - RUN_WINDOW_US * 1e-6, sleep),
        "i_sleep": transistors["sleep_idd_na"] * 1e-9,
        "t_wake": started,
        "v_n1_wake": level,
        "t_kick": length,
        "tail_wake_share": float(np.interp(wake + started + length, time, tail)) / float(tail[-1]),
    }, transistors


def n1_kick(time, n1, start, reach=WAKE_N1_US):
    """Highest n1 level within reach of the bias start, and the time from
    the start until n1 first falls below its final level after that peak."""
    window = np.nonzero((time >= start) & (time <= start + reach * 1e-6))[0]
    if len(window) == 0:
        raise MeasureError("the wake-up run ends before the bias starts")
    peak = window[int(np.argmax(n1[window]))]
    final = float(n1[-1])
    if n1[peak] <= final + KICK_MIN_V:
        return final, 0.0
    below = np.nonzero((np.arange(len(time)) > peak) & (n1 < final))[0]
    if len(below) == 0:
        raise MeasureError("n1 never returns to its working level after the wake-up")
    index = below[0]
    share = (n1[index - 1] - final) / (n1[index - 1] - n1[index])
    return float(n1[peak]), float(time[index - 1] + share * (time[index] - time[index - 1]) - start)


def drivers_return(time, wait, wake):
    """Time from wake until bias_wait falls through half its high level for
    the last time, which returns the drivers."""
    high = float(np.max(wait[time >= wake]))
    if high <= 0 or float(wait[-1]) > 0.5 * high:
        raise MeasureError("bias_wait is still high at the end of the wake-up run")
    falls = [at for at in edge_times(time, wait)[1] if at >= wake]
    if not falls:
        raise MeasureError("bias_wait never falls after ena rises")
    return float(falls[-1] - wake)


def chop_deck(header, netlist):
    """The chop bench of the buffer at TRIM_INPUT and the corner's own
    temperature, held still after CHOP_SETTLE periods and two read periods."""
    if not os.path.isfile(CHOP):
        raise MeasureError(f"{CHOP} is missing")
    with open(CHOP) as handle:
        text = handle.read()
    if text.count(".control\n") != 1 or text.count(".endc\n") != 1:
        raise MeasureError(f"{CHOP} no longer holds one control section")
    netlist_part, rest = text.split(".control\n")
    edits = (
        (".include cells/arbquad.spice\n", f".include {header}\n.include {netlist}\n.include {TOP}\n"),
        (".param settle  = 8\n", f".param settle  = {CHOP_SETTLE}\n"),
        ("vsrc  src  0   pwl(0 1.0 {step_at} 1.0 {step_at + 10n} 1.2)\n", f"vsrc  src  0   {TRIM_INPUT}\n"),
        (".param start   = 2u\n", ".param start   = 2u\n"),
        (".param period  = 10u\n", ".param period  = 10u\n"),
        (".param reads   = 2\n", ".param reads   = 2\n"),
    )
    for old, new in edits:
        if netlist_part.count(old) != 1:
            raise MeasureError(f"{CHOP} no longer holds the line '{old.strip()}'")
        netlist_part = netlist_part.replace(old, new)
    stop = 2 + (CHOP_SETTLE + 2) * 10
    control = (f".control\nset num_threads=1\nsave vin vout chop_clk vdd#branch\ntran 10n {stop}u 0 10n\n"
               "let idd = -i(vdd)\nwrdata chop.txt v(vin) v(vout) v(chop_clk) idd\n.endc\n.end\n")
    return netlist_part + control


def chop_figures(folder):
    """Chop parameters and the transistors' chop-mode figures. The plain
    offset is read before the chopper starts, the modulated share from the
    two phases of the first period, and the residual and ripple over the
    last two periods."""
    time, (vin, vout, clock, idd) = read_wrdata(os.path.join(folder, "chop.txt"), 4)
    plain = chop.mean_over(time, vout - vin, CHOP_PLAIN_US[0] * 1e-6, CHOP_PLAIN_US[1] * 1e-6)
    rises = chop.clock_rises(time, clock)
    if len(rises) < 3:
        raise MeasureError("the chop run holds fewer than two chopper periods")
    half = (rises[1] - rises[0]) / 2
    first = chop.mean_over(time, vout - vin, rises[0] - half / 2, rises[0])
    second = chop.mean_over(time, vout - vin, rises[0] + half / 2, rises[0] + half)
    read = chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))
    modulated = (first - second) / 2
    if abs(plain) < 1e-6 or abs(modulated) < 1e-7:
        raise MeasureError("the plain or the modulated offset of the chop run is too small to scale the ripple")
    share = modulated / plain
    return {
        "chop_share": share,
        "chop_residual": read["offset"] - (1 - share) * plain,
        "chop_ripple_share": read["ripple"] / (2 * abs(modulated)),
    }, {
        "chop_ripple_mv": read["ripple"] * 1e3,
        "chop_offset_mv": read["offset"] * 1e3,
        "chop_plain_mv": plain * 1e3,
    }


COMPARATOR_CODE_STEPS = (("low", 1e-6), ("high", 4e-6), ("low", 9e-6))
COMPARATOR_EDGES = (4e-6, 9e-6)


# ------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------

LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                       r"no such command|Unable to open input file|^Undefined parameter|is not available|"
                       r"^Too (few|many) parameters for subcircuit", re.M)


def run_deck(folder, name, text):
    """Runs one deck in the folder; a failed run or an error in its log raises."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}.sp ran longer than {NGSPICE_MINUTES} minutes") from None
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {name}.sp; see {log}")
    with open(log) as handle:
        found = LOG_ERROR.search(handle.read())
    if found:
        raise MeasureError(f"{name}.sp: {found.group(0).strip()}; see {log}")


# ------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------

def value_at(freq, values, point):
    """A complex sweep read at one frequency, interpolated on a log scale."""
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {point:g} Hz")
    x = np.log10(freq)
    return complex(np.interp(math.log10(point), x, values.real), np.interp(math.log10(point), x, values.imag))


def band(freq, limits):
    inside = (freq >= limits[0]) & (freq <= limits[1])
    if inside.sum() < 5:
        raise MeasureError(f"the sweep holds too few points from {limits[0]:g} Hz to {limits[1]:g} Hz")
    return inside


def least_squares(columns, target, weight=None):
    """Real coefficients c of sum(c_k column_k) closest to a complex target."""
    matrix = np.vstack(columns).T
    if weight is None:
        weight = np.ones(len(target))
    stacked = np.vstack([matrix.real * weight[:, None], matrix.imag * weight[:, None]])
    right = np.concatenate([target.real * weight, target.imag * weight])
    coefficients, *_ = np.linalg.lstsq(stacked, right, rcond=None)
    return coefficients, float(np.sum((stacked @ coefficients - right) ** 2))


def fit_error(model, measured):
    """Rms of the relative distance of a fit from its data, point by point."""
    return float(np.sqrt(np.mean(np.abs(model - measured) ** 2 / np.abs(measured) ** 2)))


def check_fit(name, model, measured):
    error = fit_error(model, measured)
    if not math.isfinite(error) or error > FIT_ERROR_MAX:
        raise MeasureError(f"the {name} fit leaves {error:.3g} of its data, more than {FIT_ERROR_MAX:g}")
    return error


def nelder_mead(function, start, step=0.3, iterations=1500):
    """Minimum of a function of a few variables, by the simplex method."""
    points = [np.array(start, float)]
    for index in range(len(start)):
        point = np.array(start, float)
        point[index] += step
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = function(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            shrunk = function(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [function(point) for point in points]
    best = int(np.argmin(values))
    return points[best]


def fit_lag(freq, values, limits, dc=None, name="single-pole"):
    """dc / (1 + s tau) through a sweep: returns dc and tau."""
    inside = band(freq, limits)
    s = 2j * np.pi * freq[inside]
    if dc is None:
        inverse = 1 / values[inside]
        (a, b), _ = least_squares([np.ones(len(s)), s], inverse)
        if a <= 0:
            raise MeasureError("a single-pole fit found no low-frequency value")
        dc, tau = 1 / a, b / a
    else:
        taus = np.logspace(-11, -4, 1401)
        errors = [np.sum(np.abs(dc / (1 + s * tau) - values[inside]) ** 2) for tau in taus]
        tau = float(taus[int(np.argmin(errors))])
    if tau <= 0:
        raise MeasureError("a single-pole fit found no pole")
    check_fit(name, dc / (1 + s * tau), values[inside])
    return dc, tau


def fit_miller(freq, admittance):
    """c_miller s / (1 + s tau_x1) + c_n1_bus s: the MOSCAP current into n1
    through the x1 buffer, and the direct coupling of n1 to the bus."""
    inside = band(freq, MILLER_BAND)
    s = 2j * np.pi * freq[inside]
    weight = 1 / np.abs(admittance[inside])
    best = None
    for pole in np.logspace(6, 9, 601):
        tau = 1 / (2 * np.pi * pole)
        coefficients, residual = least_squares([s / (1 + s * tau), s], admittance[inside], weight)
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (c_miller, c_n1_bus) = best
    if c_miller <= 0:
        raise MeasureError("the Miller fit found no MOSCAP capacitance")
    check_fit("Miller", c_miller * s / (1 + s * tau) + c_n1_bus * s, admittance[inside])
    return {"c_miller": c_miller, "tau_x1": tau, "c_n1_bus": c_n1_bus}


def input_shape(s, tau_x1, f_fold, f_mirror, q_mirror):
    """Pair current into n1 over gm1: half through the fold pole, half
    through the mirror's two poles and the x1 pole."""
    w_fold, w_mirror = 2 * np.pi * f_fold, 2 * np.pi * f_mirror
    mirror = 1 / (1 + s / (w_mirror * q_mirror) + (s / w_mirror) ** 2)
    return 0.5 / (1 + s / w_fold) + 0.5 * mirror / (1 + s * tau_x1)


def fit_input(freq, transconductance, tau_x1):
    gm1 = value_at(freq, transconductance, LOW_HZ).real
    if gm1 <= 0:
        raise MeasureError("the input pair has no transconductance")
    inside = band(freq, INPUT_BAND)
    s = 2j * np.pi * freq[inside]
    shape = transconductance[inside] / gm1

    def distance(point):
        if not 0.2 < point[2] < 5:
            return 1e9
        return float(np.sum(np.abs(input_shape(s, tau_x1, 10 ** point[0], 10 ** point[1], point[2]) - shape) ** 2))

    point = nelder_mead(distance, [8.0, 7.0, 0.7])
    f_fold, f_mirror, q_mirror = 10 ** point[0], 10 ** point[1], point[2]
    check_fit("input pair", input_shape(s, tau_x1, f_fold, f_mirror, q_mirror), shape)
    return {"gm1": gm1, "f_fold": f_fold, "f_mirror": f_mirror, "q_mirror": q_mirror}


def n1_shape(s, g_n1, c_n1, c_n1_s2, tau_n1_s2, c_n1_cascode, tau_n1_cascode):
    return g_n1 + s * c_n1 + s * c_n1_s2 / (1 + s * tau_n1_s2) + s * c_n1_cascode / (1 + s * tau_n1_cascode)


def fit_n1(freq, admittance):
    """n1 admittance with the bus and inn held: g_n1 + s c_n1 plus two
    lagged capacitances, S2's Miller capacitance behind the n2 pole and the
    cascode-bias coupling behind its own pole."""
    g_n1 = value_at(freq, admittance, LOW_HZ).real
    if g_n1 <= 0:
        raise MeasureError("n1 has no conductance to ground")
    inside = band(freq, N1_BAND)
    s = 2j * np.pi * freq[inside]
    target = admittance[inside] - g_n1
    weight = 1 / np.abs(admittance[inside])

    def solved(point):
        taus = 10.0 ** np.asarray(point)
        return least_squares([s, s / (1 + s * taus[0]), s / (1 + s * taus[1])], target, weight)

    point = nelder_mead(lambda point: solved(point)[1], [math.log10(1 / (2 * np.pi * 5e4)), math.log10(1 / (2 * np.pi * 1e6))])
    (c_n1, c_a, c_b), _ = solved(point)
    tau_a, tau_b = 10.0 ** point[0], 10.0 ** point[1]
    if tau_a > tau_b:
        (c_a, tau_a), (c_b, tau_b) = (c_b, tau_b), (c_a, tau_a)

    # Two lags that meet in one pole fit as two huge capacitances of
    # opposite sign, which the time-domain model cannot carry, so the
    # admittance is then fitted with the S2 lag alone.
    if tau_b < 1.5 * tau_a or abs(c_a) + abs(c_b) > 10 * abs(c_n1):
        def single(point):
            return least_squares([s, s / (1 + s * 10.0 ** point[0])], target, weight)

        point = nelder_mead(lambda point: single(point)[1], [math.log10(1 / (2 * np.pi * 2e5))])
        (c_n1, c_b), _ = single(point)
        tau_b = 10.0 ** point[0]
        c_a, tau_a = 0.0, tau_b / 10

    # the slower lag is S2's Miller capacitance behind the n2 pole
    result = {"g_n1": g_n1, "c_n1": c_n1, "c_n1_s2": c_b, "tau_n1_s2": tau_b, "c_n1_cascode": c_a, "tau_n1_cascode": tau_a}
    check_fit("n1", n1_shape(s, **result), admittance[inside])
    return result


def hold_shape(s, tau_zero, tau_pole):
    return (1 + s * tau_zero) / (1 + s * tau_pole)


def fit_hold(freq, ratio):
    """n2h over n2 through the hold gate: its resistance against the n2h
    capacitance, with the gate overlap passing a small share above the pole,
    (1 + s tau_zero) / (1 + s tau_pole)."""
    inside = band(freq, HOLD_BAND)
    s = 2j * np.pi * freq[inside]
    (tau_pole, tau_zero), _ = least_squares([s * ratio[inside], -s], 1 - ratio[inside], 1 / np.abs(ratio[inside]))
    if tau_pole <= 0:
        raise MeasureError("the hold-gate fit found no pole")

    # Without the wiring of the drawn core the overlap's share can lie below
    # what the band resolves, and the linear start then puts the zero at or
    # below zero; the refinement starts it four decades above the pole.
    if tau_zero <= 0:
        tau_zero = 1e-4 * tau_pole
    if tau_zero >= tau_pole:
        raise MeasureError("the hold-gate fit found no pole above its zero")

    # The linear start leans on the high frequencies, so the time constants
    # are refined on the relative error.
    def distance(point):
        model = hold_shape(s, 10 ** point[0], 10 ** point[1])
        return float(np.sum(np.abs(model - ratio[inside]) ** 2 / np.abs(ratio[inside]) ** 2))

    point = nelder_mead(distance, [math.log10(tau_zero), math.log10(tau_pole)], step=0.1)
    tau_zero, tau_pole = 10 ** point[0], 10 ** point[1]
    if tau_zero >= tau_pole:
        raise MeasureError("the hold-gate fit found no pole above its zero")
    check_fit("hold-gate", hold_shape(s, tau_zero, tau_pole), ratio[inside])
    return tau_zero, tau_pole


def fit_n2(freq, v_n2, v_n2h, i_bus):
    """n2 chain from a unit current into n2: conductance and capacitance of
    n2, the hold gate into n2h, and the transconductance from n2h to the bus
    behind the n3 pole."""
    ratio = v_n2h / v_n2
    tau_zero, tau_pole = fit_hold(freq, ratio)
    gm_n2h = value_at(freq, i_bus / v_n2h, LOW_HZ).real
    if gm_n2h <= 0:
        raise MeasureError("n2h does not drive the bus")

    # n3 pole, read where n2h moves well above the share that the gate
    # overlap passes; beyond that the bus current per volt on n2h is
    # coupling through other paths.
    driven = np.abs(ratio) > 10 * tau_zero / tau_pole
    top = min(N3_BAND[1], float(np.max(freq[driven & (freq >= N3_BAND[0])], initial=N3_BAND[0])))
    inside = band(freq, (N3_BAND[0], top))
    s = 2j * np.pi * freq[inside]
    measured = i_bus[inside] / v_n2h[inside]
    taus = np.logspace(-11, -5, 1201)
    errors = [np.sum(np.abs(gm_n2h / (1 + s * tau) - measured) ** 2 / np.abs(measured) ** 2) for tau in taus]
    tau_n3 = float(taus[int(np.argmin(errors))])
    check_fit("n3", gm_n2h / (1 + s * tau_n3), measured)

    admittance = 1 / v_n2
    g_n2 = value_at(freq, admittance, BUS_LOW_HZ).real
    inside = band(freq, N2_BAND)
    s = 2j * np.pi * freq[inside]
    (c_n2, c_n2h), _ = least_squares([s, s * hold_shape(s, tau_zero, tau_pole)], admittance[inside] - g_n2,
                                     1 / np.abs(admittance[inside]))
    if c_n2h <= 0 or g_n2 <= 0:
        raise MeasureError("the n2 fit found no hold-gate branch")
    check_fit("n2", g_n2 + s * c_n2 + s * c_n2h * hold_shape(s, tau_zero, tau_pole), admittance[inside])
    r_hold = (tau_pole - tau_zero) / c_n2h
    return {"g_n2": g_n2, "c_n2": c_n2, "c_n2h": c_n2h, "r_hold": r_hold, "c_hold": tau_zero / r_hold,
            "gm_n2h": gm_n2h, "tau_n3": tau_n3}


# ------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------

def core_figures(folder):
    """Small-signal parameters of the core at one input, from the port runs,
    and the transistor follower loop from the Tian probe."""
    (offset_mid, v_n1, v_n2, v_bus, v_trima, v_trimb, i_tail) = read_named(
        os.path.join(folder, "core_dc.txt"), ["offset_mid", "v_n1", "v_n2", "v_bus", "v_trima", "v_trimb", "i_tail"])
    offset_low, = read_named(os.path.join(folder, "core_low.txt"), ["offset_low"])
    offset_high, = read_named(os.path.join(folder, "core_high.txt"), ["offset_high"])
    if i_tail <= 0:
        raise MeasureError("the tail replica carries no current")

    freq, (vx, vy, ix) = read_wrdata(os.path.join(folder, "follower.txt"), 3, complex_values=True)
    loop = loop_margins(freq, tian_return_ratio(vx, vy, ix))

    freq, (n1_n1, n1_bus, n1_loop) = read_wrdata(os.path.join(folder, "n1_drive.txt"), 3, complex_values=True)
    _, (bus_n1, bus_bus, bus_loop) = read_wrdata(os.path.join(folder, "bus_drive.txt"), 3, complex_values=True)
    _, (inn_n1, inn_bus, _) = read_wrdata(os.path.join(folder, "inn_drive.txt"), 3, complex_values=True)
    _, (f1_bus,) = read_wrdata(os.path.join(folder, "f1_drive.txt"), 1, complex_values=True)
    _, (n2_n2, n2_n2h, n2_bus) = read_wrdata(os.path.join(folder, "n2_drive.txt"), 3, complex_values=True)

    # Each sense source carries the current that the circuit pushes out of
    # its node. The series source at inn drives the pair gate through the
    # loop gate, so inn moves by the source plus the drop across that gate,
    # and the pair is taken per volt on inn. With the bus driven, inn follows
    # through the loop gate, so the pair's share is taken out of that run.
    _, (_, _, inn_loop) = read_wrdata(os.path.join(folder, "inn_drive.txt"), 3, complex_values=True)
    pair_n1 = inn_n1 / (1 + inn_loop)
    pair_bus = inn_bus / (1 + inn_loop)
    _, tau_loop = fit_lag(freq, bus_loop, LOOP_BAND, dc=1.0, name="loop-gate")
    miller = fit_miller(freq, bus_n1 - pair_n1 * bus_loop)
    pair = fit_input(freq, pair_n1, miller["tau_x1"])
    n1 = fit_n1(freq, -n1_n1)
    n2 = fit_n2(freq, n2_n2, n2_n2h, n2_bus)
    gm_f1 = -value_at(freq, f1_bus, LOW_HZ).real
    four_stage = -value_at(freq, n1_bus, LOW_HZ).real - gm_f1
    if gm_f1 <= 0 or four_stage <= 0:
        raise MeasureError("n1 does not drive the bus through XMf1 and the n2 chain")
    bus = -(bus_bus - pair_bus * bus_loop)
    g_bus = value_at(freq, bus, BUS_LOW_HZ).real
    inside = band(freq, BUS_BAND)
    c_bus_total = float(np.mean((bus[inside] / (2j * np.pi * freq[inside])).real))

    parameters = {
        "v_n1": v_n1, "v_n2": v_n2, "i_tail": i_tail,
        **pair, **miller, **n2,
        "g_n1": n1["g_n1"], "c_n1": n1["c_n1"] - miller["c_n1_bus"],
        "c_n1_s2": n1["c_n1_s2"], "tau_n1_s2": n1["tau_n1_s2"],
        "c_n1_cascode": n1["c_n1_cascode"], "tau_n1_cascode": n1["tau_n1_cascode"],
        "gm_f1": gm_f1, "gm_s2": four_stage * n2["g_n2"] / n2["gm_n2h"],
        "g_bus": g_bus, "c_bus": c_bus_total - miller["c_n1_bus"],
        "offset_reset": offset_mid, "tau_loop": tau_loop,
    }
    levels = {"v_bus": v_bus, "v_trima": v_trima, "v_trimb": v_trimb, "offset_low": offset_low, "offset_high": offset_high}
    return parameters, levels, loop


def drive_figures(folder):
    """Bus current against the level of n1, from the drive sweep, and the
    bus current at the working level of n1."""
    level, (current,) = read_wrdata(os.path.join(folder, "drive.txt"), 1)
    working, = read_named(os.path.join(folder, "drive_working.txt"), ["working"])
    return level, current, working


def drive_limits(level, current, working):
    """Largest current the drivers source into and sink from the bus, as
    deviations from the bus current at the working level of n1."""
    source, sink = float(np.max(current)) - working, working - float(np.min(current))
    if source <= 0 or sink <= 0:
        raise MeasureError("the bus drive does not move with n1")
    return {"i_source_max": source, "i_sink_max": sink}


DAC_CASES = (("zero", 0, 0), ("bit0", 1, 0), ("bit1", 2, 0), ("bit2", 4, 0), ("bit3", 8, 0), ("bit4", 16, 0),
             ("full", 31, 0), ("extra", 0, 1))


def dac_control(vdd):
    lines = []
    for name, code, trim in DAC_CASES:
        for bit in range(5):
            lines.append(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines.append(f"alter vtrim_en dc = {vdd if trim else 0}")
        lines += ["op", "let sink_a = -i(vtrima)", "let sink_b = -i(vtrimb)", "let unit_gate = v(xdac.unit_gate)",
                  f"print sink_a sink_b unit_gate > dac_{name}.txt"]
    return "\n".join(lines)


def dac_weights(folder, gm1):
    """Offset moved by each bit and by the extra unit, from the steered
    currents: a unit moved onto trima acts as the inp device carrying more."""
    difference = {}
    for name, _, _ in DAC_CASES:
        sink_a, sink_b, gate = read_named(os.path.join(folder, f"dac_{name}.txt"), ["sink_a", "sink_b", "unit_gate"])
        difference[name] = sink_a - sink_b
    weights = {f"bit_weight_{bit}": (difference[f"bit{bit}"] - difference["zero"]) / gm1 for bit in range(5)}
    weights["offset_extra"] = (difference["extra"] - difference["zero"]) / gm1
    span = (difference["full"] - difference["zero"]) / gm1
    if any(value <= 0 for key, value in weights.items() if key.startswith("bit")) or weights["offset_extra"] >= 0:
        raise MeasureError("a DAC bit does not move the offset up, or the extra unit does not move it down")
    return weights, span, gate


def comparator_delay(time, cmp, supply):
    """Delays of cmp after the code steps to the high code and back."""
    half = supply / 2
    delays = []
    for edge, rising in zip(COMPARATOR_EDGES, (True, False)):
        before = float(np.interp(edge - 20e-9, time, cmp))
        if (before > half) == rising:
            raise MeasureError(f"cmp is already {'high' if rising else 'low'} before the code step at {edge * 1e6:g} us")
        after = np.nonzero((time > edge) & ((cmp > half) if rising else (cmp < half)))[0]
        if len(after) == 0:
            raise MeasureError(f"cmp never {'rose' if rising else 'fell'} after the code step at {edge * 1e6:g} us")
        delays.append(float(time[after[0]]) - edge)
    return delays


def comparator_bits(vdd):
    lines = []
    for bit in range(5):
        points = ["0", f"{vdd * (COMPARATOR_LOW >> bit & 1):g}"]
        for level, at in COMPARATOR_CODE_STEPS[1:]:
            code = COMPARATOR_HIGH if level == "high" else COMPARATOR_LOW
            points += [f"{at * 1e6:g}u", points[-1], f"{at * 1e6 + 0.01:g}u", f"{vdd * (code >> bit & 1):g}"]
        lines.append(f"vb{bit} b{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def step_source(low=STEP_LOW_V, high=STEP_HIGH_V):
    """PWL points of the input step, with 10 ns edges as in the step bench."""
    points = [(0.0, low), (STEP_RISE_US, low), (STEP_RISE_US + 0.01, high), (STEP_FALL_US, high),
              (STEP_FALL_US + 0.01, low)]
    return " ".join(f"{at:g}u {level:g}" for at, level in points)


def slew_rates(time, source, vout, marks=SLEW_MARKS):
    """Bus slopes between the marks of each input step, counted from the
    bus level at the edge over the step of the source, in V/us. The same
    rule is used by the model figures."""
    rising, falling = edge_times(time, source)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError("the slew run needs one rising and then one falling input edge")
    rates = []
    for edge, stop in ((rising[0], falling[0]), (falling[0], float(time[-1]))):
        before = float(np.interp(edge - 20e-9, time, source))
        after = float(np.interp(edge + 50e-9, time, source))
        span = after - before
        start = float(np.interp(edge - 20e-9, time, vout))
        inside = (time > edge) & (time < stop)
        crossings = []
        for mark in marks:
            level = start + mark * span
            beyond = np.nonzero(inside & ((vout >= level) if span > 0 else (vout <= level)))[0]
            if len(beyond) == 0 or beyond[0] == 0:
                raise MeasureError(f"the bus never crossed {mark * 100:.0f} % of the step at {edge * 1e6:.2f} us")
            index = beyond[0]
            share = (level - vout[index - 1]) / (vout[index] - vout[index - 1])
            crossings.append(float(time[index - 1] + share * (time[index] - time[index - 1])))
        rates.append((marks[1] - marks[0]) * abs(span) / (crossings[1] - crossings[0]) / 1e6)
    return rates[0], rates[1]


MISMATCH_OFF = re.compile(r"^\.param MC_MM_SWITCH=0$", re.M)
SEED = re.compile(r"^\.option seed=\d+", re.M)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and the given seed,
    as signoff writes it for a mismatch sample. The switch must be set
    before the kit's files are read, or part of the mismatch stays off."""
    if not os.path.isfile(header):
        raise MeasureError(f"{header} is missing")
    with open(header) as handle:
        text = handle.read()
    if len(MISMATCH_OFF.findall(text)) != 1 or len(SEED.findall(text)) != 1:
        raise MeasureError(f"{header} holds no single mismatch switch and seed")
    return SEED.sub(f".option seed={seed}", MISMATCH_OFF.sub(".param MC_MM_SWITCH=1", text))


def offset_spread(offsets):
    """Sigma of the untrimmed offsets of the mismatch samples."""
    values = np.asarray(offsets, dtype=float)
    if len(values) < 2:
        raise MeasureError("the offset spread needs at least two samples")
    if np.ptp(values) == 0:
        raise MeasureError("every mismatch sample has the same offset, so mismatch is off")
    return float(np.std(values, ddof=1))


def comparator_offset(probe, offsets, sweep, cmp, supply, offset_extra):
    """Threshold of the comparator referred to the follower input: the
    follower offset at the probe current where cmp falls, plus the extra
    unit's half step, which an ideal comparator would add."""
    if len(probe) < 2 or np.ptp(probe) == 0:
        raise MeasureError("the follower run needs two probe currents or more")
    slope, intercept = np.polyfit(probe, offsets, 1)
    if slope >= 0:
        raise MeasureError("the probe current does not move the follower offset down")
    half = supply / 2
    falls = np.nonzero((cmp[:-1] > half) & (cmp[1:] <= half))[0]
    if len(falls) != 1 or np.any(cmp[:falls[0] + 1] <= half) or np.any(cmp[falls[0] + 1:] > half):
        raise MeasureError("cmp does not fall once across the sweep")
    index = falls[0]
    share = (cmp[index] - half) / (cmp[index] - cmp[index + 1])
    threshold = sweep[index] + share * (sweep[index + 1] - sweep[index])
    return float(intercept + slope * threshold + offset_extra)


def decision_noise(freq, density, delay, window=TRIM_WINDOW):
    """Rms input noise of one decision from an input-referred density in
    V/sqrt(Hz), weighted by sinc^2(pi f delay) above 1 / window."""
    if delay <= 0 or freq[0] > 1 / window or freq[-1] < 10 / delay:
        raise MeasureError("the noise sweep does not span the decision band")
    weight = np.sinc(freq * delay) ** 2 * (freq >= 1 / window)
    power = density ** 2 * weight
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


def unit_sigma(folder):
    names = [f"i(vu{index})" for index in range(UNITS)]
    values = read_named(os.path.join(folder, "units.txt"), names)
    currents = -np.array(values)
    if np.any(currents <= 0):
        raise MeasureError("a DAC unit carries no current")
    return float(np.std(currents, ddof=1) / np.mean(currents))


# ------------------------------------------------------------------------
# Corner run
# ------------------------------------------------------------------------

def measure_blocks(folder, header, netlist, vdd, statistics=True):
    """Runs every block bench at one corner; returns the parameter table
    (name: value at each input), the transistor loop at each input, the
    checks of the DAC against the transistor end codes, and the transistor
    slew rates and mismatch offsets. Without statistics the step, the
    mismatch samples and the noise run are left out and their entries are
    written as zero, for a bench that uses none of them."""
    common = {"header": header, "netlist": netlist, "top": TOP, "replica": REPLICA, "vdd": vdd}
    columns, loops, checks = [], {}, {}
    for vin in INPUTS:
        tag = f"{vin:.1f}".replace(".", "p")
        place = os.path.join(folder, f"vin_{tag}")
        os.makedirs(place, exist_ok=True)
        run_deck(place, "core", CORE.format(vin=vin, loop_sweep="dec 50 1m 1g", port_sweep="dec 20 10 1g", **common))
        parameters, levels, loop = core_figures(place)
        loops[vin] = loop

        run_deck(place, "drive", DRIVE.format(vin=vin, bus=levels["v_bus"], n1=parameters["v_n1"], **common))
        parameters.update(drive_limits(*drive_figures(place)))

        run_deck(place, "dac", DAC.format(vin=vin, trima=levels["v_trima"], trimb=levels["v_trimb"],
                                          cases=dac_control(vdd), header=header, netlist=netlist, vdd=vdd))
        weights, span, gate = dac_weights(place, parameters["gm1"])
        parameters.update(weights)
        checks[vin] = {"dac_span_mv": span * 1e3, "transistor_span_mv": (levels["offset_high"] - levels["offset_low"]) * 1e3,
                       "transistor_low_mv": levels["offset_low"] * 1e3, "transistor_high_mv": levels["offset_high"] * 1e3}
        if vin == INPUTS[0]:
            units = "\n".join(f"vu{index} a{index} 0 {levels['v_trima']}\nxu{index} gate vdd 0 a{index} b 0 arbquad_trimdac_unit"
                              for index in range(UNITS))
            run_deck(place, "units", UNIT_MATCHING.format(vin=vin, gate=gate, trimb=levels["v_trimb"], units=units,
                                                          currents=" ".join(f"i(vu{index})" for index in range(UNITS)),
                                                          header=header, netlist=netlist, vdd=vdd))
            sigma = unit_sigma(place)
        parameters["vin"] = vin
        parameters["vdd"] = vdd
        columns.append(parameters)

    # power-down and wake-up, the wakeup bench's own deck
    place = os.path.join(folder, "wake")
    os.makedirs(place, exist_ok=True)
    run_deck(place, "wake", wake_deck(header, netlist))
    wake, wake_transistors = wake_figures(place)

    # chop mode, the chop bench at one temperature
    place = os.path.join(folder, "chop")
    os.makedirs(place, exist_ok=True)
    run_deck(place, "chop", chop_deck(header, netlist))
    chopped, chop_transistors = chop_figures(place)

    slew, offsets, offset_sigma = (0.0, 0.0), [], 0.0
    if statistics:
        # transistor slew rates, reset code, the same step as the model's
        place = os.path.join(folder, "step")
        os.makedirs(place, exist_ok=True)
        run_deck(place, "step", STEP.format(vin=STEP_LOW_V, steps=step_source(), stop=STEP_STOP_US, **common))
        time, (source, vout) = read_wrdata(os.path.join(place, "step.txt"), 2)
        slew = slew_rates(time, source, vout)

        # untrimmed offset at the reset code, one ngspice run per mismatch sample
        offsets = []
        for sample in range(OFFSET_SAMPLES):
            place = os.path.join(folder, "offset", f"sample_{sample + 1}")
            os.makedirs(place, exist_ok=True)
            sample_header = os.path.join(place, "header.spice")
            with open(sample_header, "w") as handle:
                handle.write(mismatch_header(header, sample + 1))
            run_deck(place, "offset", OFFSET.format(sample=sample + 1, vin=TRIM_INPUT, **{**common, "header": sample_header}))
            offsets.append(read_named(os.path.join(place, "offset.txt"), ["offset"])[0])
        offset_sigma = offset_spread(offsets)

    place = os.path.join(folder, "comparator")
    os.makedirs(place, exist_ok=True)
    run_deck(place, "comparator", COMPARATOR.format(vin=TRIM_INPUT, bits=comparator_bits(vdd), header=header, netlist=netlist,
                                                    top=TOP, vdd=vdd))
    time, (cmp,) = read_wrdata(os.path.join(place, "comparator.txt"), 1)
    delay = max(comparator_delay(time, cmp, vdd))

    thresholds, noise = [0.0, 0.0], 0.0
    if statistics:
        # comparator threshold on mismatch samples, and the noise of a decision
        extra = float(np.mean([column["offset_extra"] for column in columns]))
        thresholds = []
        for sample in range(CMP_SAMPLES):
            place = os.path.join(folder, "comparator_offset", f"sample_{sample + 1}")
            os.makedirs(place, exist_ok=True)
            sample_header = os.path.join(place, "header.spice")
            with open(sample_header, "w") as handle:
                handle.write(mismatch_header(header, sample + 1))
            deck = CMP_OFFSET.format(sample=sample + 1, vin=TRIM_INPUT, probe=CMP_PROBE, probe_step=CMP_PROBE / 2,
                                     reach=CMP_REACH, coarse=CMP_COARSE, step=CMP_STEP, half=vdd / 2,
                                     **{**common, "header": sample_header})
            run_deck(place, "threshold", deck)
            probe, (follower,) = read_wrdata(os.path.join(place, "follower.txt"), 1)
            sweep, (levels,) = read_wrdata(os.path.join(place, "comparator.txt"), 1)
            thresholds.append(comparator_offset(probe, follower, sweep, levels, vdd, extra))
        place = os.path.join(folder, "noise")
        os.makedirs(place, exist_ok=True)
        run_deck(place, "noise", NOISE.format(vin=TRIM_INPUT, sweep=NOISE_SWEEP, **common))
        freq, (density,) = read_wrdata(os.path.join(place, "noise.txt"), 1)
        noise = decision_noise(freq, density, delay)

    table = {}
    for name in PARAMETERS:
        if name == "cmp_delay":
            table[name] = (delay, delay)
        elif name == "unit_sigma":
            table[name] = (sigma, sigma)
        elif name == "offset_sigma":
            table[name] = (offset_sigma, offset_sigma)
        elif name == "cmp_offset":
            table[name] = (float(np.mean(thresholds)),) * 2
        elif name == "cmp_offset_sigma":
            table[name] = (float(np.std(thresholds, ddof=1)),) * 2
        elif name == "cmp_noise":
            table[name] = (noise, noise)
        elif name in wake:
            table[name] = (wake[name], wake[name])
        elif name in chopped:
            table[name] = (chopped[name], chopped[name])
        else:
            table[name] = tuple(float(column[name]) for column in columns)
    transistors = {"slew_rise_v_per_us": slew[0], "slew_fall_v_per_us": slew[1], "offsets": offsets,
                   **{name: wake_transistors[name] for name in ("wake_us", "wake_overshoot_mv", "wake_low_v", "sleep_bus_v")},
                   **chop_transistors}
    return table, loops, checks, transistors


# ------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------

def parameters_at_corner(folder, bench, statistics=True):
    """Runs the block benches at the corner that signoff gives and writes
    the parameter file; returns the table, the transistor loops, the DAC
    checks, the transistor slew and offsets, and the file's path."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (header and netlist and supply and corner):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER must be set")
    table, loops, checks, transistors = measure_blocks(folder, header, netlist, float(supply), statistics)
    parameters = os.path.join(folder, PARAMETER_FILE)
    note = "" if statistics else "; offset_sigma, cmp_offset, cmp_offset_sigma and cmp_noise not measured, written as 0"
    write_parameters(parameters, table, f"{bench} bench at {corner} in {folder}{note}")
    return table, loops, checks, transistors, parameters


def write_parameters(path, table, run):
    with open(path, "w") as handle:
        handle.write("# arbquad model parameters, written by benches/model.py from block benches; do not edit\n")
        handle.write(f"# run: {run}\n")
        handle.write(f"# {'name':<16} {'at 1.0 V':>16} {'at 1.2 V':>16}\n")
        for name in PARAMETERS:
            low, high = table[name]
            handle.write(f"{name:<18} {low:>16.9e} {high:>16.9e}\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            try:
                table[words[0]] = (float(words[1]), float(words[2]))
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number} is not 'name low high'") from None
    missing = [name for name in PARAMETERS if name not in table]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return table


# ------------------------------------------------------------------------
# Icarus runs of the model
# ------------------------------------------------------------------------

MODEL = os.path.join(ROOT, "rtl", "model", "arbquad_model.sv")
TRIM_LOGIC = os.path.join(ROOT, "rtl", "arbquad_trim.sv")
CHOP_CLOCK = os.path.join(ROOT, "rtl", "arbquad_chopclk.sv")
HARNESS = os.path.join(ROOT, "benches", "model_harness.sv")
PARAMETER_FILE = "arbquad_params.txt"
ICARUS_MINUTES = 30
FIGURE = re.compile(r"^figure (\w+) (\S+)$")


def run_icarus(folder, name, sources, plusargs=()):
    """Compiles and runs one testbench; returns its log. A missing tool, a
    compile error, a non-zero exit or a time-out raises."""
    build = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", build, *sources],
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if compiled.returncode != 0:
            with open(log, "w") as handle:
                handle.write(compiled.stdout + compiled.stderr)
            raise MeasureError(f"iverilog failed on {name}; see {log}")
        with open(log, "w") as output:
            done = subprocess.run(["vvp", "-n", build, *plusargs], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=ICARUS_MINUTES * 60)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran longer than {ICARUS_MINUTES} minutes") from None
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0 or "FATAL" in text or "VVP ERROR" in text:
        raise MeasureError(f"{name} ended with status {done.returncode}; see {log}")
    return text


def run_model_testbench(folder, name, testbench, plusargs=()):
    """Runs a testbench around the model and the trim logic; returns its log."""
    return run_icarus(folder, name, [MODEL, TRIM_LOGIC, CHOP_CLOCK, HARNESS, testbench], plusargs)


def parse_figures(text, names):
    """The 'figure NAME VALUE' lines of a testbench log."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        found = FIGURE.match(line)
        if not found:
            raise MeasureError(f"cannot read the line '{line}'")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasureError(f"cannot read the line '{line}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"the line '{line}' holds a value that is not finite")
        figures[found.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the testbench printed no {', '.join(missing)}")
    return figures
