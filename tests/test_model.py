# ------------------------------------------------------------------------
# test_model.py            known-answer tests of the model benches
# ------------------------------------------------------------------------

import math
import os
import shutil
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
import model  # noqa: E402
import model_blocks as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = os.path.join(CASES, "model_params.txt")
FREQ = np.logspace(1, 9, 161)
S = 2j * np.pi * FREQ


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

def write_named(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.9e}\n")


def write_wrdata(path, sweep, columns):
    with open(path, "w") as handle:
        for index, x in enumerate(sweep):
            handle.write(" ".join(f"{x:.9e} {column[index]:.9e}" for column in columns) + "\n")


# ------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------

def test_value_at_interpolates_on_a_log_scale():
    values = np.log10(FREQ) + 1j * np.log10(FREQ)
    assert blocks.value_at(FREQ, values, 1e4) == pytest.approx(4 + 4j)


def test_value_at_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        blocks.value_at(FREQ, FREQ + 0j, 1.0)


def test_least_squares_recovers_real_coefficients():
    target = 3e-12 * S + 2e-6 * np.ones(len(S))
    (capacitance, conductance), _ = blocks.least_squares([S, np.ones(len(S))], target)
    assert capacitance == pytest.approx(3e-12, rel=1e-9)
    assert conductance == pytest.approx(2e-6, rel=1e-9)


def test_fit_lag_of_a_single_pole():
    dc, tau = blocks.fit_lag(FREQ, 2.5e-4 / (1 + S * 4e-9), (1e4, 1e8))
    assert dc == pytest.approx(2.5e-4, rel=1e-6)
    assert tau == pytest.approx(4e-9, rel=1e-6)


def test_fit_lag_of_two_poles_fails():
    with pytest.raises(MeasureError):
        blocks.fit_lag(FREQ, 1 / ((1 + S * 1e-7) * (1 + S * 1e-8)) ** 2, (1e4, 1e9))


def test_fit_miller_recovers_moscap_pole_and_coupling():
    admittance = 5e-12 * S / (1 + S * 6.5e-9) + 20e-15 * S
    fit = blocks.fit_miller(FREQ, admittance)
    assert fit["c_miller"] == pytest.approx(5e-12, rel=0.01)
    assert fit["tau_x1"] == pytest.approx(6.5e-9, rel=0.02)
    assert fit["c_n1_bus"] == pytest.approx(20e-15, rel=0.1)


def test_fit_miller_without_capacitance_fails():
    with pytest.raises(MeasureError):
        blocks.fit_miller(FREQ, -5e-12 * S / (1 + S * 6.5e-9))


def test_fit_input_recovers_fold_and_mirror():
    shape = blocks.input_shape(S, 6.5e-9, 50e6, 15e6, 0.6)
    fit = blocks.fit_input(FREQ, 1e-4 * shape, 6.5e-9)
    assert fit["gm1"] == pytest.approx(1e-4, rel=1e-3)
    assert fit["f_mirror"] == pytest.approx(15e6, rel=0.02)
    assert fit["q_mirror"] == pytest.approx(0.6, rel=0.02)
    assert fit["f_fold"] == pytest.approx(50e6, rel=0.1)


def test_fit_input_of_a_negative_pair_fails():
    with pytest.raises(MeasureError):
        blocks.fit_input(FREQ, -1e-4 * blocks.input_shape(S, 6.5e-9, 50e6, 15e6, 0.6), 6.5e-9)


def test_fit_n1_names_the_slow_lag_after_s2():
    parameters = {"g_n1": 8e-8, "c_n1": 2e-12, "c_n1_s2": 1e-12, "tau_n1_s2": 2e-6,
                  "c_n1_cascode": -0.5e-12, "tau_n1_cascode": 1.5e-7}
    fit = blocks.fit_n1(FREQ, blocks.n1_shape(S, **parameters))
    for name, value in parameters.items():
        assert fit[name] == pytest.approx(value, rel=0.02), name


def test_fit_n1_of_one_lag_keeps_it_alone():
    parameters = {"g_n1": 1.6e-7, "c_n1": 2e-12, "c_n1_s2": -0.4e-12, "tau_n1_s2": 1.5e-7,
                  "c_n1_cascode": 0.0, "tau_n1_cascode": 1.5e-8}
    fit = blocks.fit_n1(FREQ, blocks.n1_shape(S, **parameters))
    for name in ("g_n1", "c_n1", "c_n1_s2", "tau_n1_s2"):
        assert fit[name] == pytest.approx(parameters[name], rel=0.02), name
    assert abs(fit["c_n1_cascode"]) < 0.01 * parameters["c_n1"]


def test_fit_n2_recovers_hold_gate_and_n3():
    g_n2, c_n2, c_n2h, r_hold, c_hold, gm_n2h, tau_n3 = 4.5e-7, 6e-14, 9e-13, 1.35e5, 4e-15, 2.4e-4, 4e-9
    tau_zero, tau_pole = r_hold * c_hold, r_hold * (c_hold + c_n2h)
    hold = blocks.hold_shape(S, tau_zero, tau_pole)
    v_n2 = 1 / (g_n2 + S * c_n2 + S * c_n2h * hold)
    v_n2h = v_n2 * hold
    i_bus = gm_n2h * v_n2h / (1 + S * tau_n3)
    fit = blocks.fit_n2(FREQ, v_n2, v_n2h, i_bus)
    expected = {"g_n2": g_n2, "c_n2": c_n2, "c_n2h": c_n2h, "r_hold": r_hold, "c_hold": c_hold, "gm_n2h": gm_n2h,
                "tau_n3": tau_n3}
    for name, value in expected.items():
        assert fit[name] == pytest.approx(value, rel=0.03), name


