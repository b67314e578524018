#!/usr/bin/env python3
# ------------------------------------------------------------------------
# measure.py               figures from the Arbquad bench waveforms
# ------------------------------------------------------------------------
"""Reads the wrdata files that a bench wrote in its run folder and prints
its figures as 'name = number' lines."""

import math
import os
import re
import sys

import numpy as np


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
    settling, overshoot and undershoot after ena rises again. The
    undershoot is taken below the lower of the held and final levels."""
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
    held = float(np.interp(wake, time, vout))
    after = time >= wake
    lowest = min(held, float(np.min(vout[after])))
    return {
        "sleep_idd_na": window_mean(time, idd, start, stop) * 1e9,
        "sleep_iin_na": window_mean(time, iin, start, stop) * 1e9,
        "sleep_bus_v": held,
        "wake_us": settle_time(time, vout, wake, float(time[-1]), WAKE_BAND_V) * 1e6,
        "wake_overshoot_mv": (float(np.max(vout[after])) - final) * 1e3,
        "wake_undershoot_mv": (min(held, final) - lowest) * 1e3,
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
# Noise
# ------------------------------------------------------------------------

SPOT_HZ       = (1e3, 10e3)
LOW_BAND_HZ   = (0.1, 10.0)
HIGH_BAND_HZ  = (10.0, 1e6)
CONTRIBUTORS  = 6
CHOP_HZ       = 100e3
BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15

# Input stage devices that the chopper switches sit around in chop mode
CHOPPED = ("xdut.xcore.xm1", "xdut.xcore.xm2", "xdut.xcore.xmpf1", "xdut.xcore.xmpf2",
           "xdut.xcore.xmn3", "xdut.xcore.xmn4")


def read_raw(path):
    """Vectors of a real ngspice raw file, ASCII or binary, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path, "rb") as handle:
        content = handle.read()
    header = {}
    names = []
    offset = 0
    count = points = None
    while True:
        end = content.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path} ends in its header")
        line = content[offset:end].decode("ascii", "replace")
        offset = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["No. Variables"])
                points = int(header["No. Points"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path} has no variable and point counts") from None
            for _ in range(count):
                end = content.find(b"\n", offset)
                words = content[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(words) < 3 or words[0] != str(len(names)):
                    raise MeasureError(f"{path}: cannot read the variable line '{' '.join(words)}'")
                names.append(words[1])
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if count is None:
        raise MeasureError(f"{path} lists no variables")
    if header.get("Flags", "real") != "real":
        raise MeasureError(f"{path} is not a real raw file")
    if line.startswith("Binary:"):
        body = content[offset:]
        if len(body) != 8 * points * count:
            raise MeasureError(f"{path} holds {len(body)} bytes, not {8 * points * count}")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = content[offset:].decode("ascii", "replace").split()
        if len(words) != points * (count + 1):
            raise MeasureError(f"{path} holds {len(words)} words, not {points * (count + 1)}")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise MeasureError(f"{path} holds a value that is not numeric") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise MeasureError(f"{path} has its points out of order")
        table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _on_sweep(freq, at):
    """A band edge moved onto the end of the sweep that it misses by rounding."""
    for end in (freq[0], freq[-1]):
        if abs(at - end) <= 1e-9 * end:
            return float(end)
    return at


def spot(freq, density, at):
    """A density read at one frequency, interpolated on log-log scales."""
    at = _on_sweep(freq, at)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {at:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("a density of the sweep is not positive")
    return float(10 ** np.interp(math.log10(at), np.log10(freq), np.log10(density)))


def band_power(freq, density, low, high):
    """Integral of density squared from low to high. Between two points the
    density is taken as a power of frequency, so that white and 1/f parts
    are integrated exactly; a segment with a zero end is taken as linear."""
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise sweep does not rise")
    low, high = _on_sweep(freq, low), _on_sweep(freq, high)
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"the sweep does not span {low:g} Hz to {high:g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise sweep does not rise")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    inside = (freq > low) & (freq < high)
    points = np.concatenate([[low], freq[inside], [high]])
    power = np.concatenate([[_power_at(freq, density, low)], density[inside] ** 2, [_power_at(freq, density, high)]])
    total = 0.0
    for index in range(len(points) - 1):
        f1, f2, p1, p2 = points[index], points[index + 1], power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _power_at(freq, density, at):
    where = np.searchsorted(freq, at)
    if where < len(freq) and freq[where] == at:
        return float(density[where] ** 2)
    before, after = density[where - 1] ** 2, density[where] ** 2
    if before <= 0 or after <= 0:
        return float(np.interp(at, freq, density ** 2))
    share = math.log(at / freq[where - 1]) / math.log(freq[where] / freq[where - 1])
    return float(before * (after / before) ** share)


def device_of(vector, instances, renames=None):
    """Device of an output noise vector, and whether it is a flicker part.

    vector: as ngspice names it, onoise.m.PATH.MODEL[.PART] for a MOSFET and
    onoise_r.PATH[_PART] for a resistor in a subcircuit. instances: for the
    deck (key '') and each project subcircuit, its instances' subcircuits.
    The device is the path down to the first instance that is not of a
    project subcircuit. renames: schematic names by subcircuit and instance,
    for the fingers of an extracted cell."""
    words = vector[7:].split(".") if vector.startswith("onoise") and vector[6:7] in ("_", ".") else []
    if len(words) < 3:
        raise MeasureError(f"cannot read the noise vector name {vector}")
    path, scope = [], ""
    for word in words[1:]:
        members = instances.get(scope, {})
        if word not in members:
            raise MeasureError(f"the noise vector {vector} names no instance {word} in {scope or 'the deck'}")
        if members[word] not in instances:
            path.append((renames or {}).get((scope, word), word))
            break
        path.append(word)
        scope = members[word]
    else:
        raise MeasureError(f"the noise vector {vector} names no device")
    last = words[-1]
    return ".".join(path), last == "1overf" or last.endswith("_1overf")


SPICE_PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def read_netlist(text):
    """Subcircuits of a SPICE text: name to a list of instances, each its
    name, nets, subcircuit and parameters; instances outside any subcircuit
    are listed under ''."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, scope = {"": []}, ""
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            scope = words[1].lower()
            cells[scope] = []
        elif head == ".ends":
            scope = ""
        elif head[0] in "xr" and len(words) >= 3:
            parameters = {key.lower(): value for key, value in SPICE_PARAMETER.findall(line)}
            plain = SPICE_PARAMETER.sub("", line).split()
            if head[0] == "r":
                cells[scope].append((head, [word.lower() for word in plain[1:3]], "", parameters))
            else:
                cells[scope].append((head, [word.lower() for word in plain[1:-1]], plain[-1].lower(), parameters))
    return cells


def device_key(nets, model, parameters):
    """What ties a drawn finger to its schematic device: model, gate and
    body, the drain and source in either order, and the length."""
    if "fet" in model and len(nets) == 4:
        length = parameters.get("l", "")
        try:
            length = round(float(length), 3)
        except ValueError:
            pass
        return (model, nets[1], nets[3], frozenset((nets[0], nets[2])), length)
    return (model, frozenset(nets))


def schematic_names(run_cells, schematic_cells):
    """For each instance of a run subcircuit, the schematic device it
    stands for: itself where the schematic has its name, otherwise the
    schematic devices with its key, joined by '/'."""
    names = {}
    for cell, instances in run_cells.items():
        reference = schematic_cells.get(cell)
        if not reference:
            continue
        known = {instance[0] for instance in reference}
        keys = {}
        for name, nets, model, parameters in reference:
            keys.setdefault(device_key(nets, model, parameters), []).append(name)
        for name, nets, model, parameters in instances:
            if name in known:
                continue
            matched = keys.get(device_key(nets, model, parameters))
            names[(cell, name)] = "/".join(matched) if matched else name + "(unmatched)"
    return names


def device_spectra(vectors, instances, renames=None):
    """Output noise power of each device at each frequency, and its flicker
    part. Vectors that are parts of another (an element's thermal, flicker
    and other generators) are counted in their element's total only."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals, flickers = {}, {}
    for name in names:
        part = any(name[:cut] in present for cut in range(len(name)) if name[cut] in "._")
        device, flicker = device_of(name, instances, renames)
        power = vectors[name] ** 2
        if flicker:
            flickers[device] = flickers.get(device, 0) + power
        elif not part:
            totals[device] = totals.get(device, 0) + power
    if not totals:
        raise MeasureError("the noise run lists no device")
    return totals, flickers


def top_contributors(freq, gain, totals, band):
    """Devices ranked by their share of the input noise power in a band."""
    shares = {device: band_power(freq, np.sqrt(power) / gain, *band) for device, power in totals.items()}
    whole = sum(shares.values())
    if whole <= 0:
        raise MeasureError("the devices make no noise in the band")
    ranked = sorted(shares.items(), key=lambda item: (-item[1], item[0]))
    return [(device, share / whole) for device, share in ranked[:CONTRIBUTORS]]


def chopped_density(freq, density, gain, flickers, chopped=None, chop_hz=CHOP_HZ):
    """Input noise density in chop mode, an estimate: below the chopper
    frequency the flicker noise of the chopped devices is held at its level
    at the chopper frequency, and their white noise and every other device
    are kept as they are."""
    chopped = CHOPPED if chopped is None else chopped
    missing = [device for device in chopped if device not in flickers]
    if missing:
        raise MeasureError(f"the noise run has no flicker noise of {', '.join(missing)}")
    moved = sum(flickers[device] for device in chopped) / gain ** 2
    held = float(np.interp(math.log10(chop_hz), np.log10(freq), moved))
    power = density ** 2 - np.where(freq < chop_hz, moved - held, 0.0)
    if np.any(power < -1e-6 * density ** 2):
        raise MeasureError("the chopped devices make more flicker noise than the whole follower")
    return np.sqrt(np.clip(power, 0, None))


def resistor_ratio(density, resistance, temp_c):
    """Thermal noise of a resistor against 4kTR."""
    if resistance <= 0:
        raise MeasureError("a poly resistor has no resistance")
    return density ** 2 / (4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


def project_netlists(folder):
    """Subcircuits of the run (deck and cells) and of the project's schematics."""
    text = ""
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
        with open(path) as handle:
            text += handle.read() + "\n"
    run_cells = read_netlist(text)
    schematic = ""
    cells = os.path.join(ROOT, "cells")
    for name in sorted(os.listdir(cells)):
        if name.endswith(".spice"):
            with open(os.path.join(cells, name)) as handle:
                schematic += handle.read() + "\n"
    return run_cells, read_netlist(schematic)


def instance_map(run_cells):
    """For the deck and each subcircuit, its instances' subcircuits."""
    return {cell: {name: model for name, _, model, _ in instances} for cell, instances in run_cells.items()}


def measure_noise(folder):
    vectors = read_raw(os.path.join(folder, "follower_noise.raw"))
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"follower_noise.raw lacks {name}")
    freq, density = vectors["frequency"], vectors["inoise_spectrum"]
    if np.any(density <= 0):
        raise MeasureError("the input noise density is not positive")
    gain = vectors["onoise_spectrum"] / density

    run_cells, schematic_cells = project_netlists(folder)
    totals, flickers = device_spectra(vectors, instance_map(run_cells), schematic_names(run_cells, schematic_cells))
    whole = sum(totals.values())
    if np.max(np.abs(whole / vectors["onoise_spectrum"] ** 2 - 1)) > 0.01:
        raise MeasureError("the device noise does not add up to the output noise")

    figures = {}
    for at in SPOT_HZ:
        figures[f"noise_{at / 1e3:g}k_nv"] = spot(freq, density, at) * 1e9
    figures["noise_lf_uv"] = math.sqrt(band_power(freq, density, *LOW_BAND_HZ)) * 1e6
    figures["noise_hf_uv"] = math.sqrt(band_power(freq, density, *HIGH_BAND_HZ)) * 1e6
    chopped = chopped_density(freq, density, gain, flickers)
    for at in SPOT_HZ:
        figures[f"chop_noise_{at / 1e3:g}k_nv_estimate"] = spot(freq, chopped, at) * 1e9
    figures["chop_noise_lf_uv_estimate"] = math.sqrt(band_power(freq, chopped, *LOW_BAND_HZ)) * 1e6

    (r_high, r_generic, temp_c) = read_named(os.path.join(folder, "resistors.txt"), ["r_high", "r_generic", "temp_c"])
    for name, resistance in (("high_po", r_high), ("generic_po", r_generic)):
        spectrum = read_raw(os.path.join(folder, f"{name}_noise.raw"))
        if "onoise_spectrum" not in spectrum:
            raise MeasureError(f"{name}_noise.raw lacks onoise_spectrum")
        figures[f"{name}_noise_ratio"] = resistor_ratio(float(np.mean(spectrum["onoise_spectrum"])), resistance, temp_c)

    for label, band in (("noise_lf", LOW_BAND_HZ), ("noise_hf", HIGH_BAND_HZ)):
        for rank, (device, share) in enumerate(top_contributors(freq, gain, totals, band), 1):
            print(f"{label} contributor {rank}: {device} {share * 100:.1f} % of the noise power", file=sys.stderr)
    print(f"chop_noise estimate: plain-mode .noise with the flicker noise of {', '.join(CHOPPED)} held below "
          f"{CHOP_HZ / 1e3:g} kHz at its level there and their white noise kept; no run of the chopped circuit",
          file=sys.stderr)
    for name, ratio in (("high_po", figures["high_po_noise_ratio"]), ("generic_po", figures["generic_po_noise_ratio"])):
        if ratio < 0.5:
            print(f"res_{name} is silent in .noise, so its thermal noise is missing from every figure", file=sys.stderr)
    return figures


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

MEASURES = {
    "loop": measure_loop,
    "step": measure_step,
    "powerup": measure_powerup,
    "trim_range": measure_trim_range,
    "psrr": measure_psrr,
    "noise": measure_noise,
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
