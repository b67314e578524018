# ------------------------------------------------------------------------
# test_measure.py          known-answer tests of the bench measurements
# ------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

def sweep(points_per_decade=50, start=1e-3, stop=1e9):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def loop_gain(freq, dc_gain, poles, zeros=()):
    s = 2j * np.pi * freq
    ratio = dc_gain * np.ones_like(s)
    for pole in poles:
        ratio = ratio / (1 + s / (2 * np.pi * pole))
    for zero in zeros:
        ratio = ratio * (1 + s / (2 * np.pi * zero))
    return ratio


def probe_readings(ratio, forward=1e-12):
    """Tian probe readings of a loop whose forward side takes the current
    forward of a unit injection and whose return side is an ideal source of
    gain -ratio."""
    vx = 1 / (1 + ratio)
    vy = -ratio * vx
    ix = forward * np.ones_like(ratio)
    return vx, vy, ix


def write_wrdata(path, sweep_values, columns, complex_values=False):
    with open(path, "w") as handle:
        for index, x in enumerate(sweep_values):
            words = []
            for column in columns:
                words.append(f"{x:.9e}")
                if complex_values:
                    words += [f"{column[index].real:.9e}", f"{column[index].imag:.9e}"]
                else:
                    words.append(f"{column[index]:.9e}")
            handle.write(" ".join(words) + "\n")


# ------------------------------------------------------------------------
# Tian probe
# ------------------------------------------------------------------------

def test_tian_return_ratio_of_finite_impedances():
    # gain 10 behind 1 ohm into 1 ohm: T = 10 * 1 / (1 + 1) = 5
    gain, source, load = 10.0, 1.0, 1.0
    current = 1 / (load + source + gain * load)
    vx = np.array([current * load + 0j])
    vy = -gain * vx - current * source
    voltage = 1 / (1 / load + (1 + gain) / source)
    ix = np.array([voltage / load + 0j])
    assert measure.tian_return_ratio(vx, vy, ix)[0] == pytest.approx(5.0)


def test_tian_return_ratio_sign_of_positive_feedback():
    # a non-inverting return gives a negative ratio
    vx, vy, iy = probe_readings(np.array([-0.5 + 0j]))
    assert measure.tian_return_ratio(vx, vy, iy)[0].real == pytest.approx(-0.5, rel=1e-6)


# ------------------------------------------------------------------------
# Loop margins
# ------------------------------------------------------------------------

def test_single_pole_loop():
    freq = sweep()
    result = measure.loop_margins(freq, loop_gain(freq, 1e5, [10.0]))
    assert result["gain_db"] == pytest.approx(100.0, abs=0.01)
    assert result["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(90.0, abs=0.5)


def test_two_pole_loop_phase_margin():
    freq = sweep()
    ratio = loop_gain(freq, 1e4, [100.0, 1.272e6])
    result = measure.loop_margins(freq, ratio)
    ugf = result["ugf_hz"]
    expected = 180 - math.degrees(math.atan(ugf / 100.0)) - math.degrees(math.atan(ugf / 1.272e6))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert 45 < result["pm_deg"] < 60


def test_three_pole_loop_gain_margin():
    # three equal poles: phase reaches -180 degrees at sqrt(3) times the pole
    freq = sweep()
    pole = 1e6
    ratio = loop_gain(freq, 2.0, [pole, pole, pole])
    result = measure.loop_margins(freq, ratio)
    at = math.sqrt(3) * pole
    expected = -20 * math.log10(2.0 / (1 + 3) ** 1.5)
    assert at > result["ugf_hz"]
    assert result["gm_db"] == pytest.approx(expected, abs=0.1)


def crossing_loop(freq, phases):
    """A loop gain that crosses unity at 1, 2 and 4 MHz with the given phases."""
    logf = np.log10(freq)
    magnitude = np.interp(logf, [-3, 6, 6.301, 6.602, 9], [100, 0, 0, 0, -60])
    magnitude = magnitude + np.interp(logf, [6, 6.15, 6.301, 6.45, 6.602], [0, -3, 0, 3, 0])
    phase = np.interp(logf, [-3, 3, 6, 6.301, 6.602, 9], [0, -90, phases[0], phases[1], phases[2], -170])
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    freq = sweep()
    for phases in ((-100, -130, -160), (-160, -130, -100)):
        result = measure.loop_margins(freq, crossing_loop(freq, phases))
        assert result["ugf_hz"] == pytest.approx(1e6, rel=0.02)
        assert result["pm_deg"] == pytest.approx(20.0, abs=1.0)


def test_gain_margin_without_a_phase_crossing_is_the_top_attenuation():
    freq = sweep()
    ratio = loop_gain(freq, 1e5, [10.0])
    result = measure.loop_margins(freq, ratio)
    assert result["gm_db"] == pytest.approx(-20 * math.log10(abs(ratio[-1])), abs=0.01)


def test_loop_that_never_reaches_dc_fails():
    freq = sweep(start=1e3)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, loop_gain(freq, 1e5, [10.0]))