def test_fit_hold_of_a_gate_without_overlap():
    # a plain pole at 60 kHz, no feedthrough in the band
    ratio = 1 / (1 + S * 2.65e-6)
    tau_zero, tau_pole = blocks.fit_hold(FREQ, ratio)
    assert tau_pole == pytest.approx(2.65e-6, rel=0.01)
    assert tau_zero < 1e-3 * tau_pole


def test_fit_n2_without_a_hold_pole_fails():
    v_n2 = 1 / (4.5e-7 + S * 1e-12)
    with pytest.raises(MeasureError):
        blocks.fit_n2(FREQ, v_n2, v_n2, 2.4e-4 * v_n2)


def test_nelder_mead_finds_a_known_minimum():
    point = blocks.nelder_mead(lambda x: (x[0] - 1.5) ** 2 + 3 * (x[1] + 0.5) ** 2, [0.0, 0.0])
    assert point == pytest.approx([1.5, -0.5], abs=1e-4)


# ------------------------------------------------------------------------
# Drive, DAC, comparator and units
# ------------------------------------------------------------------------

def test_drive_limits_against_the_working_level():
    level = np.linspace(0, 1.8, 37)
    current = 4e-3 * (0.6 - level)
    limits = blocks.drive_limits(level, current, 0.0)
    assert limits["i_source_max"] == pytest.approx(2.4e-3)
    assert limits["i_sink_max"] == pytest.approx(4.8e-3)


def test_drive_limits_take_the_working_current_as_given():
    level = np.linspace(0, 1.8, 37)
    current = 4e-3 * (0.6 - level)
    limits = blocks.drive_limits(level, current, 1e-3)
    assert limits["i_source_max"] == pytest.approx(1.4e-3)
    assert limits["i_sink_max"] == pytest.approx(5.8e-3)


def test_drive_limits_of_a_dead_bus_fail():
    level = np.linspace(0, 1.8, 37)
    with pytest.raises(MeasureError):
        blocks.drive_limits(level, np.zeros_like(level), 0.0)


def test_drive_figures_read_the_working_current(tmp_path):
    (tmp_path / "drive.txt").write_text(" 0.0 2.4e-3\n 0.05 2.2e-3\n 0.1 2.0e-3\n")
    (tmp_path / "drive_working.txt").write_text("working = 1.500000e-03\n")
    level, current, working = blocks.drive_figures(str(tmp_path))
    assert list(level) == pytest.approx([0.0, 0.05, 0.1])
    assert list(current) == pytest.approx([2.4e-3, 2.2e-3, 2.0e-3])
    assert working == pytest.approx(1.5e-3)


def test_drive_figures_without_the_working_current_fail(tmp_path):
    (tmp_path / "drive.txt").write_text(" 0.0 2.4e-3\n 0.05 2.2e-3\n")
    with pytest.raises(MeasureError):
        blocks.drive_figures(str(tmp_path))


def write_dac(folder, unit=45e-9, extra=45e-9, swap=False):
    """Sink currents of an ideal DAC of 31 units and a half-step unit."""
    for name, code, trim in blocks.DAC_CASES:
        on_a = code * unit
        on_b = (31 - code) * unit + (extra if trim else 0)
        if swap:
            on_a, on_b = on_b, on_a
        write_named(os.path.join(folder, f"dac_{name}.txt"), {"sink_a": on_a, "sink_b": on_b, "unit_gate": 0.45})


def test_dac_weights_of_an_ideal_dac(tmp_path):
    write_dac(tmp_path)
    weights, span, gate = blocks.dac_weights(tmp_path, 1e-4)
    for bit in range(5):
        assert weights[f"bit_weight_{bit}"] == pytest.approx(2 * 45e-9 * 2 ** bit / 1e-4)
    assert weights["offset_extra"] == pytest.approx(-45e-9 / 1e-4)
    assert span == pytest.approx(31 * 2 * 45e-9 / 1e-4)
    assert gate == pytest.approx(0.45)


def test_dac_weights_with_swapped_sides_fail(tmp_path):
    write_dac(tmp_path, swap=True)
    with pytest.raises(MeasureError):
        blocks.dac_weights(tmp_path, 1e-4)


def test_dac_weights_with_a_missing_case_fail(tmp_path):
    write_dac(tmp_path)
    os.remove(os.path.join(tmp_path, "dac_bit3.txt"))
    with pytest.raises(MeasureError):
        blocks.dac_weights(tmp_path, 1e-4)


def comparator_wave(rise, fall, supply=1.8):
    time = np.arange(0, 14e-6, 10e-9)
    high = (time >= blocks.COMPARATOR_EDGES[0] + rise) & (time < blocks.COMPARATOR_EDGES[1] + fall)
    return time, np.where(high, supply, 0.0)


@pytest.mark.parametrize("rise, fall", [(0.3e-6, 1.5e-6), (1.5e-6, 0.3e-6)])
def test_comparator_delays_in_both_orders(rise, fall):
    time, cmp = comparator_wave(rise, fall)
    delays = blocks.comparator_delay(time, cmp, 1.8)
    assert delays == pytest.approx([rise, fall], abs=20e-9)
    assert max(delays) == pytest.approx(1.5e-6, abs=20e-9)


def test_comparator_high_before_its_step_fails():
    time, cmp = comparator_wave(0.3e-6, 1.5e-6)
    cmp[:] = 1.8
    with pytest.raises(MeasureError):
        blocks.comparator_delay(time, cmp, 1.8)


