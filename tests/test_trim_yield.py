# ------------------------------------------------------------------------
# test_trim_yield.py       known-answer tests of the trim-yield sweep
# ------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_yield  # noqa: E402
from measure import MeasureError  # noqa: E402


def lines(rows):
    return "\n".join(f"draw {index} offset {offset:.6f} code {code} residual {low:.6f} {mid:.6f} {high:.6f}"
                     for index, (offset, code, (low, mid, high)) in enumerate(rows)) + "\n"


def test_draws_repeat_with_their_seed_and_keep_their_sigma():
    first = trim_yield.draw_mismatch(3, 20000, 2.23e-3, 0.02)
    second = trim_yield.draw_mismatch(3, 20000, 2.23e-3, 0.02)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert np.std(first[0]) == pytest.approx(2.23e-3, rel=0.02)
    assert np.std(first[1]) == pytest.approx(0.02, rel=0.02)
    assert first[1].shape == (20000, trim_yield.UNITS)


def test_draws_differ_between_seeds():
    assert not np.array_equal(trim_yield.draw_mismatch(1, 10, 1e-3, 0.02)[0], trim_yield.draw_mismatch(2, 10, 1e-3, 0.02)[0])


def test_comparator_draws_keep_their_mean_sigma_and_noise():
    _, _, thresholds, decisions = trim_yield.draw_mismatch(4, 20000, 2e-3, 0.02, (30e-6, 50e-6), 60e-6)
    assert np.mean(thresholds) == pytest.approx(30e-6, abs=2e-6)
    assert np.std(thresholds) == pytest.approx(50e-6, rel=0.02)
    assert decisions.shape == (20000, trim_yield.DECISIONS)
    assert np.std(decisions) == pytest.approx(60e-6, rel=0.02)


def test_draw_file_holds_offset_errors_threshold_and_noise_a_line(tmp_path):
    path = os.path.join(tmp_path, "draws.txt")
    drawn = trim_yield.draw_mismatch(1, 3, 1e-3, 0.02, (10e-6, 40e-6), 50e-6)
    trim_yield.write_draws(path, *drawn, "test")
    rows = [line.split() for line in open(path) if not line.startswith("#")]
    assert len(rows) == 3 and all(len(row) == 1 + trim_yield.UNITS + 1 + trim_yield.DECISIONS for row in rows)
    assert float(rows[1][0]) == pytest.approx(drawn[0][1])
    assert float(rows[2][33]) == pytest.approx(drawn[2][2], rel=1e-6)
    assert float(rows[0][38]) == pytest.approx(drawn[3][0][4], rel=1e-6)


def test_results_in_draw_order_with_three_readings():
    offsets, codes, residuals = trim_yield.read_results(lines([(1.5, 14, (0.1, 0.2, 0.3)), (-3.0, 19, (-0.4, -0.5, 0.6))]), 2)
    assert list(codes) == [14, 19]
    assert residuals == pytest.approx(np.array([[0.1, 0.2, 0.3], [-0.4, -0.5, 0.6]]))
    assert offsets == pytest.approx([1.5, -3.0])


@pytest.mark.parametrize("text, count", [
    ("draw 0 offset 1.0 code 3 residual 0.1 x 0.1\n", 1),
    ("draw 0 offset 1.0 code 3 residual 0.1\n", 1),
    ("draw 0 offset 1.0 code 3\n", 1),
    ("draw 1 offset 1.0 code 3 residual 0.1 0.1 0.1\ndraw 0 offset 1.0 code 3 residual 0.1 0.1 0.1\n", 2),
    ("draw 0 offset 1.0 code 3 residual 0.1 0.1 0.1\n", 2),
    ("draw 0 offset 1.0 code 3 residual 0.1 nan 0.1\n", 1),
])
def test_garbled_missing_or_unordered_results_fail(text, count):
    with pytest.raises(MeasureError):
        trim_yield.read_results(text, count)


