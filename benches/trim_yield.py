#!/usr/bin/env python3
# ------------------------------------------------------------------------
# trim_yield.py            trim yield over mismatch draws, per corner
# ------------------------------------------------------------------------
"""Runs the model bench at each corner for its parameters, trims fixed-seed
draws of input offset and DAC unit mismatch with the trim logic around the
model, and writes the yield against 1.0 mV with every failure."""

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
SEEDS = {"tt": 1, "slow_cold": 2, "slow_hot": 3, "fast_hot": 4}
PERCENTILES = (50, 90, 99, 99.9)
BIN_MV = 0.1
SIGNOFF_MINUTES = 30

DRAW = re.compile(r"^draw (\d+) offset (\S+) code (\d+) residual (\S+)$")


# ------------------------------------------------------------------------
# Draws and results
# ------------------------------------------------------------------------

def draw_mismatch(seed, count, offset_sigma, unit_sigma):
    """Input offsets in volts and relative unit errors, one row per draw."""
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, offset_sigma, count)
    errors = generator.normal(0.0, unit_sigma, (count, UNITS))
    return offsets, errors


def write_draws(path, offsets, errors, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for offset, row in zip(offsets, errors):
            handle.write(f"{offset:.9e} " + " ".join(f"{value:.6e}" for value in row) + "\n")


def read_results(text, count):
    """Offsets, codes and residuals in mV from the testbench log, in draw order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("draw "):
            continue
        found = DRAW.match(line)
        try:
            rows.append((int(found.group(1)), float(found.group(2)), int(found.group(3)), float(found.group(4))))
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


def summarize(offsets, codes, residuals, limit=LIMIT_MV):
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
    offsets, errors = draw_mismatch(SEEDS[corner], count, offset_sigma, unit_sigma)
    draws = os.path.join(folder, "draws.txt")
    write_draws(draws, offsets, errors, f"{count} draws at {corner}, seed {SEEDS[corner]}, offset sigma "
                                        f"{offset_sigma * 1e3:.3f} mV, unit sigma {unit_sigma * 100:.3f} %")
    text = model_blocks.run_model_testbench(folder, "trim_yield", TESTBENCH,
                                            [f"+arbquad_params={parameters}", f"+draws={draws}"])
    results = read_results(text, count)
    result = summarize(*results)
    result.update({"corner": corner, "seed": SEEDS[corner], "offset_sigma_mv": offset_sigma * 1e3,
                   "unit_sigma_pct": unit_sigma * 100, "parameters": parameters,
                   "lsb_mv": (sum(table[f"bit_weight_{bit}"][0] + table[f"bit_weight_{bit}"][1] for bit in range(5)) / 2 / 31 * 1e3)})
    result["histogram"] = histogram(results[2])
    return result


def report(results, command, started, finished, folder):
    lines = [f"# Trim yield, {command}", "",
             f"Run from {started} to {finished} UTC, results in {folder}.", ""]
    lines += ["| Corner | Seed | Offset sigma (mV) | Unit sigma (%) | Draws | Yield (%) | Mean (mV) | Sigma (mV) | "
              + " | ".join(f"P{point} of magnitude (mV)" for point in PERCENTILES) + " | Worst (mV) | End codes | Failures |",
              "|" + "---|" * (11 + len(PERCENTILES))]
    for result in results:
        lines.append(f"| {result['corner']} | {result['seed']} | {result['offset_sigma_mv']:.2f} | {result['unit_sigma_pct']:.2f} | "
                     f"{result['draws']} | {result['yield_pct']:.3f} | {result['mean_mv']:.4f} | {result['sigma_mv']:.4f} | "
                     + " | ".join(f"{result['percentiles_mv'][point]:.3f}" for point in PERCENTILES)
                     + f" | {result['worst_mv']:.3f} | {result['end_codes']} | {len(result['failures'])} |")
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