def test_comparator_that_never_falls_fails():
    time, cmp = comparator_wave(0.3e-6, 20e-6)
    with pytest.raises(MeasureError):
        blocks.comparator_delay(time, cmp, 1.8)


def test_comparator_bits_follow_the_codes():
    lines = blocks.comparator_bits(1.8).splitlines()
    assert len(lines) == 5
    # bit 1: code 14 has it, code 18 has it too; bit 2: 14 has it, 18 does not
    assert lines[2].startswith("vb2 b2 0 pwl(0 1.8 4u 1.8 4.01u 0")
    assert lines[4].startswith("vb4 b4 0 pwl(0 0 4u 0 4.01u 1.8")


def test_unit_sigma_of_known_currents(tmp_path):
    currents = 45e-9 * (1 + 0.02 * np.where(np.arange(blocks.UNITS) % 2, 1.0, -1.0))
    write_named(os.path.join(tmp_path, "units.txt"), {f"i(vu{index})": -value for index, value in enumerate(currents)})
    expected = np.std(currents, ddof=1) / np.mean(currents)
    assert blocks.unit_sigma(tmp_path) == pytest.approx(expected)
    assert expected == pytest.approx(0.02, rel=0.01)


def test_unit_sigma_with_a_dead_unit_fails(tmp_path):
    values = {f"i(vu{index})": -45e-9 for index in range(blocks.UNITS)}
    values["i(vu7)"] = 0.0
    write_named(os.path.join(tmp_path, "units.txt"), values)
    with pytest.raises(MeasureError):
        blocks.unit_sigma(tmp_path)


# ------------------------------------------------------------------------
# Parameter file and figures
# ------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    table = {name: (index * 1.5e-3, -index * 2.5e-3) for index, name in enumerate(blocks.PARAMETERS)}
    path = os.path.join(tmp_path, "params.txt")
    blocks.write_parameters(path, table, "test")
    read = blocks.read_parameters(path)
    for name, (low, high) in table.items():
        assert read[name] == pytest.approx((low, high))


def test_parameter_file_missing_entry_fails(tmp_path):
    path = os.path.join(tmp_path, "params.txt")
    with open(KNOWN) as source, open(path, "w") as handle:
        handle.writelines(line for line in source if not line.startswith("gm_f1"))
    with pytest.raises(MeasureError):
        blocks.read_parameters(path)


def test_parameter_file_garbled_line_fails(tmp_path):
    path = os.path.join(tmp_path, "params.txt")
    shutil.copy(KNOWN, path)
    with open(path, "a") as handle:
        handle.write("gm1 one two\n")
    with pytest.raises(MeasureError):
        blocks.read_parameters(path)


def test_parse_figures_reads_named_values():
    figures = blocks.parse_figures("figure gain_db_1p0 121.5\nother line\nfigure lsb_mv 0.885\n", ["gain_db_1p0", "lsb_mv"])
    assert figures == {"gain_db_1p0": 121.5, "lsb_mv": 0.885}


@pytest.mark.parametrize("text", ["figure lsb_mv\n", "figure lsb_mv one\n", "figure lsb_mv nan\n", "figure gain_db 1\n"])
def test_parse_figures_garbled_or_missing_fails(text):
    with pytest.raises(MeasureError):
        blocks.parse_figures(text, ["lsb_mv"])


def loop_set(ugf_low, ugf_high, gain_low=115.0, gain_high=115.0):
    return {1.0: {"ugf_hz": ugf_low * 1e6, "pm_deg": 70.0, "gain_db": gain_low},
            1.2: {"ugf_hz": ugf_high * 1e6, "pm_deg": 73.0, "gain_db": gain_high}}


def model_set(ugf_low, ugf_high, gain_low, gain_high):
    figures = {"ugf_mhz_1p0": ugf_low, "ugf_mhz_1p2": ugf_high, "gain_db_1p0": gain_low, "gain_db_1p2": gain_high,
               "pm_deg_1p0": 71.0, "pm_deg_1p2": 75.0}
    figures.update({name: 1.0 for name in model.TRIM_FIGURES})
    figures.update({"slew_rise_v_per_us": 1.6, "slew_fall_v_per_us": 1.6})
    figures.update({name: 1.0 for name in model.MODE_FIGURES})
    figures["wake_us"] = 1.8
    return figures


STEP_SET = {"slew_rise_v_per_us": 2.0, "slew_fall_v_per_us": 1.28, "wake_us": 1.5, "wake_overshoot_mv": 0.0,
            "wake_low_v": 0.0, "sleep_bus_v": 1.0, "chop_ripple_mv": 1.0}
CHECKS = {1.0: {"dac_span_mv": 1, "transistor_span_mv": 1}}


@pytest.mark.parametrize("order", [0, 1])
def test_compare_takes_the_worst_input_in_either_order(order):
    checks = {1.0: {"dac_span_mv": 27.27, "transistor_span_mv": 27.0}, 1.2: {"dac_span_mv": 27.0, "transistor_span_mv": 27.0}}
    if order:
        figures = model.compare(model_set(3.0, 3.3, 110.0, 121.0), loop_set(3.0, 3.0, 111.0, 121.0), checks, STEP_SET)
    else:
        figures = model.compare(model_set(3.3, 3.0, 121.0, 110.0), loop_set(3.0, 3.0, 121.0, 111.0), checks, STEP_SET)
    assert figures["ugf_error_pct"] == pytest.approx(10.0)
    assert figures["model_ugf_mhz"] == pytest.approx(3.0)
    assert figures["model_gain_db"] == pytest.approx(110.0)
    assert figures["gain_error_db"] == pytest.approx(1.0)
    assert figures["model_pm_deg"] == pytest.approx(71.0)
    assert figures["pm_error_deg"] == pytest.approx(2.0)
    assert figures["dac_span_error_pct"] == pytest.approx(1.0)


