#!/usr/bin/env python3
# ------------------------------------------------------------------------
# measure.py               figures from the Arbquad bench waveforms
# ------------------------------------------------------------------------
"""Reads the wrdata files that a bench wrote in its run folder and prints
its figures as 'name = number' lines."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------

def read_wrdata(path, vectors, complex_values=False):
    """Columns of an ngspice wrdata file: the sweep, then one array per vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(word) for word in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number} is not numeric") from None
            if len(values) != width * vectors:
                raise MeasureError(f"{path}:{number} has {len(values)} columns, not {width * vectors}")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path} has a sweep that does not rise")
    columns = []
    for index in range(vectors):
        base = index * width
        if complex_values:
            columns.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            columns.append(data[:, base + 1])
    return sweep, columns


def read_named(path, names):
    """Values of an ngspice print into a file, one 'name = number' a line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split("=")
            if len(words) != 2:
                raise MeasureError(f"{path}:{number} is not 'name = number'")
            try:
                values[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}:{number} is not numeric") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError(f"{path} holds a value that is not finite")
    return [values[name] for name in names]


# ------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------

def tian_return_ratio(vx, vy, ix):
    """Return ratio from the two injections of a Tian probe.

    vx, vy: forward and return node voltages with the series source on.
    ix: the part of the unit shunt current that enters the forward side.
    It is passed rather than the return part because it can be far below
    one, and 1 - ix keeps its precision where ix - 1 would not."""
    tv = -vy / vx
    ti = (1 - ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def _crossings(x, y, level):
    """Interpolated x where y passes level, each with its direction (-1 falling)."""
    found = []
    for index in range(len(y) - 1):
        a, b = y[index] - level, y[index + 1] - level
        if a == 0 or a * b < 0:
            share = 0 if a == 0 else a / (a - b)
            found.append((x[index] + share * (x[index + 1] - x[index]), -1 if b < a else 1))
    return found


def _log_interp(freq, values, at):
    return float(np.interp(math.log10(at), np.log10(freq), values))


def loop_margins(freq, ratio):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop.

    The phase margin is the worst distance of the phase from 180 degrees at
    any unity crossing. The gain margin is the worst attenuation at any
    180 degree crossing above the first unity crossing. Where the phase
    never reaches 180 degrees in the sweep, the attenuation at its top
    frequency is given instead, as a bound from below for a loop gain that
    keeps falling beyond the sweep."""
    magnitude = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > 30:
        raise MeasureError(f"the loop gain has {phase[0]:.0f} degrees at {freq[0]:g} Hz, so the sweep does not reach DC")
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    unity = _crossings(freq, magnitude, 0.0)
    if not unity:
        raise MeasureError("the loop gain never falls through unity in the sweep")
    ugf = unity[0][0]
    margins = []
    for at, _ in unity:
        wrapped = (_log_interp(freq, phase, at) + 180) % 360 - 180
        margins.append(180 - abs(wrapped))
    shifted = (phase + 180) / 360
    turns = np.floor(shifted)
    gains = []
    for index in range(len(freq) - 1):
        if freq[index + 1] <= ugf or turns[index] == turns[index + 1]:
            continue
        edge = max(turns[index], turns[index + 1])
        share = (edge - shifted[index]) / (shifted[index + 1] - shifted[index])
        at = 10 ** (math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index])))
        if at > ugf:
            gains.append(-_log_interp(freq, magnitude, at))
    if gains:
        gain_margin = min(gains)
    else:
        gain_margin = -float(magnitude[-1])
    return {"gain_db": float(magnitude[0]), "ugf_hz": ugf, "pm_deg": min(margins), "gm_db": gain_margin}


def measure_loop(folder):
    figures = {}
    for name, prefix in (("follower.txt", ""), ("n1.txt", "n1_")):
        freq, (vx, vy, ix) = read_wrdata(os.path.join(folder, name), 3, complex_values=True)
        result = loop_margins(freq, tian_return_ratio(vx, vy, ix))
        if not prefix:
            figures["gain_db"] = result["gain_db"]
        figures[prefix + "ugf_mhz"] = result["ugf_hz"] / 1e6
        figures[prefix + "pm_deg"] = result["pm_deg"]
        figures[prefix + "gm_db"] = result["gm_db"]
    return figures


# ------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------

