# ------------------------------------------------------------------------
# test_logic_slips.py      logic bench against planted sequence slips
# ------------------------------------------------------------------------

import glob
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
import model_blocks as blocks  # noqa: E402

KNOWN = os.path.join(ROOT, "tests", "cases", "model_params.txt")
SLIPS = sorted(glob.glob(os.path.join(ROOT, "tests", "logic", "slips", "*.patch")))
FAULT = os.path.join(ROOT, "tests", "faults", "trim_decision_sense.patch")


def bench_failures(folder, rtl):
    """Failures of the model testbench with the given trim logic, on the
    committed parameter case."""
    text = blocks.run_icarus(str(folder), "tb_arbquad_model",
                             [blocks.MODEL, rtl, blocks.CHOP_CLOCK, blocks.HARNESS, logic.TESTBENCH], [f"+arbquad_params={KNOWN}"])
    return logic.count(text, "failures", "the model testbench"), logic.count(text, "checks", "the model testbench")


def patched_copy(folder, patch):
    copy = os.path.join(folder, "copy")
    os.makedirs(os.path.join(copy, "rtl"))
    shutil.copy(blocks.TRIM_LOGIC, os.path.join(copy, "rtl"))
    with open(patch) as handle:
        done = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=copy, stdin=handle, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{os.path.basename(patch)} does not apply: {done.stdout}{done.stderr}")
    return os.path.join(copy, "rtl", "arbquad_trim.sv")


def test_slips_are_kept():
    assert [os.path.basename(path) for path in SLIPS] == ["cmp_one_flop.patch", "ena_one_flop.patch", "restart_keeps_code.patch",
                                                         "sleep_drops_search.patch", "wait_code.patch"]


@pytest.mark.parametrize("patch", SLIPS + [FAULT], ids=os.path.basename)
def test_slip_says_it_is_deliberate(patch):
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug")


def test_clean_logic_passes_the_bench(tmp_path):
    failures, checks = bench_failures(tmp_path, blocks.TRIM_LOGIC)
    assert failures == 0
    assert checks > 10000


@pytest.mark.parametrize("patch", SLIPS + [FAULT], ids=os.path.basename)
def test_slip_fails_the_bench(tmp_path, patch):
    failures, _ = bench_failures(tmp_path, patched_copy(str(tmp_path), patch))
    assert failures > 0