def test_compare_counts_a_model_below_the_transistors():
    figures = model.compare(model_set(2.85, 3.0, 120.0, 120.0), loop_set(3.0, 3.0, 122.0, 120.5), CHECKS, STEP_SET)
    assert figures["ugf_error_pct"] == pytest.approx(5.0)
    assert figures["gain_error_db"] == pytest.approx(2.0)


def test_compare_slew_errors_on_each_edge():
    figures = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS, STEP_SET)
    assert figures["transistor_slew_rise_v_per_us"] == pytest.approx(2.0)
    assert figures["slew_rise_error_pct"] == pytest.approx(20.0)
    assert figures["slew_fall_error_pct"] == pytest.approx(25.0)
    swapped = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS,
                            {**STEP_SET, "slew_rise_v_per_us": 1.28, "slew_fall_v_per_us": 2.0})
    assert swapped["slew_rise_error_pct"] == pytest.approx(25.0)
    assert swapped["slew_fall_error_pct"] == pytest.approx(20.0)


def test_compare_wake_error():
    figures = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS, STEP_SET)
    assert figures["transistor_wake_us"] == pytest.approx(1.5)
    assert figures["wake_error_pct"] == pytest.approx(20.0)
    faster = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS, {**STEP_SET, "wake_us": 2.25})
    assert faster["wake_error_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("model_value, transistor, floor, expected", [
    (1.2, 1.0, 0.5, 20.0), (0.8, 1.0, 0.5, 20.0), (0.2, 0.1, 0.5, 20.0), (0.1, 0.2, 0.5, 20.0), (0.0, 0.0, 0.05, 0.0)])
def test_relative_error_with_its_floor(model_value, transistor, floor, expected):
    assert model.relative_error(model_value, transistor, floor) == pytest.approx(expected)


def test_compare_chop_ripple_error_in_either_order():
    figures = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS,
                            {**STEP_SET, "chop_ripple_mv": 0.8})
    assert figures["transistor_chop_ripple_mv"] == pytest.approx(0.8)
    assert figures["chop_ripple_error_pct"] == pytest.approx(25.0)
    below = model.compare({**model_set(3.0, 3.0, 120.0, 120.0), "chop_ripple_mv": 0.8}, loop_set(3.0, 3.0), CHECKS,
                          STEP_SET)
    assert below["chop_ripple_error_pct"] == pytest.approx(20.0)


def test_compare_without_a_transistor_ripple_fails():
    with pytest.raises(MeasureError):
        model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS,
                      {name: value for name, value in STEP_SET.items() if name != "chop_ripple_mv"})


def test_compare_chop_ripple_error_against_its_floor():
    chopped = model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS,
                            {**STEP_SET, "chop_ripple_mv": 0.01})
    # model ripple 1.0 mV against 0.01 mV, counted against the 0.05 mV floor
    assert chopped["chop_ripple_error_pct"] == pytest.approx((1.0 - 0.01) / 0.05 * 100)


def test_relative_error_of_a_negative_transistor_figure_fails():
    with pytest.raises(MeasureError):
        model.relative_error(1.0, -1.0, 0.5)


def test_compare_without_a_transistor_slew_fails():
    with pytest.raises(MeasureError):
        model.compare(model_set(3.0, 3.0, 120.0, 120.0), loop_set(3.0, 3.0), CHECKS,
                      {**STEP_SET, "slew_rise_v_per_us": 1.6, "slew_fall_v_per_us": 0.0})


# ------------------------------------------------------------------------
# Wake-up run
# ------------------------------------------------------------------------

def wait_wave(falls_at, wake=1e-6, supply=1.8):
    # bias_wait high from ena's fall, low from falls_at, with a 10 ns edge
    time = np.arange(0, 10e-6, 1e-9)
    return time, np.interp(time, [0, falls_at, falls_at + 10e-9, 10e-6], [supply, supply, 0.0, 0.0])


@pytest.mark.parametrize("falls_at", [3.0e-6, 2.0e-6])
def test_drivers_return_of_a_known_wait(falls_at):
    time, wait = wait_wave(falls_at)
    assert blocks.drivers_return(time, wait, 1e-6) == pytest.approx(falls_at + 5e-9 - 1e-6, abs=2e-9)


def test_drivers_return_takes_the_last_fall():
    # a glitch at 1.5 us before the wait ends at 3 us
    time, wait = wait_wave(3.0e-6)
    wait[(time > 1.5e-6) & (time < 1.6e-6)] = 0.0
    assert blocks.drivers_return(time, wait, 1e-6) == pytest.approx(2.005e-6, abs=2e-9)


def test_drivers_return_while_the_wait_holds_fails():
    time = np.arange(0, 10e-6, 1e-9)
    wait = np.interp(time, [0, 0.5e-6, 10e-6], [0.0, 1.8, 1.8])
    with pytest.raises(MeasureError):
        blocks.drivers_return(time, wait, 1e-6)


def test_drivers_return_without_a_wait_fails():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(MeasureError):
        blocks.drivers_return(time, np.zeros_like(time), 1e-6)


def kick_wave(peak_at, back_at, peak=1.6, final=0.62):
    time = np.arange(0, 5e-6, 1e-9)
    rise = np.interp(time, [0, peak_at, back_at, 5e-6], [0.0, peak, final - 0.1, final])
    return time, rise


