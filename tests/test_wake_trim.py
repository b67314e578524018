# ------------------------------------------------------------------------
# test_wake_trim.py        known-answer tests of the wake-up offset figures
# ------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wake_trim  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.8
SLEEP = 200e-6
WAKE = 230e-6
TRIM_END = 188e-6


def waveforms(code=21, sleep_offset=0.2e-3, offsets=(0.3e-3, -0.7e-3, 0.5e-3), stop=300e-6,
              trim_again=False, code_after=None, done_at_end=True, levels=(1.1, 1.0, 1.2)):
    """A run of the bench: trim from 30 us to 188 us, power-down from 200 us
    to 230 us, and reads at 1.1 V, 1.0 V and 1.2 V from 260 us, 20 us apart."""
    time = np.arange(0, stop + 1e-9, 0.05e-6)
    ramp = np.clip((time - 1e-6) / 10e-6, 0, 1) * SUPPLY
    ena = np.where((time > SLEEP) & (time < WAKE), 0.0, ramp)
    trim_en = np.where((time > 30e-6) & (time < TRIM_END), SUPPLY, 0.0)
    if trim_again:
        trim_en = np.where((time > 240e-6) & (time < 250e-6), SUPPLY, trim_en)
    trim_done = np.where(time > TRIM_END, SUPPLY, 0.0)
    if not done_at_end:
        trim_done[-10:] = 0.0
    first = WAKE + wake_trim.FIRST_READ_US * 1e-6
    step = wake_trim.LEVEL_US * 1e-6
    vin = np.where(time < first, levels[0], np.where(time < first + step, levels[1], levels[2]))
    offset = np.where(time < WAKE, sleep_offset,
                      np.where(time < first, offsets[0], np.where(time < first + step, offsets[1], offsets[2])))
    vout = vin + offset
    bits = []
    for index in range(5):
        value = SUPPLY * (code >> (4 - index) & 1)
        bit = np.where(time > TRIM_END, value, SUPPLY * (index == 0))
        if code_after is not None:
            bit = np.where(time > 240e-6, SUPPLY * (code_after >> (4 - index) & 1), bit)
        bits.append(bit)
    return time, vin, vout, ena, trim_en, trim_done, bits, SUPPLY


def test_known_answer():
    figures = wake_trim.wake_figures(*waveforms())
    assert figures["code"] == 21
    assert figures["offset_sleep_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["offset_wake_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["offset_wake_signed_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["wake_shift_mv"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("offsets, worst", [((0.8e-3, -0.6e-3, 0.1e-3), 0.8), ((0.1e-3, -0.6e-3, 0.8e-3), 0.8),
                                            ((-0.9e-3, 0.2e-3, 0.4e-3), -0.9)])
def test_offset_is_the_worst_level_in_any_order(offsets, worst):
    figures = wake_trim.wake_figures(*waveforms(offsets=offsets))
    assert figures["offset_wake_signed_mv"] == pytest.approx(worst, abs=1e-6)


def test_code_bit_order():
    assert wake_trim.wake_figures(*waveforms(code=0b00001))["code"] == 1
    assert wake_trim.wake_figures(*waveforms(code=0b10000))["code"] == 16


def test_changed_code_fails():
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(*waveforms(code_after=20))


def test_trim_after_the_wake_up_fails():
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(*waveforms(trim_again=True))


def test_done_low_at_the_end_fails():
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(*waveforms(done_at_end=False))


def test_run_ending_before_the_last_read_fails():
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(*waveforms(stop=290e-6))


def test_swapped_input_levels_fail():
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(*waveforms(levels=(1.1, 1.2, 1.0)))


def test_missing_power_down_fails():
    time, vin, vout, ena, trim_en, trim_done, bits, supply = waveforms()
    ena = np.clip((time - 1e-6) / 10e-6, 0, 1) * SUPPLY
    with pytest.raises(MeasureError):
        wake_trim.wake_figures(time, vin, vout, ena, trim_en, trim_done, bits, supply)


def test_run_without_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        wake_trim.run(str(tmp_path))


def test_missing_waveform_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(wake_trim.trim, "environment", lambda: ("header", "netlist", SUPPLY))
    monkeypatch.setattr(wake_trim.trim, "simulate", lambda folder, name, deck: None)
    with pytest.raises(MeasureError):
        wake_trim.run(str(tmp_path))
