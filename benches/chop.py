#!/usr/bin/env python3
# ------------------------------------------------------------------------
# chop.py                  figures of the chop-mode benches
# ------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, edge_times, read_wrdata, report  # noqa: E402

# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

TEMPERATURES = (("cold", -40), ("hot", 125), ("room", 27))
READ_PERIODS = 2
SETTLE_BAND  = 1e-3

# The chopper's gate switches kick vin through its 1 kohm source for about
# a nanosecond at each edge, so a still input is judged by its mean over
# each period.
INPUT_STILL  = 10e-6


# ------------------------------------------------------------------------
# Chopper periods
# ------------------------------------------------------------------------

def clock_rises(time, clock):
    """Rising mid-supply crossings of chop_clk."""
    high = float(np.max(clock))
    if high - float(np.min(clock)) < 0.5 * high or high <= 0:
        raise MeasureError("chop_clk never toggles")
    middle = 0.5 * high
    above = clock > middle
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[at] + (middle - clock[at]) * (time[at + 1] - time[at]) / (clock[at + 1] - clock[at]))
            for at in index]


def period_window(rises, before, periods=READ_PERIODS):
    """The last whole chopper periods that end at or before a time."""
    ends = [at for at in rises if at <= before]
    if len(ends) < periods + 1:
        raise MeasureError(f"fewer than {periods} whole chopper periods end before {before:g} s")
    return ends[-periods - 1], ends[-1]


def mean_over(time, signal, start, stop):
    """Time average of a signal from start to stop, by trapezoids."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def span_over(time, signal, start, stop):
    """Peak-to-peak of a signal from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the read window holds fewer than three points")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


# ------------------------------------------------------------------------
# Offset, ripple, current and settling
# ------------------------------------------------------------------------

def read_figures(time, vin, vout, clock, idd, before):
    """Offset, ripple and supply current over the last whole periods before
    a time."""
    rises = clock_rises(time, clock)
    start, stop = period_window(rises, before)
    edges = [at for at in rises if start <= at <= stop]
    levels = [mean_over(time, vin, left, right) for left, right in zip(edges[:-1], edges[1:])]
    if max(levels) - min(levels) > INPUT_STILL:
        raise MeasureError("the input moves in the read window")
    return {"offset": mean_over(time, vout - vin, start, stop),
            "ripple": span_over(time, vout, start, stop),
            "idd": mean_over(time, idd, start, stop)}


def step_settling(time, vin, vout, clock, band_fraction=SETTLE_BAND):
    """Settling of the one input step to a band around the bus level
    averaged over the last whole chopper period."""
    rising, falling = edge_times(time, vin)
    if len(rising) != 1 or falling:
        raise MeasureError("the chop bench needs exactly one rising input step")
    rises = clock_rises(time, clock)
    start, stop = period_window(rises, float(time[-1]), periods=1)
    if start <= rising[0]:
        raise MeasureError("no whole chopper period follows the input step")

    # The step is taken from period means of vin, because the gate switches
    # kick vin by tens of millivolts at each edge and its extremes would
    # widen the band.
    early, late = period_window(rises, rising[0], periods=1)
    size = mean_over(time, vin, start, stop) - mean_over(time, vin, early, late)
    band = band_fraction * abs(size)
    final = mean_over(time, vout, start, stop)
    after = time >= rising[0]
    outside = np.nonzero(np.abs(vout[after] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    times = time[after]
    return float(times[min(outside[-1] + 1, len(times) - 1)] - rising[0])


def measure_chop(folder):
    figures = {}
    offsets, ripples = [], []
    for tag, _ in TEMPERATURES:
        time, (vin, vout, clock, idd) = read_wrdata(os.path.join(folder, f"chop_{tag}.txt"), 4)
        before = float(time[-1])
        if tag == "room":
            rising, _ = edge_times(time, vin)
            before = rising[0] if rising else before
        read = read_figures(time, vin, vout, clock, idd, before)
        figures[f"offset_{tag}_mv"] = read["offset"] * 1e3
        figures[f"ripple_{tag}_mv"] = read["ripple"] * 1e3
        offsets.append(read["offset"])
        ripples.append(read["ripple"])
        if tag == "room":
            figures["idd_ua"] = read["idd"] * 1e6
            figures["settle_us"] = step_settling(time, vin, vout, clock) * 1e6
    figures["offset_mv"] = max(abs(value) for value in offsets) * 1e3
    figures["ripple_mv"] = max(ripples) * 1e3
    return figures


# ------------------------------------------------------------------------
# Gap between the phases
# ------------------------------------------------------------------------

def crossings(time, signal, level, direction):
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(time[at] + (level - signal[at]) * (time[at + 1] - time[at]) / (signal[at + 1] - signal[at]))
            for at in index]


def above(time, signal, level):
    """Spans where a signal lies above a level, with each crossing
    interpolated; a span open at either end of the run ends there."""
    if not np.all(np.isfinite(signal)):
        raise MeasureError("a phase line holds a value that is not a number")
    ups = crossings(time, signal, level, +1)
    downs = crossings(time, signal, level, -1)
    starts = ([float(time[0])] if signal[0] > level else []) + ups
    ends = downs + ([float(time[-1])] if signal[-1] > level else [])
    if len(starts) != len(ends):
        raise MeasureError("a phase line crosses mid-supply in an order that cannot be read")
    return list(zip(starts, ends))


def union(spans):
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def conducting(time, phase, complement, supply):
    """Spans in which a phase's transmission gates conduct: its NMOS gate
    above mid-supply or its PMOS gate below."""
    middle = 0.5 * supply
    return union(above(time, phase, middle) + above(time, supply - complement, middle))


def phase_gaps(time, p1, p1b, p2, p2b, supply):
    """Gap at each change of phase, from the end of one phase's conduction
    to the start of the other's. Where both phases conduct at once the gap
    is minus the length of that overlap."""
    first = conducting(time, p1, p1b, supply)
    second = conducting(time, p2, p2b, supply)
    gaps = []
    for a_start, a_end in first:
        for b_start, b_end in second:
            if a_start < b_end and b_start < a_end:
                gaps.append(-(min(a_end, b_end) - max(a_start, b_start)))

    # spans in which neither phase conducts at a change of phase; a break
    # within one phase is no change and is passed over
    spans = sorted([(start, end, 1) for start, end in first] + [(start, end, 2) for start, end in second])
    reach, owner = None, None
    for start, end, phase in spans:
        if reach is not None and start > reach and phase != owner:
            gaps.append(start - reach)
        if reach is None or end > reach:
            reach, owner = end, phase
    return gaps


def gap_figures(time, p1, p1b, p2, p2b, supply):
    """Number of changes of phase, and the least and greatest gap. A
    driver that never changes phase has no gap, so only its count is
    given, and a row on the gap then has no value."""
    gaps = phase_gaps(time, p1, p1b, p2, p2b, supply)
    figures = {"phase_changes": len(gaps)}
    if gaps:
        figures.update({"gap_min_ns": min(gaps) * 1e9, "gap_max_ns": max(gaps) * 1e9})
    return figures


def measure_gap(folder):
    time, (supply, p1, p1b, p2, p2b) = read_wrdata(os.path.join(folder, "chop_gap.txt"), 5)
    return gap_figures(time, p1, p1b, p2, p2b, float(np.median(supply)))


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

MEASURES = {"chop": measure_chop, "chop_gap": measure_gap}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in MEASURES:
        print(f"usage: chop.py {'|'.join(MEASURES)} [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    return report("chop.py", MEASURES[argv[1]], folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