def test_n1_kick_of_a_known_wave():
    time, n1 = kick_wave(1.1e-6, 1.4e-6)
    level, length = blocks.n1_kick(time, n1, 1.0e-6)
    assert level == pytest.approx(1.6, abs=1e-3)
    # n1 crosses 0.62 V on its way from 1.6 V at 1.1 us to 0.52 V at 1.4 us
    crossing = 1.1e-6 + (1.6 - 0.62) / (1.6 - 0.52) * 0.3e-6
    assert length == pytest.approx(crossing - 1.0e-6, abs=2e-9)


def test_n1_kick_without_a_peak_is_zero():
    time = np.arange(0, 5e-6, 1e-9)
    n1 = np.full(len(time), 0.62)
    assert blocks.n1_kick(time, n1, 1e-6) == (0.62, 0.0)


def test_n1_kick_below_its_threshold_is_zero():
    # 40 mV above the final level, under KICK_MIN_V
    time, n1 = kick_wave(1.1e-6, 1.4e-6, peak=0.66)
    assert blocks.n1_kick(time, n1, 1.0e-6) == (pytest.approx(0.62, abs=1e-3), 0.0)


def test_n1_kick_that_never_returns_fails():
    # n1 settles at 1.0 V from its peak and never passes below it
    time = np.arange(0, 5e-6, 1e-9)
    n1 = np.interp(time, [0, 1.1e-6, 2e-6, 5e-6], [0.0, 1.6, 1.0, 1.0])
    with pytest.raises(MeasureError):
        blocks.n1_kick(time, n1, 1.0e-6)


def test_wake_deck_keeps_the_wakeup_bench():
    text = blocks.wake_deck("header.spice", "netlist.spice")
    with open(blocks.WAKEUP) as handle:
        bench = handle.read()
    for line in bench.splitlines():
        if line.startswith(("vdd", "vsrc", "vena", "rena", "rkeep", "vkeep", "xdut", "tran")):
            assert line in text
    assert ".include header.spice" in text and "wrdata tail.txt itail v(xdut.xcore.n1) v(xdut.bias_wait)" in text


def test_chop_deck_keeps_the_chop_bench_at_one_temperature():
    text = blocks.chop_deck("header.spice", "netlist.spice")
    with open(blocks.CHOP) as handle:
        bench = handle.read()
    for line in bench.splitlines():
        if line.startswith(("vdd", "vchop", "vclk", "rclk", "rchop", "xdut", "XCbus", "vb")):
            assert line in text
    assert text.splitlines()[0] == bench.splitlines()[0]
    assert "option temp" not in text and text.count("tran ") == 1
    assert "vsrc  src  0   1.1\n" in text and ".param settle  = 6\n" in text and "tran 10n 82u 0 10n" in text


def test_chop_deck_of_a_changed_bench_fails(monkeypatch, tmp_path):
    path = os.path.join(tmp_path, "chop.sp")
    with open(path, "w") as handle:
        handle.write("Changed bench\n.include cells/arbquad.spice\n.control\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "CHOP", path)
    with pytest.raises(MeasureError):
        blocks.chop_deck("header.spice", "netlist.spice")


def chop_wave(folder, plain, first, later, residual, clock_sign=1):
    """A chop run: plain offset before 2 us, phase levels +/- first in the
    first period and +/- later from the second, about residual, with the
    clock rising at 7 us, 17 us and so on."""
    time = np.arange(0, 82e-6, 10e-9)
    clock = np.where(((time - 7e-6) % 10e-6 < 5e-6) & (time >= 7e-6), 1.8, 0.0)
    high = clock > 0.9
    swing = np.where(time < 12e-6, first, later)
    offset = np.where(time < 2e-6, plain, residual + np.where(high, -1, 1) * clock_sign * swing)
    vin = np.full(len(time), 1.1)
    path = os.path.join(folder, "chop.txt")
    np.savetxt(path, np.column_stack([time, vin, time, vin + offset, time, clock, time, np.full(len(time), 450e-6)]))


def test_chop_figures_of_a_known_wave(tmp_path):
    chop_wave(str(tmp_path), 0.4e-3, 0.3e-3, 0.1e-3, 0.05e-3)
    parameters, transistors = blocks.chop_figures(str(tmp_path))
    assert parameters["chop_share"] == pytest.approx(0.75, rel=0.01)
    assert parameters["chop_residual"] == pytest.approx(0.05e-3 - 0.25 * 0.4e-3, abs=1e-6)
    assert parameters["chop_ripple_share"] == pytest.approx(0.2e-3 / 0.6e-3, rel=0.01)
    assert transistors["chop_ripple_mv"] == pytest.approx(0.2, rel=0.01)
    assert transistors["chop_offset_mv"] == pytest.approx(0.05, abs=1e-3)
    assert transistors["chop_plain_mv"] == pytest.approx(0.4, rel=0.01)


def test_chop_figures_of_a_reversed_phase(tmp_path):
    chop_wave(str(tmp_path), 0.4e-3, 0.3e-3, 0.1e-3, 0.05e-3, clock_sign=-1)
    parameters, _ = blocks.chop_figures(str(tmp_path))
    assert parameters["chop_share"] == pytest.approx(-0.75, rel=0.01)
    assert parameters["chop_ripple_share"] == pytest.approx(0.2e-3 / 0.6e-3, rel=0.01)


def test_chop_figures_without_a_plain_offset_fail(tmp_path):
    chop_wave(str(tmp_path), 0.0, 0.3e-3, 0.1e-3, 0.05e-3)
    with pytest.raises(MeasureError):
        blocks.chop_figures(str(tmp_path))


def test_chop_figures_with_a_still_clock_fail(tmp_path):
    chop_wave(str(tmp_path), 0.4e-3, 0.3e-3, 0.1e-3, 0.05e-3)
    path = os.path.join(str(tmp_path), "chop.txt")
    data = np.loadtxt(path)
    data[:, 5] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasureError):
        blocks.chop_figures(str(tmp_path))