def test_loop_below_unity_fails():
    freq = sweep()
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, loop_gain(freq, 0.5, [10.0]))


def test_measure_loop_reads_probe_files(tmp_path):
    freq = sweep(points_per_decade=20)
    follower = loop_gain(freq, 1e6, [5.0])
    n1 = loop_gain(freq, 1e7, [1.0, 2e7])
    write_wrdata(tmp_path / "follower.txt", freq, probe_readings(follower), complex_values=True)
    write_wrdata(tmp_path / "n1.txt", freq, probe_readings(n1), complex_values=True)
    figures = measure.measure_loop(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(120.0, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(5.0, rel=0.02)
    assert figures["n1_ugf_mhz"] == pytest.approx(10.0, rel=0.1)
    assert figures["n1_pm_deg"] < figures["pm_deg"]


# ------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.measure_step(str(tmp_path))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 3)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n2 1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), 2)


def test_command_line_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "loop"]) == 2
    assert measure.main(["measure.py", "nothing", "."]) == 2


# ------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------

def step_waveforms(tau_rise, tau_fall):
    time = np.linspace(0, 25e-6, 25001)
    source = np.where((time >= 5e-6) & (time < 15e-6), 1.2, 1.0)
    vout = np.full_like(time, 1.0)
    rising = (time >= 5e-6) & (time < 15e-6)
    vout[rising] = 1.2 - 0.2 * np.exp(-(time[rising] - 5e-6) / tau_rise)
    falling = time >= 15e-6
    start = vout[rising][-1]
    vout[falling] = 1.0 + (start - 1.0) * np.exp(-(time[falling] - 15e-6) / tau_fall)
    return time, source, vout


def test_step_settling_of_known_exponentials(tmp_path):
    # 0.1 % of the step is reached after ln(1000) time constants
    time, source, vout = step_waveforms(100e-9, 200e-9)
    buffer = np.full_like(time, 5e-6)
    buffer[100] = 2e-6
    write_wrdata(tmp_path / "step.txt", time, [source, vout, buffer])
    figures = measure.measure_step(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), rel=0.02)
    assert figures["settle_fall_us"] == pytest.approx(0.2 * math.log(1000), rel=0.02)
    assert figures["buffer_min_ua"] == pytest.approx(2.0)


def test_step_settling_keeps_edges_apart(tmp_path):
    # slower rise than fall, then the reverse: each figure follows its edge
    for rise, fall in ((300e-9, 100e-9), (100e-9, 300e-9)):
        time, source, vout = step_waveforms(rise, fall)
        write_wrdata(tmp_path / "step.txt", time, [source, vout, np.full_like(time, 5e-6)])
        figures = measure.measure_step(str(tmp_path))
        assert figures["settle_us"] == pytest.approx(rise * 1e6 * math.log(1000), rel=0.02)
        assert figures["settle_fall_us"] == pytest.approx(fall * 1e6 * math.log(1000), rel=0.02)


