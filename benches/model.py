#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py                 real-number model against the transistors
# ------------------------------------------------------------------------
"""Runs the block benches at one corner, writes the model's parameter file,
and prints the model's figures beside its errors against the transistor
follower loop, step and mismatch samples of the same run."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_blocks  # noqa: E402
from measure import MeasureError, loop_margins, read_wrdata, report  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "model_figures.sv")

TRIM_FIGURES = ("slew_rise_v_per_us", "slew_fall_v_per_us", "lsb_mv", "range_low_mv", "range_high_mv", "residual_mv")
SLEW_EDGES = ("rise", "fall")
MODE_FIGURES = ("wake_us", "wake_overshoot_mv", "wake_low_v", "run_idd_ua", "sleep_idd_na", "chop_ripple_mv",
                "chop_residual_mv")

# Relative errors are taken against the larger of the transistor figure and
# a floor, so that a figure near zero cannot blow its error up.
WAKE_FLOOR_US = 0.5
CHOP_RIPPLE_FLOOR_MV = 0.05


def tag(vin):
    return f"{vin:.1f}".replace(".", "p")


def compare(model, loops, checks, transistors):
    """Figures of the bench from the model's figures at each input, the
    transistor loops, the DAC checks and the transistor step. Each worst is
    taken over the inputs."""
    errors = []
    for vin, loop in loops.items():
        transistor = loop["ugf_hz"] / 1e6
        errors.append(abs(model[f"ugf_mhz_{tag(vin)}"] - transistor) / transistor * 100)
    figures = {
        "ugf_error_pct": max(errors),
        "model_gain_db": min(model[f"gain_db_{tag(vin)}"] for vin in loops),
        "model_ugf_mhz": min(model[f"ugf_mhz_{tag(vin)}"] for vin in loops),
        "model_pm_deg": min(model[f"pm_deg_{tag(vin)}"] for vin in loops),
    }
    for name in TRIM_FIGURES:
        figures[f"model_{name}"] = model[name]
    figures["transistor_ugf_mhz"] = min(loop["ugf_hz"] for loop in loops.values()) / 1e6
    figures["gain_error_db"] = max(abs(model[f"gain_db_{tag(vin)}"] - loop["gain_db"]) for vin, loop in loops.items())
    figures["pm_error_deg"] = max(abs(model[f"pm_deg_{tag(vin)}"] - loop["pm_deg"]) for vin, loop in loops.items())
    for edge in SLEW_EDGES:
        measured = transistors[f"slew_{edge}_v_per_us"]
        if measured <= 0:
            raise MeasureError(f"the transistor step has no {edge} slew")
        figures[f"transistor_slew_{edge}_v_per_us"] = measured
        figures[f"slew_{edge}_error_pct"] = abs(model[f"slew_{edge}_v_per_us"] - measured) / measured * 100
    for name in MODE_FIGURES:
        figures[f"model_{name}"] = model[name]
    figures["transistor_wake_us"] = transistors["wake_us"]
    figures["transistor_wake_overshoot_mv"] = transistors["wake_overshoot_mv"]
    figures["transistor_wake_low_v"] = transistors["wake_low_v"]
    figures["wake_error_pct"] = relative_error(model["wake_us"], transistors["wake_us"], WAKE_FLOOR_US)

    if "chop_ripple_mv" not in transistors:
        raise MeasureError("the transistors' chop-mode ripple is missing")
    figures["transistor_chop_ripple_mv"] = transistors["chop_ripple_mv"]
    figures["chop_ripple_error_pct"] = relative_error(model["chop_ripple_mv"], transistors["chop_ripple_mv"],
                                                      CHOP_RIPPLE_FLOOR_MV)
    if "chop_offset_mv" in transistors:
        figures["transistor_chop_offset_mv"] = transistors["chop_offset_mv"]
    figures["dac_span_error_pct"] = max(abs(check["dac_span_mv"] - check["transistor_span_mv"]) / check["transistor_span_mv"] * 100
                                        for check in checks.values())
    return figures


def relative_error(model, transistor, floor):
    """Distance of a model figure from the transistors' in percent of the
    transistor figure, or of the floor where that is larger."""
    if transistor < 0:
        raise MeasureError("a transistor figure compared with the model is negative")
    return abs(model - transistor) / max(transistor, floor) * 100


def _loop(path):
    freq, (ratio,) = read_wrdata(path, 1, complex_values=True)
    return freq, ratio


def model_figures(folder, parameters, sleep_bus):
    """Figures of the model testbench, with the loop figures of each input
    taken from its sweep by the transistors' margin function. sleep_bus is
    the transistors' bus level in power-down, from which the model wakes."""
    try:
        text = model_blocks.run_model_testbench(folder, "model_figures", TESTBENCH,
                                                [f"+arbquad_params={parameters}", f"+sleep_bus={sleep_bus:.9g}"])
    except MeasureError:
        # A loop that is wrong at DC also stops the transients, so its
        # sweeps, written first, are read to name that cause where it is one.
        for vin in model_blocks.INPUTS:
            path = os.path.join(folder, f"model_loop_{tag(vin)}.txt")
            if os.path.isfile(path):
                loop_margins(*_loop(path))
        raise
    figures = model_blocks.parse_figures(text, list(TRIM_FIGURES) + list(MODE_FIGURES))
    for vin in model_blocks.INPUTS:
        loop = loop_margins(*_loop(os.path.join(folder, f"model_loop_{tag(vin)}.txt")))
        figures[f"gain_db_{tag(vin)}"] = loop["gain_db"]
        figures[f"ugf_mhz_{tag(vin)}"] = loop["ugf_hz"] / 1e6
        figures[f"pm_deg_{tag(vin)}"] = loop["pm_deg"]
    return figures


def run(folder):
    table, loops, checks, transistors, parameters = model_blocks.parameters_at_corner(folder, "model")
    figures = compare(model_figures(folder, parameters, transistors["sleep_bus_v"]), loops, checks, transistors)
    figures["cmp_delay_us"] = table["cmp_delay"][0] * 1e6
    figures["unit_sigma_pct"] = table["unit_sigma"][0] * 100
    figures["offset_sigma_mv"] = table["offset_sigma"][0] * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("model.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