def test_chop_figures_of_a_missing_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        blocks.chop_figures(str(tmp_path))


def test_wake_deck_of_a_changed_bench_fails(monkeypatch, tmp_path):
    path = os.path.join(tmp_path, "wakeup.sp")
    with open(path, "w") as handle:
        handle.write("Changed bench\n.include cells/arbquad.spice\n.end\n")
    monkeypatch.setattr(blocks, "WAKEUP", path)
    with pytest.raises(MeasureError):
        blocks.wake_deck("header.spice", "netlist.spice")


# ------------------------------------------------------------------------
# Transistor step and mismatch samples
# ------------------------------------------------------------------------

def step_wave(rise, fall):
    """Bus ramps of known slope after each input edge, from a level 0.5 mV
    above the input, then flat."""
    time = np.arange(0, blocks.STEP_STOP_US * 1e-6, 2e-9)
    source = np.interp(time * 1e6, *zip(*[(0, 1.0), (5.0, 1.0), (5.01, 1.2), (15.0, 1.2), (15.01, 1.0), (25.0, 1.0)]))
    up = 1.0005 + np.clip((time - 5.05e-6) * rise * 1e6, 0, 0.2)
    down = 1.2005 - np.clip((time - 15.05e-6) * fall * 1e6, 0, 0.2)
    return time, source, np.where(time < 15.05e-6, up, down)


@pytest.mark.parametrize("rise, fall", [(1.65, 1.45), (1.45, 1.65)])
def test_slew_rates_of_known_ramps_in_both_orders(rise, fall):
    time, source, vout = step_wave(rise, fall)
    assert blocks.slew_rates(time, source, vout) == pytest.approx((rise, fall), rel=1e-3)


def test_slew_of_a_bus_that_stops_short_fails():
    time, source, vout = step_wave(1.65, 1.45)
    vout = np.minimum(vout, 1.1)
    with pytest.raises(MeasureError):
        blocks.slew_rates(time, source, vout)


def test_slew_without_a_falling_step_fails():
    time, source, vout = step_wave(1.65, 1.45)
    with pytest.raises(MeasureError):
        blocks.slew_rates(time, np.where(time > 15e-6, 1.2, source), vout)


def test_step_source_matches_the_model_step():
    assert blocks.step_source() == "0u 1 5u 1 5.01u 1.2 15u 1.2 15.01u 1"


def test_offset_spread_of_known_samples():
    assert blocks.offset_spread([1e-3, -1e-3, 3e-3, -3e-3]) == pytest.approx(np.std([1, -1, 3, -3], ddof=1) * 1e-3)


@pytest.mark.parametrize("offsets", [[2e-3], [1e-3, 1e-3, 1e-3]])
def test_offset_spread_of_one_or_equal_samples_fails(offsets):
    with pytest.raises(MeasureError):
        blocks.offset_spread(offsets)


HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 reltol=1e-4\n"


def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    path = os.path.join(tmp_path, "header.spice")
    with open(path, "w") as handle:
        handle.write(HEADER)
    text = blocks.mismatch_header(path, 17)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=17 reltol=1e-4\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text