def test_settle_time_that_never_settles_fails():
    # a 2 us time constant in a 10 us window: 13.8 us would be needed
    time = np.linspace(0, 10e-6, 10001)
    slow = 0.2 * np.exp(-time / 2e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, slow, 0, 10e-6, 0.2e-3)


def test_powerup_figures(tmp_path):
    time = np.linspace(0, 70e-6, 70001)
    supply = np.clip((time - 1e-6) / 10e-6, 0, 1) * 1.8
    vin = np.where(time < 45e-6, np.clip((time - 1e-6) / 10e-6, 0, 1) * 1.0, 1.2)
    error = np.where(time < 45e-6, 0.5e-3, -1.5e-3)
    vout = vin + error
    late = (time > 11e-6) & (time < 45e-6)
    vout[late] += 0.1 * np.exp(-(time[late] - 11e-6) / 1e-6)
    idd = np.full_like(time, 350e-6)
    pair = np.where(time < 45e-6, 0.8, 0.6)
    vov = np.where(time < 45e-6, 0.2, 0.3)
    write_wrdata(tmp_path / "powerup.txt", time, [supply, vin, vout, idd, pair, vov])
    figures = measure.measure_powerup(str(tmp_path))
    assert figures["error_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(350.0)
    assert figures["pair_vds_mv"] == pytest.approx(600.0)
    assert figures["moscap_vov_mv"] == pytest.approx(200.0)
    assert figures["settle_us"] == pytest.approx(math.log(100), rel=0.02)
    assert figures["overshoot_mv"] == pytest.approx(100.0, rel=0.01)


def powerup_columns(time, vout):
    supply = np.clip((time - 1e-6) / 2e-6, 0, 1) * 1.62
    vin = np.where(time < 45e-6, np.clip((time - 1e-6) / 2e-6, 0, 1) * 1.0, 1.2)
    flat = np.ones_like(time)
    return [supply, vin, vout, 350e-6 * flat, 0.8 * flat, 0.2 * flat]


def bump(time, at, height, width=0.3e-6):
    return height * np.exp(-(((time - at) / width) ** 2))


@pytest.mark.parametrize("first, second", [(60e-3, 25e-3), (25e-3, 60e-3)])
def test_powerup_overshoot_is_the_highest_bump_in_either_order(tmp_path, first, second):
    time = np.linspace(0, 70e-6, 70001)
    vout = np.where(time < 45e-6, 1.0, 1.2) + bump(time, 5e-6, first) + bump(time, 12e-6, second)
    write_wrdata(tmp_path / "powerup.txt", time, powerup_columns(time, vout))
    figures = measure.measure_powerup(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(60.0, rel=0.01)


def test_powerup_overshoot_counts_the_ramp_itself(tmp_path):
    # 0.9 V on the ramp plus a 0.3 V bump is 200 mV above the settled 1.0 V
    time = np.linspace(0, 70e-6, 70001)
    vout = np.where(time < 45e-6, np.clip((time - 1e-6) / 2e-6, 0, 1), 1.2) + bump(time, 2.8e-6, 0.3, 0.05e-6)
    write_wrdata(tmp_path / "powerup.txt", time, powerup_columns(time, vout))
    figures = measure.measure_powerup(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(200.0, rel=0.02)


def test_powerup_overshoot_ignores_the_later_input_step(tmp_path):
    # a bus that rises from below has no overshoot, and the 1.2 V step is not one
    time = np.linspace(0, 70e-6, 70001)
    vout = np.where(time < 45e-6, 1.0 - 0.3 * np.exp(-np.clip(time - 3e-6, 0, None) / 1e-6), 1.2)
    vout[time < 3e-6] = 0.7 * np.clip((time[time < 3e-6] - 1e-6) / 2e-6, 0, 1)
    write_wrdata(tmp_path / "powerup.txt", time, powerup_columns(time, vout))
    figures = measure.measure_powerup(str(tmp_path))
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-3)


def test_powerup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.measure_powerup(str(tmp_path))


def test_powerup_garbled_file_fails(tmp_path):
    time = np.linspace(0, 70e-6, 7001)
    vout = np.where(time < 45e-6, 1.0, 1.2)
    write_wrdata(tmp_path / "powerup.txt", time, powerup_columns(time, vout))
    lines = (tmp_path / "powerup.txt").read_text().split("\n")
    lines[300] = lines[300].replace("e", "x", 3)
    (tmp_path / "powerup.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.measure_powerup(str(tmp_path))


def test_powerup_without_input_step_fails(tmp_path):
    time = np.linspace(0, 70e-6, 7001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    vin = np.clip(time / 10e-6, 0, 1)
    columns = [supply, vin, vin, np.ones_like(time), np.ones_like(time), np.ones_like(time)]
    write_wrdata(tmp_path / "powerup.txt", time, columns)
    with pytest.raises(MeasureError):
        measure.measure_powerup(str(tmp_path))


# ------------------------------------------------------------------------
# Trim figures
# ------------------------------------------------------------------------

def trim_waveforms(code, before=6e-3, entry=8e-3, dip=30e-3, offsets=(0.2e-3, -0.9e-3, 0.5e-3),
                   stop=220e-6, steps=(180e-6, 200e-6)):
    """A trim from 40 us to 150 us, then the input at 1.1 V, 1.0 V and 1.2 V.

    The bus steps by entry on entering trim, dips by dip for 0.5 us on the
    exit and sits offsets from the input at the three levels. Each input
    step drags the bus 50 mV for 1 us, which the exit window must not see."""
    time = np.arange(0, stop + 5e-9, 10e-9)
    supply = 1.8
    vin = np.full_like(time, 1.1)
    offset = np.full_like(time, offsets[0])
    for at, level, after in zip(steps, (1.0, 1.2), offsets[1:]):
        edge = np.clip((time - at) / 10e-9, 0, 1)
        vin = vin + edge * (level - vin)
        offset = np.where(time >= at, after, offset)
    trim_en = np.where((time > 40e-6) & (time < 150e-6), supply, 0.0)
    trim_done = np.where(time >= 150e-6, supply, 0.0)
    vout = vin + offset
    vout[time < 40e-6] = 1.1 + before
    vout[(time >= 40e-6) & (time < 150e-6)] = 1.1 + before + entry
    vout[(time >= 150e-6) & (time < 150.5e-6)] -= dip
    for at in steps:
        vout[(time >= at) & (time < at + 1e-6)] += 50e-3
    bits = [np.full_like(time, supply if code >> shift & 1 else 0.0) for shift in (4, 3, 2, 1, 0)]
    return time, vin, vout, trim_en, trim_done, bits, supply


def figures_of(waveforms):
    time, vin, vout, trim_en, trim_done, bits, supply = waveforms
    return trim.trim_figures(time, vin, vout, trim_en, trim_done, bits, supply, 30e-6)


def test_trim_figures_known_answer():
    figures = figures_of(trim_waveforms(0b01101))
    assert figures["code"] == 13
    assert figures["offset_before_mv"] == pytest.approx(6.0)
    assert figures["offset_before_signed_mv"] == pytest.approx(6.0)
    assert figures["entry_step_mv"] == pytest.approx(8.0)
    assert figures["exit_dip_mv"] == pytest.approx(30.0)
    assert figures["offset_after_mv"] == pytest.approx(0.9)
    assert figures["offset_after_signed_mv"] == pytest.approx(-0.9)
    assert figures["trim_us"] == pytest.approx(110.0, rel=0.01)


def test_trim_entry_step_sign():
    figures = figures_of(trim_waveforms(3, entry=-12e-3))
    assert figures["entry_step_mv"] == pytest.approx(12.0)


def test_trim_exit_dip_against_the_settled_bus():
    # the dip is read from the level before the first step, not the last one
    figures = figures_of(trim_waveforms(3, dip=5e-3, offsets=(2e-3, 0, 0)))
    assert figures["exit_dip_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("offsets, worst", [
    ((0.7e-3, -0.1e-3, 0.2e-3), 0.7),
    ((0.2e-3, -0.9e-3, 0.5e-3), -0.9),
    ((0.3e-3, 0.1e-3, -0.8e-3), -0.8),
    ((-0.3e-3, 0.6e-3, 0.1e-3), 0.6),
])
def test_trim_offset_after_is_the_worst_level(offsets, worst):
    figures = figures_of(trim_waveforms(3, offsets=offsets))
    assert figures["offset_after_signed_mv"] == pytest.approx(worst)
    assert figures["offset_after_mv"] == pytest.approx(abs(worst))


def test_trim_code_bit_order():
    for code in (1, 16, 30):
        assert figures_of(trim_waveforms(code))["code"] == code


def test_trim_without_done_fails():
    time, vin, vout, trim_en, trim_done, bits, supply = trim_waveforms(3)
    with pytest.raises(MeasureError):
        trim.trim_figures(time, vin, vout, trim_en, np.zeros_like(time), bits, supply, 30e-6)


def test_trim_without_enable_fails():
    time, vin, vout, trim_en, trim_done, bits, supply = trim_waveforms(3)
    with pytest.raises(MeasureError):
        trim.trim_figures(time, vin, vout, np.zeros_like(time), trim_done, bits, supply, 30e-6)


def test_trim_without_exit_fails():
    time, vin, vout, trim_en, trim_done, bits, supply = trim_waveforms(3)
    trim_en = np.where(time > 40e-6, supply, 0.0)
    with pytest.raises(MeasureError):
        trim.trim_figures(time, vin, vout, trim_en, trim_done, bits, supply, 30e-6)


@pytest.mark.parametrize("steps", [(), (180e-6,)])
def test_trim_without_both_steps_fails(steps):
    waveforms = trim_waveforms(3, steps=steps)
    with pytest.raises(MeasureError):
        figures_of(waveforms)


@pytest.mark.parametrize("stop, steps", [
    (205e-6, (180e-6, 200e-6)),
    (220e-6, (180e-6, 185e-6)),
    (220e-6, (155e-6, 200e-6)),
])
def test_trim_truncated_level_fails(stop, steps):
    with pytest.raises(MeasureError):
        figures_of(trim_waveforms(3, stop=stop, steps=steps))


def test_trim_run_without_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        trim.run(str(tmp_path))


# ------------------------------------------------------------------------
# Trim range and supply rejection
# ------------------------------------------------------------------------

def test_trim_range_known_answer(tmp_path):
    (tmp_path / "trim_range.txt").write_text("offset_low = -1.240000e-02\noffset_mid = 3.0e-04\noffset_high = 1.240000e-02\n")
    figures = measure.measure_trim_range(str(tmp_path))
    assert figures["span_low_mv"] == pytest.approx(-12.4)
    assert figures["span_high_mv"] == pytest.approx(12.4)
    assert figures["mid_mv"] == pytest.approx(0.3)
    assert figures["lsb_mv"] == pytest.approx(0.8)


def test_trim_range_with_swapped_ends_gives_a_negative_step(tmp_path):
    (tmp_path / "trim_range.txt").write_text("offset_low = 1.24e-02\noffset_mid = 0\noffset_high = -1.24e-02\n")
    assert measure.measure_trim_range(str(tmp_path))["lsb_mv"] == pytest.approx(-0.8)


def test_trim_range_missing_value_fails(tmp_path):
    (tmp_path / "trim_range.txt").write_text("offset_low = -1.2e-02\noffset_high = 1.2e-02\n")
    with pytest.raises(MeasureError):
        measure.measure_trim_range(str(tmp_path))


def test_trim_range_garbled_value_fails(tmp_path):
    (tmp_path / "trim_range.txt").write_text("offset_low = -1.2e-02\noffset_mid = none\noffset_high = 1.2e-02\n")
    with pytest.raises(MeasureError):
        measure.measure_trim_range(str(tmp_path))


def test_psrr_of_a_known_ripple(tmp_path):
    # ripple gain 1e-4 up to a zero at 100 kHz: 80 dB at 10 kHz, less above
    freq = sweep(points_per_decade=20, start=100, stop=1e6)
    ripple = 1e-4 * (1 + 1j * freq / 1e5)
    write_wrdata(tmp_path / "psrr.txt", freq, [ripple], complex_values=True)
    assert measure.measure_psrr(str(tmp_path))["psrr_db"] == pytest.approx(80.0 - 20 * math.log10(math.hypot(1, 0.1)), abs=0.01)


def test_psrr_sweep_that_misses_10_khz_fails(tmp_path):
    freq = sweep(points_per_decade=20, start=100, stop=1e3)
    write_wrdata(tmp_path / "psrr.txt", freq, [1e-4 * np.ones_like(freq) + 0j], complex_values=True)
    with pytest.raises(MeasureError):
        measure.measure_psrr(str(tmp_path))


# ------------------------------------------------------------------------
# Power-down and wake-up
# ------------------------------------------------------------------------

def wakeup_columns(time, vout=None, idd=None, iin=None, sleep=30e-6, wake=90e-6):
    ramp = np.clip((time - 1e-6) / 10e-6, 0, 1) * 1.8
    ena = np.where((time > sleep) & (time < wake), 0.0, ramp)
    if vout is None:
        vout = np.where(time < wake, 1.0, 1.2)
    if idd is None:
        idd = np.where((time > sleep) & (time < wake), 3e-9, 450e-6)
    if iin is None:
        iin = np.zeros_like(time)
    return [ena, vout, idd, iin]


def wakeup_time():
    return np.linspace(0, 130e-6, 13001)


def test_wakeup_known_answer(tmp_path):
    # 40 nA until 69 us, then 3 nA: only the 20 us before the wake-up count
    time = wakeup_time()
    asleep = (time > 30e-6) & (time < 90e-6)
    idd = np.where(asleep, np.where(time < 69e-6, 40e-9, 3e-9), 450e-6)
    iin = np.where(asleep, 0.7e-9, -2e-9)
    after = np.clip(time - 90e-6, 0, None)
    vout = np.where(time < 90e-6, 1.0, 1.2 - 0.2 * np.exp(-after / 1e-6))
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout, idd, iin))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["sleep_idd_na"] == pytest.approx(3.0, rel=0.01)
    assert figures["sleep_iin_na"] == pytest.approx(0.7, rel=0.01)
    assert figures["sleep_bus_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["wake_us"] == pytest.approx(math.log(200), rel=0.01)
    assert figures["wake_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wakeup_current_weighs_uneven_steps(tmp_path):
    # 2 nA for the first half of the window on ten times as many points as
    # the 4 nA of the second half: the time average is 3 nA
    time = np.unique(np.concatenate((np.linspace(0, 79.5e-6, 79501), np.linspace(79.5e-6, 130e-6, 5051))))
    idd = np.where((time > 30e-6) & (time < 90e-6), np.where(time < 79.5e-6, 2e-9, 4e-9), 450e-6)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, idd=idd))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["sleep_idd_na"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(60e-3, 25e-3), (25e-3, 60e-3)])