def edge_times(time, signal):
    """Rising and falling mid-level crossings of a two-level signal."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 1e-3:
        raise MeasureError("the input never steps")
    found = _crossings(time, signal, (low + high) / 2)
    rising = [at for at, direction in found if direction > 0]
    falling = [at for at, direction in found if direction < 0]
    return rising, falling


def settle_time(time, signal, start, stop, band):
    """Time from start until signal stays within band of its value at stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the run")
    window = (time >= start) & (time <= stop)
    final = float(np.interp(stop, time, signal))
    outside = np.nonzero(np.abs(signal[window] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    settled = float(times[min(last + 1, len(times) - 1)] - start)
    if settled > 0.8 * (stop - start):
        raise MeasureError("the signal has not settled within 80 % of its window")
    return settled


def segment_end(time, source, start, band):
    """Last time after start at which source still holds its level at start."""
    level = float(np.interp(start, time, source))
    after = np.nonzero((time > start) & (np.abs(source - level) > band))[0]
    return float(time[after[0] - 1]) if len(after) else float(time[-1])


def measure_step(folder):
    time, (source, vout, buffer) = read_wrdata(os.path.join(folder, "step.txt"), 3)
    rising, falling = edge_times(time, source)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise MeasureError("the step bench needs one rising and then one falling input edge")
    step = float(np.max(source) - np.min(source))
    band = 1e-3 * step
    settled = rising[0] + 0.5 * (falling[0] - rising[0])
    rise = settle_time(time, vout, rising[0], segment_end(time, source, settled, band), band)
    fall = settle_time(time, vout, falling[0], float(time[-1]), band)
    return {"settle_us": rise * 1e6, "settle_fall_us": fall * 1e6, "buffer_min_ua": float(np.min(buffer)) * 1e6}


def measure_powerup(folder):
    time, (supply, vin, vout, idd, pair_vds, moscap_vov) = read_wrdata(os.path.join(folder, "powerup.txt"), 6)
    full = float(supply[-1])
    ramp_end = float(time[np.argmax(supply >= 0.999 * full)])
    after = time > ramp_end
    rising, falling = edge_times(time[after], vin[after])
    if len(rising) != 1 or falling:
        raise MeasureError("the powerup bench needs one rising input step after the supply ramp")
    first_end = segment_end(time, vin, ramp_end + 0.5 * (rising[0] - ramp_end), 1e-4)
    settle = settle_time(time, vout, ramp_end, first_end, 1e-3)
    settled = float(np.interp(first_end, time, vout))
    overshoot = float(np.max(vout[time <= first_end])) - settled
    ends = [first_end, float(time[-1])]
    errors = [abs(np.interp(at, time, vout) - np.interp(at, time, vin)) for at in ends]
    quiet = (time <= first_end) & (time >= first_end - 2e-6)
    return {
        "settle_us": settle * 1e6,
        "overshoot_mv": overshoot * 1e3,
        "error_mv": max(errors) * 1e3,
        "idd_ua": float(np.mean(idd[quiet])) * 1e6,
        "pair_vds_mv": float(np.interp(ends[1], time, pair_vds)) * 1e3,
        "moscap_vov_mv": min(float(np.interp(at, time, moscap_vov)) for at in ends) * 1e3,
    }


# ------------------------------------------------------------------------
# Power-down and wake-up
# ------------------------------------------------------------------------

SLEEP_SETTLE_US = 20.0
SLEEP_WINDOW_US = 20.0
SLEEP_GUARD_US  = 0.5
WAKE_BAND_V     = 1e-3


def window_mean(time, signal, start, stop):
    """Time average of a signal over a window, by the trapezoid rule, so
    that uneven time steps weigh as long as they last."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def measure_wakeup(folder):
    """Supply and input current at the end of a power-down, and the bus
    settling and overshoot after ena rises again."""
    time, (ena, vout, idd, iin) = read_wrdata(os.path.join(folder, "wakeup.txt"), 4)
    rising, falling = edge_times(time, ena)
    if len(falling) != 1 or len(rising) != 2 or not rising[0] < falling[0] < rising[1]:
        raise MeasureError("the wakeup bench needs ena to rise with the supply, fall once and rise once")
    sleep, wake = falling[0], rising[1]

    # the window ends a little before ena rises, clear of its edge
    stop = wake - SLEEP_GUARD_US * 1e-6
    start = stop - SLEEP_WINDOW_US * 1e-6
    if start < sleep + SLEEP_SETTLE_US * 1e-6:
        raise MeasureError(f"the power-down lasts {(wake - sleep) * 1e6:.3g} us, "
                           f"less than {SLEEP_SETTLE_US + SLEEP_WINDOW_US + SLEEP_GUARD_US:g} us")
    final = float(vout[-1])
    after = time >= wake
    return {
        "sleep_idd_na": window_mean(time, idd, start, stop) * 1e9,
        "sleep_iin_na": window_mean(time, iin, start, stop) * 1e9,
        "sleep_bus_v": float(np.interp(wake, time, vout)),
        "wake_us": settle_time(time, vout, wake, float(time[-1]), WAKE_BAND_V) * 1e6,
        "wake_overshoot_mv": (float(np.max(vout[after])) - final) * 1e3,
    }


# ------------------------------------------------------------------------
# Trim range and supply rejection
# ------------------------------------------------------------------------

CODES = 31
PSRR_HZ = 10e3


def measure_trim_range(folder):
    """Follower offset at codes 00000, 10000 and 11111, and the mean step."""
    low, mid, high = read_named(os.path.join(folder, "trim_range.txt"), ["offset_low", "offset_mid", "offset_high"])
    return {"span_low_mv": low * 1e3, "span_high_mv": high * 1e3, "mid_mv": mid * 1e3, "lsb_mv": (high - low) / CODES * 1e3}


def measure_psrr(folder):
    """Rejection of a unit supply ripple at the bus, at 10 kHz."""
    freq, (vout,) = read_wrdata(os.path.join(folder, "psrr.txt"), 1, complex_values=True)
    if not freq[0] <= PSRR_HZ <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {PSRR_HZ:g} Hz")
    ripple_db = _log_interp(freq, 20 * np.log10(np.abs(vout)), PSRR_HZ)
    return {"psrr_db": -ripple_db}


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

MEASURES = {
    "loop": measure_loop,
    "step": measure_step,
    "powerup": measure_powerup,
    "trim_range": measure_trim_range,
    "psrr": measure_psrr,
    "wakeup": measure_wakeup,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in MEASURES:
        print(f"usage: measure.py {'|'.join(MEASURES)} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    return report("measure.py", MEASURES[argv[1]], folder)


def report(program, measure, folder):
    """Print the figures of one run folder, or the reason there are none."""
    if not folder:
        print(f"{program}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