@pytest.mark.parametrize("text", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), HEADER.replace(".option seed=1", ".option")])
def test_mismatch_header_without_its_switch_or_seed_fails(tmp_path, text):
    path = os.path.join(tmp_path, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(MeasureError):
        blocks.mismatch_header(path, 2)


def test_mismatch_header_that_is_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.mismatch_header(os.path.join(tmp_path, "none.spice"), 2)


def test_logic_count_reads_one_line():
    assert logic.count("checks = 12\nfailures = 3\n", "failures", "test") == 3


@pytest.mark.parametrize("text", ["checks = 12\n", "failures = 3\nfailures = 0\n", "failures = x\n"])
def test_logic_count_missing_or_doubled_fails(text):
    with pytest.raises(MeasureError):
        logic.count(text, "failures", "test")


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

@pytest.mark.parametrize("bench", [model, logic])
def test_bench_without_environment_fails(bench, monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        bench.run(str(tmp_path))


def test_run_deck_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not installed"):
        blocks.run_deck(str(tmp_path), "empty", "* empty\n.end\n")


def test_run_deck_with_an_error_in_its_log_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(MeasureError):
        blocks.run_deck(str(tmp_path), "broken", "Broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")


def test_run_icarus_without_iverilog_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not installed"):
        blocks.run_icarus(str(tmp_path), "none", [blocks.MODEL])


def test_model_with_a_missing_parameter_fails(tmp_path):
    path = os.path.join(tmp_path, "params.txt")
    with open(KNOWN) as source, open(path, "w") as handle:
        handle.writelines(line for line in source if not line.startswith("c_miller"))
    with pytest.raises(MeasureError):
        model.model_figures(str(tmp_path), path, 1.0)


def test_model_figures_of_a_known_integrator(tmp_path):
    figures = model.model_figures(str(tmp_path), KNOWN, 1.0)
    for tag in ("1p0", "1p2"):
        assert figures[f"gain_db_{tag}"] == pytest.approx(20 * math.log10(1e-4 / 1e-7 * 5e-3 / 4e-5), abs=0.01)
        assert figures[f"ugf_mhz_{tag}"] == pytest.approx(1e-4 / (2 * math.pi * 5e-12) / 1e6, rel=0.01)
        assert figures[f"pm_deg_{tag}"] == pytest.approx(89.5, abs=1.0)

    # Miller slew through a tanh pair: t80 - t20 = (c / gm1) ln(sinh 1.6 / sinh 0.4)
    expected = 0.12 / (5e-12 / 1e-4 * math.log(math.sinh(1.6) / math.sinh(0.4))) / 1e6
    assert figures["slew_rise_v_per_us"] == pytest.approx(expected, rel=0.03)
    assert figures["slew_fall_v_per_us"] == pytest.approx(expected, rel=0.03)
    assert figures["lsb_mv"] == pytest.approx(1.0)
    assert figures["range_low_mv"] == pytest.approx(-16.0)
    assert figures["range_high_mv"] == pytest.approx(15.0)
    assert figures["residual_mv"] == pytest.approx(0.5, abs=0.006)

    # wake-up: t_wake, then the tanh slew from 1.0 V into the 1 mV band
    # round 1.2 V, t = (c / gm1) ln(sinh(gm1 0.2 / i_tail) / sinh(gm1 1 mV / i_tail))
    expected = 1e-6 + 5e-12 / 1e-4 * math.log(math.sinh(1e-4 * 0.2 / 1e-5) / math.sinh(1e-4 * 1e-3 / 1e-5))
    assert figures["wake_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["wake_overshoot_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["run_idd_ua"] == pytest.approx(450.0)
    assert figures["sleep_idd_na"] == pytest.approx(3.0)
    assert figures["chop_ripple_mv"] == pytest.approx(0.0, abs=1e-6)


def changed(folder, changes):
    """The known case with entries changed at both inputs."""
    path = os.path.join(folder, "changed.txt")
    with open(KNOWN) as source, open(path, "w") as handle:
        for line in source:
            words = line.split()
            if words and words[0] in changes:
                line = f"{words[0]} {changes[words[0]]:.9e} {changes[words[0]]:.9e}\n"
            handle.write(line)
    return path


@pytest.mark.parametrize("changes, ripple, residual", [
    ({"offset_reset": 1e-3}, 2.0, 0.0),
    ({"offset_reset": -1e-3, "chop_ripple_share": 0.25, "chop_residual": 0.2e-3}, 0.5, 0.2),
    ({"offset_reset": 1e-3, "chop_share": 0.5}, 1.0, 0.5),
])
def test_chop_ripple_and_residual_of_known_offsets(tmp_path, changes, ripple, residual):
    figures = model.model_figures(str(tmp_path), changed(str(tmp_path), changes), 1.0)
    assert figures["chop_ripple_mv"] == pytest.approx(ripple, rel=0.01)
    assert figures["chop_residual_mv"] == pytest.approx(residual, abs=0.02 * ripple + 1e-3)


def test_wake_up_follows_its_bias_start(tmp_path):
    late = model.model_figures(str(tmp_path), changed(str(tmp_path), {"t_wake": 3e-6}), 1.0)
    early = model.model_figures(str(tmp_path), KNOWN, 1.0)
    assert late["wake_us"] - early["wake_us"] == pytest.approx(2.0, abs=0.01)


def fake_reset_test(folder, output):
    path = os.path.join(folder, "reset_test")
    with open(path, "w") as handle:
        handle.write(f"#!/bin/sh\nprintf '{output}'\n")
    os.chmod(path, 0o755)
    return path


def test_reset_unknowns_reads_the_count(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "RESET_TEST", fake_reset_test(tmp_path, "reset_unknowns = 2\\n"))
    assert logic.reset_unknowns(str(tmp_path)) == 2


@pytest.mark.parametrize("output", ["", "reset_unknowns = \\n", "unknown output at 5\\n"])
def test_reset_test_without_its_count_fails(monkeypatch, tmp_path, output):
    monkeypatch.setattr(logic, "RESET_TEST", fake_reset_test(tmp_path, output))
    with pytest.raises(MeasureError):
        logic.reset_unknowns(str(tmp_path))


def test_missing_reset_test_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "RESET_TEST", os.path.join(tmp_path, "missing"))
    with pytest.raises(MeasureError):
        logic.reset_unknowns(str(tmp_path))


# ------------------------------------------------------------------------
# Wrong models against the transistors
# ------------------------------------------------------------------------

TT_PARAMETERS = os.path.join(CASES, "model_params_tt.txt")
TT_TRANSISTORS = os.path.join(CASES, "model_transistors_tt.txt")


def read_case(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


def model_rows():
    """Bounds of the rows on the model bench's figures, as the sign-off
    configuration and its locked limits give them."""
    rows = {}
    for name in ("arbquad.toml", "arbquad.limits.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["figure"].startswith("model."):
                    rows[spec["name"]] = (spec["figure"][len("model."):], spec.get("min"), spec.get("max"))
    return rows


def missed_rows(figures):
    return [name for name, (figure, low, high) in model_rows().items() if figure in figures
            and ((low is not None and figures[figure] < low) or (high is not None and figures[figure] > high))]


def unmeasured_rows(figures):
    return [name for name, (figure, _, _) in model_rows().items() if figure not in figures]


# A model without the wait returns the drivers when the bias starts, where
# the tail current reaches a quarter of its final value (0.35 us at tt).
WAKE_BIAS_START = 0.35e-6


def wrong_model(folder, name, change):
    """The tt case with one entry changed at both inputs."""
    path = os.path.join(folder, "params.txt")
    with open(TT_PARAMETERS) as source, open(path, "w") as handle:
        for line in source:
            words = line.split()
            if words and words[0] == name:
                line = f"{name} {change(float(words[1])):.9e} {change(float(words[2])):.9e}\n"
            handle.write(line)
    return path


def against_transistors(folder, parameters):
    measured = read_case(TT_TRANSISTORS)
    loops = {vin: {key: measured[f"{key}_{model.tag(vin)}"] for key in ("gain_db", "ugf_hz", "pm_deg")}
             for vin in blocks.INPUTS}
    transistors = {f"slew_{edge}_v_per_us": measured[f"slew_{edge}_v_per_us"] for edge in model.SLEW_EDGES}
    transistors.update({name: measured[name] for name in ("wake_us", "wake_overshoot_mv", "wake_low_v", "sleep_bus_v",
                                                          "chop_ripple_mv")})
    return model.compare(model.model_figures(str(folder), parameters, measured["sleep_bus_v"]), loops, CHECKS, transistors)


def test_model_rows_cover_the_errors_against_the_transistors():
    figures = {figure for figure, _, _ in model_rows().values()}
    assert {"ugf_error_pct", "gain_error_db", "pm_error_deg", "slew_rise_error_pct", "slew_fall_error_pct",
            "wake_error_pct", "chop_ripple_error_pct"} <= figures


def test_committed_tt_model_meets_every_model_row(tmp_path):
    figures = against_transistors(tmp_path, TT_PARAMETERS)
    assert missed_rows(figures) == []
    assert unmeasured_rows(figures) == []


@pytest.mark.parametrize("name, change, expected", [
    ("gm_s2", lambda value: 0.0, "model_gain_error"),
    ("c_bus", lambda value: 1e-15, "model_pm_error"),
    ("c_miller", lambda value: 1.12 * value, "model_pm_error"),
    ("t_wake", lambda value: WAKE_BIAS_START, "model_wake_error"),
    ("chop_ripple_share", lambda value: 0.5 * value, "model_chop_ripple_error"),
], ids=["four-stage path removed", "bus capacitance near zero", "miller capacitance 12 % high",
        "wake-up wait left out", "chop ripple halved"])
def test_wrong_model_fails_a_row(tmp_path, name, change, expected):
    figures = against_transistors(tmp_path, wrong_model(str(tmp_path), name, change))
    assert expected in missed_rows(figures)


def test_model_unstable_at_dc_fails(tmp_path):
    with pytest.raises(MeasureError, match="degrees at"):
        against_transistors(tmp_path, wrong_model(str(tmp_path), "gm_n2h", lambda value: -value))


# ------------------------------------------------------------------------
# Comparator threshold and decision noise
# ------------------------------------------------------------------------

def comparator_sweep(threshold, supply=1.8):
    sweep = np.arange(-1.5e-6, 1.5e-6 + 1e-12, 2e-9)
    return sweep, np.where(sweep < threshold, supply, 0.0)


def test_comparator_offset_of_a_known_threshold():
    # follower: 1.04 mV at no probe, -10 mV per uA; cmp falls at 55 nA
    sweep, cmp = comparator_sweep(55e-9)
    offset = blocks.comparator_offset(np.array([0.0, 200e-9]), np.array([1.04e-3, -0.96e-3]), sweep, cmp, 1.8, -0.44e-3)
    # the crossing lies half way between the samples at 54 nA and 56 nA
    assert offset == pytest.approx(1.04e-3 - 10e3 * 55e-9 - 0.44e-3, abs=1e-7)


@pytest.mark.parametrize("threshold, expected", [(30e-9, 0.25e-3), (80e-9, -0.25e-3)])
def test_comparator_offset_follows_its_threshold_in_both_directions(threshold, expected):
    sweep, cmp = comparator_sweep(threshold)
    offset = blocks.comparator_offset(np.array([0.0, 200e-9]), np.array([1.04e-3, -0.96e-3]), sweep, cmp, 1.8, -0.44e-3)
    assert offset == pytest.approx(expected + 0.05e-3, abs=2e-5)


def test_comparator_that_never_falls_fails_its_threshold():
    sweep, _ = comparator_sweep(0.0)
    with pytest.raises(MeasureError):
        blocks.comparator_offset(np.array([0.0, 200e-9]), np.array([1e-3, -1e-3]), sweep, np.full(len(sweep), 1.8), 1.8, -0.44e-3)


def test_comparator_offset_with_a_rising_follower_fails():
    sweep, cmp = comparator_sweep(55e-9)
    with pytest.raises(MeasureError):
        blocks.comparator_offset(np.array([0.0, 200e-9]), np.array([-1e-3, 1e-3]), sweep, cmp, 1.8, -0.44e-3)


def test_decision_noise_of_a_white_density():
    freq = np.logspace(2, 9, 7001)
    sigma = blocks.decision_noise(freq, np.full(len(freq), 100e-9), 1.5e-6)
    # white noise through sinc^2 of T has a bandwidth of 1 / (2 T)
    assert sigma == pytest.approx(100e-9 * math.sqrt(1 / (2 * 1.5e-6)), rel=0.02)
    assert blocks.decision_noise(freq, np.full(len(freq), 200e-9), 1.5e-6) == pytest.approx(2 * sigma)


def test_decision_noise_leaves_out_noise_slower_than_a_trim():
    freq = np.logspace(2, 9, 7001)
    slow = np.where(freq < 1 / blocks.TRIM_WINDOW, 1e-3, 100e-9)
    white = blocks.decision_noise(freq, np.full(len(freq), 100e-9), 1.5e-6)
    assert blocks.decision_noise(freq, slow, 1.5e-6) == pytest.approx(white, rel=0.01)


def test_decision_noise_of_a_short_sweep_fails():
    freq = np.logspace(2, 5, 301)
    with pytest.raises(MeasureError):
        blocks.decision_noise(freq, np.full(len(freq), 100e-9), 1.5e-6)