def test_wakeup_overshoot_is_the_highest_bump_in_either_order(tmp_path, first, second):
    time = wakeup_time()
    vout = np.where(time < 90e-6, 1.0, 1.2) + bump(time, 93e-6, first) + bump(time, 97e-6, second)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["wake_overshoot_mv"] == pytest.approx(60.0, rel=0.01)
    # the later bump decays below 1 mV about 0.55 us after its peak
    assert figures["wake_us"] == pytest.approx(7.0 + 0.3 * math.sqrt(math.log(1e3 * second)), abs=0.05)


def test_wakeup_undershoot_of_a_dip_below_the_held_level(tmp_path):
    # held at 1.0 V, settles to 1.2 V, then dips by 0.3 V at 98 us
    time = wakeup_time()
    after = np.clip(time - 90e-6, 0, None)
    vout = np.where(time < 90e-6, 1.0, 1.2 - 0.2 * np.exp(-after / 1e-6)) - bump(time, 98e-6, 0.3)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    # the held level is read on the ena edge, where the bus has begun to rise
    assert figures["wake_undershoot_mv"] == pytest.approx(100.0, abs=2)
    assert figures["sleep_bus_v"] == pytest.approx(1.0, abs=2e-3)


def test_wakeup_undershoot_takes_the_final_level_when_it_is_lower(tmp_path):
    # held at 1.3 V, final 1.1 V, lowest 1.04 V: 60 mV below the final level
    time = wakeup_time()
    after = np.clip(time - 90e-6, 0, None)
    vout = np.where(time < 90e-6, 1.3, 1.1 + 0.2 * np.exp(-after / 1e-6)) - bump(time, 98e-6, 0.06)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["wake_undershoot_mv"] == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(80e-3, 30e-3), (30e-3, 80e-3)])
