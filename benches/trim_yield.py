#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_yield.py            trim yield over mismatch draws, per corner
# ------------------------------------------------------------------------
"""Runs the model bench at each corner for its parameters, trims fixed-seed
draws of input offset, DAC unit mismatch, comparator threshold and decision
noise with the trim logic around the model, and writes the yield against
1.0 mV at 1.0 V, 1.1 V and 1.2 V with every failure."""

import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "benches", "trim_yield.sv")
CONFIG = "signoff/arbquad.toml"

LIMIT_MV = 1.0
UNITS = 32
DECISIONS = 5
INPUTS = (1.0, 1.1, 1.2)
SEEDS = {"tt": 1, "slow_cold": 2, "slow_hot": 3, "fast_hot": 4, "fast_hot_low": 5}
CONFIDENCE = 0.95
PERCENTILES = (50, 90, 99, 99.9)
BIN_MV = 0.1
SIGNOFF_MINUTES = 30

DRAW = re.compile(r"^draw (\d+) offset (\S+) code (\d+) residual (\S+) (\S+) (\S+)$")


# ------------------------------------------------------------------------
# Draws and results
# ------------------------------------------------------------------------

def draw_mismatch(seed, count, offset_sigma, unit_sigma, comparator=(0.0, 0.0), noise=0.0):
    """Input offsets and comparator thresholds in volts, relative unit
    errors, and the noise of each decision in volts, one row per draw."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, offset_sigma, count)
    errors = generator.normal(0.0, unit_sigma, (count, UNITS))
    thresholds = generator.normal(comparator[0], comparator[1], count)
    decisions = generator.normal(0.0, noise, (count, DECISIONS))
    return offsets, errors, thresholds, decisions


def write_draws(path, offsets, errors, thresholds, decisions, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for offset, row, threshold, noise in zip(offsets, errors, thresholds, decisions):
            handle.write(f"{offset:.9e} " + " ".join(f"{value:.6e}" for value in row)
                         + f" {threshold:.6e} " + " ".join(f"{value:.6e}" for value in noise) + "\n")


def worst_signed(values):
    """The value of largest magnitude in each row, with its sign."""
    return values[np.arange(len(values)), np.argmax(np.abs(values), axis=1)]


def read_results(text, count):
    """Offsets, codes, and residuals at 1.0 V, 1.1 V and 1.2 V in mV from
    the testbench log, in draw order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("draw "):
            continue
        found = DRAW.match(line)
        try:
            rows.append((int(found.group(1)), float(found.group(2)), int(found.group(3)),
                         [float(found.group(index)) for index in (4, 5, 6)]))
        except (AttributeError, ValueError):
            raise MeasureError(f"cannot read the line '{line}'") from None
    if [row[0] for row in rows] != list(range(count)):
        raise MeasureError(f"the testbench reported {len(rows)} draws in some order, not draws 0 to {count - 1}")
    offsets = np.array([row[1] for row in rows])
    codes = np.array([row[2] for row in rows])
    residuals = np.array([row[3] for row in rows])
    if not np.all(np.isfinite(residuals)) or not np.all(np.isfinite(offsets)):
        raise MeasureError("the testbench reported a value that is not finite")
    return offsets, codes, residuals


def failure_bound(draws, failures=0, confidence=CONFIDENCE):
    """Upper bound on the failure rate at the given confidence, from the
    binomial distribution (Clopper-Pearson) for no failure in the draws."""
    if draws < 1 or failures != 0:
        raise MeasureError("the bound is stated for a run without failures")
    return 1 - (1 - confidence) ** (1 / draws)


def summarize(offsets, codes, readings, limit=LIMIT_MV):
    """Yield and spread of the worst reading of each draw."""
    readings = np.asarray(readings, dtype=float).reshape(len(readings), -1)
    residuals = worst_signed(readings)
    size = np.abs(residuals)
    failed = np.nonzero(size > limit)[0]
    return {
        "draws": len(residuals),
        "passed": int(len(residuals) - len(failed)),
        "yield_pct": 100.0 * (len(residuals) - len(failed)) / len(residuals),
        "mean_mv": float(np.mean(residuals)),
        "sigma_mv": float(np.std(residuals, ddof=1)),
        "percentiles_mv": {point: float(np.percentile(size, point)) for point in PERCENTILES},
        "worst_mv": float(np.max(size)),
        "end_codes": int(np.sum((codes == 0) | (codes == 31))),
        "worst_by_input_mv": [float(value) for value in np.max(np.abs(readings), axis=0)],
        "bound_pct": 100 * failure_bound(len(residuals)) if len(failed) == 0 else None,
        "residuals": residuals,
        "failures": [(int(index), float(offsets[index]), int(codes[index]), float(residuals[index])) for index in failed],
    }


def histogram(residuals):
    edges = np.arange(-LIMIT_MV - BIN_MV, LIMIT_MV + 2 * BIN_MV, BIN_MV)
    counts, _ = np.histogram(np.clip(residuals, edges[0], edges[-1] - 1e-9), edges)
    return edges, counts


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def model_parameters(corner, folder):
    """Runs the model bench at one corner and returns its parameter file."""
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    log = folder + ".log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", folder, "-j", "1"],
                                  cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise MeasureError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the model bench at {corner} ran longer than {SIGNOFF_MINUTES} minutes") from None
    if done.returncode != 0:
        raise MeasureError(f"the model bench at {corner} failed; see {log}")
    path = os.path.join(folder, "spec", "model", corner, model_blocks.PARAMETER_FILE)
    if not os.path.isfile(path):
        raise MeasureError(f"the model bench at {corner} wrote no {path}; see {log}")
    return path