@pytest.mark.parametrize("sign", [1, -1])
def test_summary_counts_failures_of_either_sign(sign):
    residuals = np.array([0.1, -0.3, sign * 1.2, 0.99, -1.01 * sign])
    result = trim_yield.summarize(np.zeros(5), np.array([16, 15, 0, 17, 31]), residuals)
    assert result["passed"] == 3
    assert result["yield_pct"] == pytest.approx(60.0)
    assert result["worst_mv"] == pytest.approx(1.2)
    assert [failure[0] for failure in result["failures"]] == [2, 4]
    assert result["end_codes"] == 2


def test_summary_of_a_clean_run():
    result = trim_yield.summarize(np.zeros(4), np.full(4, 16), np.array([0.5, -0.5, 0.25, -0.25]))
    assert result["yield_pct"] == 100.0
    assert result["mean_mv"] == pytest.approx(0.0)
    assert result["percentiles_mv"][50] == pytest.approx(0.375)
    assert not result["failures"]


def test_histogram_keeps_outliers_in_the_outer_bins():
    edges, counts = trim_yield.histogram(np.array([-5.0, 0.05, 0.05, 3.0]))
    assert counts.sum() == 4
    assert counts[0] == 1 and counts[-1] == 1


def test_unknown_corner_is_refused(capsys):
    assert trim_yield.main(["trim_yield.py", "nokit_corner"]) == 2
    assert "no seed" in capsys.readouterr().err


def test_model_bench_without_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="not installed"):
        trim_yield.model_parameters("tt", os.path.join(tmp_path, "model"))


@pytest.mark.parametrize("readings", [[[0.2, -0.9, 0.5]], [[0.5, 0.2, -0.9]], [[-0.9, 0.5, 0.2]]])
def test_worst_reading_keeps_its_sign_wherever_it_lies(readings):
    assert trim_yield.worst_signed(np.array(readings)) == pytest.approx([-0.9])


def test_summary_fails_a_draw_on_its_worst_input():
    readings = np.array([[0.3, 0.4, 1.05], [-1.2, 0.1, 0.2], [0.5, 0.5, 0.5]])
    result = trim_yield.summarize(np.zeros(3), np.array([16, 16, 16]), readings)
    assert [failure[0] for failure in result["failures"]] == [0, 1]
    assert result["worst_by_input_mv"] == pytest.approx([1.2, 0.5, 1.05])
    assert result["bound_pct"] is None


def test_bound_of_no_failure_in_10000_draws():
    assert trim_yield.failure_bound(10000) * 100 == pytest.approx(0.0300, abs=5e-5)
    assert trim_yield.failure_bound(1000) * 100 == pytest.approx(0.299, abs=5e-4)
    assert trim_yield.summarize(np.zeros(2), np.full(2, 16), np.array([0.1, -0.2]))["bound_pct"] == pytest.approx(77.64, abs=0.01)


def test_bound_with_failures_is_refused():
    with pytest.raises(MeasureError):
        trim_yield.failure_bound(10000, failures=1)


KNOWN = os.path.join(ROOT, "tests", "cases", "model_params.txt")


def test_testbench_trims_known_draws_and_applies_the_comparator(tmp_path):
    # Known case: steps of 1 mV and an extra unit of -0.5 mV, so an offset of
    # -0.7 mV ends at code 17 (+0.3 mV) unless the comparator's threshold or
    # the noise of the last decision lies below -0.2 mV.
    path = os.path.join(tmp_path, "draws.txt")
    offsets = np.array([-0.7e-3, -0.7e-3, -0.7e-3])
    errors = np.zeros((3, trim_yield.UNITS))
    thresholds = np.array([0.0, -0.4e-3, 0.0])
    decisions = np.zeros((3, trim_yield.DECISIONS))
    decisions[2, 0] = -0.4e-3
    trim_yield.write_draws(path, offsets, errors, thresholds, decisions, "known draws")
    text = trim_yield.model_blocks.run_model_testbench(str(tmp_path), "trim_yield", trim_yield.TESTBENCH,
                                                       [f"+arbquad_params={KNOWN}", f"+draws={path}"])
    _, codes, residuals = trim_yield.read_results(text, 3)
    assert list(codes) == [17, 16, 16]
    assert residuals == pytest.approx(np.array([[0.3] * 3, [-0.7] * 3, [-0.7] * 3]), abs=1e-3)