def test_wakeup_undershoot_is_the_deepest_dip_in_either_order(tmp_path, first, second):
    time = wakeup_time()
    vout = 1.0 - bump(time, 93e-6, first) - bump(time, 97e-6, second)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["wake_undershoot_mv"] == pytest.approx(80.0, rel=0.01)


def test_wakeup_undershoot_ignores_the_bus_before_the_wake_up(tmp_path):
    # a dip during the power-down and a clean rise after it
    time = wakeup_time()
    after = np.clip(time - 90e-6, 0, None)
    vout = np.where(time < 90e-6, 1.0, 1.2 - 0.2 * np.exp(-after / 1e-6)) - bump(time, 60e-6, 0.5)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["wake_undershoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_wakeup_overshoot_ignores_the_bus_before_the_wake_up(tmp_path):
    time = wakeup_time()
    vout = np.where(time < 90e-6, 1.3, 1.2)
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    figures = measure.measure_wakeup(str(tmp_path))
    assert figures["wake_overshoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sleep_bus_v"] == pytest.approx(1.25, abs=1e-3)


def test_wakeup_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.measure_wakeup(str(tmp_path))


def test_wakeup_garbled_file_fails(tmp_path):
    time = wakeup_time()
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time))
    lines = (tmp_path / "wakeup.txt").read_text().split("\n")
    lines[5000] = lines[5000].replace("e", "x", 2)
    (tmp_path / "wakeup.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.measure_wakeup(str(tmp_path))


@pytest.mark.parametrize("sleep, wake", [(None, None), (30e-6, 60e-6), (95e-6, 90e-6)])
def test_wakeup_without_a_full_power_down_fails(tmp_path, sleep, wake):
    time = wakeup_time()
    if sleep is None:
        columns = wakeup_columns(time, sleep=200e-6, wake=300e-6)
    else:
        columns = wakeup_columns(time, sleep=sleep, wake=wake)
    write_wrdata(tmp_path / "wakeup.txt", time, columns)
    with pytest.raises(MeasureError):
        measure.measure_wakeup(str(tmp_path))


def test_wakeup_that_never_settles_fails(tmp_path):
    time = wakeup_time()
    vout = np.where(time < 90e-6, 1.0, 1.2 + 0.01 * np.sin(2 * np.pi * time / 5e-6))
    write_wrdata(tmp_path / "wakeup.txt", time, wakeup_columns(time, vout))
    with pytest.raises(MeasureError):
        measure.measure_wakeup(str(tmp_path))