def trim_corner(corner, folder, count):
    parameters = model_parameters(corner, os.path.join(folder, "model"))
    table = model_blocks.read_parameters(parameters)
    offset_sigma, unit_sigma = table["offset_sigma"][0], table["unit_sigma"][0]
    comparator = (table["cmp_offset"][0], table["cmp_offset_sigma"][0])
    noise = table["cmp_noise"][0]
    drawn = draw_mismatch(SEEDS[corner], count, offset_sigma, unit_sigma, comparator, noise)
    draws = os.path.join(folder, "draws.txt")
    write_draws(draws, *drawn, f"{count} draws at {corner}, seed {SEEDS[corner]}, offset sigma "
                               f"{offset_sigma * 1e3:.3f} mV, unit sigma {unit_sigma * 100:.3f} %, comparator threshold "
                               f"{comparator[0] * 1e6:.1f} uV with sigma {comparator[1] * 1e6:.1f} uV, decision noise "
                               f"{noise * 1e6:.1f} uV rms")
    text = model_blocks.run_model_testbench(folder, "trim_yield", TESTBENCH,
                                            [f"+arbquad_params={parameters}", f"+draws={draws}"])
    results = read_results(text, count)
    result = summarize(*results)
    result.update({"corner": corner, "seed": SEEDS[corner], "offset_sigma_mv": offset_sigma * 1e3,
                   "unit_sigma_pct": unit_sigma * 100, "parameters": parameters,
                   "cmp_offset_uv": comparator[0] * 1e6, "cmp_offset_sigma_uv": comparator[1] * 1e6,
                   "cmp_noise_uv": noise * 1e6,
                   "lsb_mv": (sum(table[f"bit_weight_{bit}"][0] + table[f"bit_weight_{bit}"][1] for bit in range(5)) / 2 / 31 * 1e3)})
    result["histogram"] = histogram(result["residuals"])
    return result


def report(results, command, started, finished, folder):
    lines = [f"# Trim yield, {command}", "",
             f"Run from {started} to {finished} UTC, results in {folder}.", ""]
    lines += ["| Corner | Seed | Offset sigma (mV) | Unit sigma (%) | Comparator threshold (uV) | Threshold sigma (uV) | "
              "Decision noise (uV rms) |",
              "|" + "---|" * 7]
    for result in results:
        lines.append(f"| {result['corner']} | {result['seed']} | {result['offset_sigma_mv']:.3f} | {result['unit_sigma_pct']:.2f} | "
                     f"{result['cmp_offset_uv']:.1f} | {result['cmp_offset_sigma_uv']:.1f} | {result['cmp_noise_uv']:.1f} |")
    lines.append("")
    lines += ["| Corner | Draws | Yield (%) | Bound at 95 % (%) | Mean (mV) | Sigma (mV) | "
              + " | ".join(f"P{point} of magnitude (mV)" for point in PERCENTILES)
              + " | " + " | ".join(f"Worst at {vin:.1f} V (mV)" for vin in INPUTS) + " | End codes | Failures |",
              "|" + "---|" * (8 + len(PERCENTILES) + len(INPUTS))]
    for result in results:
        bound = "" if result["bound_pct"] is None else f"{result['bound_pct']:.3f}"
        lines.append(f"| {result['corner']} | {result['draws']} | {result['yield_pct']:.3f} | {bound} | "
                     f"{result['mean_mv']:.4f} | {result['sigma_mv']:.4f} | "
                     + " | ".join(f"{result['percentiles_mv'][point]:.3f}" for point in PERCENTILES) + " | "
                     + " | ".join(f"{value:.3f}" for value in result["worst_by_input_mv"])
                     + f" | {result['end_codes']} | {len(result['failures'])} |")
    lines.append("")
    for result in results:
        edges, counts = result["histogram"]
        lines.append(f"Residual histogram at {result['corner']} (mV, bins of {BIN_MV:g} mV, outer bins hold everything beyond):")
        lines.append("")
        lines.append("| From | To | Draws |")
        lines.append("|---|---|---|")
        for low, high, number in zip(edges, edges[1:], counts):
            lines.append(f"| {low:.1f} | {high:.1f} | {number} |")
        lines.append("")
        if result["failures"]:
            lines.append(f"Failures at {result['corner']}:")
            lines.append("")
            lines.append("| Draw | Offset (mV) | Code | Residual (mV) |")
            lines.append("|---|---|---|---|")
            for index, offset, code, residual in result["failures"]:
                lines.append(f"| {index} | {offset:.4f} | {code} | {residual:.4f} |")
            lines.append("")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="trim yield over mismatch draws")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "trim-yield"))
    arguments = parser.parse_args(argv[1:])
    unknown = [corner for corner in arguments.corners if corner not in SEEDS]
    if unknown:
        print(f"trim_yield.py: no seed for corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    if arguments.draws < 1:
        print("trim_yield.py: --draws must be at least 1", file=sys.stderr)
        return 2
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
    results = []
    try:
        for corner in arguments.corners:
            folder = os.path.join(arguments.out, corner)
            os.makedirs(folder, exist_ok=True)
            results.append(trim_corner(corner, folder, arguments.draws))
            print(f"{corner}: yield {results[-1]['yield_pct']:.3f} %, worst {results[-1]['worst_mv']:.3f} mV, "
                  f"{len(results[-1]['failures'])} failures", flush=True)
    except MeasureError as error:
        print(f"trim_yield.py: {error}", file=sys.stderr)
        return 1
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S")
    text = report(results, "trim_yield.py " + " ".join(argv[1:]), started, finished, arguments.out)
    with open(os.path.join(arguments.out, "summary.md"), "w") as handle:
        handle.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
