#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic.py                 trim logic around the real-number model
# ------------------------------------------------------------------------
"""Takes the model's parameters from block benches at the given corner,
runs the self-checking testbench of the trim logic around the model, and
runs the reset test of the trim logic."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_blocks  # noqa: E402
from measure import MeasureError, report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "tests", "logic", "tb_arbquad_model.sv")
RESET_TEST = os.path.join(ROOT, "tests", "logic", "reset_test")
RESET_MINUTES = 10


def count(text, name, source):
    """The one 'name = N' line of a log, as an integer."""
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        raise MeasureError(f"{source} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def reset_unknowns(folder):
    """Runs the reset test; a missing count line fails, a count is reported
    whatever the exit status."""
    log = os.path.join(folder, "reset_test.log")
    try:
        done = subprocess.run([RESET_TEST], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=RESET_MINUTES * 60)
    except FileNotFoundError:
        raise MeasureError(f"{RESET_TEST} is missing") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the reset test ran longer than {RESET_MINUTES} minutes") from None
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    return count(done.stdout, "reset_unknowns", "the reset test")


def power_down_cases(folder):
    """How often the reset test cut a search by power-down and raised
    trim_start in power-down, from its log; a case never met fails."""
    log = os.path.join(folder, "reset_test.log")
    if not os.path.isfile(log):
        raise MeasureError(f"{log} is missing")
    with open(log) as handle:
        text = handle.read()
    cases = {}
    for case in ("power_down_cuts", "power_down_requests"):
        cases[case] = count(text, case, "the reset test")
        if cases[case] == 0:
            raise MeasureError(f"the reset test met no {case.replace('_', ' ')}")
    return cases


def run(folder):
    parameters = model_blocks.parameters_at_corner(folder, "logic", statistics=False)[4]
    text = model_blocks.run_model_testbench(folder, "tb_arbquad_model", TESTBENCH, [f"+arbquad_params={parameters}"])
    return {
        "failures": count(text, "failures", "the model testbench"),
        "checks": count(text, "checks", "the model testbench"),
        "reset_unknowns": reset_unknowns(folder),
        **power_down_cases(folder),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("logic.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
