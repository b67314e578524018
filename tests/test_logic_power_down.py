# ------------------------------------------------------------------------
# test_logic_power_down.py power-down cases of the reset test log
# ------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_log(folder, text):
    with open(os.path.join(folder, "reset_test.log"), "w") as handle:
        handle.write(text)


def test_counts_are_read(tmp_path):
    write_log(tmp_path, "power_down_cuts = 62\npower_down_requests = 7\nreset_unknowns = 0\n")
    assert logic.power_down_cases(str(tmp_path)) == {"power_down_cuts": 62, "power_down_requests": 7}


@pytest.mark.parametrize("text", ["power_down_cuts = 0\npower_down_requests = 7\n",
                                  "power_down_cuts = 7\npower_down_requests = 0\n"])
def test_a_case_never_met_fails(tmp_path, text):
    write_log(tmp_path, text + "reset_unknowns = 0\n")
    with pytest.raises(MeasureError):
        logic.power_down_cases(str(tmp_path))


@pytest.mark.parametrize("text", ["", "power_down_cuts = 62\nreset_unknowns = 0\n",
                                  "power_down_cuts = 6x\npower_down_requests = 7\n",
                                  "power_down_cuts = 1\npower_down_cuts = 2\npower_down_requests = 7\n"])
def test_missing_or_garbled_count_fails(tmp_path, text):
    write_log(tmp_path, text)
    with pytest.raises(MeasureError):
        logic.power_down_cases(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic.power_down_cases(str(tmp_path))


def test_reset_test_meets_both_cases(tmp_path):
    logic.reset_unknowns(str(tmp_path))
    cases = logic.power_down_cases(str(tmp_path))
    assert cases["power_down_cuts"] > 0 and cases["power_down_requests"] > 0
