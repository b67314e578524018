# ------------------------------------------------------------------------
# test_chop.py             known-answer tests of the chop-mode figures
# ------------------------------------------------------------------------

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chop  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

PERIOD = 10e-6
SUPPLY = 1.8


# ------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------

def chopped_bus(offset, ripple, periods=6, spike=0.0, step=None, points=4000):
    """A chopper clock, a 1.0 V input and a bus at the input plus an offset
    and a square ripple of the given peak-to-peak, high in the clock-high
    half. A spike adds a short pulse after each clock edge."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, SUPPLY, 0.0)
    vin = np.full_like(time, 1.0)
    vout = vin + offset + np.where(phase < 0.5, ripple / 2, -ripple / 2)
    if spike:
        since = np.minimum(phase, np.abs(phase - 0.5)) * PERIOD
        vout = vout + np.where(since < 50e-9, spike, 0.0)
    if step is not None:
        at, size, tau = step
        vin = vin + np.where(time >= at, size, 0.0)
        vout = vout + np.where(time >= at, size * (1 - np.exp(-(time - at) / tau)), 0.0)
    idd = np.full_like(time, 450e-6)
    return time, vin, vout, clock, idd


def write_run(folder, tag, columns):
    time = columns[0]
    with open(os.path.join(folder, f"chop_{tag}.txt"), "w") as handle:
        for index in range(len(time)):
            handle.write(" ".join(f"{time[index]:.9e} {column[index]:.9e}" for column in columns[1:]) + "\n")


def phases(gap_rise, gap_fall, edge=0.2e-9, delay=1e-9):
    """Phase lines with a given gap at the change from phase 1 to 2 (at
    50 ns) and back (at 150 ns); each complement follows its phase after a
    delay, so the gap runs from the old complement to the new phase."""
    time = np.arange(0, 250e-9, 5e-12)

    def line(points):
        at = [0.0]
        level = [points[0][1]]
        for when, value in points[1:]:
            at += [when - edge / 2, when + edge / 2]
            level += [level[-1], value]
        at.append(time[-1])
        level.append(level[-1])
        return np.interp(time, at, level)

    p1 = line([(0, SUPPLY), (50e-9, 0.0), (150e-9 + delay + gap_fall, SUPPLY)])
    p2 = line([(0, 0.0), (50e-9 + delay + gap_rise, SUPPLY), (150e-9, 0.0)])
    p1b = SUPPLY - np.interp(time - delay, time, p1)
    p2b = SUPPLY - np.interp(time - delay, time, p2)
    return time, p1, p1b, p2, p2b


# ------------------------------------------------------------------------
# Offset and ripple
# ------------------------------------------------------------------------

@pytest.mark.parametrize("offset, ripple", [(0.05e-3, 0.12e-3), (-0.3e-3, 2e-3), (0.0, 0.0)])
def test_offset_and_ripple_known(offset, ripple):
    time, vin, vout, clock, idd = chopped_bus(offset, ripple)
    read = chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))
    assert read["offset"] == pytest.approx(offset, abs=2e-7)
    assert read["ripple"] == pytest.approx(ripple, abs=1e-9)
    assert read["idd"] == pytest.approx(450e-6)


def test_ripple_counts_edge_spikes():
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.1e-3, spike=0.3e-3)
    read = chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))
    assert read["ripple"] == pytest.approx(0.4e-3, abs=1e-8)


def test_offset_is_a_whole_period_mean():
    # a window of whole periods cancels the ripple, half a period would not
    time, vin, vout, clock, idd = chopped_bus(0.0, 4e-3)
    read = chop.read_figures(time, vin, vout, clock, idd, float(time[-1]) - 0.5 * PERIOD)
    assert abs(read["offset"]) < 1e-6


def test_moving_input_in_the_window_fails():
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0)
    vin = vin + 1e-3 * time / time[-1]
    with pytest.raises(MeasureError):
        chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))


def test_input_kicks_at_the_edges_pass():
    time, vin, vout, clock, idd = chopped_bus(0.02e-3, 0.1e-3)
    since = np.minimum((time % PERIOD), np.abs((time % PERIOD) - PERIOD / 2))
    vin = vin + np.where(since < 2e-9, 15e-3, 0.0)
    read = chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))
    assert read["ripple"] == pytest.approx(0.1e-3, abs=1e-9)


def test_too_few_periods_fail():
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0, periods=2)
    with pytest.raises(MeasureError):
        chop.read_figures(time, vin, vout, clock, idd, float(time[-1]))


def test_still_clock_fails():
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0)
    with pytest.raises(MeasureError):
        chop.clock_rises(time, np.full_like(time, SUPPLY))


# ------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_settling_known(tau):
    at = 3.25 * PERIOD
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0, step=(at, 0.2, tau))
    expected = tau * np.log(1e3)
    assert chop.step_settling(time, vin, vout, clock) == pytest.approx(expected, rel=0.02)


def test_settling_band_ignores_input_kicks():
    # kicks of 80 mV at each edge would widen a band taken from the vin extremes
    at = 3.25 * PERIOD
    tau = 0.1e-6
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0, step=(at, 0.2, tau))
    since = np.minimum((time % PERIOD), np.abs((time % PERIOD) - PERIOD / 2))
    kick = np.where((time % PERIOD) < PERIOD / 2, 0.08, -0.08)
    vin = vin + np.where(since < 2e-9, kick, 0.0)
    assert chop.step_settling(time, vin, vout, clock) == pytest.approx(tau * np.log(1e3), rel=0.02)


def test_settling_sees_the_ripple():
    # a ripple larger than the band never settles within the run
    at = 3.25 * PERIOD
    time, vin, vout, clock, idd = chopped_bus(0.0, 1e-3, step=(at, 0.2, 0.1e-6))
    assert chop.step_settling(time, vin, vout, clock) > PERIOD


def test_settling_without_a_step_fails():
    time, vin, vout, clock, idd = chopped_bus(0.0, 0.0)
    with pytest.raises(MeasureError):
        chop.step_settling(time, vin, vout, clock)


# ------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------

def test_measure_chop_takes_the_worst(tmp_path):
    at = 4.25 * PERIOD
    write_run(tmp_path, "cold", chopped_bus(0.02e-3, 0.05e-3))
    write_run(tmp_path, "hot", chopped_bus(-0.07e-3, 0.15e-3))
    write_run(tmp_path, "room", chopped_bus(0.04e-3, 0.1e-3, periods=7, step=(at, 0.2, 0.1e-6)))
    figures = chop.measure_chop(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(0.07, abs=1e-3)
    assert figures["offset_hot_mv"] == pytest.approx(-0.07, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.15, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(450)
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(1e3), rel=0.03)


def test_measure_chop_worst_in_the_other_order(tmp_path):
    at = 4.25 * PERIOD
    write_run(tmp_path, "cold", chopped_bus(-0.08e-3, 0.18e-3))
    write_run(tmp_path, "hot", chopped_bus(0.01e-3, 0.02e-3))
    write_run(tmp_path, "room", chopped_bus(0.04e-3, 0.1e-3, periods=7, step=(at, 0.2, 0.1e-6)))
    figures = chop.measure_chop(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(0.08, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.18, abs=1e-4)


def test_measure_chop_missing_run_fails(tmp_path):
    write_run(tmp_path, "cold", chopped_bus(0.0, 0.0))
    with pytest.raises(MeasureError):
        chop.measure_chop(str(tmp_path))


def test_measure_chop_garbled_run_fails(tmp_path):
    for tag in ("cold", "hot", "room"):
        shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), os.path.join(tmp_path, f"chop_{tag}.txt"))
    with pytest.raises(MeasureError):
        chop.measure_chop(str(tmp_path))


# ------------------------------------------------------------------------
# Gap
# ------------------------------------------------------------------------

def test_gap_known_both_orders():
    time, p1, p1b, p2, p2b = phases(0.5e-9, 1.5e-9)
    gaps = chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY)
    assert min(gaps) == pytest.approx(0.5e-9, abs=0.02e-9)
    assert max(gaps) == pytest.approx(1.5e-9, abs=0.02e-9)
    time, p1, p1b, p2, p2b = phases(1.5e-9, 0.5e-9)
    gaps = chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY)
    assert min(gaps) == pytest.approx(0.5e-9, abs=0.02e-9)
    assert max(gaps) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_overlap_is_negative():
    # the new phase rises before the old complement has crossed
    time, p1, p1b, p2, p2b = phases(-0.6e-9, -0.6e-9)
    assert max(chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY)) < 0


def test_gap_with_unequal_changes_reads_the_pmos_halves():
    # p2 held low, so the phase-2 gates conduct through their PMOS halves
    # alone, from 1 ns after p2 would have risen until 1 ns after it fell
    time, p1, p1b, p2, p2b = phases(0.5e-9, 0.5e-9)
    p2 = np.zeros_like(p2)
    gaps = chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY)
    assert sorted(gaps) == pytest.approx([0.5e-9, 1.5e-9], abs=0.02e-9)


def test_complement_in_phase_overlaps():
    # p1b follows p1 instead of its inverse, so phase 1 conducts through one
    # half or the other at all times and overlaps the whole of phase 2
    time, p1, p1b, p2, p2b = phases(0.5e-9, 0.5e-9)
    p1b = np.interp(time - 1e-9, time, p1)
    gaps = chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY)
    assert min(gaps) == pytest.approx(-99.5e-9, abs=0.05e-9)


def test_gap_figures_count_the_changes():
    time, p1, p1b, p2, p2b = phases(0.5e-9, 1.5e-9)
    figures = chop.gap_figures(time, p1, p1b, p2, p2b, SUPPLY)
    assert figures["phase_changes"] == 2
    assert figures["gap_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["gap_max_ns"] == pytest.approx(1.5, abs=0.02)


def test_phase_that_never_conducts_has_no_gap():
    # phase 2 held off: phase 1 stops and starts again, which is no change
    time, p1, p1b, p2, p2b = phases(0.5e-9, 0.5e-9)
    p2, p2b = np.zeros_like(p2), np.full_like(p2b, SUPPLY)
    assert chop.phase_gaps(time, p1, p1b, p2, p2b, SUPPLY) == []
    assert chop.gap_figures(time, p1, p1b, p2, p2b, SUPPLY) == {"phase_changes": 0}


def test_phases_that_never_change_have_no_gap():
    time, p1, p1b, p2, p2b = phases(0.5e-9, 0.5e-9)
    held = np.full_like(p1, SUPPLY)
    assert chop.gap_figures(time, held, SUPPLY - held, SUPPLY - held, held, SUPPLY) == {"phase_changes": 0}


def test_gap_of_an_unreadable_line_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        chop.above(time, np.array([np.nan] * 11), 0.9)


def test_measure_gap_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        chop.measure_gap(str(tmp_path))
