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
    return "\n".join(f"draw {index} offset {offset:.6f} code {code} residual {residual:.6f}"
                     for index, (offset, code, residual) in enumerate(rows)) + "\n"


def test_draws_repeat_with_their_seed_and_keep_their_sigma():
    first = trim_yield.draw_mismatch(3, 20000, 2.23e-3, 0.02)
    second = trim_yield.draw_mismatch(3, 20000, 2.23e-3, 0.02)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert np.std(first[0]) == pytest.approx(2.23e-3, rel=0.02)
    assert np.std(first[1]) == pytest.approx(0.02, rel=0.02)
    assert first[1].shape == (20000, trim_yield.UNITS)


def test_draws_differ_between_seeds():
    assert not np.array_equal(trim_yield.draw_mismatch(1, 10, 1e-3, 0.02)[0], trim_yield.draw_mismatch(2, 10, 1e-3, 0.02)[0])


def test_draw_file_holds_one_offset_and_32_errors_a_line(tmp_path):
    path = os.path.join(tmp_path, "draws.txt")
    offsets, errors = trim_yield.draw_mismatch(1, 3, 1e-3, 0.02)
    trim_yield.write_draws(path, offsets, errors, "test")
    rows = [line.split() for line in open(path) if not line.startswith("#")]
    assert len(rows) == 3 and all(len(row) == 33 for row in rows)
    assert float(rows[1][0]) == pytest.approx(offsets[1])


def test_results_in_draw_order():
    offsets, codes, residuals = trim_yield.read_results(lines([(1.5, 14, 0.2), (-3.0, 19, -0.4)]), 2)
    assert list(codes) == [14, 19]
    assert residuals == pytest.approx([0.2, -0.4])
    assert offsets == pytest.approx([1.5, -3.0])


@pytest.mark.parametrize("text, count", [
    ("draw 0 offset 1.0 code 3 residual x\n", 1),
    ("draw 0 offset 1.0 code 3\n", 1),
    ("draw 1 offset 1.0 code 3 residual 0.1\ndraw 0 offset 1.0 code 3 residual 0.1\n", 2),
    ("draw 0 offset 1.0 code 3 residual 0.1\n", 2),
    ("draw 0 offset 1.0 code 3 residual nan\n", 1),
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
